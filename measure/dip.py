"""Recovery of vref after a rail dip"""

import numpy as np

from measure.settle import settle_time
from measure.traces import run_post, TraceError, read_columns, run_folder

DIP_START_S = 100e-6
FLOOR_TOLERANCE_V = 1e-3
BEFORE_S = 50e-6


def recovery(time, vref, source):
    """Recovery after the dip in seconds, and the shift of vref's final value from before the dip in volts."""
    before = (time >= DIP_START_S - BEFORE_S) & (time <= DIP_START_S)
    if np.count_nonzero(before) < 2:
        raise TraceError("the trace holds no locked window before the dip")
    dipped = time >= DIP_START_S
    if np.count_nonzero(dipped) < 3:
        raise TraceError("the trace ends before the dip")
    # from the dip's floor on, settle_time finds the rail's return through 1.08 V
    floor = np.min(source[dipped])
    first_at_floor = np.nonzero(dipped & (source <= floor + FLOOR_TOLERANCE_V))[0][0]
    after = time >= time[first_at_floor]
    if np.count_nonzero(after) < 3:
        raise TraceError("the trace ends at the dip's floor")
    seconds = settle_time(time[after], vref[after], source[after])
    shift = vref[-1] - np.mean(vref[before])
    return seconds, shift


def main():
    trace = read_columns(run_folder() / "dip.txt", 3)
    seconds, shift = recovery(trace[:, 0], trace[:, 1], trace[:, 2])
    print(f"recover_us = {seconds * 1e6:.3f}")
    print(f"vref_shift_mv = {shift * 1e3:.3f}")


if __name__ == "__main__":
    run_post(main)
