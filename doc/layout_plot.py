import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}  # up to Metal4
WIDTH = 1200  # pixels; the height follows the core's aspect


def main(gds=ROOT / "build/core.gds", png=ROOT / "doc/core_layout.png"):
    if not Path(gds).is_file() or not LAYERS.is_file():
        print(f"missing {gds if not Path(gds).is_file() else LAYERS}: run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Only the device and routing layers up to Metal4, so that the rows stay readable.
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
