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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sikrail_measure as measure  # noqa: E402
from sikrail_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The Miller capacitance is read at 100 kHz, where the loop is a plain
# integrator at every corner. Its value an octave below the crossing, which
# differs by up to a fifth near the rails, sets the doublet's high-frequency
# gain, and the doublet's corner lies midway between the two on a log scale.
MILLER_HZ = 100e3
MILLER_OCTAVES = 1

# Output-side levels of the block runs' file model_level_K.dat, in order
LEVEL_FILE = "model_level_{}.dat"

# The transistors' loop and the model are compared as followers here
COMPARE_NAMES = ("low", "mid", "high")


def compare_levels(vdd):
    return (0.3, vdd / 2, vdd - 0.3)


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
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    check_log(log, text)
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


def at_frequency(freq, values, target):
    """Log-frequency interpolation of a complex vector's magnitude."""
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the run's "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    return math.exp(np.interp(math.log(target), np.log(freq), np.log(np.abs(values))))


def pole_and_zero(magnitude, lag):
    """Pole and zero, as multiples of the crossing frequency's inverse
    (f/fp, f/fz), that give a magnitude below 1 and a phase lag in radians
    at the crossing. Where no zero can do both, the pole alone meets the
    magnitude and the zero is left out (0)."""
    if not 0 < magnitude < 1:
        raise MeasureError(f"magnitude factor {magnitude:g} is not between 0 and 1")
    if not 0 <= lag < math.pi / 2:
        raise MeasureError(f"phase lag {math.degrees(lag):.1f} deg is not "
                           f"between 0 and 90 deg")
    if math.cos(lag) <= magnitude:
        return math.sqrt(1 / magnitude ** 2 - 1), 0.0

    # cos(lag + angle)/cos(angle) falls from cos(lag) to 0 as the zero's
    # angle rises from 0 to 90 deg - lag
    low, high = 0.0, math.pi / 2 - lag
    for _ in range(60):
        angle = (low + high) / 2
        if math.cos(lag + angle) / math.cos(angle) > magnitude:
            low = angle
        else:
            high = angle
    return math.tan(lag + angle), math.tan(angle)


def fit_level(freq, gop, gon, zop, zon):
    """gm, Miller capacitance, doublet, non-dominant pole and the zero's
    time constant (0 for none) of one level.

    The loop gain is the pairs' current into each summing node times that
    node's transfer to OUT. The doublet (1 + s boost/wd)/(1 + s/wd) carries
    the integrator from its Miller capacitance at 100 kHz to its value an
    octave below the crossing. The pole and zero are then placed so that the
    model's loop crosses unity where the blocks' product does, with the same
    phase where a zero can give it.
    """
    loop = gop * zop + gon * zon
    gm = abs(gop[0] + gon[0])
    if not gm > 0:
        raise MeasureError("gm is not positive")
    crossing, margin = measure.unity_gain(freq, loop)
    below = crossing / 2 ** MILLER_OCTAVES
    if not below > MILLER_HZ:
        raise MeasureError(f"crossing at {crossing:g} Hz leaves no octave above "
                           f"{MILLER_HZ:g} Hz")
    miller = gm / (2 * math.pi * MILLER_HZ * at_frequency(freq, loop, MILLER_HZ))
    boost = miller * 2 * math.pi * below * at_frequency(freq, loop, below) / gm
    corner = math.sqrt(MILLER_HZ * below)

    # what the pole and zero must add at the crossing
    s = 2j * math.pi * crossing
    doublet = (1 + s * boost / (2 * math.pi * corner)) / (1 + s / (2 * math.pi * corner))
    rest = 1 / (gm / (s * miller) * doublet)
    lag = math.remainder(math.radians(180 - margin) - np.angle(rest), 2 * math.pi)
    if abs(rest) >= 1:
        raise MeasureError(f"loop crosses unity at {crossing:g} Hz, where the "
                           f"integrator and doublet alone give {1 / abs(rest):.3f}")
    pole, zero = pole_and_zero(abs(rest), lag)
    return {"gm": gm, "cm": miller, "boost": boost, "fd": corner,
            "f2": crossing / pole, "tz": zero / (2 * math.pi * crossing),
            "ugf": crossing, "pm": margin}


def static_rows(vin, vout, spacing=0.05):
    """Input needed to hold OUT, at INP steps of about spacing volts."""
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("follower output does not rise with its input")
    stride = max(1, int(round(spacing / (vin[1] - vin[0]))))
    keep = list(range(0, len(vin), stride))
    if keep[-1] != len(vin) - 1:
        keep.append(len(vin) - 1)
    return [(vout[k], vin[k] - vout[k]) for k in keep]


def slew_rates(time, out, step_at, step_back, window=20e-9):
    """Steepest rise after the step up and steepest fall after the step down,
    each as a slope over window seconds, in V/s."""
    grid = np.arange(time[0], time[-1], window / 4)
    trace = np.interp(grid, time, out)
    lag = 4
    slope = (trace[lag:] - trace[:-lag]) / window
    start = grid[:-lag]
    rising = slope[(start >= step_at) & (start < step_back)]
    falling = slope[start >= step_back]
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("slew run does not cover both steps")
    rise, fall = rising.max(), -falling.min()
    if not (rise > 0 and fall > 0):
        raise MeasureError("follower did not follow the step both ways")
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

def level_values(log_text):
    """Level of each model_level file, from the deck's echo lines."""
    levels = {}
    for line in log_text.splitlines():
        fields = line.split()
        if fields[:1] == ["model_level"]:
            if len(fields) != 3:
                raise MeasureError(f"unparsed line: {line.strip()}")
            levels[int(fields[1])] = float(fields[2])
    if len(levels) < 2:
        raise MeasureError("fewer than two levels in the block run")
    return levels


def block_parameters(folder, log_text, vdd, vddd):
    folder = Path(folder)
    parameters = {"vdd": vdd, "r_load": 10e3, "c_load": 10e-12, "v_load": vdd / 2}

    _, (vcm, gm) = measure.read_table(folder / "model_gm.dat", 2, min_rows=3)
    if np.any(gm <= 0):
        raise MeasureError("model_gm.dat: gm not positive at every level")
    parameters["gm"] = list(zip(vcm, gm))

    _, (index, ratio) = measure.read_table(folder / "model_taps.dat", 2, min_rows=4)
    expected = np.array([1, 0.5, 0.25, 0.125])
    if len(ratio) != 4 or np.any(np.abs(ratio / expected - 1) > 0.05):
        raise MeasureError(f"model_taps.dat: ratios {ratio} are not near 1, 1/2, 1/4, 1/8")
    parameters["tap"] = list(enumerate(ratio))

    # VDD/2 can fall on the 0.3 V grid, and its second run is left out
    rows = []
    for number, level in sorted(level_values(log_text).items(), key=lambda item: item[1]):
        if rows and abs(level - rows[-1][0]) < 1e-6:
            continue
        path = folder / LEVEL_FILE.format(number)
        freq, vectors = complex_columns(path, ("gop", "gon", "zop", "zon"))
        try:
            fit = fit_level(freq, *vectors)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        rows.append((level, fit))
    parameters["level"] = rows

    _, (vin, vout) = measure.read_table(folder / "model_static.dat", 2, min_rows=10)
    parameters["static"] = static_rows(vin, vout)

    _, (time, out) = measure.read_table(folder / "model_slew.dat", 2, min_rows=10)
    rise, fall = slew_rates(time, out, 200e-9, 2.2e-6)
    miller = np.interp(vdd / 2, [level for level, _ in rows], [fit["cm"] for _, fit in rows])
    parameters["cm_mid"] = miller
    parameters["slew_rise"] = rise * miller
    parameters["slew_fall"] = fall * miller

    header, columns = measure.read_table(folder / "model_wake.dat", 7, min_rows=10)
    parameters.update(wake_delays(*columns, vdd=vdd, vddd=vddd))
    return parameters


def write_parameters(path, parameters, corner_name):
    lines = [f"# Sikrail op-amp model parameters at {corner_name}, "
             f"written by scripts/sikrail_model.py from block runs"]
    for key in ("vdd", "r_load", "c_load", "v_load", "slew_rise", "slew_fall",
                "t_bias", "t_release", "t_release_fall", "t_release_rise"):
        lines.append(f"{key:<14} {parameters[key]:.6e}")
    for index, ratio in parameters["tap"]:
        lines.append(f"{'tap':<14} {index} {ratio:.8f}")
    for vcm, gm in parameters["gm"]:
        lines.append(f"{'gm':<14} {vcm:.4f} {gm:.6e}")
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


def model_ugf(folder, params, vdd):
    folder = Path(folder)
    image = build_model_bench(folder, "model_ugf.sv")
    figures = {}
    for name, level in zip(COMPARE_NAMES, compare_levels(vdd)):
        path = folder / f"model_loop_{name}.dat"
        run_vvp(image, folder, [f"+model_params={params}", f"+ugf_level={level}",
                                f"+ugf_out={path.name}"])
        freq, (gain,) = complex_columns(path, ("t",))
        figures[name] = measure.unity_gain(freq, gain)[0]
    return figures


def transistor_ugf(folder, corner):
    folder = Path(folder)
    run_ngspice(ROOT / "benches" / "loop.sp", folder, corner, defines=["model_points=1"])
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
    model = model_ugf(folder, params, corner["vdd"])
    transistors = transistor_ugf(folder, corner)
    errors, worst = ugf_errors(model, transistors)

    figures = {}
    for name in COMPARE_NAMES:
        figures[f"model_ugf_mhz_{name}"] = model[name] / 1e6
        figures[f"transistor_ugf_mhz_{name}"] = transistors[name] / 1e6
        figures[f"ugf_error_pct_{name}"] = errors[name]
    figures["cm_pf_mid"] = parameters["cm_mid"] * 1e12
    figures["slew_rise_v_us"] = parameters["slew_rise"] / parameters["cm_mid"] * 1e-6
    figures["slew_fall_v_us"] = parameters["slew_fall"] / parameters["cm_mid"] * 1e-6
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
