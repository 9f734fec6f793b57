"""Vitane model bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, noise, spread
from model.core import ModelError, branch_current, output_voltage, solve, thermal_voltage

ROOT = Path(__file__).resolve().parent.parent

# temperature points, -20 to 85 C
TEMP_START, TEMP_STOP, TEMP_STEP = -20.0, 85.0, 15.0
TEMPERATURES = np.arange(TEMP_START, TEMP_STOP + TEMP_STEP / 2, TEMP_STEP)

# sweeps of the core block bench
PORT_SWEEP = (0.3, 0.85, 0.005)
GATE_BELOW_VDD = (0.95, 0.5)
GATE_STEP = 0.005

# noise analyses
NOISE_START_HZ, NOISE_STOP_HZ = 0.01, 1e6

# mirror ratios settle in a few passes, since they move little with the current
MIRROR_PASSES = 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


class Run:
    """One corner's run folder and its settings"""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp_c = float(os.environ["SIGNOFF_TEMP"])
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        except KeyError as missing:
            raise ModelError(f"{missing} is not set, so this is not a signoff run") from None
        except ValueError as garbled:
            raise ModelError(f"a corner setting is not a number: {garbled}") from None
        if not kit.is_dir():
            raise ModelError(f"the kit is not at {kit}")
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit, root=ROOT))

    def fields(self, **more):
        fields = {
            "header": self.header, "netlist": self.netlist, "root": ROOT,
            "temperatures": f"{TEMP_START:g} to {TEMP_STOP:g} C",
            "temp_start": TEMP_START, "temp_stop": TEMP_STOP, "temp_step": TEMP_STEP,
            "temperature": f"{self.temp_c:g}",
            "noise_start": NOISE_START_HZ, "noise_stop": NOISE_STOP_HZ,
        }
        fields.update(more)
        return fields

    def simulate(self, deck, quiet=False, **fields):
        """Write a deck from its template and run it, failing on any ngspice error"""
        text = (blocks.DECKS / deck).read_text().format(**self.fields(**fields))
        (self.folder / deck).write_text(text)
        log = self.folder / (Path(deck).stem + ".log")
        if not quiet:
            print(f"model: simulating {deck} at {self.corner}", flush=True)
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        failed = [line for line in text.splitlines()
                  if line.lower().startswith("error") or "simulation interrupted" in line.lower()]
        if status or failed:
            raise ModelError(f"{deck} failed (exit {status}): {failed[:1]}")
        return text


def pwl_table(temperatures, values):
    return ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temperatures, values))


def solve_with_mirror(ports, mirror, opamp=None):
    """The locked state with the mirror ratios read at the current it settles at"""
    point = None
    for _ in range(MIRROR_PASSES):
        solution = solve(blocks.core_at(ports, point, opamp))
        point = mirror.at_current(solution.current)
    return solve(blocks.core_at(ports, point, opamp)), point


def nearest_point(temp_c):
    """Index of the model's temperature point nearest temp_c"""
    return int(np.argmin(abs(TEMPERATURES - temp_c)))


def transistor_vref(run):
    start = TEMPERATURES[nearest_point(run.temp_c)]
    run.simulate("circuit.sp", sweep_start=f"{start:g}")
    hot = blocks.read_table(run.folder / "circuit_hot.txt", 5)
    cold = blocks.read_table(run.folder / "circuit_cold.txt", 5)
    table = np.vstack([cold[::-1], hot[1:]])
    if len(table) != len(TEMPERATURES) or not np.allclose(table[:, 0], TEMPERATURES):
        raise ModelError("the whole-circuit sweep does not hold the model's temperature points")
    # A false state is not refused here, because its vref then stands far from the model's and
    # vref_error_mv fails on it.
    return table


def model_vref(run):
    """Block benches, then the model's VREF(T) with the op-amp's offset"""
    gate_start = run.vdd - GATE_BELOW_VDD[0]
    gate_stop = run.vdd - GATE_BELOW_VDD[1]
    run.simulate("ports.sp", port_start=PORT_SWEEP[0], port_stop=PORT_SWEEP[1], port_step=PORT_SWEEP[2])
    ports = blocks.read_ports(run.folder / "resistors.txt", run.folder / "ports.txt", TEMPERATURES)
    run.simulate("mirror.sp", gate_start=f"{gate_start:.4f}", gate_stop=f"{gate_stop:.4f}",
                 gate_step=GATE_STEP)
    mirror = blocks.read_mirror(run.folder / "mirror.txt", TEMPERATURES)

    # first pass with an ideal op-amp, for the op-amp bench's conditions
    first = [solve_with_mirror(p, m) for p, m in zip(ports, mirror)]
    targets = [point["gate"] for _, point in first]
    run.simulate("opamp.sp",
                 common_table=pwl_table(TEMPERATURES, [s.va for s, _ in first]),
                 bias_table=pwl_table(TEMPERATURES, [point["m4"] for _, point in first]),
                 target_table=pwl_table(TEMPERATURES, targets))
    opamp = blocks.read_opamp(run.folder / "opamp_offset.txt", TEMPERATURES, targets)
    final = [solve_with_mirror(p, m, o) for p, m, o in zip(ports, mirror, opamp)]
    return ports, mirror, opamp, final


def report_dc(run, ports, opamp, final, circuit):
    print("model: T (C), model and transistor vref (V), difference (mV), offset (uV), k3")
    for (solution, point), op, row in zip(final, opamp, circuit):
        print(f"model: {solution.temp_c:6.1f}  {solution.vref:.6f}  {row[1]:.6f}  "
              f"{(solution.vref - row[1]) * 1e3:+.3f}  {op.offset * 1e6:+8.1f}  {point['k3']:.5f}")
    error = max(abs(s.vref - row[1]) for (s, _), row in zip(final, circuit)) * 1e3
    np.savetxt(run.folder / "model_vref.txt",
               [(s.temp_c, s.vref, row[1]) for (s, _), row in zip(final, circuit)],
               header="temperature_c model_vref_v transistor_vref_v", fmt="%.9g")
    print(f"first_order_error_mv = {first_order_gap(ports, final):.4f}")
    print(f"vref_error_mv = {error:.4f}")


def first_order_gap(ports, final):
    """Largest gap between the model and the first-order equation, VT ln 8 and an ideal mirror,
    at the model's VBE"""
    gaps = []
    for p, (solution, _) in zip(ports, final):
        core = p.core
        ideal = output_voltage(1.5, core.r3, branch_current(thermal_voltage(core.temp_c) * np.log(8),
                                                             solution.vbe1, core.r1, core.r2b))
        gaps.append(abs(ideal - solution.vref))
    return max(gaps) * 1e3


def main():
    """signoff runs this once for each corner with the blocks of its cell list in $SIGNOFF_NETLIST
    and the corner's models in $SIGNOFF_HEADER. It simulates the block benches and the whole circuit
    at that corner, builds the model from the block benches alone, and prints vref_error_mv and
    noise_pp_uv."""
    run = Run()
    circuit = transistor_vref(run)
    ports, mirror, opamp, final = model_vref(run)
    report_dc(run, ports, opamp, final, circuit)
    noise.report(run, ports, final, TEMPERATURES)
    if run.corner == "tt" and not run.seed:
        # the specification states mismatch at the typical corner, so the yield runs there
        nearest = nearest_point(run.temp_c)
        solution, point = final[nearest]
        spread.report(run, blocks.core_at(ports[nearest], point, opamp[nearest]), solution, point)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
