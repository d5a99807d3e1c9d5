# encoding: utf-8
# PNG of a cell: -rd gds=X.gds -rd out=X.png [-rd width=1600] [-rd notext=1: no labels]
#   or, sized by the cell: [-rd umpx=PIXELS_PER_UM -rd width=MAX_WIDTH] (height follows the aspect)
view = RBA::LayoutView.new
view.load_layout($gds, true)
lyp = File.join(ENV["KLAYOUT_PATH"].to_s, "tech", "sg13g2.lyp")
view.load_layer_props(lyp) if File.exist?(lyp)
view.max_hier
view.set_config("text-visible", "false") if $notext
view.zoom_fit
w = ($width || "1600").to_i
h = (w * 0.6).to_i
if $umpx
  # a wide, flat cell fills the image instead of a band across a 5:3 frame
  b = view.active_cellview.cell.dbbox
  w = [(b.width * $umpx.to_f).to_i, w].min
  h = (w * b.height / b.width).to_i + 60
  w += 60
end
view.save_image($out, w, h)
