"""Draw a built layout as a small PNG with KLayout's layout view and the kit's layer properties.

python doc/picture.py build/gds/CELL.gds doc/CELL/layout.png [WIDTH HEIGHT]
"""

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 700
HEIGHT = 1000


def draw(gds, png, width=WIDTH, height=HEIGHT):
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for path in (pathlib.Path(gds), properties):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1], *(int(value) for value in argv[2:]))
    except (FileNotFoundError, ValueError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
