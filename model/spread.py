"""Vitane mismatch spread and yield"""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import blocks
from measure import records
from measure.window import read_window
from model.core import ModelError, best_trim, solve, thermal_voltage

COPIES = 30
SAMPLES = 1000
SEED = 7
WINDOW_V = read_window()
TRIMMED_WINDOW_V = (0.594, 0.606)
RECORD = Path(__file__).resolve().parent.parent / "records" / "mismatch_200.csv"

LIBRARY_SECTION = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$",
                             re.IGNORECASE)


SEED_OPTION = re.compile(r"^(\.option\s+)seed=\S*", re.IGNORECASE)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections in place of its plain ones, and a seed"""
    lines, changed, seeded = [], 0, 0
    for line in header.splitlines():
        match = LIBRARY_SECTION.match(line)
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed += 1
        if SEED_OPTION.match(line):
            line = SEED_OPTION.sub(lambda found: f"{found.group(1)}seed={seed}", line)
            seeded += 1
        lines.append(line)
    if changed != 5:
        raise ModelError(f"the header names {changed} of the five model sections that have mismatch")
    if seeded != 1:
        raise ModelError("the header has no seed option to set")
    return "\n".join(lines) + "\n"


def operating_point(path, columns):
    """The one row of a wrdata file of an operating point, without its scale"""
    table = blocks.read_table(path, columns + 1)
    if len(table) != 1:
        raise ModelError(f"{path.name} holds {len(table)} rows, not one operating point")
    return table[0, 1:]


def draws(low, diodes, mirrors, opamps, va):
    """Each copy's mismatch terms, relative to the copies' means

    Each copy of the core and the op-amp in the mismatch block bench gives one draw of the model's
    mismatch terms: a voltage in series with Q1 and with Q2, the resistors' relative errors, the
    mirror ratios and the op-amp's offset. Their sigmas then drive a seeded Monte Carlo of the model.
    """
    r2a = blocks.RESISTOR_PORT_V / low["va"]
    r3 = va / diodes["vref"]
    q1_current = diodes["va"] - va / r2a
    q2 = diodes["q2"]
    r2b = blocks.RESISTOR_PORT_V / low["vb"]
    r1_current = diodes["vb"] - va / r2b
    r1 = (va - q2) / r1_current
    # with the mirror on, the port source takes the diode's current less the mirror's
    m1 = diodes["va"] - mirrors["va"]
    m2 = diodes["vb"] - mirrors["vb"]
    m3 = diodes["vref"] - mirrors["vref"]
    if np.any(q1_current <= 0) or np.any(r1_current <= 0) or np.any(m2 <= 0):
        raise ModelError("a mismatch copy carries no diode or mirror current")
    slope = thermal_voltage(27.0)
    relative = lambda values: values / values.mean() - 1
    return {
        "vbe1_shift": -slope * np.log(q1_current / q1_current.mean()),
        "vbe2_shift": q2 - q2.mean() - slope * np.log(r1_current / r1_current.mean()),
        "r1": relative(r1), "r2a": relative(r2a), "r2b": relative(r2b), "r3": relative(r3),
        "k1": relative(m1 / m2), "k3": relative(m3 / m2),
        "offset": opamps - opamps.mean(),
    }


def monte_carlo(core, sigmas, samples=SAMPLES, seed=SEED):
    """VREF before trim over seeded draws of each mismatch term"""
    generator = np.random.default_rng(seed)
    result = np.empty(samples)
    for sample in range(samples):
        draw = {name: generator.normal(0, sigma) for name, sigma in sigmas.items()}
        changed = replace(core,
                          r1=core.r1 * (1 + draw["r1"]), r2a=core.r2a * (1 + draw["r2a"]),
                          r2b=core.r2b * (1 + draw["r2b"]), r3=core.r3 * (1 + draw["r3"]),
                          k1=core.k1 * (1 + draw["k1"]), k3=core.k3 * (1 + draw["k3"]),
                          offset=core.offset + draw["offset"],
                          vbe1_shift=draw["vbe1_shift"], vbe2_shift=draw["vbe2_shift"])
        result[sample] = solve(changed).vref
    return result


def fraction_inside(values, window):
    values = np.asarray(values)
    return float(np.mean((values >= window[0]) & (values <= window[1])))


def read_record(path=RECORD):
    """vref before trim from the recorded 200-sample transistor run, finished samples only"""
    try:
        table = records.read_csv(path)
        values = [float(row["vref_untrimmed_v"]) for row in table if row["status"] == "ok"]
    except records.RecordError as error:
        raise ModelError(f"the recorded run: {error}") from None
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{Path(path).name} has no readable vref_untrimmed_v in a finished run") from None
    return np.array(values), len(table)


def report(run, core, solution, point):
    """Mismatch copies at the corner, then the 1,000-sample yield and the recorded run beside it"""
    gate = f"{point['gate']:.6f}"
    names = ("va", "vb", "vref", "q2")
    readings = {step: {name: [] for name in names} for step in ("resistors", "diodes", "mirrors")}
    base = Path(run.header).read_text()
    for seed in range(1, COPIES + 1):
        header = run.folder / f"header_mismatch_{seed}.spice"
        header.write_text(mismatch_header(base, seed))
        run.simulate("spread.sp", header=header, seed=seed, low=blocks.RESISTOR_PORT_V,
                     va=f"{solution.va:.6f}", gate=gate, quiet=True)
        for step, values in readings.items():
            row = operating_point(run.folder / f"spread_{step}_{seed}.txt", len(names))
            for name, value in zip(names, row):
                values[name].append(value)
    low, diodes, mirrors = ({name: np.array(values) for name, values in readings[step].items()}
                            for step in ("resistors", "diodes", "mirrors"))

    # op-amp copies share one run
    header = run.folder / "header_mismatch_opamps.spice"
    header.write_text(mismatch_header(base, 1))
    copy = (blocks.DECKS / "spread_opamp.sp").read_text()
    opamps = "".join(copy.format(index=i, bias=f"{point['m4']:.6g}", gate=gate) for i in range(COPIES))
    run.simulate("spread_opamps.sp", header=header, copies=COPIES, va=f"{solution.va:.6f}",
                 gate=gate, opamps=opamps, opamp_vectors=" ".join(f"v(offset_{i})" for i in range(COPIES)))
    offsets = operating_point(run.folder / "spread_opamps.txt", COPIES)

    terms = draws(low, diodes, mirrors, offsets, solution.va)
    sigmas = {name: float(np.std(values, ddof=1)) for name, values in terms.items()}
    print(f"model: mismatch sigmas from {COPIES} copies: " + ", ".join(
        f"{name} {sigma * 1e3:.3f} mV" if name in ("vbe1_shift", "vbe2_shift", "offset")
        else f"{name} {sigma * 100:.3f} %" for name, sigma in sigmas.items()))

    vref = monte_carlo(core, sigmas)
    _, trimmed = best_trim(vref)
    np.savetxt(run.folder / "model_vref_samples.txt", np.column_stack([vref, trimmed]),
               header=f"untrimmed_v trimmed_v, {SAMPLES} samples, seed {SEED}", fmt="%.7g")
    recorded, attempted = read_record()
    _, recorded_trimmed = best_trim(recorded)
    print(f"model_sigma_mv = {np.std(vref, ddof=1) * 1e3:.3f}")
    print(f"yield_untrimmed_pct = {fraction_inside(vref, WINDOW_V) * 100:.1f}")
    print(f"yield_trimmed_pct = {fraction_inside(trimmed, TRIMMED_WINDOW_V) * 100:.1f}")
    print(f"model: recorded transistor run, {len(recorded)} of {attempted} samples: sigma "
          f"{np.std(recorded, ddof=1) * 1e3:.3f} mV, {fraction_inside(recorded, WINDOW_V) * 100:.1f} % "
          f"inside {WINDOW_V[0]} to {WINDOW_V[1]} V, "
          f"{fraction_inside(recorded_trimmed, TRIMMED_WINDOW_V) * 100:.1f} % within 1 % after trim")
    print(f"record_sigma_mv = {np.std(recorded, ddof=1) * 1e3:.3f}")
