# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 1000, 800)
