"""Table of printed figures"""

import io

from measure.tabulate import parse, write

LOG = """dip tt dip_v=0.9 dip_us=10.0: recover_us=12.5, vref_shift_mv=-0.25
dip tt dip_v=0.0 dip_us=100.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-4
idle tt: vref_v=0.6
Not a sign-off.
"""


def test_rows_keep_figures_and_errors():
    print("tabulate test: one good run, one failed run, another bench")
    rows = parse(LOG.splitlines(), "dip")
    assert len(rows) == 2
    where, figures, error = rows[0]
    assert where == "tt dip_v=0.9 dip_us=10.0"
    assert figures == {"recover_us": 12.5, "vref_shift_mv": -0.25}
    assert error == ""
    assert rows[1][1] == {} and "Timestep too small" in rows[1][2]


def test_table_names_its_command_and_leaves_a_failed_run_empty():
    print("tabulate test: header and a failed row")
    out = io.StringIO()
    write(parse(LOG.splitlines(), "dip"), ["recover_us", "vref_shift_mv"], "make dips", "schematic", out)
    lines = out.getvalue().splitlines()
    assert lines[0] == "# written by measure/tabulate.py from the output of: make dips"
    assert lines[2] == "run,recover_us,vref_shift_mv,error"
    assert lines[3] == "tt dip_v=0.9 dip_us=10.0,12.5,-0.25,"
    assert lines[4].startswith("tt dip_v=0.0 dip_us=100.0,,,")


def test_no_run_of_the_bench_gives_no_rows():
    print("tabulate test: log without the bench")
    assert parse(["idle tt: vref_v=0.6"], "dip") == []
