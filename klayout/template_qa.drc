# encoding: utf-8
# Template QA: checks one cell against tech/template.yaml (not a kit rule deck; the kit DRC is
# afcml/drc.py). Every number comes from the template or the rule table, every path from -rd:
#
#   klayout -b -r klayout/template_qa.drc -rd gds=X.gds -rd top=CELL \
#           -rd template=tech/template.yaml -rd rules=build/kit/rules.json -rd report=OUT.lyrdb
#
# The cell boundary is taken from the Metal1 rails (there is no prBoundary layer): the rails are
# the Metal1 stripes that run (at least half of) the cell's length; the lower one is VSS, the
# upper one VDD; the cell spans their x extent. One report category per check:
#   cell_height  VDD rail centre - VSS rail centre = site.height_tracks * site.track_pitch_um
#   cell_width   rail extent a multiple of site.width_grid_um, left edge at x = 0
#   rails        two rails, centred on y = 0 and y = H, rails.width_um wide, full width,
#                text VSS/VDD (Metal1.text) on them and a Metal1.pin shape covering them
#   tracks       each tracks: NAME {track: k} is a full-width Metal3 stripe at
#                track_offset_um + k * track_pitch_um, Mn_a wide; a Metal3 text on it names it;
#                no other full-width Metal3 stripe
#   wells        NWell and ThickGateOx cover [0, W] x [wells.nwell_bottom_um, H + well_overhang_um];
#                no NWell outside that band; ThickGateOx outside it only around a gate (hv nmos)
#   edges        nothing of Metal1..Metal3, NWell, ThickGateOx, Activ, GatPoly outside x in [0, W];
#                only the rails, tracks and bands reach the edge lines x = 0, x = W
#   pins_on_grid every Metal3.pin shape that is not a template track has its centre y on a track
require 'yaml'
require 'json'

[["gds", $gds], ["top", $top], ["template", $template], ["rules", $rules], ["report", $report]].each do |n, v|
  raise "template_qa: -rd #{n}=... missing" if v.nil? || v.to_s.empty?
end

tpl = YAML.load_file($template)
tab = JSON.parse(File.read($rules))
LAYERS = tab["layers"]
RULES = tab["rules"]

ly = RBA::Layout.new
ly.read($gds)
top = ly.cell($top) or raise "template_qa: cell #{$top} not in #{$gds}"
DBU = ly.dbu
def to_dbu(v); (v / DBU).round; end
def to_um(v); (v * DBU).round(4); end

site = tpl["site"]
PITCH = to_dbu(site["track_pitch_um"])
OFFSET = to_dbu(site["track_offset_um"])
H_TPL = to_dbu(site["height_tracks"] * site["track_pitch_um"])
WGRID = to_dbu(site["width_grid_um"])
RAIL_W = to_dbu(tpl["rails"]["width_um"])
RAIL_BOTTOM, RAIL_TOP = tpl["rails"]["bottom"], tpl["rails"]["top"]
TRACK_W = to_dbu(RULES["Mn_a"])
NW_BOTTOM = to_dbu(tpl["wells"]["nwell_bottom_um"])
NW_OVER = to_dbu(tpl["wells"]["well_overhang_um"])
TRACKS = tpl["tracks"].map { |name, spec| [name, spec["track"]] }
BIG = to_dbu(1000.0)

def li(ly, name)
  ld = LAYERS[name] or raise "template_qa: layer #{name} not in the rule table"
  ly.layer(ld[0], ld[1])
end
def flat_region(ly, top, name); RBA::Region.new(top.begin_shapes_rec(li(ly, name))).merged; end
def flat_texts(ly, top, name); RBA::Texts.new(top.begin_shapes_rec(li(ly, name))); end

m1, m3 = flat_region(ly, top, "Metal1.drawing"), flat_region(ly, top, "Metal3.drawing")
nwell, tgo = flat_region(ly, top, "NWell.drawing"), flat_region(ly, top, "ThickGateOx.drawing")
activ, poly = flat_region(ly, top, "Activ.drawing"), flat_region(ly, top, "GatPoly.drawing")
m1_text, m3_text = flat_texts(ly, top, "Metal1.text"), flat_texts(ly, top, "Metal3.text")
m1_pin = flat_region(ly, top, "Metal1.pin")
m3_pins = RBA::Region.new(top.begin_shapes_rec(li(ly, "Metal3.pin")))   # one shape per pin

rdb = RBA::ReportDatabase.new("template_qa")
rdb.description = "afcml template QA of #{$top} against #{$template}"
rdb.generator = "klayout/template_qa.drc"
rdb.original_file = $gds
rdb.top_cell_name = $top
rcell = rdb.create_cell($top)
CHECKS = %w(cell_height cell_width rails tracks wells edges pins_on_grid)
cats = {}
CHECKS.each { |c| cats[c] = rdb.create_category(c) }
cats["cell_height"].description = "VDD-VSS rail centre distance = height_tracks * track_pitch_um"
cats["cell_width"].description = "rail extent a multiple of width_grid_um, left edge at x=0"
cats["rails"].description = "Metal1 rails: present, centred, rails.width_um, full width, labelled, pinned"
cats["tracks"].description = "template Metal3 tracks: position, width Mn_a, full width, label"
cats["wells"].description = "NWell/ThickGateOx band nwell_bottom_um .. H+well_overhang_um, full width"
cats["edges"].description = "only rails, tracks and bands reach or cross the left/right cell edge"
cats["pins_on_grid"].description = "signal Metal3 pins centred on a track"

ERR = Hash.new(0)
report = lambda do |check, msg, shape = nil|
  it = rdb.create_item(rcell.rdb_id, cats[check].rdb_id)
  it.add_value(msg)
  case shape
  when RBA::Box then it.add_value(shape.to_dtype(DBU))
  when RBA::Polygon then it.add_value(shape.to_dtype(DBU))
  when RBA::Edge then it.add_value(shape.to_dtype(DBU))
  end
  ERR[check] += 1
end

# Stripes: for a merged region, the horizontal runs (y bands of the horizontal trapezoid
# decomposition) that are at least `min_len` long, stacked runs with the same x extent joined.
def stripes(region, min_len)
  slabs = []
  region.each do |poly|
    poly.decompose_trapezoids(RBA::Polygon::TD_htrapezoids).each do |t|
      b = t.bbox
      slabs << [b.left, b.bottom, b.right, b.top] if b.width >= min_len
    end
  end
  slabs.sort_by! { |s| [s[0], s[2], s[1]] }
  out = []
  slabs.each do |s|
    last = out.last
    if last && last[0] == s[0] && last[2] == s[2] && last[3] == s[1]
      last[3] = s[3]
    else
      out << s.dup
    end
  end
  out.map { |s| RBA::Box.new(*s) }
end

# ---- rails and the cell boundary ----------------------------------------------------------
longest = 0
m1.each { |p| p.decompose_trapezoids(RBA::Polygon::TD_htrapezoids).each { |t| longest = [longest, t.bbox.width].max } }
rails = longest > 0 ? stripes(m1, (longest + 1) / 2).sort_by { |b| b.center.y } : []
if rails.size < 2
  report.call("rails", "#{rails.size} Metal1 rail stripe(s) found, 2 expected (#{RAIL_BOTTOM} at y=0, #{RAIL_TOP} at y=H)")
end
if rails.size > 2
  rails[1..-2].each { |b| report.call("rails", "a third full-length Metal1 stripe (only the two rails may be)", b) }
end
vss, vdd = rails.size >= 2 ? [rails.first, rails.last] : [nil, nil]
if vss
  x0 = [vss.left, vdd.left].min
  x1 = [vss.right, vdd.right].max
else                                   # no rails: fall back on the cell's extent, to go on
  bb = top.bbox
  x0, x1 = bb.left, bb.right
end
W = x1 - x0
H = vss ? vdd.center.y - vss.center.y : H_TPL

if vss
  if H != H_TPL
    report.call("cell_height", "rail centres #{to_um(H)} um apart; template height " +
                "#{site['height_tracks']} x #{site['track_pitch_um']} = #{to_um(H_TPL)} um", RBA::Box.new(x0, vss.center.y, x1, vdd.center.y))
  end
end
if W % WGRID != 0
  report.call("cell_width", "cell width #{to_um(W)} um is not a multiple of width_grid_um #{site['width_grid_um']}", RBA::Box.new(x0, 0, x1, H))
end
if x0 != 0
  report.call("cell_width", "cell's left edge (rails) at x=#{to_um(x0)} um, not 0", RBA::Box.new(x0, 0, x1, H))
end

if vss
  [[vss, RAIL_BOTTOM, 0], [vdd, RAIL_TOP, H_TPL]].each do |b, net, yc|
    if b.height != RAIL_W
      report.call("rails", "#{net} rail #{to_um(b.height)} um wide, rails.width_um #{tpl['rails']['width_um']}", b)
    end
    if b.center.y != yc && !(net == RAIL_TOP && H != H_TPL)      # a wrong height is cell_height's
      report.call("rails", "#{net} rail centred on y=#{to_um(b.center.y)} um, not #{to_um(yc)}", b)
    end
    if b.left != x0 || b.right != x1
      report.call("rails", "#{net} rail spans x #{to_um(b.left)}..#{to_um(b.right)}, cell #{to_um(x0)}..#{to_um(x1)}", b)
    end
    names = m1_text.interacting(RBA::Region.new(b)).each.map(&:string).uniq
    if !names.include?(net)
      report.call("rails", "#{net} rail has no #{net} text (Metal1.text)", b)
    end
    (names - [net]).each { |n| report.call("rails", "#{net} rail carries the text #{n}", b) }
    if !(RBA::Region.new(b) - m1_pin).is_empty?
      report.call("rails", "#{net} rail not covered by a Metal1.pin shape", b)
    end
  end
end

# ---- template Metal3 tracks --------------------------------------------------------------
track_y = lambda { |k| OFFSET + k * PITCH }
full_m3 = W > 0 ? stripes(m3, W) : []
template_boxes = {}
TRACKS.each do |name, k|
  y = track_y.call(k)
  want = RBA::Box.new(x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
  template_boxes[name] = want
  hit = full_m3.select { |b| b.bottom < want.top && b.top > want.bottom }
  if hit.empty?
    report.call("tracks", "#{name}: no full-width Metal3 on track #{k} (y=#{to_um(y)} um)", want)
    next
  end
  hit.each do |b|
    if b.bottom != want.bottom || b.top != want.top
      report.call("tracks", "#{name}: Metal3 on track #{k} spans y #{to_um(b.bottom)}..#{to_um(b.top)}, " +
                  "want #{to_um(want.bottom)}..#{to_um(want.top)} (Mn_a #{RULES['Mn_a']})", b)
    end
  end
  (m3_text.interacting(RBA::Region.new(want)).each.map(&:string).uniq - [name]).each do |n|
    report.call("tracks", "#{name} track (#{k}) labelled #{n}", want)
  end
end
full_m3.each do |b|
  next if template_boxes.values.any? { |w| b.bottom < w.top && b.top > w.bottom }
  report.call("tracks", "full-width Metal3 at y=#{to_um(b.center.y)} um is not a template track", b)
end
m3_text.each do |t|                      # a track name written somewhere else than its track
  name = t.string
  next unless template_boxes[name]
  unless template_boxes[name].contains?(RBA::Point.new(t.x, t.y))
    report.call("tracks", "text #{name} at y=#{to_um(t.y)} um is off its track", RBA::Box.new(t.x - 10, t.y - 10, t.x + 10, t.y + 10))
  end
end

# ---- wells -------------------------------------------------------------------------------
band = RBA::Region.new(RBA::Box.new(x0, NW_BOTTOM, x1, H_TPL + NW_OVER))
gates = poly & activ
[["NWell", nwell], ["ThickGateOx", tgo]].each do |name, reg|
  (band - reg).each do |p|
    report.call("wells", "#{name} band #{to_um(NW_BOTTOM)}..#{to_um(H_TPL + NW_OVER)} um not covered here", p)
  end
  outside = reg - band
  outside = outside.not_interacting(gates) if name == "ThickGateOx"
  outside.each do |p|
    report.call("wells", "#{name} outside the band" + (name == "ThickGateOx" ? " and around no gate" : ""), p)
  end
end

# ---- the left and right edges ------------------------------------------------------------
inside = RBA::Region.new(RBA::Box.new(x0, -BIG, x1, BIG))
edge_lines = RBA::Region.new(RBA::Box.new(x0 - 1, -BIG, x0 + 1, BIG)) +
             RBA::Region.new(RBA::Box.new(x1 - 1, -BIG, x1 + 1, BIG))
may_abut = {
  "Metal1" => RBA::Region.new.tap { |r| [vss, vdd].compact.each { |b| r.insert(b) } },
  "Metal3" => RBA::Region.new.tap { |r| full_m3.each { |b| r.insert(b) } },
  "NWell" => band, "ThickGateOx" => band,
}
metal2 = flat_region(ly, top, "Metal2.drawing")
[["Metal1", m1], ["Metal2", metal2], ["Metal3", m3], ["NWell", nwell], ["ThickGateOx", tgo],
 ["Activ", activ], ["GatPoly", poly]].each do |name, reg|
  (reg - inside).each { |p| report.call("edges", "#{name} crosses the cell edge", p) }
  rest = (reg & inside) - (may_abut[name] || RBA::Region.new)
  rest.interacting(edge_lines).each { |p| report.call("edges", "#{name} (not a rail, track or band) reaches the cell edge", p) }
end

# ---- signal pins on the routing grid ------------------------------------------------------
m3_pins.each do |p|
  b = p.bbox
  next if template_boxes.values.include?(b)                     # a template track's pin
  names = m3_text.interacting(RBA::Region.new(b)).each.map(&:string)
  next if names.any? { |n| template_boxes[n] }                 # its position is tracks' job
  cy2 = b.bottom + b.top                                         # 2 * centre, exact in dbu
  k2 = cy2 - 2 * OFFSET
  if k2 % (2 * PITCH) != 0
    k = (k2.to_f / (2 * PITCH))
    report.call("pins_on_grid", "pin #{names.join('/')} centred on y=#{to_um(cy2 / 2.0)} um, between tracks " +
                "#{k.floor} and #{k.ceil}", b)
  end
end

rdb.save($report)
puts "template_qa #{$top}: cell #{to_um(x0)}..#{to_um(x1)} x #{vss ? to_um(vss.center.y) : '-'}..#{vdd ? to_um(vdd.center.y) : '-'} um, " +
     "#{rails.size} rails, full-width Metal3 at y=#{full_m3.map { |b| to_um(b.center.y) }.join(',')}, #{m3_pins.size} Metal3 pins"
puts "template_qa #{$top}: " + CHECKS.map { |c| "#{c}=#{ERR[c]}" }.join(" ")
