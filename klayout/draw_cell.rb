# encoding: utf-8
# Draw a planned cell: SG13_dev PCell instances plus the plan's rectangles, labels and pins.
# -rd plan=PLAN.json -rd rules=RULES.json -rd out=CELL.gds
require 'json'
plan = JSON.parse(File.read($plan))
layers = JSON.parse(File.read($rules))["layers"]
ly = RBA::Layout.new
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(plan["cell"])
li = lambda do |name|
  ld = layers[name] or raise "layer #{name} not in the rule table"
  ly.layer(ld[0], ld[1])
end
plan["instances"].each do |inst|
  c = ly.create_cell(inst["pcell"], "SG13_dev", inst["params"])
  raise "PCell #{inst['pcell']} not found (KLAYOUT_PATH?)" if c.nil?
  raise "PCell #{inst['name']} came out empty" if c.bbox.empty? || c.bbox.width > 1_000_000
  top.insert(RBA::CellInstArray.new(c.cell_index, RBA::DTrans.new(inst["rot"] || 0, false, inst["x"], inst["y"]).to_itype(ly.dbu)))
end
plan["rects"].each do |r|
  b = r["box"]
  top.shapes(li.call(r["layer"])).insert(RBA::DBox.new(b[0], b[1], b[2], b[3]))
end
plan["pins"].each do |p|
  b = p["box"]
  top.shapes(li.call(p["layer"] + ".pin")).insert(RBA::DBox.new(b[0], b[1], b[2], b[3]))
end
plan["labels"].each do |l|
  top.shapes(li.call(l["layer"])).insert(RBA::DText.new(l["text"], RBA::DTrans.new(l["x"], l["y"])))
end
# PCell sub-cells get the cell's name as prefix so they never clash with sg13g2_stdcell names
ly.each_cell do |c|
  next if c.cell_index == top.cell_index
  c.name = "#{plan['cell']}__#{c.name}" unless c.name.start_with?(plan['cell'])
end
tmp = $out.sub(/\.gds$/, "") + ".tmp.gds"
ly.write(tmp)
File.rename(tmp, $out)
