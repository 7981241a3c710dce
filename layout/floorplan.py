import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whinchat import floorplan  # noqa: E402

LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
CELLS = ("cdac_array", "dac_drivers", "sampling_switch", "comparator")
MET4 = (71, 20)
OUTLINE = (235, 4)  # the kit's prBoundary layer, drawn around each leaf for the picture
WIDTH = 900


def leaf(layout, name):
    """Outline, pin points and, for the array, its top-plate sheets, from the top cell's labels."""
    cell = layout.cell(name)
    box = cell.dbbox()
    pins = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins.setdefault(text.string, (text.x, text.y))
    sheets = {}
    if name == "cdac_array":
        met4 = layout.layer(*MET4)
        region = db.Region(cell.begin_shapes_rec(met4)).merged()
        for net in ("topp", "topn"):
            if net not in pins:
                raise floorplan.FloorplanError(f"cdac_array has no {net} label")
            point = db.Point(round(pins[net][0] / layout.dbu), round(pins[net][1] / layout.dbu))
            touching = [polygon.bbox() for polygon in region.each() if polygon.bbox().contains(point)]
            if not touching:
                raise floorplan.FloorplanError(f"no met4 sheet under the {net} label")
            sheet = touching[0].to_dtype(layout.dbu)
            sheets[net] = floorplan.Box(sheet.left, sheet.bottom, sheet.right, sheet.top)
    return floorplan.Leaf(floorplan.Box(box.left, box.bottom, box.right, box.top), pins, sheets)


def picture(layout, placed, outline, output):
    top = layout.create_cell("whinchat_core")
    for name, placement in placed.items():
        cell = layout.cell("sampling_switch" if name.startswith("switch") else name)
        rotation = db.DTrans.M90 if placement.mirrored else db.DTrans.R0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, placement.dx, placement.dy)))
        box = placement.outline
        top.shapes(layout.layer(*OUTLINE)).insert(db.DBox(box.x0, box.y0, box.x1, box.y1))
    top.shapes(layout.layer(*OUTLINE)).insert(db.DBox(outline.x0, outline.y0, outline.x1, outline.y1))
    with tempfile.TemporaryDirectory() as scratch:
        combined = Path(scratch) / "whinchat_core.gds"
        layout.write(str(combined))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(combined), str(LAYERS), True)
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(output), WIDTH, round(WIDTH * outline.height / outline.width))


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not LAYERS.is_file():
        print(f"floorplan: {LAYERS} is missing; set PDK_ROOT", file=sys.stderr)
        return 1
    missing = [cell for cell in CELLS if not (folder / f"{cell}.gds").is_file()]
    if missing:
        print(f"floorplan: no GDS for {', '.join(missing)} in {folder}; run make layout", file=sys.stderr)
        return 1
    layout = db.Layout()
    for cell in CELLS:
        layout.read(str(folder / f"{cell}.gds"))
    try:
        leaves = {cell: leaf(layout, cell) for cell in CELLS}
        placed = floorplan.place(leaves["cdac_array"], leaves["dac_drivers"], leaves["sampling_switch"],
                                 leaves["comparator"])
        wires = floorplan.routes(placed)
    except floorplan.FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    outline = floorplan.core_outline(placed)
    for net, (_, length, capacitance) in wires.items():
        print(f"wire_{net}_um = {length:.1f}")
        print(f"wire_{net}_ff = {capacitance:.2f}")
    print(f"core_width_um = {outline.width:.1f}")
    print(f"core_height_um = {outline.height:.1f}")
    print(f"core_area_um2 = {outline.width * outline.height:.0f}")
    picture(layout, placed, outline, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
