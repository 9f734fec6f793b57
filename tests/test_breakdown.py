"""Noise and supply rejection breakdown parsers"""

import math
from pathlib import Path

import pytest

from scripts.noise_breakdown import BreakdownError as NoiseError
from scripts.noise_breakdown import devices, groups, parse_print_all, probe_deck
from scripts.psrr_breakdown import BreakdownError as SupplyError
from scripts.probe import BreakdownError as ProbeError
from scripts.probe import core_groups
from scripts.psrr_breakdown import parse_paths, rejection_db, split_rails, summary
from scripts.psrr_breakdown import probe_deck as supply_probe_deck

NOISE_TEXT = """\
vref_nv_rthz = 500
frequency = 1.0000000000e+04
inoise_spectrum = 1.0e-05
onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos = 3.0000000000e-07
onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos_flicker = 2.4000000000e-07
onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos_idid = 1.5000000000e-07
onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos_igig = 1.2000000000e-07
onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos_igs = 0.9000000000e-07
onoise_n.xdut.xcore.xm2_2.nsg13_lv_pmos = 3.0000000000e-07
onoise_n.xdut.xcore.xr1.x001.nr1 = 2.0000000000e-07
onoise_n.xdut.xcore.xr1.x001.nr1_body 1/f noise = 0.0000000000e+00
onoise_n.xdut.xcore.xr1.x001.nr1_body thermal noise = 2.0000000000e-07
onoise_q.xdut.xcore.xq1_001.qnpn13g2 = 0.0
onoise_rtrim1 = 0.0
onoise_rtrim1_thermal = 0.0
onoise_spectrum = 4.6904157598e-07
"""


def test_noise_known_answer():
    print("breakdown test: noise of two M2 units and one R1 unit")
    table = devices(parse_print_all(NOISE_TEXT))
    unit = table["onoise_n.xdut.xcore.xm2_1.nsg13_lv_pmos"]
    assert unit["total"] == pytest.approx(9e-14)
    assert unit["flicker"] == pytest.approx(5.76e-14)
    assert unit["white"] == pytest.approx(2.25e-14)
    assert unit["induced_gate"] == pytest.approx(1.44e-14)
    assert unit["gate_current"] == pytest.approx(0.81e-14)
    assert table["onoise_rtrim1"]["total"] == 0.0
    grouped = groups(table)
    assert list(grouped)[:2] == ["xcore.xm2", "xcore.xr1"]
    assert set(grouped) == {"xcore.xm2", "xcore.xr1", "xcore.xq1", "rtrim1"}
    assert math.sqrt(grouped["xcore.xm2"]["total"]) == pytest.approx(4.243e-7, rel=1e-3)
    assert grouped["xcore.xr1"]["white"] == pytest.approx(4e-14)


def test_noise_totals_must_add_to_the_spectrum():
    print("breakdown test: noise totals that miss the spectrum")
    text = NOISE_TEXT.replace("onoise_spectrum = 4.6904157598e-07", "onoise_spectrum = 9.38e-07")
    with pytest.raises(NoiseError):
        devices(parse_print_all(text))


@pytest.mark.parametrize(
    "garble",
    [
        ("= 2.0000000000e-07\nonoise_n.xdut.xcore.xr1.x001.nr1_body", "2.0000000000e-07\nonoise_n.xdut.xcore.xr1.x001.nr1_body"),
        ("xm2_2.nsg13_lv_pmos = 3.0000000000e-07", "xm2_2.nsg13_lv_pmos = nan"),
        ("onoise_spectrum = 4.6904157598e-07\n", ""),
        ("= 1.5000000000e-07", "= -1.5e-07"),
    ],
)
def test_noise_garbled_input_fails(garble):
    print(f"breakdown test: garbled noise output {garble[1][:20]!r}")
    text = NOISE_TEXT.replace(*garble)
    assert text != NOISE_TEXT
    with pytest.raises(NoiseError):
        devices(parse_print_all(text))


def test_noise_probe_needs_the_noise_line():
    print("breakdown test: noise probe deck")
    deck = "op\nnoise v(vref) vsupply lin 1 10k 10k\nsetplot noise1\n"
    probe = probe_deck(deck, "10")
    assert "noise v(vref) vsupply lin 1 10 10 1\n" in probe
    assert "setplot noise1\nprint all\n" in probe
    with pytest.raises(NoiseError):
        probe_deck("op\n", "10")


SUPPLY_TEXT = """\
path all = 0.0103 0.0
path zero_current = 5.0E-08 0.0
path held = 0.0033 0.0
path m1 = 1.0 0.0
path m3 = -0.999 0.002
path opamp = 0.0023 -0.002
path vref_impedance = 140000 0
"""


def test_supply_known_answer():
    print("breakdown test: supply paths with a held xzero")
    rows = dict(summary(parse_paths(SUPPLY_TEXT)))
    assert rejection_db(rows["all"]) == pytest.approx(39.74, abs=0.01)
    assert rows["mirror"] == pytest.approx(0.001 + 0.002j)
    assert rows["xzero"] == pytest.approx(0.007)
    assert rejection_db(rows["without_xzero"]) == pytest.approx(49.63, abs=0.01)


def test_supply_paths_in_either_order():
    print("breakdown test: supply paths reordered")
    lines = SUPPLY_TEXT.splitlines()
    reordered = "\n".join(reversed(lines))
    assert dict(summary(parse_paths(reordered))) == pytest.approx(dict(summary(parse_paths(SUPPLY_TEXT))))


@pytest.mark.parametrize(
    "garble",
    [
        ("path held = 0.0033 0.0\n", ""),
        ("path m1 = 1.0 0.0", "path m1 = 1.0"),
        ("path m1 = 1.0 0.0", "path m1 = one 0.0"),
        ("path m3 = -0.999 0.002", "path m3 = 0.999 0.002"),
        ("path zero_current = 5.0E-08", "path zero_current = 5.0E-07"),
        ("path opamp = 0.0023 -0.002", "path m1 = 0.0023 -0.002"),
    ],
)
def test_supply_garbled_input_fails(garble):
    print(f"breakdown test: garbled supply output {garble[1][:20]!r}")
    text = SUPPLY_TEXT.replace(*garble)
    assert text != SUPPLY_TEXT
    with pytest.raises(SupplyError):
        summary(parse_paths(text))


CELLS = """\
.subckt vitane_core vdd vss vg va vb vref ibn
xm1_1 va vg m1_source_1 vdd sg13_lv_pmos w=4u l=8u ng=1
xm1_degeneration_1 vdd m1_source_1 vss rppd w=0.5u l=96u
xm3_1 vref vg m3_source_1 vdd sg13_lv_pmos w=4u l=8u ng=1
.ends vitane_core
.subckt vitane_opamp vdd vss inp inn out ibn
.ends vitane_opamp
.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap
xzero ready vg vref vss_startup sg13_lv_nmos w=0.3u l=8u
.ends vitane_startup
"""


def test_split_rails():
    print("breakdown test: rails split by mirror row")
    cells, deck, names = split_rails(CELLS, "rtrim4 vdd trim4 1k\n")
    assert "xm1_degeneration_1 vdd_m1 m1_source_1 vss rppd" in cells
    assert "xm3_1 vref vg m3_source_1 vdd_m3 sg13_lv_pmos" in cells
    assert "vrail_m1 vdd_m1 vdd dc 0 ac 0" in cells
    assert "xzero ready vg_zero vref_zero vss_startup" in cells
    assert "rtrim4 vdd_trim trim4 1k" in deck
    assert names == [
        "@v.xdut.xcore.vrail_m1[acmag]", "@v.xdut.xcore.vrail_m3[acmag]",
        "@v.xdut.xopamp.vrail_opamp[acmag]", "@vrail_trim[acmag]",
    ]
    with pytest.raises(SupplyError):
        split_rails(CELLS.replace("xzero ready vg vref", "xzero ready vg vss"), "rtrim4 vdd trim4 1k\n")


CASES = Path(__file__).resolve().parent / "cases" / "breakdown"
EXTRACTED = (CASES / "extracted_core.spice").read_text()
SCHEMATIC = (CASES / "schematic_core.spice").read_text()
EXTRACTED_GROUPS = {
    "x0": "xr1", "x1": "xr1", "x2": "xr2_upper", "x3": "xr2_upper", "x4": "xr2_lower", "x5": "xr2_lower",
    "x6": "xr3", "x7": "xr3", "x8": "dummies", "x9": "xm1", "x11": "xm1", "x10": "xm1_degeneration",
    "x12": "xm1_degeneration", "x13": "xm3", "x14": "xm3_degeneration", "x15": "xq1", "x16": "xq2", "x17": "xq2",
}


def test_extracted_devices_map_to_the_schematic():
    print("breakdown test: Magic's numbered devices mapped to the schematic's by their nets")
    assert core_groups(EXTRACTED, SCHEMATIC) == EXTRACTED_GROUPS


def test_schematic_maps_to_itself():
    print("breakdown test: the schematic's devices keep their names")
    groups = core_groups(SCHEMATIC, SCHEMATIC)
    assert groups["xr1"] == "xr1" and groups["xm1_2"] == "xm1" and groups["xm1_degeneration_2"] == "xm1_degeneration"
    assert groups["xq2_002"] == "xq2" and groups["xr2_lower"] == "xr2_lower"


def test_string_without_its_tap_label_joins_both_halves():
    print("breakdown test: R2's tap unnamed in the extraction")
    groups = core_groups(EXTRACTED.replace("r2_tap", "net_99_1"), SCHEMATIC)
    assert {groups[name] for name in ("x2", "x3", "x4", "x5")} == {"xr2_lower+xr2_upper"}
    assert groups["x0"] == "xr1"


@pytest.mark.parametrize("garble", [
    ("X13 vref vg m3_source_1", "X13 vb vg m3_source_1"),
    ("X2 net_12_5_n0_3 r2_tap", "X2 net_12_5_n0_3 net_99_1"),
    ("X15 va va vss", "X15 vref vref vss"),
    (".subckt vitane_core vdd", ".subckt vitane_core_other vdd"),
])
def test_extracted_device_without_a_match_fails(garble):
    print(f"breakdown test: extracted core with {garble[1]!r}")
    text = EXTRACTED.replace(*garble)
    assert text != EXTRACTED
    with pytest.raises(ProbeError):
        core_groups(text, SCHEMATIC)


EXTRACTED_NOISE = """\
onoise_n.xdut.xcore.x0.nr1 = 3.0e-08
onoise_n.xdut.xcore.x0.nr1_body thermal noise = 3.0e-08
onoise_n.xdut.xcore.x1.nr1 = 4.0e-08
onoise_n.xdut.xcore.x1.nr1_body thermal noise = 4.0e-08
onoise_n.xdut.xcore.x9.nsg13_lv_pmos = 6.0e-08
onoise_n.xdut.xcore.x9.nsg13_lv_pmos_flicker = 6.0e-08
onoise_n.xdut.xcore.x11.nsg13_lv_pmos = 8.0e-08
onoise_n.xdut.xcore.x11.nsg13_lv_pmos_idid = 8.0e-08
onoise_q.xdut.xcore.x16.qnpn13g2 = 2.0e-08
onoise_q.xdut.xcore.x17.qnpn13g2 = 2.0e-08
onoise_spectrum = 1.1532562595e-07
"""


def test_noise_of_the_extracted_core_groups_by_schematic_device():
    print("breakdown test: noise of R1's units and M1's units on the extracted core")
    grouped = groups(devices(parse_print_all(EXTRACTED_NOISE)), core_groups(EXTRACTED, SCHEMATIC))
    assert list(grouped) == ["xcore.xm1", "xcore.xr1", "xcore.xq2"]
    assert math.sqrt(grouped["xcore.xr1"]["total"]) == pytest.approx(5e-8)
    assert math.sqrt(grouped["xcore.xm1"]["total"]) == pytest.approx(1e-7)
    assert math.sqrt(grouped["xcore.xm1"]["flicker"]) == pytest.approx(6e-8)
    assert math.sqrt(grouped["xcore.xq2"]["total"]) == pytest.approx(2 ** 0.5 * 2e-8)


def test_extracted_rails_split_by_mirror_row():
    print("breakdown test: rails of the extracted core split by mirror row")
    cells, _, names = split_rails(EXTRACTED, "rtrim4 vdd trim4 1k\n", SCHEMATIC)
    lines = cells.splitlines()
    assert "X9 va vg net_261_18_12_4 vdd_m1 sg13_lv_pmos" in cells
    assert "X12 vdd_m1 net_270_86_12_4 vss rppd l=0.192m w=0.5u b=0" in lines
    assert "X14 vdd_m3 m3_source_1 vss rppd l=0.192m w=0.5u b=0" in lines
    assert "X8 vdd vdd vss rppd l=0.192m w=0.5u b=0" in lines
    assert "C2 vdd vg 3.1f" in lines
    assert names == ["@v.xdut.xcore.vrail_m1[acmag]", "@v.xdut.xcore.vrail_m3[acmag]",
                     "@v.xdut.xopamp.vrail_opamp[acmag]", "@vrail_trim[acmag]"]


def test_supply_probe_takes_the_window_from_the_deck():
    print("breakdown test: the supply probe's window check and a deck without the window")
    cells = CELLS
    deck = ("rtrim4 vdd trim4 1k\n.param vref_low=0.582 vref_high=0.618\n"
            ".csparam vref_low={vref_low} vref_high={vref_high}\n.control\nop\n.endc\n")
    _, probe = supply_probe_deck(cells, deck)
    assert "if v(vref) < vref_low | v(vref) > vref_high" in probe
    assert "0.582" not in probe.split(".control")[1]
    with pytest.raises(SupplyError, match="window"):
        supply_probe_deck(cells, deck.replace(".csparam vref_low={vref_low} vref_high={vref_high}\n", ""))
