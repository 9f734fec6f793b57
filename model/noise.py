"""Vitane noise at vref"""

from dataclasses import dataclass

import numpy as np

from model import blocks
from model.core import ModelError

BAND_HZ = (0.1, 10.0)
RECORD_SECONDS = 10.0
RECORD_RATE_HZ = 200.0
RECORD_SEED = 20261225
SPOT_HZ = 10e3


@dataclass
class Gains:
    opamp: float    # V at vref per V of op-amp input noise
    va: float       # V per A into va
    vb: float       # V per A into vb
    vref: float     # V per A into vref


def gains(za, zb, zr, k1, k3):
    """Gain from each source to vref

    With the op-amp holding va - vb at its input noise vn, and the mirror's common current change i
    set by vg, the nodes obey

        va = Za (k1 i + ia),  vb = Zb (i + ib),  va - vb = vn,  vref = Zr (k3 i + ir)

    where ia, ib and ir are the short-circuit noise currents of va, vb and vref. So

        vref = Zr k3 (vn - Za ia + Zb ib) / (k1 Za - Zb) + Zr ir
    """
    loop = k1 * za - zb
    if loop == 0:
        raise ModelError("k1 Za equals Zb, so the core has no defined gain")
    return Gains(zr * k3 / loop, -zr * k3 * za / loop, zr * k3 * zb / loop, zr)


def mirror_share(on, off):
    """The mirror branch's noise, the node's with the mirror on less the diodes' and resistors'"""
    return np.sqrt(np.clip(on ** 2 - off ** 2, 0, None))


def contributions(gain, opamp, on, off):
    """Density at vref of each source, in V/rtHz; on and off map va, vb and vref to A/rtHz"""
    return {
        "op-amp": abs(gain.opamp) * opamp,
        "M1 and its degeneration": abs(gain.va) * mirror_share(on["va"], off["va"]),
        "Q1 and R2A": abs(gain.va) * off["va"],
        "M2 and its degeneration": abs(gain.vb) * mirror_share(on["vb"], off["vb"]),
        "Q2, R1 and R2B": abs(gain.vb) * off["vb"],
        "M3 and its degeneration": abs(gain.vref) * mirror_share(on["vref"], off["vref"]),
        "R3 and the trim switches": abs(gain.vref) * off["vref"],
    }


def total(parts):
    return np.sqrt(sum(part ** 2 for part in parts.values()))


def band_record(frequency, density, seconds=RECORD_SECONDS, rate=RECORD_RATE_HZ, band=BAND_HZ,
                seed=RECORD_SEED):
    """A seeded time record whose spectrum is the density inside the band and zero outside"""
    count = int(round(seconds * rate))
    bins = np.fft.rfftfreq(count, 1 / rate)
    step = bins[1] - bins[0]
    inside = (bins >= band[0]) & (bins <= band[1])
    if inside.sum() < 2:
        raise ModelError("the record is too short for its band")
    if bins[inside][0] < frequency[0] or bins[inside][-1] > frequency[-1]:
        raise ModelError("the noise spectrum does not cover the band")
    power = np.zeros_like(bins)
    power[inside] = power_at(frequency, density, bins[inside])
    generator = np.random.default_rng(seed)
    spectrum = (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))) \
        * count * np.sqrt(power * step) / 2
    return np.fft.irfft(spectrum, count)


def band_rms(frequency, density, band=BAND_HZ):
    """rms over the band by integrating the density"""
    grid = np.geomspace(band[0], band[1], 2000)
    return float(np.sqrt(np.trapezoid(power_at(frequency, density, grid), grid)))


def power_at(frequency, density, points):
    """Power density at some frequencies, interpolated log against log"""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density ** 2)))


def read_spectrum(path, frequency=None):
    table = blocks.read_table(path, 2)
    if frequency is not None and (len(table) != len(frequency) or not np.allclose(table[:, 0], frequency)):
        raise ModelError(f"{path.name} has another frequency grid than the op-amp's")
    if np.any(table[:, 1] < 0):
        raise ModelError(f"{path.name} holds a negative density")
    return table[:, 0], table[:, 1]


def report(run, ports, final, temperatures):
    """Noise at the corner's temperature, its sources, and the 0.1 to 10 Hz record"""
    pick = lambda values: float(np.interp(run.temp_c, temperatures, values))
    solutions = [solution for solution, _ in final]
    points = [point for _, point in final]
    va, vb, vref = (pick([getattr(s, name) for s in solutions]) for name in ("va", "vb", "vref"))
    gate = pick([point["gate"] for point in points])
    run.simulate("core_noise.sp", gate=f"{gate:.6f}", va=f"{va:.6f}", vb=f"{vb:.6f}", vref=f"{vref:.6f}")

    frequency, opamp = read_spectrum(run.folder / "opamp_noise.txt")
    on, off = {}, {}
    for node in ("va", "vb", "vref"):
        on[node] = read_spectrum(run.folder / f"core_noise_on_{node}.txt", frequency)[1]
        off[node] = read_spectrum(run.folder / f"core_noise_off_{node}.txt", frequency)[1]

    # impedances and small-signal ratios at the corner's temperature
    za = pick([p.impedance("va", s.va) for p, s in zip(ports, solutions)])
    zb = pick([p.impedance("vb", s.vb) for p, s in zip(ports, solutions)])
    zr = pick([p.impedance("vref", s.vref) for p, s in zip(ports, solutions)])
    k1 = pick([point["k1_small"] for point in points])
    k3 = pick([point["k3_small"] for point in points])
    gain = gains(za, zb, zr, k1, k3)
    print(f"model: Za {za / 1e3:.1f} kohm, Zb {zb / 1e3:.1f} kohm, Zr {zr / 1e3:.1f} kohm, "
          f"op-amp noise gain {abs(gain.opamp):.2f}")

    parts = contributions(gain, opamp, on, off)
    density = total(parts)
    spot = lambda values: float(np.sqrt(power_at(frequency, values, SPOT_HZ)))
    print("model: source, density at 10 kHz (nV/rtHz), rms over 0.1 to 10 Hz (uV)")
    for name, part in parts.items():
        print(f"model: {name:26s} {spot(part) * 1e9:7.1f} {band_rms(frequency, part) * 1e6:8.2f}")
    record = band_record(frequency, density)
    np.savetxt(run.folder / "model_noise.txt", np.column_stack([frequency, density] + list(parts.values())),
               header="frequency_hz total " + " ".join(name.replace(" ", "_").replace(",", "")
                                                       for name in parts), fmt="%.6g")
    np.savetxt(run.folder / "noise_record.txt",
               np.column_stack([np.arange(len(record)) / RECORD_RATE_HZ, record]),
               header="time_s vref_noise_v", fmt="%.6g")
    print(f"noise_10k_model_nv = {spot(density) * 1e9:.1f}")
    print(f"noise_rms_uv = {band_rms(frequency, density) * 1e6:.2f}")
    print(f"noise_pp_uv = {(record.max() - record.min()) * 1e6:.1f}")
