#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import drift  # noqa: E402
import measure  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold"]
NOTE = "made by make datasheet (doc/plots.py) from the sign-off run in {run}"


def values(path, name):
    found = [float(value) for value in re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", path.read_text())]
    if not found:
        raise SystemExit(f"plots: {path} prints no {name}")
    return found


def save(figure, name, run):
    target = ROOT / "doc" / name
    figure.savefig(target, dpi=90, metadata={"Description": NOTE.format(run=run)})
    plt.close(figure)
    print(f"plots: wrote {target.relative_to(ROOT)}")


def impedance(spec, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        rows = (spec / "cal" / corner / "ac_band.csv").read_text().split("\n")[1:]
        table = [tuple(map(float, row.split(","))) for row in rows if row]
        if len(table) < 2:
            raise SystemExit(f"plots: the band of {corner} holds {len(table)} rows")
        frequency, ohm, degrees = zip(*table)
        magnitude.semilogx([f / 1e6 for f in frequency], ohm, label=corner)
        phase.semilogx([f / 1e6 for f in frequency], degrees, label=corner)
    magnitude.axhspan(14.25, 15.75, color="0.9", zorder=0)
    magnitude.set_ylabel("|Z_in| (Ohm)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (MHz)")
    magnitude.legend(fontsize=8)
    magnitude.set_title("Channel 0 after calibration, extracted core")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, "zin.png", run)


def temperature(spec, run):
    log = spec / "drift" / "typ" / "command.log"
    points = sorted((kelvin, values(log, f"r_in0_{label}_ohm")[0]) for label, kelvin in drift.TEMPERATURES.items())
    code = int(values(log, "code")[0])
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot([point[0] for point in points], [point[1] for point in points], marker="o")
    axis.axhspan(14.25, 15.75, color="0.9", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("|Z_in| at 100 MHz (Ohm)")
    axis.set_title(f"typ, code {code} found at 27 C and frozen")
    axis.grid(True, alpha=0.3)
    save(figure, "drift.png", run)


def codes(spec, run):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for offset, corner in enumerate(CORNERS):
        found = [values(log, "cal_code")[0] for log in sorted(spec.glob(f"match/{corner}_sample_*/command.log"))]
        if not found:
            raise SystemExit(f"plots: no mismatch sample of {corner}")
        counts = {code: found.count(code) for code in set(found)}
        axis.bar([code + (offset - 1.5) * 0.2 for code in counts], list(counts.values()), width=0.2,
                 label=f"{corner} ({len(found)})")
    axis.axvspan(-0.5, 0.5, color="0.85")
    axis.axvspan(30.5, 31.5, color="0.85")
    axis.set_xlim(-0.5, 31.5)
    axis.set_xlabel("code found")
    axis.set_ylabel("samples")
    axis.set_title("Codes over the mismatch samples, end codes shaded")
    axis.legend(fontsize=8)
    save(figure, "codes.png", run)


def transient(spec, run):
    rows = measure.read_table(spec / "cal" / "typ" / "tran.txt", 2 * len(cal.PROBES))
    wave = {probe: [row[2 * index + 1] for row in rows] for index, probe in enumerate(cal.PROBES)}
    time = [row[0] * 1e6 for row in rows]
    level = 0.6
    code = [sum((wave[f"v(code{bit})"][index] > level) << bit for bit in range(5)) for index in range(len(time))]
    trial = [sum((wave[f"v(xdut.d{bit})"][index] > level) << bit for bit in range(5)) for index in range(len(time))]
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    upper.step(time, trial, where="post", label="DAC bus")
    upper.step(time, code, where="post", label="CODE")
    upper.plot(time, [16 * value / 1.2 for value in wave["v(done)"]], label="DONE (scaled)")
    upper.set_ylabel("code")
    upper.legend(fontsize=8)
    middle.plot(time, wave["v(xdut.xana.rep_in)"], label="REP_IN")
    middle.plot(time, wave["v(xdut.step)"], label="STEP", alpha=0.6)
    middle.set_ylabel("V")
    middle.legend(fontsize=8)
    lower.plot(time, [current * 1e3 for current in wave["i(vline0)"]], label="line 0")
    lower.set_ylabel("mA")
    lower.set_xlabel("time from the start of the ramp (us)")
    lower.legend(fontsize=8)
    upper.set_title("Calibration at typ: 10 us ramp, search, DONE")
    for axis in (upper, middle, lower):
        axis.grid(True, alpha=0.3)
    save(figure, "calibration.png", run)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/pulsebias")
    spec = run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"plots: {spec} is missing; run signoff run signoff/pulsebias.toml first")
    for plot in (impedance, temperature, codes, transient):
        print(f"plots: {plot.__name__}", flush=True)
        plot(spec, run)


if __name__ == "__main__":
    main()
