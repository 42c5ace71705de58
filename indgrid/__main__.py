# ============================================================================
# __main__.py -- indgrid command line
# ============================================================================

import argparse
import sys
from pathlib import Path

from indgrid import kit, testcells


def draw_picture(gds, png, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit.klayout_root() / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, size)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="indgrid")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="write test cells as GDS")
    gds.add_argument("folder", type=Path)
    gds.add_argument("cells", nargs="*", default=sorted(testcells.BUILDERS))
    picture = commands.add_parser("picture", help="draw a GDS as PNG")
    picture.add_argument("gds", type=Path)
    picture.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "picture":
        draw_picture(arguments.gds, arguments.png)
        print(f"picture: {arguments.png}")
        return 0

    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in testcells.BUILDERS:
            parser.error(f"no test cell {name}")
        testcells.write(name, arguments.folder / f"{name}.gds")
        print(f"gds: {arguments.folder / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
