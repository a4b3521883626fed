# klayout -zz -r layout/png.py -rd gds=FILE -rd png=FILE -rd lyp=FILE
import pya

view = pya.LayoutView(True)
view.load_layout(gds, 0)
view.load_layer_props(lyp)
layout = view.cellview(0).layout()

# the device generators' own terminal names would crowd the picture: keep the cell's port labels
top = view.cellview(0).cell
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(pya.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 800, 600)
