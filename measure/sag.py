"""Kicks and the trigger's input while the rail sags below its range"""

import numpy as np

from measure.traces import run_post, TraceError, read_columns, run_folder

SAG_START_S = 300e-6
RAIL_TOLERANCE_V = 0.1


def crossings(time, signal, rail):
    """Rising and falling crossings of signal through half of rail, as two lists of times."""
    if len(time) < 2:
        raise TraceError("the trace holds fewer than two points")
    level = signal - 0.5 * rail
    above = level > 0
    rising, falling = [], []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        (rising if above[k + 1] else falling).append(time[k + 1])
    return rising, falling


def sag_figures(time, rail, kick_gate, ready):
    """Kicks and changes of state after the sag starts, and whether ready ends at a rail."""
    if time[-1] <= SAG_START_S:
        raise TraceError("the trace ends before the sag")
    after = time >= SAG_START_S
    rising, falling = crossings(time[after], kick_gate[after], rail[after])
    end_rail, end_ready = rail[-1], ready[-1]
    at_rail = bool(abs(end_ready) <= RAIL_TOLERANCE_V or abs(end_rail - end_ready) <= RAIL_TOLERANCE_V)
    return len(rising), len(rising) + len(falling), at_rail, end_ready


def main():
    trace = read_columns(run_folder() / "sag.txt", 5)
    kicks, changes, at_rail, end_ready = sag_figures(trace[:, 0], trace[:, 1], trace[:, 2], trace[:, 3])
    print(f"sag_kicks = {kicks}")
    print(f"sag_changes = {changes}")
    print(f"ready_end_v = {end_ready:.4f}")
    print(f"ready_at_rail = {int(at_rail)}")


if __name__ == "__main__":
    run_post(main)
