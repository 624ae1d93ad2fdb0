#!/usr/bin/env python3
# ============================================================================
# sikrail_measure.py  -  Bench figures from ngspice wrdata files
# ============================================================================

import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------
# Every .dat file is written by wrdata into the run folder, after these two
# lines in the deck's control block:
#
#   set wr_singlescale
#   set wr_vecnames
#
# The first line then names the vectors, and each row holds the scale and one
# column per real vector. A complex vector takes two columns (real and
# imaginary) under its name repeated. The lines that write each file:
#
#   gm.dat          wrdata gm.dat gm                after dc vcm ..., gm real
#   ramps.dat       wrdata ramps.dat i_n i_p        after dc vcm ...
#   thd.dat         wrdata thd.dat v(out)           after tran
#   loop_TAG.dat    wrdata loop_f0p15.dat t         after ac, t complex
#   loop_levels.dat echo "$tag ..." >> loop_levels.dat   one row per loop case
#   gm_scan.dat     wrdata gm_scan.dat gm_scan gm_n gm_p   loop deck's gm scan
#   loops_LOOP_POINT.dat  wrdata loops_mirror_low.dat t  after ac, t complex
#   loops_tail.dat  wrdata loops_tail.dat tail      see below
#   noise_gG.dat    wrdata noise_g1.dat en          see below, one per gain
#   wakeup_lo.dat   wrdata wakeup_lo.dat v(en) v(out) v(inp)    after tran
#   cmrr.dat        wrdata cmrr.dat vos             after dc vcm ...
#   offset.dat      wrdata offset.dat vos           after dc vin ...
#   settling_gG_DIR.dat  wrdata settling_g1_rise.dat src out   after tran, one step
#   psrr_gG.dat     wrdata psrr_g1.dat ratio        after ac, ratio complex
#
# Values gathered over several runs go into vectors made in the const plot
# before the loop, because compose reads a list of negative numbers as one
# sum:
#
#   let en = vector(points)*0                       before the loop
#   let const.en[const.k] = inoise_spectrum         in the loop
#   setplot const
#   setscale vcm
#   wrdata noise.dat en
#
# The function bench needs no file. Its deck echoes one line per settled
# level into run.log: fnlevel GAIN VIN VOUT VOUT_PP.

GAINS = (1, 2, 4, 8)

Level = namedtuple("Level", "line gain vin vout vout_pp")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)
                if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty")

    _, header = numbered[0]
    if all(is_number(field) for field in header):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(header) != columns:
        raise MeasureError(f"{path}: header has {len(header)} columns, "
                           f"{columns} expected")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, "
                               f"{columns} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return header, np.array(rows).T


def check_increasing(path, name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{path}: {name} does not increase monotonically")


def check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive, got {value}")


def read_complex(path, min_rows=3):
    header, (freq, real, imag) = read_table(path, 3, min_rows=min_rows)
    complex_pair = header[1] == header[2] or (
        header[1].startswith("real(") and header[2].startswith("imag("))
    if not complex_pair:
        raise MeasureError(f"{path}: expected one complex vector, "
                           f"got {header[1]} and {header[2]}")
    check_increasing(path, "frequency", freq)
    if freq[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    return freq, real + 1j * imag


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def crossing(x, y, level, index):
    """Linear crossing of level between samples index - 1 and index."""
    x0, x1 = x[index - 1], x[index]
    y0, y1 = y[index - 1], y[index]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def deviation_pct(values, name):
    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"mean {name} is {mean:g}, not positive")
    return 100 * np.max(np.abs(values - mean)) / mean


# ----------------------------------------------------------------------------
# Input pair transconductance
# ----------------------------------------------------------------------------

def measure_gm(folder, vdd):
    path = Path(folder) / "gm.dat"
    _, (vcm, gm) = read_table(path, 2, min_rows=3)
    check_increasing(path, "vcm", vcm)
    check_positive("VDD", vdd)
    if vcm[0] > 0.01 * vdd or vcm[-1] < 0.99 * vdd:
        raise MeasureError(f"{path}: vcm spans {vcm[0]:g} to {vcm[-1]:g} V, "
                           f"not 0 to {vdd:g} V")

    return {
        "gm_deviation_pct": deviation_pct(gm, "gm"),
        "gm_mean_us":       gm.mean() * 1e6,
        "gm_min_us":        gm.min() * 1e6,
        "gm_max_us":        gm.max() * 1e6,
    }


# ----------------------------------------------------------------------------
# Tail current ramps
# ----------------------------------------------------------------------------

def measure_ramps(folder, nn=1.16, np_=1.43):
    path = Path(folder) / "ramps.dat"
    _, (vcm, i_n, i_p) = read_table(path, 3, min_rows=3)
    check_increasing(path, "vcm", vcm)
    check_positive("nn", nn)
    check_positive("np", np_)
    n_max, p_max = i_n.max(), i_p.max()
    if n_max <= 0 or p_max <= 0:
        raise MeasureError(f"{path}: tail currents must be positive")

    # N pair turn-on
    n_level = 0.95 * n_max
    n_index = np.nonzero(i_n >= n_level)[0][0]
    if n_index == 0:
        raise MeasureError(f"{path}: i_n is at 95% of its max at the first vcm")
    vcm_n95 = crossing(vcm, i_n, n_level, n_index)
    n_half = np.nonzero(i_n >= 0.5 * n_max)[0][0]
    if n_half == 0:
        raise MeasureError(f"{path}: i_n is at half its max at the first vcm")
    vcm_n50 = crossing(vcm, i_n, 0.5 * n_max, n_half)

    # P pair cut-off
    p_level = 0.05 * p_max
    peak = int(np.argmax(i_p))
    below = np.nonzero(i_p[peak:] <= p_level)[0]
    if below.size == 0:
        raise MeasureError(f"{path}: i_p never falls to 5% of its max")
    vcm_p05 = crossing(vcm, i_p, p_level, peak + below[0])
    p_half = peak + np.nonzero(i_p[peak:] <= 0.5 * p_max)[0][0]
    vcm_p50 = crossing(vcm, i_p, 0.5 * p_max, p_half)

    weighted = i_n / nn + i_p / np_
    return {
        "vcm_n95_v":    vcm_n95,
        "vcm_p05_v":    vcm_p05,
        "vcm_n50_v":    vcm_n50,
        "vcm_p50_v":    vcm_p50,
        "wsum_dev_pct": deviation_pct(weighted, "weighted tail sum"),
    }


# ----------------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------------

def harmonic_amplitudes(time, out, freq, periods, points=1024, highest=10):
    """Amplitudes of harmonics 1 to highest over the last whole periods.

    The record is resampled on points per period. Where the record's own
    samples lie on that grid, the resampling is exact.
    """
    check_positive("freq", freq)
    if periods < 1:
        raise MeasureError(f"periods must be at least 1, got {periods}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase monotonically")
    if 2 * highest >= points:
        raise MeasureError(f"{points} points per period cannot resolve harmonic {highest}")

    span = periods / freq
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than "
                           f"{periods} periods")

    # linear resampling adds distortion of about (w h)^2 / 8
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    step = np.diff(time[first:]).max()
    if step > 1 / (500 * freq):
        raise MeasureError(f"time step of {step:g} s is over period / 500, "
                           f"set tmax lower")

    count = points * periods
    grid = start + np.arange(count) * span / count
    spectrum = 2 * np.abs(np.fft.rfft(np.interp(grid, time, out))) / count
    if np.argmax(spectrum[1:]) + 1 != periods:
        raise MeasureError(f"the largest tone is not at {freq:g} Hz")
    return spectrum[periods:(highest + 1) * periods:periods]


def measure_thd(folder, freq=10e3, periods=4):
    path = Path(folder) / "thd.dat"
    _, (time, vout) = read_table(path, 2, min_rows=3)
    check_increasing(path, "time", time)
    try:
        amplitudes = harmonic_amplitudes(time, vout, freq, periods, highest=9)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    ratio = np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]
    if ratio <= 0:
        raise MeasureError(f"{path}: no harmonic content at all")
    return {"thd_dbc": 20 * math.log10(ratio)}


# ----------------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------------

def unity_gain(freq, gain):
    """Unity-gain frequency and phase margin of a complex loop gain, by
    log-frequency interpolation between the samples around the crossing."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero")
    if magnitude[0] <= 1:
        raise MeasureError("|T| is not above 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("no unity-gain crossing")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    index = below[0]
    upper, lower = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = upper / (upper - lower)
    log_freq = np.log(freq[index - 1]) + fraction * np.log(freq[index] / freq[index - 1])
    ugf = math.exp(log_freq)
    pm = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return ugf, pm


def loop_margin(path):
    freq, gain = read_complex(path)

    # T must be large and positive at low frequency
    if abs(np.degrees(np.angle(gain[0]))) > 45:
        raise MeasureError(f"{path}: phase of T is "
                           f"{np.degrees(np.angle(gain[0])):.1f} deg at the "
                           f"lowest frequency, not near 0 (sign of T?)")
    try:
        return unity_gain(freq, gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def scan_points(path, reach=0.15):
    """gm peak and dip where a follower can stand (reach volts inside each
    end of the scan, which runs from VSS to VDD), and the N/P hand-over (the
    first common mode at which the N pair's share of gm reaches the P
    pair's), from the loop deck's gm scan."""
    _, (vcm, gm, gm_n, gm_p) = read_table(path, 4, min_rows=3)
    check_increasing(path, "vcm", vcm)
    if np.any(gm <= 0):
        raise MeasureError(f"{path}: gm not positive at every point")
    inside = np.nonzero((vcm >= vcm[0] + reach - 1e-6) & (vcm <= vcm[-1] - reach + 1e-6))[0]
    if inside.size == 0:
        raise MeasureError(f"{path}: no point {reach:g} V inside both ends")
    over = np.nonzero(gm_n >= gm_p)[0]
    if over.size == 0:
        raise MeasureError(f"{path}: the N pair's gm never reaches the P pair's")
    return {
        "vcm_peak_v":     vcm[inside[int(np.argmax(gm[inside]))]],
        "vcm_dip_v":      vcm[inside[int(np.argmin(gm[inside]))]],
        "vcm_handover_v": vcm[over[0]],
    }


def read_loop_levels(path):
    """INP and gain of each loop case, by tag, from the loop deck's table.
    The deck writes it with echo, a header line and then one row per case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    numbered = [(number, line.split()) for number, line
                in enumerate(path.read_text(errors="replace").splitlines(), 1)
                if line.strip()]
    if not numbered or numbered[0][1] != ["tag", "inp", "gain"]:
        raise MeasureError(f"{path}: no header 'tag inp gain'")

    levels = {}
    for number, fields in numbered[1:]:
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, 3 expected")
        tag = fields[0]
        try:
            inp, gain = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not math.isfinite(inp) or gain not in GAINS:
            raise MeasureError(f"{path}:{number}: INP {inp:g} V at gain {gain:g}")
        if tag in levels:
            raise MeasureError(f"{path}:{number}: {tag} listed twice")
        levels[tag] = (inp, gain)
    if not levels:
        raise MeasureError(f"{path}: no cases")
    return levels


def ugf_spread(levels, follower, vdd, margin=0.3, tolerance=1e-4):
    """Largest and smallest follower UGF from margin to VDD - margin against
    their mean, in percent. Both ends of the range must have been run."""
    check_positive("VDD", vdd)
    low, high = margin, vdd - margin
    inside = {tag: ugf for tag, (ugf, _) in follower.items()
              if low - tolerance <= levels[tag][0] <= high + tolerance}
    for end in (low, high):
        if not any(abs(levels[tag][0] - end) <= tolerance for tag in inside):
            raise MeasureError(f"no follower case at {end:g} V, an end of the "
                               f"UGF spread's range")
    ugf = np.array(list(inside.values()))
    mean = ugf.mean()
    return 100 * (ugf.max() / mean - 1), 100 * (ugf.min() / mean - 1)


def measure_loop(folder, vdd):
    points = scan_points(Path(folder) / "gm_scan.dat")
    levels_path = Path(folder) / "loop_levels.dat"
    levels = read_loop_levels(levels_path)
    paths = sorted(Path(folder).glob("loop_*.dat"))
    paths.remove(levels_path)
    follower, gain, figures = {}, {}, {}
    for path in paths:
        tag = path.stem[len("loop_"):]
        if not re.fullmatch(r"[fg]\w*", tag):
            raise MeasureError(f"{path}: neither a follower (loop_f*) "
                               f"nor a gain (loop_g*) case")
        if tag not in levels:
            raise MeasureError(f"{path}: no row for {tag} in {levels_path.name}")
        if (tag[0] == "f") != (levels[tag][1] == 1):
            raise MeasureError(f"{path}: {tag} runs at gain {levels[tag][1]:g}")
        ugf, pm = loop_margin(path)
        (follower if tag[0] == "f" else gain)[tag] = (ugf, pm)
        figures[f"pm_deg_{tag}"] = pm
        figures[f"ugf_mhz_{tag}"] = ugf / 1e6
    for tag in levels:
        if tag not in follower and tag not in gain:
            raise MeasureError(f"{Path(folder) / f'loop_{tag}.dat'}: missing, "
                               f"though {levels_path.name} lists it")
    if not follower:
        raise MeasureError(f"{folder}: no follower loop file (loop_f*.dat)")
    if not gain:
        raise MeasureError(f"{folder}: no gain loop file (loop_g*.dat)")

    spread_high, spread_low = ugf_spread(levels, follower, vdd)
    summary = {
        "pm_follower_deg":     min(pm for _, pm in follower.values()),
        "ugf_mhz":             min(ugf for ugf, _ in follower.values()) / 1e6,
        "ugf_spread_high_pct": spread_high,
        "ugf_spread_low_pct":  spread_low,
        "pm_gain_deg":         min(pm for _, pm in gain.values()),
    }
    return {**summary, **points, **figures}


# ----------------------------------------------------------------------------
# Local loops
# ----------------------------------------------------------------------------
# The loops bench writes one loop-gain file for each local loop and input
# level, and one table of the tail control's DC loop gain, a row for each
# level in the order of LOOPS_POINTS. The tail control is a positive-feedback
# loop, so its gain must stay below one or the tails latch. Every point but
# the first is a follower:
#
#   gain8       INP at 0.15 V/8, gain 8
#   bottom      0.15 V
#   low         0.3 V
#   middle      VDD/2
#   high        VDD - 0.3 V
#   top         VDD - 0.15 V
#   handover    first level where the N pair's gm reaches the P pair's
#   peak, dip   highest and lowest gm from 0.15 V to VDD - 0.15 V

LOOPS_NAMES = ("regulation", "mirror")
LOOPS_POINTS = ("gain8", "bottom", "low", "middle", "high", "top",
                "handover", "peak", "dip")


def measure_loops(folder):
    folder = Path(folder)
    expected = {f"loops_{loop}_{point}.dat"
                for loop in LOOPS_NAMES for point in LOOPS_POINTS}
    for path in folder.glob("loops_*.dat"):
        if path.name not in expected and path.name != "loops_tail.dat":
            raise MeasureError(f"{path}: not a loop or point of the loops bench")

    figures, margins = {}, {}
    for loop in LOOPS_NAMES:
        for point in LOOPS_POINTS:
            path = folder / f"loops_{loop}_{point}.dat"
            if not path.is_file():
                raise MeasureError(f"{path}: missing")
            ugf, pm = loop_margin(path)
            margins[f"{loop}_{point}"] = pm
            figures[f"pm_deg_{loop}_{point}"] = pm
            figures[f"ugf_mhz_{loop}_{point}"] = ugf / 1e6

    path = folder / "loops_tail.dat"
    _, (level, gain) = read_table(path, 2, min_rows=len(LOOPS_POINTS))
    if gain.size != len(LOOPS_POINTS):
        raise MeasureError(f"{path}: {gain.size} rows, one for each of "
                           f"{len(LOOPS_POINTS)} points expected")
    for point, value, vcm in zip(LOOPS_POINTS, gain, level):
        figures[f"tail_gain_{point}"] = value
        figures[f"vcm_v_{point}"] = vcm
    worst = int(np.argmax(gain))
    if gain[worst] >= 1:
        raise MeasureError(f"{path}: tail control loop gain {gain[worst]:.3g} "
                           f"at {level[worst]:.3g} V is not below one")

    summary = {
        "pm_min_deg":    min(margins.values()),
        "tail_gain_max": gain[worst],
    }
    return {**summary, **figures}


# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------

def noise_step(gain):
    """The noise deck's largest INP step at a gain: 0.1 V, or 0.2 V of OUT."""
    return min(0.1, 0.2 / gain)


def measure_noise(folder, vdd):
    figures = {}
    worst = None
    for gain in GAINS:
        path = Path(folder) / f"noise_g{gain}.dat"
        _, (inp, density) = read_table(path, 2)
        check_increasing(path, "INP", inp)
        if np.any(density <= 0):
            raise MeasureError(f"{path}: noise density is zero or negative")
        bottom, top = 0.15 / gain, (vdd - 0.15) / gain
        if abs(inp[0] - bottom) > 1e-6 or abs(inp[-1] - top) > 1e-6:
            raise MeasureError(f"{path}: INP runs from {inp[0]:g} to {inp[-1]:g} V, "
                               f"not {bottom:g} to {top:g} V")
        if np.diff(inp).max() > noise_step(gain) + 1e-6:
            raise MeasureError(f"{path}: INP steps by up to {np.diff(inp).max():g} V, "
                               f"more than {noise_step(gain):g} V")
        index = int(np.argmax(density))
        figures[f"en_g{gain}_nv"] = density[index] * 1e9
        figures[f"inp_g{gain}_v"] = inp[index]
        if worst is None or density[index] > worst[0]:
            worst = (density[index], gain, inp[index])
    return {
        "en_1k_nv":    worst[0] * 1e9,
        "gain_worst":  worst[1],
        "inp_worst_v": worst[2],
        **figures,
    }


# ----------------------------------------------------------------------------
# Wake-up time
# ----------------------------------------------------------------------------

def wake_time(path):
    _, (time, enable, out, inp) = read_table(path, 4, min_rows=3)
    check_increasing(path, "time", time)

    # Enable edge
    threshold = enable[-1] / 2
    if threshold <= 0:
        raise MeasureError(f"{path}: en never rises")
    if enable[0] >= threshold:
        raise MeasureError(f"{path}: en is already high at the start")
    rise = np.nonzero(enable >= threshold)[0][0]
    t_en = crossing(time, enable, threshold, rise)

    # Woken follower ends at its input
    final = out[-1]
    if abs(final - inp[-1]) > 0.01 * abs(inp[-1]):
        raise MeasureError(f"{path}: out ends at {final:g} V, inp at "
                           f"{inp[-1]:g} V, the op-amp did not wake")
    band = 1e-3 * abs(final)
    if band == 0:
        raise MeasureError(f"{path}: out ends at 0 V, no settling band")
    outside = np.nonzero(np.abs(out - final) > band)[0]
    if outside.size == 0:
        raise MeasureError(f"{path}: out never leaves the 0.1% band")

    # Last exit from the band
    last = outside[-1] + 1
    edge = final + math.copysign(band, out[last - 1] - final)
    t_last = crossing(time, out, edge, last)
    if t_last > time[-1] - 0.02 * (time[-1] - time[0]):
        raise MeasureError(f"{path}: out is not settled over the last 2% "
                           f"of the record")
    if t_last <= t_en:
        raise MeasureError(f"{path}: out settled before en rose")
    return t_last - t_en


def measure_wakeup(folder):
    t_lo = wake_time(Path(folder) / "wakeup_lo.dat")
    t_hi = wake_time(Path(folder) / "wakeup_hi.dat")
    return {
        "t_wake_us":    max(t_lo, t_hi) * 1e6,
        "t_wake_lo_us": t_lo * 1e6,
        "t_wake_hi_us": t_hi * 1e6,
    }


# ----------------------------------------------------------------------------
# Closed-loop gain error
# ----------------------------------------------------------------------------

def read_levels(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    levels = []
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "fnlevel":
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            values = []
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: expected fnlevel GAIN VIN "
                               f"VOUT VOUT_PP, got: {line.strip()}")
        gain, vin, vout, vout_pp = values
        if gain not in GAINS or vout_pp < 0:
            raise MeasureError(f"{path}:{number}: bad gain or VOUT_PP: "
                               f"{line.strip()}")
        levels.append(Level(number, int(gain), vin, vout, vout_pp))
    if not levels:
        raise MeasureError(f"{path}: no fnlevel lines")
    return levels


def segment_error(path, segment, settle):
    gain = segment[0].gain
    if len(segment) < 2:
        raise MeasureError(f"{path}:{segment[0].line}: gain {gain} segment "
                           f"holds a single level")
    if any(level.vout_pp > settle for level in segment):
        return 100.0

    errors = []
    for first, second in zip(segment, segment[1:]):
        if second.vin == first.vin:
            raise MeasureError(f"{path}:{second.line}: VIN equals the "
                               f"previous level's")
        measured = (second.vout - first.vout) / (second.vin - first.vin)
        errors.append(100 * abs(measured / gain - 1))
    return max(errors)


def measure_function(folder, vdd):
    path = Path(folder) / "run.log"
    levels = read_levels(path)
    check_positive("VDD", vdd)

    # Segments of consecutive levels at one gain
    segments = [[levels[0]]]
    for level in levels[1:]:
        if level.gain == segments[-1][-1].gain:
            segments[-1].append(level)
        else:
            segments.append([level])

    worst = {}
    for segment in segments:
        gain = segment[0].gain
        error = segment_error(path, segment, 1e-3 * vdd)
        worst[gain] = max(worst.get(gain, 0.0), error)
    missing = [gain for gain in GAINS if gain not in worst]
    if missing:
        raise MeasureError(f"{path}: no segment at gain "
                           f"{', '.join(str(gain) for gain in missing)}")

    figures = {"gain_error_pct": max(worst.values())}
    for gain in GAINS:
        figures[f"gain_error_pct_g{gain}"] = worst[gain]
    return figures


# ----------------------------------------------------------------------------
# Common-mode rejection and offset
# ----------------------------------------------------------------------------

def measure_cmrr(folder, vdd):
    path = Path(folder) / "cmrr.dat"
    _, (_, vos) = read_table(path, 2)
    check_positive("VDD", vdd)
    span = vos.max() - vos.min()
    if span <= 0:
        raise MeasureError(f"{path}: offset does not change, CMRR is unbounded")
    return {
        "cmrr_db":     20 * math.log10(vdd / span),
        "vos_span_mv": span * 1e3,
    }


def measure_offset(folder):
    path = Path(folder) / "offset.dat"
    _, (_, vos) = read_table(path, 2, min_rows=1)
    return {"vos_mv": vos[np.argmax(np.abs(vos))] * 1e3}


# ----------------------------------------------------------------------------
# Full-scale step settling
# ----------------------------------------------------------------------------
# One record for each gain and direction runs from before the input edge to
# the end of its settle window. OUT's final value is its mean over the last
# 5 % of the window. OUT must enter each band no later than half the window
# after the edge, so that the rest of the window shows it staying there.

SETTLING_GAINS = (1, 8)
SETTLING_BANDS = (("t01", 1e-3), ("t001", 1e-4))


def time_mean(time, values):
    area = np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2
    return area / (time[-1] - time[0])


def settling_times(path, gain, rising, tail=0.05, hold=0.5):
    _, (time, source, out) = read_table(path, 3, min_rows=3)
    check_increasing(path, "time", time)

    # Input edge
    start, end = source[0], source[-1]
    direction = "rise" if rising else "fall"
    if end == start or (end > start) != rising:
        raise MeasureError(f"{path}: the input does not {direction}")
    middle = (start + end) / 2
    index = np.nonzero((source - middle) * (end - start) >= 0)[0][0]
    if index == 0:
        raise MeasureError(f"{path}: the record starts after the input edge")
    t_edge = crossing(time, source, middle, index)

    # Final value and step
    window = time[-1] - t_edge
    last_part = time >= time[-1] - tail * window
    if np.count_nonzero(last_part) < 2:
        raise MeasureError(f"{path}: fewer than 2 samples in the window's "
                           f"last {100 * tail:g} %")
    final = time_mean(time[last_part], out[last_part])
    step = final - out[0]
    expected = gain * (end - start)
    if abs(step - expected) > 0.05 * abs(expected):
        raise MeasureError(f"{path}: OUT steps by {step:.4g} V, not by "
                           f"{gain} x {end - start:.4g} V")

    # Last entry into each band
    times = {}
    for name, fraction in SETTLING_BANDS:
        band = fraction * abs(step)
        outside = np.nonzero(np.abs(out - final) > band)[0]
        entry = outside[-1] + 1
        if entry == time.size:
            raise MeasureError(f"{path}: OUT never enters the {100 * fraction:g} % band")
        level = final + math.copysign(band, out[entry - 1] - final)
        settled = crossing(time, out, level, entry) - t_edge
        if settled <= 0:
            raise MeasureError(f"{path}: OUT is inside the {100 * fraction:g} % "
                               f"band before the input edge")
        if settled > hold * window:
            raise MeasureError(f"{path}: OUT enters the {100 * fraction:g} % band "
                               f"{settled * 1e6:.3g} us after the edge, too late in "
                               f"a window of {window * 1e6:.3g} us to show that it stays")
        times[name] = settled
    return times


def measure_settling(folder):
    figures = {}
    for gain in SETTLING_GAINS:
        for direction in ("rise", "fall"):
            tag = f"g{gain}_{direction}"
            times = settling_times(Path(folder) / f"settling_{tag}.dat", gain,
                                   direction == "rise")
            for name, value in times.items():
                figures[f"{name}_us_{tag}"] = value * 1e6

    summary = {}
    for name, _ in SETTLING_BANDS:
        summary[f"{name}_us"] = max(value for key, value in figures.items()
                                    if key.startswith(f"{name}_us_"))
    return {**summary, **figures}


# ----------------------------------------------------------------------------
# Supply rejection from VDD
# ----------------------------------------------------------------------------
# OUT over VDD, referred to the input by dividing by the closed-loop gain

PSRR_GAINS = (1, 8)
PSRR_POINTS = ((1e3, "1khz"), (1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz"),
               (1e7, "10mhz"))


def measure_psrr(folder, per_decade=10):
    lowest, figures = {}, {}
    first, last = PSRR_POINTS[0][0], PSRR_POINTS[-1][0]
    for gain in PSRR_GAINS:
        path = Path(folder) / f"psrr_g{gain}.dat"
        freq, ratio = read_complex(path)

        inside = (freq >= first * (1 - 1e-3)) & (freq <= last * (1 + 1e-3))
        needed = per_decade * round(math.log10(last / first)) + 1
        if np.count_nonzero(inside) < needed:
            raise MeasureError(f"{path}: {np.count_nonzero(inside)} points from "
                               f"{first:g} to {last:g} Hz, at least {needed} needed")
        magnitude = np.abs(ratio[inside])
        if np.any(magnitude == 0):
            raise MeasureError(f"{path}: OUT does not move with VDD")
        psrr = 20 * np.log10(gain / magnitude)
        lowest[gain] = psrr.min()

        for target, label in PSRR_POINTS:
            index = int(np.argmin(np.abs(np.log(freq[inside] / target))))
            if abs(freq[inside][index] / target - 1) > 1e-3:
                raise MeasureError(f"{path}: no point at {target:g} Hz")
            figures[f"psrr_db_g{gain}_{label}"] = psrr[index]

    summary = {"psrr_min_db": min(lowest.values())}
    for gain in PSRR_GAINS:
        summary[f"psrr_min_db_g{gain}"] = lowest[gain]
    return {**summary, **figures}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def supply(args):
    text = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("VDD unknown: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"VDD is not a number: {text}") from None


def run(args):
    if not args.dir:
        raise MeasureError("run folder unknown: give --dir or set SIGNOFF_DIR")
    folder = Path(args.dir)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not a folder")

    if args.kind == "gm":
        return measure_gm(folder, supply(args))
    if args.kind == "ramps":
        return measure_ramps(folder, args.nn, args.np)
    if args.kind == "thd":
        return measure_thd(folder, args.freq, args.periods)
    if args.kind == "loop":
        return measure_loop(folder, supply(args))
    if args.kind == "loops":
        return measure_loops(folder)
    if args.kind == "noise":
        return measure_noise(folder, supply(args))
    if args.kind == "wakeup":
        return measure_wakeup(folder)
    if args.kind == "function":
        return measure_function(folder, supply(args))
    if args.kind == "cmrr":
        return measure_cmrr(folder, supply(args))
    if args.kind == "settling":
        return measure_settling(folder)
    if args.kind == "psrr":
        return measure_psrr(folder)
    return measure_offset(folder)


def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    full_scale = argparse.ArgumentParser(add_help=False)
    full_scale.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")

    parser = argparse.ArgumentParser(
        prog="sikrail_measure.py",
        description="Print a Sikrail bench's figures as name = number.")
    kinds = parser.add_subparsers(dest="kind", metavar="KIND", required=True)

    kinds.add_parser("gm", parents=[common, full_scale],
                     help="transconductance flatness from gm.dat")
    ramps = kinds.add_parser("ramps", parents=[common],
                             help="pair turn-on and cut-off from ramps.dat")
    ramps.add_argument("--nn", type=float, default=1.16, help="N slope factor")
    ramps.add_argument("--np", type=float, default=1.43, help="P slope factor")
    thd = kinds.add_parser("thd", parents=[common],
                           help="THD from thd.dat")
    thd.add_argument("--freq", type=float, default=10e3, help="sine frequency in Hz")
    thd.add_argument("--periods", type=int, default=4, help="periods analysed")
    kinds.add_parser("loop", parents=[common, full_scale],
                     help="phase margin and UGF from loop_*.dat, gm points from gm_scan.dat")
    kinds.add_parser("loops", parents=[common],
                     help="local loops' margins and tail gain from loops_*.dat")
    kinds.add_parser("noise", parents=[common, full_scale],
                     help="worst input noise over the gains from noise_g*.dat")
    kinds.add_parser("wakeup", parents=[common],
                     help="wake-up time from wakeup_lo.dat and wakeup_hi.dat")
    kinds.add_parser("function", parents=[common, full_scale],
                     help="gain error from the fnlevel lines of run.log")
    kinds.add_parser("cmrr", parents=[common, full_scale],
                     help="CMRR from cmrr.dat")
    kinds.add_parser("offset", parents=[common],
                     help="worst offset from offset.dat")
    kinds.add_parser("settling", parents=[common],
                     help="0.1 %% and 0.01 %% settling from settling_g*_*.dat")
    kinds.add_parser("psrr", parents=[common],
                     help="input-referred PSRR from VDD from psrr_g*.dat")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        figures = run(args)
    except MeasureError as error:
        print(f"sikrail_measure {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
