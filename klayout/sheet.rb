# encoding: utf-8
# One DRC sheet: every device under test side by side, `gap` um apart (twice the kit's longest
# distance rule, so no cell borrows a neighbour's tie or well).
# -rd duts="a.gds:TOP,b.gds:TOP,..." -rd gap=UM -rd top=NAME -rd out=X.gds -rd map=X.json
ly = RBA::Layout.new
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell($top)
x = 0.0
spans = []
$duts.split(",").each do |item|
  path, name = item.split(":")
  src = RBA::Layout.new
  src.read(path)
  c = ly.create_cell(name)
  c.copy_tree(src.cell(name))
  box = c.dbbox
  top.insert(RBA::DCellInstArray.new(c.cell_index, RBA::DTrans.new(x - box.left, 0.0)))
  spans << "\"#{name}\": [#{x}, #{x + box.width}]"
  x += box.width + $gap.to_f
end
ly.write($out)
File.write($map, "{" + spans.join(", ") + "}\n")
