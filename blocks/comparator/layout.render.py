import sys
import klayout.lay as lay

gds, lyp, png, cell, width, height = sys.argv[1:7]
view = lay.LayoutView()
index = view.load_layout(gds, True)
if cell:
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"render: no cell {cell} in {gds}")
    view.select_cell(layout.cell(cell).cell_index(), index)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
print("rendered", png)
