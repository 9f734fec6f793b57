"""The excursion figure names every net of the start-up"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"vdd_startup", "vss_startup"}
# the bench's names for the core nets at the start-up's pins
PORTS = {"vg": "xdut.vg", "vref": "vref", "va": "xdut.va", "va_tap": "xdut.va_tap"}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2}


def startup_nets(text):
    """Every net of the start-up's subcircuit but its rails, in the bench's names."""
    match = re.search(r"^\.subckt vitane_startup (.*?)\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError("no vitane_startup subcircuit")
    ports = match.group(1).split()
    nets = set()
    for line in match.group(2).splitlines():
        if not line.startswith("x"):
            continue
        fields = line.split()
        model = next((field for field in fields if field in TERMINALS), None)
        if model is None:
            raise ValueError(f"a device of unknown kind: {line}")
        for net in fields[1:1 + TERMINALS[model]]:
            if net in RAILS:
                continue
            nets.add(PORTS[net] if net in ports else f"xdut.xstartup.{net}")
    return nets


def bench_nodes(text):
    """The names in the bench's 'set startup_nodes = ( ... )', across continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^set startup_nodes = \((.*?)\)", joined, re.M)
    if not match:
        raise ValueError("no startup_nodes list")
    return set(match.group(1).split())


def test_known_subcircuit():
    print("excursion test: nets of a two-device subcircuit")
    text = """.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap
xa inner vg vdd_startup vdd_startup sg13_lv_pmos w=1u l=1u
xb inner vref vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xc inner vdd_startup cap_cmim w=8u l=8u
.ends vitane_startup
"""
    assert startup_nets(text) == {"xdut.xstartup.inner", "xdut.vg", "vref"}


def test_unknown_device_fails():
    print("excursion test: a device of a kind the parser does not know")
    text = ".subckt vitane_startup vdd_startup vss_startup vg vref va va_tap\nxa a b c d weird\n.ends\n"
    with pytest.raises(ValueError):
        startup_nets(text)


@pytest.mark.parametrize("bench", ["benches/startup.sp", "benches/dip.sp"])
def test_bench_lists_every_net(bench):
    print(f"excursion test: {bench} against ip/vitane_startup.spice")
    nets = startup_nets((ROOT / "ip/vitane_startup.spice").read_text())
    text = (ROOT / bench).read_text()
    listed = bench_nodes(text)
    assert listed == nets, f"missing {sorted(nets - listed)}, not in the start-up {sorted(listed - nets)}"
    assert 'echo "startup_excursion_v = $&excursion"' in text
