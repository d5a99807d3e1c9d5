# encoding: utf-8
# Abut cells side by side: -rd cells="a.gds:CELL:W,b.gds:CELL:W,..." -rd top=NAME -rd out=X.gds
# [-rd flat=1]
ly = RBA::Layout.new
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell($top)
x = 0.0
loaded = {}
$cells.split(",").each do |item|
  path, name, w = item.split(":")
  unless loaded[name]
    src = RBA::Layout.new
    src.read(path)
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    loaded[name] = c
  end
  top.insert(RBA::DCellInstArray.new(loaded[name].cell_index, RBA::DTrans.new(x, 0.0)))
  x += w.to_f
end
# flat=1: one flat cell, so tapless cells and their taps are extracted as one circuit
top.flatten(-1, true) if $flat == "1"
ly.write($out)
