# Generated doc/rfcore_layout.png from build/gds/rfcore.gds (make plot, after make layout).
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), 0)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # contacts and vias would turn every device into noise at this size
    for layer in view.each_layer():
        if layer.source_layer in (6, 19, 29, 49, 66, 125, 133, 129):
            layer.visible = False

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
