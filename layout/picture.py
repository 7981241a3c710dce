import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
CELLS = ("cdac_array", "dac_drivers")
GAP_UM = 10
WIDTH = 900


def assemble(folder):
    """Both drawn cells in one layout, the drivers centred below the array, as the floorplan places them."""
    layout = db.Layout()
    for cell in CELLS:
        layout.read(str(Path(folder) / f"{cell}.gds"))
    array, drivers = (layout.cell(name) for name in CELLS)
    top = layout.create_cell("whinchat_dac")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    above, below = array.bbox(), drivers.bbox()
    shift = db.Point(above.center().x - below.center().x, above.bottom - round(GAP_UM / layout.dbu) - below.top)
    top.insert(db.CellInstArray(drivers.cell_index(), db.Trans(shift)))
    return layout, top


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not LAYERS.is_file():
        print(f"picture: {LAYERS} is missing; set PDK_ROOT", file=sys.stderr)
        return 1
    missing = [cell for cell in CELLS if not (folder / f"{cell}.gds").is_file()]
    if missing:
        print(f"picture: no GDS for {', '.join(missing)} in {folder}; run make layout", file=sys.stderr)
        return 1
    layout, top = assemble(folder)
    with tempfile.TemporaryDirectory() as scratch:
        combined = Path(scratch) / "whinchat_dac.gds"
        layout.write(str(combined))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(combined), str(LAYERS), True)
        view.max_hier()
        view.zoom_fit()
        box = top.bbox()
        view.save_image(str(output), WIDTH, round(WIDTH * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
