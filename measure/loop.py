"""Loop gain by Tian's method and its phase margin"""

import numpy as np

from measure.traces import run_post, TraceError, read_columns, run_folder

NO_MARGIN_DEG = -180.0


def loop_gain(voltage_x, voltage_y, current_x, injected=1.0):
    """Combine the two injections (Middlebrook's formula, as Tian's method uses it).

    Voltage injection: the probe source sits between the op-amp output (x) and the gates (y), and
    Tv = -Vx / Vy. Current injection into the gates: Ix flows through the probe into the op-amp
    output, Iy = injected - Ix into the gates, and Ti = Ix / Iy.
    """
    voltage_ratio = -voltage_x / voltage_y
    current_ratio = current_x / (injected - current_x)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing, with its sign; a loop with no crossing has none."""
    magnitude = np.abs(gain)
    if np.real(gain[0]) <= 0:
        # positive feedback at the lowest frequency
        return NO_MARGIN_DEG, None
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(crossings):
        return NO_MARGIN_DEG, None
    margins = []
    for k in crossings:
        # interpolate in log frequency
        fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        margin = 180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append((wrapped(margin), frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction))
    return min(margins)


def wrapped(margin):
    """A margin above 180 degrees, brought below it

    A right-half-plane pole lifts the phase above zero, so 180 plus the phase can pass 180 and
    read as a wide margin where the loop has none. A margin below -180 stays as it is, because
    there the phase has fallen past -360 and the loop is unstable.
    """
    while margin > 180.0:
        margin -= 360.0
    return margin


def gain_at(frequency, gain, target):
    return float(np.interp(np.log(target), np.log(frequency), 20 * np.log10(np.abs(gain))))


def main():
    folder = run_folder()
    voltage = read_columns(folder / "loop_voltage.txt", 5)
    current = read_columns(folder / "loop_current.txt", 3)
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
        raise TraceError("the two injections were not run at the same frequencies")
    frequency = voltage[:, 0]
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
                     current[:, 1] + 1j * current[:, 2])
    margin, crossover = phase_margin(frequency, gain)
    print(f"loop_gain_1k_db = {gain_at(frequency, gain, 1e3):.2f}")
    if crossover is None:
        print("note: the loop gain has no unity crossing with negative feedback")
    else:
        print(f"crossover_khz = {crossover / 1e3:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    run_post(main)
