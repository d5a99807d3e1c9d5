# encoding: utf-8
# Instantiate each requested SG13_dev PCell and dump its outline and terminal shapes.
# -rd spec=IN.json (list of {key, pcell, params}) -rd out=OUT.json
require 'json'
LAYERS = { "Metal1" => [8, 0], "Metal2" => [10, 0], "GatPoly" => [5, 0], "Activ" => [1, 0],
           "NWell" => [31, 0], "ThickGateOx" => [44, 0], "pSD" => [14, 0], "Cont" => [6, 0],
           "Via1" => [19, 0], "TRANS" => [26, 0], "nBuLay" => [32, 0] }
ly = RBA::Layout.new
ly.dbu = 0.001
ly.technology_name = "sg13g2"
out = {}
JSON.parse(File.read($spec)).each do |s|
  c = ly.create_cell(s["pcell"], "SG13_dev", s["params"])
  raise "PCell #{s['pcell']} not found in SG13_dev (is KLAYOUT_PATH set?)" if c.nil?
  bb = c.bbox
  raise "PCell #{s['pcell']} #{s['params']} came out empty" if bb.empty? || bb.width > 1_000_000
  shapes = {}
  LAYERS.each do |name, (l, d)|
    li = ly.find_layer(l, d)
    next if li.nil?
    reg = RBA::Region.new(c.begin_shapes_rec(li)).merged
    shapes[name] = reg.each.map { |p| b = p.bbox; [b.left, b.bottom, b.right, b.top].map { |v| v * ly.dbu } }
  end
  out[s["key"]] = { "bbox" => [bb.left, bb.bottom, bb.right, bb.top].map { |v| v * ly.dbu },
                    "shapes" => shapes }
end
File.write($out, JSON.pretty_generate(out))
