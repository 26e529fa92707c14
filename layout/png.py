import pya

# gds, png and width come from klayout -rd
width = int(globals().get("width", 800))

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# outlines only: the fill patterns of the wide tail and capacitor arrays push
# the picture past 200 kB
view.set_config("no-stipple", "true")
view.zoom_fit()

cell = view.active_cellview().cell
box = cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
