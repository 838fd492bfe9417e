#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py   Noise budget bench at one corner, before the model
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, noise, sim  # noqa: E402

# Band, lock voltage and Kv at 800 MHz from the loop bench's clean-clone CI run, and the pump
# code that the loop bench uses in that band. The model bench passes its own fitted values.
LOCK = {"tt": (3, 0.839, 466e6), "ss": (4, 0.883, 284e6), "ff": (2, 0.750, 459e6)}
PUMP_CODE = {0: 6, 1: 4, 2: 3, 3: 2, 4: 1}
FILTER_HZ = [1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7]


def filter_values(where, folder):
    """R, C1 and C2 of pb_lpf at the corner from its impedance at vctrl."""
    deck = "\n".join([sim.preamble(where), f"VDD vdd 0 {where.vdd}", "VOFF low 0 0",
                      f"VMID vmid 0 {where.vdd / 2}", "IAC 0 vctrl DC 0 AC 1", "RHOLD vctrl vmid 1e12",
                      "XLPF vctrl low vmid vdd low pb_lpf"]) + "\n"
    data = sim.run(deck, folder, "lpf_ac", ["vr(vctrl)", "vi(vctrl)"], ".ac dec 10 1e4 3e7")
    frequency = data["frequency"]
    impedance = data["vr(vctrl)"] + 1j * data["vi(vctrl)"]
    s = 2j * np.pi * frequency
    admittance = 1 / impedance

    # Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2, linear in R C1, C1 + C2 and R C1 C2
    columns = np.stack([-s * admittance, s, s * s], axis=1) / np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    scale = np.array([1e-6, 1e-11, 1e-18])
    solution, *_ = np.linalg.lstsq(np.concatenate([columns.real, columns.imag]) * scale,
                                   np.concatenate([target.real, target.imag]), rcond=None)
    tau, total, product = solution * scale
    c2 = product / tau
    c1 = total - c2
    if not (tau > 0 and c1 > 0 and c2 > 0):
        raise noise.NoiseError(f"filter fit gave R C1 {tau}, C1 {c1}, C2 {c2}")
    return tau / c1, c1, c2


def main():
    where = sim.corner()
    folder = sim.workdir()
    if where.name not in LOCK:
        raise noise.NoiseError(f"no lock point for corner {where.name}")
    band, vctrl, kv = LOCK[where.name]
    current = 2e-6 * (PUMP_CODE[band] + 1)
    r, c1, c2 = filter_values(where, folder)
    print(f"filter: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

    result = noise.budget(where, folder / "budget", band, vctrl, current, r, c1, c2, kv)
    print(f"band {band}, vctrl {vctrl} V, Kv {kv / 1e6:.0f} MHz/V, pump {current * 1e6:.0f} uA, "
          f"crossover {result.crossover_hz / 1e6:.2f} MHz, ring in the kicked run {result.ring_hz / 1e6:.1f} MHz")
    print(f"UP and DN overlap {result.overlap_s * 1e12:.0f} ps; free-running ring "
          f"{result.ring_free_dbc_1mhz:.1f} dBc/Hz at 1 MHz")
    print("Estimate from simulated sensitivity and device noise (devices are silent in transient).")
    for source, value in result.by_source.items():
        print(f"  {source:10s} {value:8.3f} ps")
    print("ring by device group:")
    for name, value in sorted(result.ring_by_role.items(), key=lambda item: -item[1]):
        print(f"  {name:10s} {value:8.3f} ps")
    print("ring devices above 1 ps:")
    for name, value in sorted(result.ring_by_device.items(), key=lambda item: -item[1]):
        if value >= 1:
            print(f"  {name:24s} {value:8.3f} ps ({noise.role(name)})")
    print(f"ring flicker {result.ring_flicker_ps:.3f} ps, of which L = 0.15 um signal devices "
          f"{result.signal_flicker_ps:.3f} ps")
    noise.save(result, folder / f"noise_budget_{where.name}.npz")
    noise.plot(result, folder / f"phase_noise_{where.name}.png",
               f"Pentaband phase noise by source, {where.name} (model estimate)")
    sim.figure("jitter_ps", result.jitter_ps)
    sim.figure("ring_jitter_ps", result.by_source["ring"])
    print(f"CPU of the kicked ring run {result.isf_cpu_s:.1f} s, of the whole budget {result.cpu_s:.1f} s")
    sim.figure("noise_cpu_s", result.cpu_s)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, noise.NoiseError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
