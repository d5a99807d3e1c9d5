# encoding: utf-8
# PNG of a cell: -rd gds=X.gds -rd out=X.png [-rd width=1600] [-rd notext=1: no labels]
view = RBA::LayoutView.new
view.load_layout($gds, true)
lyp = File.join(ENV["KLAYOUT_PATH"].to_s, "tech", "sg13g2.lyp")
view.load_layer_props(lyp) if File.exist?(lyp)
view.max_hier
view.set_config("text-visible", "false") if $notext
view.zoom_fit
w = ($width || "1600").to_i
view.save_image($out, w, (w * 0.6).to_i)
