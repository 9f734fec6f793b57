#!/usr/bin/env python3
"""Vitane datasheet plots"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.drift import box_drift  # noqa: E402
from measure.loop import loop_gain, phase_margin  # noqa: E402
from measure.settle import settle_time  # noqa: E402
from measure.traces import TraceError, read_columns, VREF_WINDOW  # noqa: E402
from scripts import records  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", -20: "tab:blue", 85: "tab:red"}
STARTUP_TEMPS = [-20, 85]
SIMULATED_VIEW = "core as its extracted layout, op-amp, start-up and trim as schematics"
RECORDED_VIEWS = {"extracted": SIMULATED_VIEW}
MODEL_VIEW = "model, from block benches"
TRANSISTOR_VIEW = "transistors, extracted core and schematic blocks"
LIMITS = ROOT / "signoff" / "vitane.limits.toml"
NOISE_BAND_HZ = (0.1, 10.0)
# The bench prints noise_pp_uv to 0.1 uV and writes the record to 6 digits.
PEAK_TO_PEAK_TOLERANCE_UV = 0.5
SIZE_INCHES, DPI = (8, 5), 100


class PlotError(Exception):
    pass


# trace readers

def run_folder(runs, bench, run):
    """One run's folder under a signoff sim --out folder."""
    folder = Path(runs) / "spec" / bench / run
    if not folder.is_dir():
        raise TraceError(f"run folder {folder} is missing")
    return folder


def read_drift(folder):
    """Temperature and vref, sorted, from the drift bench's two sweeps out of 25 C."""
    trace = np.vstack([read_columns(folder / "drift_cold.txt", 2), read_columns(folder / "drift_hot.txt", 2)])
    temp, keep = np.unique(trace[:, 0], return_index=True)
    return temp, trace[keep, 1]


def read_startup(folder):
    """Time, vref and the supply source of the startup bench."""
    trace = read_columns(folder / "startup.txt", 3)
    if np.any(np.diff(trace[:, 0]) < 0):
        raise TraceError(f"{folder / 'startup.txt'}: time runs backwards")
    return trace[:, 0], trace[:, 1], trace[:, 2]


def read_spectrum(path):
    """Frequency and one real figure, from a spectrum deck's trace."""
    trace = read_columns(path, 2)
    if np.any(trace[:, 0] <= 0) or np.any(np.diff(trace[:, 0]) <= 0):
        raise TraceError(f"{path}: frequencies are not positive and rising")
    return trace[:, 0], trace[:, 1]


def read_loop(folder):
    """Frequency and complex loop gain from the loop bench's two injections."""
    voltage = read_columns(folder / "loop_voltage.txt", 5)
    current = read_columns(folder / "loop_current.txt", 3)
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
        raise TraceError(f"{folder}: the two injections were not run at the same frequencies")
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
                     current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], gain


def read_named(path, names=None):
    """A table that np.savetxt wrote under a header of column names, and those names"""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} is missing")
    first = path.read_text().split("\n", 1)[0]
    if not first.startswith("#"):
        raise TraceError(f"{path}: no header of column names")
    found = first[1:].replace(",", " ").split()
    if names is not None:
        if found[:len(names)] != list(names):
            raise TraceError(f"{path}: columns {found[:len(names)]}, expected {list(names)}")
        found = list(names)
    return read_columns(path, len(found)), found


def read_model_vref(folder):
    """Temperature, the model's vref and the transistors' vref, from the model bench"""
    trace, _ = read_named(folder / "model_vref.txt", ("temperature_c", "model_vref_v", "transistor_vref_v"))
    if np.any(np.diff(trace[:, 0]) <= 0):
        raise TraceError(f"{folder / 'model_vref.txt'}: temperatures are not rising")
    return trace[:, 0], trace[:, 1], trace[:, 2]


def read_model_noise(folder):
    """Frequency, the total density at vref and each source's, by name"""
    path = folder / "model_noise.txt"
    trace, names = read_named(path)
    if names[:2] != ["frequency_hz", "total"] or len(names) < 3:
        raise TraceError(f"{path}: columns {names}, expected frequency_hz, total and the sources")
    if np.any(trace[:, 0] <= 0) or np.any(np.diff(trace[:, 0]) <= 0):
        raise TraceError(f"{path}: frequencies are not positive and rising")
    if np.any(trace[:, 1:] < 0):
        raise TraceError(f"{path}: a negative density")
    sources = {name.replace("_", " "): trace[:, column] for column, name in enumerate(names[2:], start=2)}
    return trace[:, 0], trace[:, 1], sources


def read_noise_record(folder):
    """Time and vref noise of the model's seeded record"""
    path = folder / "noise_record.txt"
    trace, _ = read_named(path, ("time_s", "vref_noise_v"))
    if np.any(np.diff(trace[:, 0]) <= 0):
        raise TraceError(f"{path}: time does not rise")
    return trace[:, 0], trace[:, 1]


def read_model_samples(folder):
    """The model's untrimmed vref over its mismatch samples, and their seed"""
    path = folder / "model_vref_samples.txt"
    trace, _ = read_named(path, ("untrimmed_v", "trimmed_v"))
    seed = re.search(r"\bseed (\d+)", path.read_text().split("\n", 1)[0])
    if not seed:
        raise TraceError(f"{path}: the header names no seed")
    return trace[:, 0], int(seed.group(1))


def read_figure(path, name):
    """One figure that a command bench printed as 'name = value'"""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"log {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise TraceError(f"{path}: {len(lines)} lines give {name}, expected one")
    match = re.fullmatch(r"\s*\S+\s*=\s*([-+0-9.eE]+)\s*", lines[0])
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise TraceError(f"{path}: not a number: {lines[0]!r}") from None


def peak_to_peak(values):
    return float(np.max(values) - np.min(values))


def check_peak_to_peak(trace_uv, logged_uv):
    if abs(trace_uv - logged_uv) > PEAK_TO_PEAK_TOLERANCE_UV:
        raise TraceError(f"the record's peak to peak is {trace_uv:.2f} uV but the bench printed noise_pp_uv = {logged_uv:g}")


def read_limits(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TraceError(f"limits {path}: {error}") from None


def spec_limit(name, key, path=LIMITS):
    """One limit of a named spec row"""
    rows = [row for row in read_limits(path).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(key), (int, float)):
        raise TraceError(f"limits {path}: no {key} for spec {name}")
    return float(rows[0][key])


def corner_temperature(corner, path=LIMITS):
    rows = [row for row in read_limits(path).get("corner", []) if row.get("name") == corner]
    if len(rows) != 1 or not isinstance(rows[0].get("temp"), (int, float)):
        raise TraceError(f"limits {path}: no temperature for corner {corner}")
    return float(rows[0]["temp"])


def record_notes(path):
    """The command and view lines of a record table's header."""
    notes = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            break
        key, _, value = line[1:].strip().partition(": ")
        if key in ("command", "view") and value:
            notes[key] = value
    if set(notes) != {"command", "view"}:
        raise TraceError(f"{path}: the header names no command and view")
    if notes["view"] not in RECORDED_VIEWS:
        raise TraceError(f"{path}: unknown view {notes['view']!r}")
    return notes


def read_trim(path):
    """The 32 levels of one corner's trim sweep, code 0 first."""
    table = _record_table(path)
    if len(table) != 1 or table[0]["status"] != "ok":
        raise TraceError(f"{path}: expected one finished run")
    try:
        levels = np.array([float(table[0][f"vref_code_{code}"]) for code in range(32)])
    except (KeyError, ValueError) as error:
        raise TraceError(f"{path}: no readable vref_code value ({error})") from None
    return levels, record_notes(path)


def read_mismatch(path):
    """vref of the samples that finished, and how many ran."""
    table = _record_table(path)
    values, failed = [], []
    for row in table:
        if row["status"] != "ok":
            failed.append(row["run"])
            continue
        try:
            values.append(float(row["vref_untrimmed_v"]))
        except (KeyError, ValueError):
            raise TraceError(f"{path}: run {row['run']} has no readable vref_untrimmed_v") from None
    if not values:
        raise TraceError(f"{path}: no sample finished")
    return np.array(values), failed, record_notes(path)


def _record_table(path):
    try:
        return records.read_csv(path)
    except records.RecordError as error:
        raise TraceError(str(error)) from None


# figures

def figure(title, caption, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plot, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    plot.suptitle(title, fontsize=11)
    lines = []
    for part in caption_parts(caption):
        note = f", {part['note']}" if part["note"] else ""
        lead = f"{part['label']} from " if part.get("label") else ""
        lines += [f"{lead}{part['command']}{note}", part["where"]]
    plot.text(0.5, 0.01, "\n".join(lines), ha="center", va="bottom", fontsize=7.5, color="0.25", wrap=True)
    plot.words = (title, caption)
    return plot, [row[0] for row in axes]


def save(plot, path):
    title, caption = plot.words
    parts = caption_parts(caption)
    plot.tight_layout(rect=(0, 0.01 + 0.06 * len(parts), 1, 1))
    commands = " and ".join(part["command"] for part in parts)
    plot.savefig(path, dpi=DPI, metadata={"Title": title, "Description": f"Generated by scripts/plots.py from {commands}"})
    import matplotlib.pyplot as plt
    plt.close(plot)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")
    print(f"plots: wrote {path} ({size // 1000} kB)")
    return Path(path), title, caption


def caption_of(command, corners, view=SIMULATED_VIEW, note="", label=""):
    return {"command": command, "note": note, "where": f"{corners}, {view}", "label": label, "more": []}


def caption_parts(caption):
    """A caption's own run, then the runs that it shows beside it"""
    return [caption] + caption.get("more", [])


def drift_plot(runs, command, out):
    plot, (axes,) = figure("VREF against temperature", caption_of(command, "corners tt, slow_cold, fast_hot"))
    for corner in CORNERS:
        temp, vref = read_drift(run_folder(runs, "drift", corner))
        drift = box_drift(temp, vref)
        axes.plot(temp, vref * 1e3, "o-", markersize=3, color=COLOURS[corner], label=f"{corner}, {drift:.2f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(alpha=0.3)
    axes.legend(title="corner, box drift")
    return save(plot, out / "vref_temperature.png")


def startup_plot(runs, command, out, ramp_us):
    long_ramp = ramp_us >= 1000
    scale, unit = (1e3, "ms") if long_ramp else (1e6, "us")
    shown = 10.4e-3 if long_ramp else 100e-6
    title = f"Start-up on a {ramp_us / 1000:g} ms rail ramp" if long_ramp else f"Start-up on a {ramp_us:g} us rail ramp"
    plot, (axes,) = figure(title, caption_of(command, "corner tt at -20 and 85 C"))
    run_ends = []
    for temp in STARTUP_TEMPS:
        folder = run_folder(runs, "startup", f"tt_ramp_us_{float(ramp_us)}_temp_{float(temp)}")
        time, vref, supply = read_startup(folder)
        run_ends.append(time[-1])
        settle_us = settle_time(time, vref, supply) * 1e6
        near = time <= shown
        colour = COLOURS[temp]
        axes.plot(time[near] * scale, supply[near], "--", color=colour, linewidth=1, label=f"supply, {temp} C")
        settled = f"settles {settle_us:.1f} us after 1.08 V" if settle_us > 0 else "settled before 1.08 V"
        axes.plot(time[near] * scale, vref[near], "-", color=colour, label=f"vref, {temp} C, {settled}")
    axes.axhline(1.08, color="0.5", linewidth=0.8, linestyle=":", label="1.08 V")
    axes.set_xlabel(f"time ({unit})" + ("" if long_ramp else f", the first {shown * 1e6:g} us of {max(run_ends) * 1e6:.0f} us"))
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, shown * scale)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left" if long_ramp else "center right")
    return save(plot, out / f"startup_{'10ms' if long_ramp else '10us'}.png")


def noise_plot(runs, command, out):
    plot, (axes,) = figure("Output noise density", caption_of(command, "corners tt, slow_cold, fast_hot"))
    for corner in CORNERS:
        frequency, density = read_spectrum(run_folder(runs, "noise_spectrum", corner) / "noise_spectrum.txt")
        at_10k = np.exp(np.interp(np.log(1e4), np.log(frequency), np.log(density))) * 1e9
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], label=f"{corner}, {at_10k:.0f} nV/rtHz at 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at VREF (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    return save(plot, out / "noise_density.png")


def psrr_plot(runs, command, out):
    plot, (axes,) = figure("Supply rejection, both rails", caption_of(command, "corners tt, slow_cold, fast_hot"))
    for corner in CORNERS:
        frequency, rejection = read_spectrum(run_folder(runs, "psrr_spectrum", corner) / "psrr_spectrum.txt")
        at_1k = np.interp(np.log(1e3), np.log(frequency), rejection)
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=f"{corner}, {at_1k:.1f} dB at 1 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    return save(plot, out / "psrr.png")


def loop_plot(runs, command, out):
    plot, (gain_axes, phase_axes) = figure("Loop gain around the core, 2 pF on VREF",
                                           caption_of(command, "corners tt, slow_cold, fast_hot"), rows=2)
    for corner in CORNERS:
        frequency, gain = read_loop(run_folder(runs, "loop", corner))
        margin, crossover = phase_margin(frequency, gain)
        if crossover is None:
            raise TraceError(f"loop at {corner}: no unity crossing with negative feedback")
        label = f"{corner}, {margin:.1f} deg at {crossover / 1e3:.0f} kHz"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=label)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    gain_axes.legend(title="corner, phase margin", fontsize=8)
    return save(plot, out / "loop_gain.png")


def trim_plot(tables, out):
    levels, notes = {}, []
    for corner in CORNERS:
        levels[corner], note = read_trim(tables[corner])
        notes.append(note["command"])
    common = " ".join(notes[0].split("--corner")[0].split())
    plot, (axes,) = figure("Trim transfer over the 32 codes, 10000 (16) untrimmed",
                           caption_of(f"{common} --corner CORNER", "corners tt, slow_cold, fast_hot",
                                      RECORDED_VIEWS[note["view"]], "one run a corner, recorded in records/trim_CORNER.csv"))
    codes = np.arange(32)
    for corner in CORNERS:
        step = (levels[corner][0] - levels[corner][31]) / 31 * 1e3
        axes.plot(codes, levels[corner], "o-", markersize=3, color=COLOURS[corner], label=f"{corner}, mean step {step:.2f} mV")
    axes.axhline(0.6, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("trim code (trim4 to trim0 as a binary number)")
    axes.set_ylabel("VREF (V)")
    axes.set_xticks(range(0, 32, 4))
    axes.grid(alpha=0.3)
    axes.legend()
    return save(plot, out / "trim_transfer.png")


def mismatch_plot(table, runs, command, out):
    values, failed, notes = read_mismatch(table)
    model, seed = read_model_samples(run_folder(runs, "model", "tt"))
    low, high = VREF_WINDOW
    numbers = ", ".join(run.rsplit("_", 1)[-1] for run in failed)
    unfinished = f" ({'samples' if len(failed) > 1 else 'sample'} {numbers} did not)" if failed else ""
    caption = caption_of(notes["command"], f"corner tt, {len(values)} of {len(values) + len(failed)} samples finished{unfinished}",
                         RECORDED_VIEWS[notes["view"]], "recorded in records/mismatch_200.csv")
    caption["more"].append(caption_of(command, f"corner tt, {len(model):,} samples, seed {seed}", MODEL_VIEW,
                                      label="The model's distribution"))
    plot, (axes,) = figure("VREF before trim over mismatch samples", caption)
    # Both histograms are densities over the same bins, so that 200 and 1,000 samples compare.
    bins = np.linspace(min(values.min(), model.min()) * 1e3, max(values.max(), model.max()) * 1e3, 41)
    axes.hist(values * 1e3, bins=bins, density=True, color="tab:blue", alpha=0.7,
              label=f"{len(values)} recorded samples, mean {values.mean() * 1e3:.1f} mV, sigma {values.std(ddof=1) * 1e3:.2f} mV")
    axes.hist(model * 1e3, bins=bins, density=True, histtype="step", color="black", linewidth=1.3,
              label=f"model, {len(model):,} samples, mean {model.mean() * 1e3:.1f} mV, sigma {model.std(ddof=1) * 1e3:.2f} mV")
    for edge in (low, high):
        axes.axvline(edge * 1e3, color="tab:red", linewidth=1)
    axes.axvspan(low * 1e3, high * 1e3, color="tab:red", alpha=0.06, label=f"{low * 1e3:.0f} to {high * 1e3:.0f} mV window")
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("share of samples per mV")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return save(plot, out / "vref_mismatch.png")


def model_vref_plot(runs, command, out):
    limit_mv = spec_limit("model_agreement", "max")
    caption = caption_of(command, "corners tt, slow_cold, fast_hot",
                         f"{MODEL_VIEW} (dashed), and {TRANSISTOR_VIEW} (solid)")
    plot, (vref_axes, error_axes) = figure("VREF of the model and of the transistors", caption, rows=2)
    for corner in CORNERS:
        temp, model, transistor = read_model_vref(run_folder(runs, "model", corner))
        error = (model - transistor) * 1e3
        colour = COLOURS[corner]
        vref_axes.plot(temp, transistor * 1e3, "o-", markersize=3, color=colour)
        vref_axes.plot(temp, model * 1e3, "s--", markersize=3, color=colour)
        error_axes.plot(temp, error, "o-", markersize=3, color=colour, label=f"{corner}, largest {np.max(np.abs(error)):.3f} mV")
    for sign in (1, -1):
        error_axes.axhline(sign * limit_mv, color="tab:red", linewidth=1, linestyle=":",
                           label=f"model_agreement limit, {limit_mv:g} mV either way" if sign > 0 else None)
    error_axes.axhline(0, color="0.5", linewidth=0.8)
    error_axes.set_ylim(-1.3 * limit_mv, 1.3 * limit_mv)
    vref_axes.set_ylabel("VREF (mV)")
    error_axes.set_ylabel("model less\ntransistors (mV)")
    error_axes.set_xlabel("temperature (C)")
    for axes in (vref_axes, error_axes):
        axes.grid(alpha=0.3)
    vref_axes.margins(y=0.3)
    vref_axes.plot([], [], "-", color="0.3", label="transistors")
    vref_axes.plot([], [], "--", color="0.3", label="model")
    handles, labels = vref_axes.get_legend_handles_labels()
    vref_axes.legend(handles[-2:], labels[-2:], fontsize=7, ncol=2, loc="lower center")
    error_axes.legend(fontsize=7, ncol=2)
    return save(plot, out / "model_vref.png")


def model_noise_plot(runs, command, out):
    temp_c = corner_temperature("tt")
    plot, (axes,) = figure("Noise density at VREF by source, model", caption_of(command, f"corner tt at {temp_c:g} C", MODEL_VIEW))
    frequency, density, sources = read_model_noise(run_folder(runs, "model", "tt"))
    axes.axvspan(*NOISE_BAND_HZ, color="0.5", alpha=0.15, label=f"{NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz")
    axes.loglog(frequency, density * 1e9, color="black", linewidth=2, label="total")
    for name, part in sources.items():
        if np.all(part > 0):
            axes.loglog(frequency, part * 1e9, linewidth=1, label=name)
        else:
            # Log axes drop zeros, so a source that is zero somewhere is drawn where it is not.
            shown = part > 0
            axes.loglog(frequency[shown], part[shown] * 1e9, linewidth=1, label=f"{name}, zero at {np.sum(~shown)} points")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at VREF (nV/rtHz)")
    # minor grid lines under eight traces take the picture over 100 kB
    axes.grid(alpha=0.3, which="major")
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    return save(plot, out / "model_noise.png")


def noise_record_plot(runs, command, out):
    temp_c = corner_temperature("tt")
    folder = run_folder(runs, "model", "tt")
    time, noise = read_noise_record(folder)
    spread_uv = peak_to_peak(noise) * 1e6
    check_peak_to_peak(spread_uv, read_figure(folder / "command.log", "noise_pp_uv"))
    plot, (axes,) = figure(f"VREF noise from {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz, a {time[-1] - time[0] + time[1]:.0f} s record",
                           caption_of(command, f"corner tt at {temp_c:g} C", MODEL_VIEW, "a seeded record made from the model's spectrum"))
    axes.plot(time, noise * 1e6, color="tab:blue", linewidth=0.7, label=f"vref noise, {spread_uv:.1f} uV peak to peak")
    for value in (noise.max(), noise.min()):
        axes.axhline(value * 1e6, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time (s)")
    axes.set_ylabel("vref noise (uV)")
    axes.set_xlim(time[0], time[-1])
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    return save(plot, out / "noise_record.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/plots", help="the folder that holds each bench's signoff sim --out")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--page", help="an RST page that shows every plot, written when all are drawn")
    parser.add_argument("--command", action="append", default=[], metavar="BENCH=COMMAND",
                        help="the signoff sim command that made a bench's runs")
    arguments = parser.parse_args(argv)
    commands = dict(entry.split("=", 1) for entry in arguments.command)
    runs, out = Path(arguments.runs), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    record = ROOT / "records"
    plots = [
        ("drift", "drift", lambda command: drift_plot(runs / "drift", command, out)),
        ("startup 10 us", "startup", lambda command: startup_plot(runs / "startup", command, out, 10)),
        ("startup 10 ms", "startup", lambda command: startup_plot(runs / "startup", command, out, 10000)),
        ("noise", "noise_spectrum", lambda command: noise_plot(runs / "noise_spectrum", command, out)),
        ("psrr", "psrr_spectrum", lambda command: psrr_plot(runs / "psrr_spectrum", command, out)),
        ("loop", "loop", lambda command: loop_plot(runs / "loop", command, out)),
        ("trim", None, lambda command: trim_plot({corner: record / f"trim_{corner}.csv" for corner in CORNERS}, out)),
        ("mismatch", "model", lambda command: mismatch_plot(record / "mismatch_200.csv", runs / "model", command, out)),
        ("model vref", "model", lambda command: model_vref_plot(runs / "model", command, out)),
        ("model noise", "model", lambda command: model_noise_plot(runs / "model", command, out)),
        ("noise record", "model", lambda command: noise_record_plot(runs / "model", command, out)),
    ]
    failed, drawn = [], []
    for name, bench, draw in plots:
        print(f"plots: drawing {name}")
        if bench and bench not in commands:
            failed.append(f"{name}: no --command for {bench}")
            continue
        try:
            drawn.append(draw(commands.get(bench)))
        except (TraceError, PlotError) as error:
            failed.append(f"{name}: {error}")
    for failure in failed:
        print(f"plots: error: {failure}", file=sys.stderr)
    if failed:
        return 1
    if arguments.page:
        write_page(drawn, Path(arguments.page))
    return 0


def write_page(drawn, page):
    """The plots with their captions, for the datasheet."""
    text = [".. Generated by scripts/plots.py (make plots) with the plots in doc/plots. Do not edit.", "",
            "Datasheet plots", "===============", "",
            "Each plot names the run that made it under its title. The simulated plots come from runs of",
            "``signoff sim`` in build/plots, and the trim and mismatch plots from the recorded tables. The",
            "model plots come from the model bench, which builds VREF and its noise from block benches and",
            "also simulates the whole circuit, so that you can compare the two. The mismatch plot sets the",
            "model's samples beside the recorded ones. The start-up bench's trace holds vref and the supply",
            "source but not the supply current, so the start-up plots show no current.", ""]
    for path, title, caption in drawn:
        sentences = []
        for part in caption_parts(caption):
            note = f", {part['note']}" if part["note"] else ""
            lead = f"{part['label']} from" if part.get("label") else "From"
            sentences.append(f"{lead} ``{part['command']}``{note}, {part['where']}.")
        text += [f".. figure:: {Path(os.path.relpath(path, page.parent)).as_posix()}",
                 "", f"   {title}. {' '.join(sentences)}", ""]
    page.write_text("\n".join(text))
    print(f"plots: wrote {page}")


if __name__ == "__main__":
    sys.exit(main())
