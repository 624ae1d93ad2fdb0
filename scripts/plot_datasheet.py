#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  -  Datasheet curves from the sign-off run folders
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sikrail_measure as measure  # noqa: E402

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def read(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plot_datasheet: {path}: missing")
    table = np.loadtxt(path, skiprows=1)
    return table.T


def plot_gm(runs, corner, out):
    vcm, gm = read(runs / "gm" / corner / "gm.dat")
    _, i_n, i_p = read(runs / "gm" / corner / "ramps.dat")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    top.plot(vcm, gm * 1e6)
    top.axhline(gm.mean() * 1.12e6, color="grey", linestyle=":")
    top.axhline(gm.mean() * 0.88e6, color="grey", linestyle=":")
    top.set_ylabel("Gm (uS)")
    top.set_title(f"Input transconductance, extracted core, {corner}")
    bottom.plot(vcm, i_n * 1e6, label="N tail")
    bottom.plot(vcm, i_p * 1e6, label="P tail")
    bottom.set_xlabel("Common mode (V)")
    bottom.set_ylabel("Tail current (uA)")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(out / f"gm_{corner}.png", dpi=80)


def follower_level(path):
    return float(path.stem[len("loop_f"):].replace("p", "."))


def plot_loop(runs, corner, out):
    folder = runs / "loop" / corner
    grid = sorted(folder.glob("loop_f[0-9]p[0-9]*.dat"), key=follower_level)
    if not grid:
        sys.exit(f"plot_datasheet: {folder}: no follower loop files")
    lowest = follower_level(grid[0])
    highest = follower_level(grid[-1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for tag, label in ((grid[0].stem[len("loop_"):], f"follower, {lowest:g} V"),
                       ("fpeak", "follower, gm peak"),
                       (grid[-1].stem[len("loop_"):], f"follower, {highest:g} V"),
                       ("g8", "gain 8")):
        freq, real, imag = read(folder / f"loop_{tag}.dat")
        gain = real + 1j * imag
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    top.axhline(0, color="grey", linestyle=":")
    top.set_ylabel("Loop gain (dB)")
    top.set_title(f"Loop gain, extracted core, {corner}")
    top.legend(fontsize=7)
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_ylabel("Phase (deg)")
    figure.tight_layout()
    figure.savefig(out / f"loop_{corner}.png", dpi=80)


def plot_wakeup(runs, corner, out):
    figure, axis = plt.subplots(figsize=(5, 3))
    for name, label in (("wakeup_lo", "load to VSS"), ("wakeup_hi", "load to VDD")):
        time, enable, vout, _ = read(runs / "wakeup" / corner / f"{name}.dat")
        start = time[np.nonzero(enable > enable.max() / 2)[0][0]]
        axis.plot((time - start) * 1e6, vout, label=label)
    axis.set_xlim(-1, 12)
    axis.set_xlabel("Time from enable (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title(f"Wake-up as a follower at VDD/2, extracted core, {corner}")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / f"wakeup_{corner}.png", dpi=80)


def plot_gm_corners(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        vcm, gm = read(runs / "gm" / corner / "gm.dat")
        axis.plot(vcm, gm * 1e6, label=corner)
    axis.set_xlabel("Common mode (V)")
    axis.set_ylabel("Gm (uS)")
    axis.set_title("Input transconductance, extracted core")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "gm_corners.png", dpi=80)


def plot_loop_cm(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for corner in CORNERS:
        points = []
        for path in (runs / "loop" / corner).glob("loop_f[0-9]p[0-9]*.dat"):
            points.append((follower_level(path), *measure.loop_margin(path)))
        if not points:
            sys.exit(f"plot_datasheet: {runs / 'loop' / corner}: no follower loop files")
        level, ugf, margin = np.array(sorted(points)).T
        top.plot(level, ugf / 1e6, marker="o", markersize=3, label=corner)
        bottom.plot(level, margin, marker="o", markersize=3)
    top.set_ylabel("UGF (MHz)")
    top.set_title("Follower loop, extracted core")
    top.legend(fontsize=7, ncol=2)
    bottom.axhline(55, color="grey", linestyle=":")
    bottom.set_xlabel("Common mode (V)")
    bottom.set_ylabel("Phase margin (deg)")
    figure.tight_layout()
    figure.savefig(out / "loop_cm.png", dpi=80)


def plot_noise(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_hot"):
        freq, density = read(runs / "noise" / corner / "noise_density.dat")
        axis.loglog(freq, density * 1e9, label=corner)
    axis.axhline(60, color="grey", linestyle=":")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.set_title("Input noise, worst gain and INP, extracted core")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=80)


def plot_thd(runs, corner, out, freq=10e3, periods=4):
    time, vout = read(runs / "thd" / corner / "thd.dat")
    span = periods / freq
    count = 1024 * periods
    grid = time[-1] - span + np.arange(count) * span / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, vout)))
    level = 20 * np.log10(spectrum / spectrum[periods])
    bins = np.arange(1, 12 * periods)
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(bins / periods * freq / 1e3, level[bins], marker=".", linestyle="none")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_title(f"Follower output spectrum, 10 kHz, extracted core, {corner}")
    figure.tight_layout()
    figure.savefig(out / f"thd_{corner}.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sikrail/spec",
                        help="folder of the sign-off bench runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_gm(runs, args.corner, out)
    plot_gm_corners(runs, out)
    plot_loop(runs, args.corner, out)
    plot_loop_cm(runs, out)
    plot_noise(runs, out)
    plot_thd(runs, args.corner, out)
    plot_wakeup(runs, args.corner, out)


if __name__ == "__main__":
    main()
