# encoding: utf-8
# Place cells in rows as a placer would: -rd rows="ROW;ROW;..." -rd top=NAME -rd out=X.gds
# -rd height=H. A ROW is "gds:cell:width:mx,..."; mx=1 mirrors the cell in x. Rows alternate
# N and FS (flipped about their bottom edge), so neighbouring rows share a rail.
ly = RBA::Layout.new
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell($top)
h = $height.to_f
loaded = {}
$rows.split(";").each_with_index do |row, r|
  flip = r.odd?
  x = 0.0
  row.split(",").each do |item|
    path, name, w, mx = item.split(":")
    w = w.to_f
    unless loaded[name]
      src = RBA::Layout.new
      src.read(path)
      c = ly.create_cell(name)
      c.copy_tree(src.cell(name))
      loaded[name] = c
    end
    # N: (x, r*h); FS: mirrored about x, its VDD rail on the row below's VDD rail
    rot_mirror = flip ? RBA::DTrans::M0 : RBA::DTrans::R0
    t = RBA::DTrans.new(rot_mirror, x, flip ? (r + 1) * h : r * h)
    if mx == "1"     # mirrored in x: flip left-right inside the same slot
      t = RBA::DTrans.new(x + w, flip ? (r + 1) * h : r * h) * RBA::DTrans.new(flip ? RBA::DTrans::R180 : RBA::DTrans::M90, 0, 0)
    end
    top.insert(RBA::DCellInstArray.new(loaded[name].cell_index, t))
    x += w
  end
end
ly.write($out)
