"""Vitane device cells from the kit's PCells."""

# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/pcells.py OUT.gds NAME:PCELL:KEY=VALUE,... [...]
# Each PCell is made in turn, one at a time, and written as a cell named NAME.

import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main():
    out, specs = sys.argv[1], sys.argv[2:]
    library = db.Library.library_by_name("SG13_dev")
    layout = db.Layout()
    layout.dbu = 0.001
    for spec in specs:
        name, pcell, text = spec.split(":")
        parameters = dict(item.split("=") for item in text.split(",") if item)
        print(f"making {name} from {pcell} {parameters}")
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"error: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.name not in [spec.split(":")[0] for spec in specs]:
            layout.delete_cell(cell.cell_index())
    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
