"""Column core layout plot."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "colcore.gds"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
OUT = ROOT / "doc" / "colcore_layout.png"


def main():
    for path in (GDS, LAYERS):
        if not path.is_file():
            print(f"plot_layout: {path} is missing (run make layout)", file=sys.stderr)
            return 1

    # load the core with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))

    # turn the slice on its side so the plot stays small and wide
    layout = view.active_cellview().layout()
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    print(f"plot_layout: writing {OUT}")
    view.save_image(str(OUT), 1600, 150)
    return 0


if __name__ == "__main__":
    sys.exit(main())
