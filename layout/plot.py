# run by klayout -zz -rd gds=... -rd png=... -rd lyp=... -r layout/plot.py
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 720)
