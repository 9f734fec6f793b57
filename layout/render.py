"""Vitane layout picture."""

# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/render.py LAYOUT.gds OUT.png [WIDTH HEIGHT [X0 Y0 X1 Y1]]

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, out = sys.argv[1], sys.argv[2]
    width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1200, 500)
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    # device labels of the kit's cells would hide the arrays
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    if len(sys.argv) > 8:
        view.zoom_box(db.DBox(*(float(value) for value in sys.argv[5:9])))
    else:
        view.zoom_fit()
    view.save_image(out, width, height)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
