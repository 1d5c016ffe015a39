# ARCLO core layout picture
# Run by layout/arclo_core.py under $PYTHON_EXE, which has the klayout module.
import os
import sys

import klayout.db as db
import klayout.lay as lay

CAPTION = ["arclo_core: drawn by layout/arclo_core.py", "picture: layout/arclo_core_picture.py"]
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (68, 44), (69, 44), (71, 20)}
OUTLINED = {(71, 20)}    # the met4 supply sheets, drawn as outlines over the devices


def main(argv):
    if len(argv) != 2:
        print("usage: arclo_core_picture.py IN.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    # caption as polygons below the cell, scaled to the cell's width
    generator = db.TextGenerator.default_generator()
    lines = [generator.text(line, layout.dbu) for line in CAPTION]
    scale = 0.96 * box.width() / max(line.bbox().width() * layout.dbu for line in lines)
    height = 0.0
    for line in lines:
        line.transform(db.ICplxTrans(scale))
        line.move(db.Vector(int(box.left / layout.dbu),
                            int((box.bottom - 1.0 - height) / layout.dbu) - line.bbox().top))
        height += 1.4 * line.bbox().height() * layout.dbu
        top.shapes(layout.layer(235, 0)).insert(line)
    height += 1.0

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).set_cell_name(top.name)

    # the kit's layer colours; wells, diffusion, poly, li and metals shown, implants hidden,
    # met4 as outlines
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.add_missing_layers()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN or node.source_layer == 235
        if (node.source_layer, node.source_datatype) in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
        if node.source_layer == 235:
            node.dither_pattern = 0
            node.fill_color = node.frame_color = 0x202020
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - height, box.right + 1, box.top + 1))
    width = 420
    view.save_image(png, width, int(width * (box.height() + height + 1) / (box.width() + 2)))
    print(f"picture: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
