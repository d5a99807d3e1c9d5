# encoding: utf-8
# The routed block's GDS with the NWell band of every row added to its top cell (afcml/block.py
# wellfill says why and where): -rd gds=IN.gds -rd top=NAME -rd boxes=wellfill.txt -rd out=OUT.gds
ly = RBA::Layout.new
ly.read($gds)
top = ly.cell($top)
raise "#{$gds}: no cell #{$top}" unless top
lines = File.readlines($boxes).map(&:split).reject(&:empty?)
layer, datatype = lines.shift.map(&:to_i)
li = ly.layer(layer, datatype)
lines.each do |b|
  x0, y0, x1, y1 = b.map(&:to_f)
  top.shapes(li).insert(RBA::DBox.new(x0, y0, x1, y1))
end
ly.write($out)
puts "wellfill: #{lines.size} NWell bands into #{$out}"
