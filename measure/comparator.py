"""Re-arm and release thresholds of the start-up's comparator"""

import numpy as np

from measure.sag import crossings
from measure.traces import run_post, TraceError, read_columns, run_folder

SWEEP_START_S = 100e-6


def thresholds(time, difference, kick_gate, rail):
    """vref - va_tap at the kick's first rise after the sweep starts, and at its next fall."""
    after = time >= SWEEP_START_S
    time, difference = time[after], difference[after]
    rising, falling = crossings(time, kick_gate[after], rail[after])
    if not rising:
        raise TraceError("the kick never came on during the sweep, so there is no re-arm threshold")
    later = [t for t in falling if t > rising[0]]
    if not later:
        raise TraceError("the kick never let go after the re-arm, so there is no release threshold")
    rearm = _at(time, difference, rising[0])
    release = _at(time, difference, later[0])
    return rearm, release


def _at(time, values, instant):
    return values[int(np.argmin(np.abs(time - instant)))]


def main():
    trace = read_columns(run_folder() / "comparator.txt", 4)
    rearm, release = thresholds(trace[:, 0], trace[:, 1], trace[:, 2], trace[:, 3])
    print(f"rearm_mv = {rearm * 1e3:.3f}")
    print(f"release_mv = {release * 1e3:.3f}")
    print(f"hysteresis_mv = {(release - rearm) * 1e3:.3f}")


if __name__ == "__main__":
    run_post(main)
