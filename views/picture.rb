# ------------------------------------------------------------------------------
# picture.rb : layout picture of the integrator for the datasheet
# ------------------------------------------------------------------------------
# klayout -b -r views/picture.rb -rd gds=GDS -rd lyp=LYP -rd png=PNG

[$gds, $lyp].each do |path|
  File.exist?(path.to_s) or raise "no file #{path}"
end

view = RBA::LayoutView::new
view.load_layout($gds, 0)
view.load_layer_props($lyp)
view.max_hier
view.zoom_fit
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image($png, 800, 740)
