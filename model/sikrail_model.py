#!/usr/bin/env python3
# ============================================================================
# sikrail_model.py  -  Op-amp model parameters and model-against-loop check
# ============================================================================

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sikrail_measure as measure  # noqa: E402
from sikrail_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Each block's response is fitted over a fixed band that holds every
# corner's crossing with room on both sides. A fit whose rms misfit (log
# magnitude and phase in radians) passes FIT_RMS does not follow its block.
FOLD_BAND   = (100e3, 20e6)
OUTPUT_BAND = (30e3, 20e6)
FIT_RMS     = 0.1

# Files of the block runs, numbered as the deck's echo lines list them
SCAN_FILE  = "model_scan_{}.dat"
LEVEL_FILE = "model_level_{}.dat"

# The gm peak is sought where a follower can stand, this far from each rail
FOLLOWER_REACH = 0.15

# The transistors' loop and the model are compared as followers here
COMPARE_NAMES = ("low", "mid", "high", "peak")


def compare_levels(vdd, peak):
    return (0.3, vdd / 2, vdd - 0.3, peak)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# A command bench's deck is the corner's header, the cells, and the body of a
# deck of benches/, whose own title line and leaf-cell includes are dropped.

def compose_deck(body_path, header, netlist):
    lines = Path(body_path).read_text().splitlines()
    title = lines[0]
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
            if not line.startswith(".include $ROOT/build/cells/")]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def run_ngspice(body_path, folder, corner, defines=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(body_path).stem
    deck = folder / f"{name}.sp"
    deck.write_text(compose_deck(body_path, corner["header"], corner["netlist"]))
    command = ["ngspice", "-b"]
    for define in defines:
        command += ["-D", define]
    command.append(deck.name)
    # ngspice's notes go to stderr, unbuffered, and in one file they broke
    # the echo lines that the parameters are read from, so each stream has
    # its own log, and both are checked.
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    check_log(log, text)
    check_log(notes, notes.read_text(errors="replace"))
    return text


def check_log(log, text):
    """A run whose log shows an error or the transient fallback is void."""
    for number, line in enumerate(text.splitlines(), 1):
        lower = line.lower()
        if lower.startswith("error") or " error" in lower and "reltol" not in lower:
            raise MeasureError(f"{log}:{number}: {line.strip()}")
        if "transient op" in lower:
            raise MeasureError(f"{log}:{number}: operating point only by the "
                               f"transient fallback")


def corner_from_env():
    corner = {}
    for key in ("header", "netlist", "vdd", "vddd", "dir"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if not value:
            raise MeasureError(f"SIGNOFF_{key.upper()} is not set")
        corner[key] = value
    for key in ("vdd", "vddd"):
        try:
            corner[key] = float(corner[key])
        except ValueError:
            raise MeasureError(f"SIGNOFF_{key.upper()} is not a number: "
                               f"{corner[key]}") from None
    return corner


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def complex_columns(path, names):
    """Frequency and complex vectors of a wrdata file, in the order named."""
    header, columns = measure.read_table(path, 1 + 2 * len(names), min_rows=3)
    for index, name in enumerate(names):
        first, second = header[1 + 2 * index], header[2 + 2 * index]
        if first != second or first != name:
            raise MeasureError(f"{path}: expected complex {name}, got "
                               f"{first} and {second}")
    freq = columns[0]
    measure.check_increasing(path, "frequency", freq)
    vectors = [columns[1 + 2 * index] + 1j * columns[2 + 2 * index]
               for index in range(len(names))]
    return freq, vectors


def least_squares(residual, start, low, high, iterations=200):
    """Levenberg-Marquardt inside a box, with a forward-difference Jacobian.
    Returns the parameters and the sum of squared residuals."""
    params = np.clip(np.asarray(start, float), low, high)
    error = residual(params)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, params.size))
        for column in range(params.size):
            shifted = params.copy()
            shifted[column] += 1e-6
            jacobian[:, column] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        scale = np.diag(np.diag(normal)) + 1e-12 * np.eye(params.size)
        while True:
            step = np.linalg.solve(normal + damping * scale, -gradient)
            trial = np.clip(params + step, low, high)
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e10:
                return params, cost
        gain = cost - trial_cost
        params, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-9)
        if gain < 1e-12 * cost + 1e-18:
            break
    return params, cost


def misfit(model, data):
    """Log-magnitude and phase errors of a complex response."""
    ratio = model / data
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def doublet(s, boost, freq):
    return (1 + s * boost / (2 * math.pi * freq)) / (1 + s / (2 * math.pi * freq))


def fold_response(s, fp, boost, fq, boost2, fq2):
    pole = 1 / (1 + s / (2 * math.pi * fp))
    return pole * doublet(s, boost, fq) * doublet(s, boost2, fq2)


def output_response(s, cm, boost, fd, f2, tz):
    return (1 / (s * cm) * doublet(s, boost, fd)
            * (1 + s * tz) / (1 + s / (2 * math.pi * f2)))


def best_fit(response, freq, data, band, starts, low, high):
    """Parameters of response (in logarithms) that follow data over band,
    from the best of several starts."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 8:
        raise MeasureError(f"fewer than 8 points between {band[0]:g} and {band[1]:g} Hz")
    s = 2j * math.pi * freq[inside]
    target = data[inside]

    def residual(logs):
        return misfit(response(s, *np.exp(logs)), target)

    best = None
    for start in starts:
        params, cost = least_squares(residual, np.log(start), np.log(low), np.log(high))
        if best is None or cost < best[1]:
            best = (params, cost)
    rms = math.sqrt(best[1] / (2 * inside.sum()))
    if not rms <= FIT_RMS:
        raise MeasureError(f"fit misses the response by {rms:.3f} rms")
    return np.exp(best[0]), rms


def fit_fold(freq, gop, gon, previous=None):
    """gm, the summing-node share, the folding-node pole fp and two
    doublets (boost, fq and boost2, fq2) of one common mode, from the
    currents into the AC-grounded summing nodes. The lowest frequency stands
    for DC. previous, the fit of the neighbouring common mode, is tried as a
    start as well."""
    total = -(gop + gon)
    if not freq[0] * 10 <= FOLD_BAND[0]:
        raise MeasureError(f"run starts at {freq[0]:g} Hz, not a decade below the band")
    gm = total[0].real
    if not gm > 0 or abs(np.angle(total[0])) > 0.1:
        raise MeasureError(f"gm at {freq[0]:g} Hz is {total[0]:.3g}, not positive")
    # The starts with a second boost of 1 are the single-doublet fits, so
    # the second doublet can only lower the misfit. Poles are held below
    # ten times the band and boosts within 0.05 to 20: unbounded, a doublet
    # left the band with a boost of 50 or more and its zero inside, and
    # neighbouring common modes took unrelated fits, which the model
    # interpolates between.
    starts = [(fp, boost, 4 * fp, boost2, fq2)
              for fp in (1e6, 3e6) for boost in (0.5, 3)
              for boost2, fq2 in ((1.0, 30e6), (0.6, 8e6), (1.6, 15e6))]
    if previous is not None:
        starts.insert(0, tuple(previous[key] for key in ("fp", "boost", "fq", "boost2", "fq2")))
    (fp, boost, fq, boost2, fq2), rms = best_fit(
        fold_response, freq, total / gm, FOLD_BAND, starts,
        (1e5, 0.05, 2e5, 0.05, 2e5), (5e7, 20, 2e8, 20, 2e8))

    # The pole and a doublet's pole can trade places, which scales that
    # doublet's boost, so the lowest pole is taken as the fold's and the
    # doublets are kept in rising order, the same at every common mode.
    if fp > fq:
        fp, fq, boost = fq, fp, boost * fp / fq
    if fp > fq2:
        fp, fq2, boost2 = fq2, fp, boost2 * fp / fq2
    if fq > fq2:
        fq, boost, fq2, boost2 = fq2, boost2, fq, boost
    share = (gop[0] / (gop[0] + gon[0])).real
    return {"gm": gm, "share": share, "fp": fp, "boost": boost, "fq": fq,
            "boost2": boost2, "fq2": fq2, "rms": rms}


def fit_output(freq, out):
    """Miller capacitance, its doublet (boost, fd), the non-dominant pole f2
    and the zero's time constant tz of one output level, from OUT for 1 A
    shared between the summing nodes."""
    transfer = -out
    inside = (freq >= OUTPUT_BAND[0]) & (freq <= OUTPUT_BAND[1])
    if not inside.any():
        raise MeasureError(f"no point between {OUTPUT_BAND[0]:g} and {OUTPUT_BAND[1]:g} Hz")
    first = np.nonzero(inside)[0][0]
    integrator = 2j * math.pi * freq[first] * transfer[first]
    if abs(np.angle(integrator)) > math.pi / 4:
        raise MeasureError(f"OUT at {freq[first]:g} Hz is not an integrator of the "
                           f"current (phase {math.degrees(np.angle(integrator)):.0f} deg)")
    miller = 1 / abs(integrator)
    starts = [(miller, boost, 1e6, f2, 1 / (2 * math.pi * 3e7))
              for boost in (0.8, 1.25) for f2 in (1e7, 1e8)]
    (cm, boost, fd, f2, tz), rms = best_fit(
        output_response, freq, transfer, OUTPUT_BAND, starts,
        (1e-14, 0.5, 1e4, 1e5, 1e-12), (1e-9, 2, 3e6, 1e11, 1e-5))
    return {"cm": cm, "boost": boost, "fd": fd, "f2": f2, "tz": tz, "rms": rms}


def peak_of(vcm, gm, low, high):
    """Common mode of the highest gm between low and high."""
    vcm, gm = np.asarray(vcm), np.asarray(gm)
    inside = np.nonzero((vcm >= low - 1e-6) & (vcm <= high + 1e-6))[0]
    if inside.size == 0 or len(vcm) != len(gm):
        raise MeasureError(f"no gm between {low:g} and {high:g} V to take a peak from")
    return float(vcm[inside[int(np.argmax(gm[inside]))]])


def miller_weight(vout, gate_p, gate_n):
    """Factor on the Miller capacitors' own capacitance against OUT. Each
    half of it is multiplied by 1 + 1/A of the output device it spans, where
    A = dOUT/dVgate is that device's gain into the load, read from the
    static transfer."""
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("follower output does not rise with its input")
    inverse_p = np.abs(np.gradient(gate_p, vout))
    inverse_n = np.abs(np.gradient(gate_n, vout))
    return 1 + (inverse_p + inverse_n) / 2


def level_rows(fits, vout, weight, spacing=0.05):
    """Output-side rows at OUT steps of about spacing volts: the Miller
    capacitors' own capacitance and the doublet, pole and zero from the level
    fits, interpolated between levels, and the weight from the static
    transfer at each row's own OUT."""
    levels = np.array([level for level, _ in fits])
    own = np.array([fit["cm"] for _, fit in fits]) / np.interp(levels, vout, weight)
    keep = [0]
    for index in range(1, len(vout)):
        if vout[index] - vout[keep[-1]] >= spacing - 1e-9:
            keep.append(index)
    rows = []
    for index in keep:
        out = vout[index]
        row = {key: float(np.interp(out, levels, [fit[key] for _, fit in fits]))
               for key in ("boost", "fd", "f2", "tz")}
        row["cm"] = float(np.interp(out, levels, own)) * weight[index]
        rows.append((float(out), row))
    return rows


def static_rows(vin, vout, spacing=0.05):
    """Input needed to hold OUT, at INP steps of about spacing volts."""
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("follower output does not rise with its input")
    stride = max(1, int(round(spacing / (vin[1] - vin[0]))))
    keep = list(range(0, len(vin), stride))
    if keep[-1] != len(vin) - 1:
        keep.append(len(vin) - 1)
    return [(vout[k], vin[k] - vout[k]) for k in keep]


def slew_currents(time, drive, step_up, step_down):
    """Largest current into the held summing nodes while INP stands above
    INN (from step_up) and below it (from step_down), in A, both positive."""
    rising = drive[(time >= step_up) & (time < step_down)]
    falling = drive[time >= step_down]
    if rising.size < 3 or falling.size < 3:
        raise MeasureError("slew run does not cover both steps")
    rise, fall = rising.max(), -falling.min()
    if not (rise > 0 and fall > 0):
        raise MeasureError("the summing nodes' current does not follow the steps both ways")
    return rise, fall


def first_after(time, condition, start):
    found = np.nonzero(condition & (time >= start))[0]
    if found.size == 0:
        raise MeasureError(f"condition never met after {start:g} s")
    return time[found[0]]


def edges(time, signal, level):
    """Times at which signal rises through level."""
    above = signal > level
    return time[1:][above[1:] & ~above[:-1]]


def rail_release(time, out, start, target):
    """Dead time from start until OUT, leaving a rail for target, begins to
    slew: the line through its 20 % and 50 % crossings, taken back to where
    OUT stood at start. A kick that moves OUT faster than its slew at first
    takes the line back before start, and leaves no dead time."""
    origin = np.interp(start, time, out)
    swing = target - origin
    if abs(swing) < 0.5:
        raise MeasureError(f"OUT stands at {origin:.3f} V at {start:g} s, "
                           f"not near a rail")
    moved = (out - origin) / swing
    fifth = first_after(time, moved >= 0.2, start)
    half = first_after(time, moved >= 0.5, fifth)
    return max(0.0, fifth - (half - fifth) * 0.2 / 0.3 - start)


def wake_delays(time, bias_en, out_en, out, op, on, idd, vdd, vddd, tolerance=0.01):
    """Bias settling from BIAS_EN, and output release from each OUT_EN rise.

    The bias has settled once the supply current stays within tolerance of
    its value just before the first OUT_EN. With OUT at its target, the
    output is released once both output gates have gone nine tenths of the
    way from their clamp rail to their level before OUT_EN falls again. With
    OUT at VDD and then at VSS, the release is the dead time before OUT
    slews.
    """
    bias_at = first_after(time, bias_en > vddd / 2, time[0])
    rises = edges(time, out_en, vddd / 2)
    falls = edges(time, -out_en, -vddd / 2)
    if len(rises) != 3 or len(falls) < 2:
        raise MeasureError(f"expected three OUT_EN pulses, found {len(rises)} rises")
    release_at = rises[0]
    before = time < release_at - 50e-9
    final = idd[before][-1]
    if not final > 0:
        raise MeasureError("no supply current before OUT_EN")
    outside = np.nonzero(before & (time >= bias_at) &
                         (np.abs(idd - final) > tolerance * final))[0]
    if outside.size == 0:
        raise MeasureError("supply current never moved after BIAS_EN")
    settled = time[outside[-1] + 1]

    driven = time < falls[0] - 50e-9
    op_final, on_final = op[driven][-1], on[driven][-1]
    if not (op_final < vdd and on_final > 0):
        raise MeasureError("output gates stay at their clamp rails")
    gates = ((vdd - op) >= 0.9 * (vdd - op_final)) & (on >= 0.9 * on_final)
    released = first_after(time, gates, release_at)

    from_top = rail_release(time, out, rises[1], vdd / 2)
    from_bottom = rail_release(time, out, rises[2], vdd / 2)
    return {"t_bias": settled - bias_at, "t_release": released - release_at,
            "t_release_fall": from_top, "t_release_rise": from_bottom}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def echo_rows(log_text, key, fields):
    """Number and values of the deck's echo lines "key K V ...", in order."""
    rows = {}
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] == [key]:
            if len(words) != fields + 2:
                raise MeasureError(f"unparsed line: {line.strip()}")
            try:
                rows[int(words[1])] = tuple(float(word) for word in words[2:])
            except ValueError:
                raise MeasureError(f"unparsed line: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"fewer than two {key} lines in the block run")
    return [(number, *rows[number]) for number in sorted(rows)]


def scan_fits(folder, log_text):
    rows = []
    for number, vcm in echo_rows(log_text, "model_scan", 1):
        path = folder / SCAN_FILE.format(number)
        freq, (gop, gon) = complex_columns(path, ("gop", "gon"))
        try:
            rows.append((vcm, fit_fold(freq, gop, gon, rows[-1][1] if rows else None)))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    measure.check_increasing("model_scan lines", "common mode", np.array([vcm for vcm, _ in rows]))
    return rows


def level_fits(folder, log_text):
    rows = []
    for number, level, _ in echo_rows(log_text, "model_level", 2):
        path = folder / LEVEL_FILE.format(number)
        freq, (out,) = complex_columns(path, ("zl",))
        try:
            rows.append((level, fit_output(freq, out)))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    rows.sort(key=lambda row: row[0])
    measure.check_increasing("model_level lines", "level", np.array([level for level, _ in rows]))
    return rows


def gm_table(folder):
    """gm against common mode, the scan's points and the two beside its
    highest, in rising order."""
    _, (vcm, gm) = measure.read_table(folder / "model_gm.dat", 2, min_rows=3)
    _, (fine, gm_fine) = measure.read_table(folder / "model_gm_fine.dat", 2, min_rows=2)
    vcm, index = np.unique(np.concatenate([vcm, fine]), return_index=True)
    gm = np.concatenate([gm, gm_fine])[index]
    if np.any(gm <= 0):
        raise MeasureError("model_gm.dat: gm not positive at every point")
    return vcm, gm


def block_parameters(folder, log_text, vdd, vddd):
    folder = Path(folder)
    parameters = {"vdd": vdd, "r_load": 10e3, "c_load": 10e-12, "v_load": vdd / 2}

    vcm, gm = gm_table(folder)
    parameters["gm"] = list(zip(vcm, gm))
    parameters["gm_peak"] = peak_of(vcm, gm, FOLLOWER_REACH, vdd - FOLLOWER_REACH)
    parameters["fold"] = scan_fits(folder, log_text)

    _, (index, ratio) = measure.read_table(folder / "model_taps.dat", 2, min_rows=4)
    expected = np.array([1, 0.5, 0.25, 0.125])
    if len(ratio) != 4 or np.any(np.abs(ratio / expected - 1) > 0.05):
        raise MeasureError(f"model_taps.dat: ratios {ratio} are not near 1, 1/2, 1/4, 1/8")
    parameters["tap"] = list(enumerate(ratio))

    fits = level_fits(folder, log_text)
    parameters["fits"] = fits

    _, (vin, vout, gate_p, gate_n) = measure.read_table(folder / "model_static.dat", 4,
                                                         min_rows=10)
    parameters["static"] = static_rows(vin, vout)
    rows = level_rows(fits, vout, miller_weight(vout, gate_p, gate_n))
    parameters["level"] = rows

    _, (time, drive) = measure.read_table(folder / "model_slew.dat", 2, min_rows=10)
    parameters["slew_rise"], parameters["slew_fall"] = slew_currents(time, drive, 100e-9, 600e-9)
    parameters["cm_mid"] = np.interp(vdd / 2, [level for level, _ in rows],
                                     [fit["cm"] for _, fit in rows])

    header, columns = measure.read_table(folder / "model_wake.dat", 7, min_rows=10)
    parameters.update(wake_delays(*columns, vdd=vdd, vddd=vddd))
    return parameters


def write_parameters(path, parameters, corner_name):
    lines = [f"# Sikrail op-amp model parameters at {corner_name}, "
             f"written by model/sikrail_model.py from block runs"]
    for key in ("vdd", "r_load", "c_load", "v_load", "slew_rise", "slew_fall",
                "t_bias", "t_release", "t_release_fall", "t_release_rise"):
        lines.append(f"{key:<14} {parameters[key]:.6e}")
    for index, ratio in parameters["tap"]:
        lines.append(f"{'tap':<14} {index} {ratio:.8f}")
    for vcm, gm in parameters["gm"]:
        lines.append(f"{'gm':<14} {vcm:.4f} {gm:.6e}")
    for vcm, fit in parameters["fold"]:
        lines.append(f"{'fold':<14} {vcm:.4f} {fit['fp']:.6e} {fit['boost']:.6f} "
                     f"{fit['fq']:.6e} {fit['boost2']:.6f} {fit['fq2']:.6e}")
    for level, fit in parameters["level"]:
        lines.append(f"{'level':<14} {level:.4f} {fit['cm']:.6e} {fit['boost']:.6f} "
                     f"{fit['fd']:.6e} {fit['f2']:.6e} {fit['tz']:.6e}")
    for out, vd in parameters["static"]:
        lines.append(f"{'static':<14} {out:.6f} {vd:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def make_parameters(folder, corner):
    folder = Path(folder)
    log = run_ngspice(ROOT / "benches" / "model_blocks.sp", folder, corner)
    run_ngspice(ROOT / "benches" / "model_wake.sp", folder, corner)
    parameters = block_parameters(folder, log, corner["vdd"], corner["vddd"])
    path = folder / "model_params.txt"
    write_parameters(path, parameters, os.environ.get("SIGNOFF_CORNER", "?"))
    return path, parameters


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build_model_bench(folder, bench, ctrl=False):
    """Compile a bench of benches/ with the model, and the sequencer if asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(bench).stem}.vvp"
    sources = [ROOT / "rtl" / "sikrail_model.sv"]
    if ctrl:
        sources.append(ROOT / "rtl" / "sikrail_ctrl.sv")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources),
               str(ROOT / "benches" / bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on {bench}: {result.stderr.strip()}")
    return image


def run_vvp(image, folder, plusargs):
    result = subprocess.run(["vvp", "-n", str(Path(image).resolve()), *plusargs], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"vvp {Path(image).name} {' '.join(plusargs)} failed: "
                           f"{text.strip()[-400:]}")
    return result.stdout


def model_ugf(folder, params, levels):
    folder = Path(folder)
    image = build_model_bench(folder, "model_ugf.sv")
    figures = {}
    for name, level in zip(COMPARE_NAMES, levels):
        path = folder / f"model_loop_{name}.dat"
        run_vvp(image, folder, [f"+model_params={params}", f"+ugf_level={level}",
                                f"+ugf_out={path.name}"])
        freq, (gain,) = complex_columns(path, ("t",))
        figures[name] = measure.unity_gain(freq, gain)[0]
    return figures


def transistor_ugf(folder, corner, peak):
    folder = Path(folder)
    run_ngspice(ROOT / "benches" / "loop.sp", folder, corner,
                defines=["model_points=1", f"model_peak={peak:.4f}"])
    return {name: measure.loop_margin(folder / f"loop_m{name}.dat")[0]
            for name in COMPARE_NAMES}


def ugf_errors(model, transistors):
    """Per-point error in percent, and the worst of them."""
    if set(model) != set(transistors):
        raise MeasureError(f"points differ: {sorted(model)} and {sorted(transistors)}")
    errors = {}
    for name, reference in transistors.items():
        measure.check_positive(f"transistor ugf at {name}", reference)
        measure.check_positive(f"model ugf at {name}", model[name])
        errors[name] = 100 * abs(model[name] - reference) / reference
    return errors, max(errors.values())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def bench(args):
    corner = corner_from_env()
    folder = Path(args.dir or corner["dir"])
    params, parameters = make_parameters(folder, corner)
    peak = parameters["gm_peak"]
    model = model_ugf(folder, params, compare_levels(corner["vdd"], peak))
    transistors = transistor_ugf(folder, corner, peak)
    errors, worst = ugf_errors(model, transistors)

    figures = {}
    for name in COMPARE_NAMES:
        figures[f"model_ugf_mhz_{name}"] = model[name] / 1e6
        figures[f"transistor_ugf_mhz_{name}"] = transistors[name] / 1e6
        figures[f"ugf_error_pct_{name}"] = errors[name]
    figures["gm_peak_v"] = peak
    figures["cm_pf_mid"] = parameters["cm_mid"] * 1e12
    figures["slew_rise_v_us"] = parameters["slew_rise"] / parameters["cm_mid"] * 1e-6
    figures["slew_fall_v_us"] = parameters["slew_fall"] / parameters["cm_mid"] * 1e-6
    figures["fit_rms_worst"] = max(fit["rms"] for _, fit in parameters["fold"] + parameters["fits"])
    figures["t_bias_us"] = parameters["t_bias"] * 1e6
    figures["t_release_us"] = parameters["t_release"] * 1e6
    figures["t_release_fall_us"] = parameters["t_release_fall"] * 1e6
    figures["t_release_rise_us"] = parameters["t_release_rise"] * 1e6
    figures["ugf_error_pct"] = worst
    return figures


def params_only(args):
    corner = corner_from_env()
    path, _ = make_parameters(Path(args.dir or corner["dir"]), corner)
    return {}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="sikrail_model.py",
        description="Op-amp model parameters from block runs, and the model "
                    "against the transistors' loop.")
    parser.add_argument("kind", choices=("bench", "params"),
                        help="bench: parameters, model and loop, figures; "
                             "params: the parameter file only")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        figures = bench(args) if args.kind == "bench" else params_only(args)
    except MeasureError as error:
        print(f"sikrail_model {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
