#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: datasheet figures from a signoff run
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from build/signoff/llapso/spec.

tuning.png shows, for each corner, the span of every trim code over Vcnt
0.3 to 0.9 V (overlap bench), against the 860 to 880 MHz band.
startup.png shows LO_P and LO_N after EN at tt (carrier bench).
phase_noise.png shows the phase-noise estimate against offset (noise bench).
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from llapso.phase_noise import line_covariance  # noqa: E402
from llapso.rawfile import read_raw  # noqa: E402

CORNERS = ["ss_hot", "ss_cold", "tt", "ff_hot", "ff_cold"]
FIGURE = re.compile(r"^f_code(\d)_vcnt0p([39])_mhz = (\S+)$")


def spans(spec, corner):
    found = {}
    for pair in range(7):
        log = spec / "overlap" / f"{corner}_pair_{pair}" / "post.log"
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[(int(match.group(1)), match.group(2))] = float(match.group(3))
    if len(found) != 16:
        raise SystemExit(f"plots: {corner}: {len(found)} of 16 code and Vcnt figures")
    return {code: (found[(code, "3")], found[(code, "9")]) for code in range(8)}


def tuning(spec, output, run, netlist):
    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        for code, (low, high) in spans(spec, corner).items():
            x = index + (code - 3.5) * 0.1
            axes.plot([x, x], [low, high], color=f"C{index}", linewidth=3)
    axes.axhspan(860, 880, color="0.8", zorder=0)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Span of codes 0 (left) to 7 (right) over Vcnt 0.3 to 0.9 V, band shaded", fontsize=10)
    figure.text(0.01, 0.01, f"{netlist}, {run}, overlap bench", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def startup(spec, output, run, netlist):
    (plot,) = read_raw(spec / "carrier" / "tt" / "carrier.raw")
    time = plot["time"] * 1e9
    keep = time <= 45
    figure, axes = plt.subplots(figsize=(7.0, 3.0), dpi=100)
    for name in ("v(en)", "v(lo_p)", "v(lo_n)"):
        axes.plot(time[keep], plot[name][keep], linewidth=0.8, label=name[2:-1].upper())
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(loc="upper left", fontsize=8, ncol=3)
    axes.set_title("Start-up at tt, code 4, Vcnt 0.6 V", fontsize=10)
    figure.text(0.01, 0.01, f"{netlist}, {run}, carrier bench", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


NOISE_FIGURE = re.compile(r"^(pn_white_dbc|k_(nbias|vgn|vgp)_mhz_per_v) = (\S+)$")


def noise_curve(folder):
    """Offsets and the white, line and total phase noise at each."""
    found = {}
    for line in (folder / "post.log").read_text().splitlines():
        match = NOISE_FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(3))
    if len(found) != 4:
        raise SystemExit(f"plots: {folder}: {len(found)} of 4 noise figures")
    gains = np.array([found[f"k_{line}_mhz_per_v"] for line in ("nbias", "vgn", "vgp")]) * 1e6
    lines = read_raw(folder / "noise.raw", drop_repeated=True)[4:]
    if len(lines) != 6:
        raise SystemExit(f"plots: {folder}: {len(lines)} of 6 line spectra")
    offsets = np.real(lines[0]["frequency"])
    spectra = [np.real(plot["onoise_spectrum"]) ** 2 for plot in lines]
    modulation = []
    for point in range(offsets.size):
        covariance = line_covariance([spectrum[point] for spectrum in spectra[:3]],
                                     dict(zip(((0, 1), (0, 2), (1, 2)), (spectrum[point] for spectrum in spectra[3:]))))
        modulation.append(10 * math.log10(gains @ covariance @ gains / (2 * offsets[point] ** 2)))
    white = found["pn_white_dbc"] - 20 * np.log10(offsets / 1e6)
    total = 10 * np.log10(10 ** (white / 10) + 10 ** (np.array(modulation) / 10))
    return offsets, white, np.array(modulation), total


def phase_noise(spec, output, run, netlist):
    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        offsets, white, modulation, total = noise_curve(spec / "noise" / corner)
        axes.semilogx(offsets, total, color=f"C{index}", label=corner)
        axes.semilogx(offsets, modulation, color=f"C{index}", linestyle=":", linewidth=0.8)
    axes.plot([1e6], [-85], "kx")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("dBc/Hz")
    axes.legend(fontsize=8, ncol=5, loc="upper right")
    axes.set_title("Phase-noise estimate at the in-band setting (dotted: bias lines alone)", fontsize=10)
    figure.text(0.01, 0.01, f"{netlist}, {run}, noise bench, estimate from .noise", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", type=pathlib.Path, default=pathlib.Path("build/signoff/llapso/spec"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    parser.add_argument("--run", required=True, help="words naming the run, printed on each plot")
    parser.add_argument("--netlist", required=True, help="netlist of the run in words, printed on each plot")
    args = parser.parse_args(argv)
    tuning(args.spec, args.out / "tuning.png", args.run, args.netlist)
    startup(args.spec, args.out / "startup.png", args.run, args.netlist)
    phase_noise(args.spec, args.out / "phase_noise.png", args.run, args.netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
