#!/usr/bin/env python3
# ============================================================================
# model_records.py  -  SFDR, gain settling and wake-up records of the model
# ============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sikrail_measure as measure  # noqa: E402
from sikrail_measure import MeasureError, harmonic_amplitudes  # noqa: E402
from sikrail_model import build_model_bench as compile_bench, run_vvp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

GAINS     = (1, 2, 4, 8)
SWING     = 0.15      # V, OUT's distance from each rail
SINE_HZ   = 10e3
HIGHEST   = 10        # harmonic
BAND      = 1e-3      # settling band, fraction of the final value
WAKE_MAX  = 10e-6     # s

# Output amplitudes of the SFDR sweep, the largest set by the supply
AMPLITUDES = (0.1, 0.2, 0.4, 0.7, 1.0, 1.3)

# INP during the gain changes, so OUT stays inside its range at gain 8
SETTLING_INP = 0.35


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spur_figures(amplitudes):
    """SFDR and THD in dBc, and the largest harmonic, fundamental first."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("need the fundamental and at least one finite harmonic")
    fundamental, spurs = amplitudes[0], amplitudes[1:]
    largest = int(np.argmax(spurs))
    if not (fundamental > 0 and spurs[largest] > 0):
        raise MeasureError("no fundamental or no harmonic content at all")
    return {
        "sfdr_dbc":  20 * math.log10(fundamental / spurs[largest]),
        "thd_dbc":   20 * math.log10(math.sqrt(np.sum(spurs ** 2)) / fundamental),
        "harmonic":  largest + 2,
        "amplitude": fundamental,
    }


def record_figures(path, freq=SINE_HZ, periods=2, points=1000):
    _, (time, out) = measure.read_table(path, 2, min_rows=3)
    try:
        return spur_figures(harmonic_amplitudes(time, out, freq, periods, points, HIGHEST))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def sweep_amplitudes(vdd):
    """Output amplitudes from 0.1 V up to the largest inside the range."""
    largest = round(vdd / 2 - SWING, 6)
    return [a for a in AMPLITUDES if a < largest - 0.05] + [largest]


# ----------------------------------------------------------------------------
# Gain settling
# ----------------------------------------------------------------------------

def settle_time(time, out, start, band=BAND):
    """Time from start to OUT's last exit from band times its final value.

    The final value is the record's last sample, which must have held inside
    the band over the last tenth of the record.
    """
    final = out[-1]
    width = band * abs(final)
    if width == 0:
        raise MeasureError("out ends at 0 V, no settling band")
    outside = np.nonzero(np.abs(out - final) > width)[0]
    if outside.size == 0:
        raise MeasureError(f"out never leaves the band after {start:g} s")
    last = outside[-1] + 1
    if time[last] > time[-1] - 0.1 * (time[-1] - time[0]):
        raise MeasureError(f"out is not settled over the last tenth of the "
                           f"record after {start:g} s")
    edge = final + math.copysign(width, out[last - 1] - final)
    return measure.crossing(time, out, edge, last) - start


def gain_changes(time, gain, ready, out, inp, band=BAND):
    """Every change of the written gain: settling, ready's fall and rise."""
    if not np.all(np.isin(gain, GAINS)):
        raise MeasureError("gain holds a value other than 1, 2, 4 or 8")
    if not np.all(np.isin(ready, (0, 1))):
        raise MeasureError("ready holds a value other than 0 or 1")
    writes = np.nonzero(np.diff(gain) != 0)[0] + 1
    if writes.size == 0:
        raise MeasureError("the gain is never written")

    changes = []
    ends = list(writes[1:]) + [len(time)]
    for write, end in zip(writes, ends):
        span = slice(write, end)
        t_write = time[write]
        settle = settle_time(time[span], out[span], t_write, band)

        low = np.nonzero(ready[span] == 0)[0]
        fall = rise = None
        if low.size:
            fall = time[write + low[0]] - t_write
            high = np.nonzero(ready[write + low[0]:end] == 1)[0]
            if high.size == 0:
                raise MeasureError(f"ready never rises after the write at {t_write:g} s")
            rise = time[write + low[0] + high[0]] - t_write

        gain_found = out[end - 1] / inp[end - 1]
        if abs(gain_found / gain[write] - 1) > 0.05:
            raise MeasureError(f"gain {gain[write]} written at {t_write:g} s, "
                               f"OUT/INP is {gain_found:.3f}")
        changes.append({
            "from": int(gain[write - 1]), "to": int(gain[write]),
            "write": t_write, "settle": settle, "ready_fall": fall,
            "ready_rise": rise, "final": out[end - 1],
            "miss": rise is None or rise < settle,
        })
    return changes


def read_settling(path):
    _, columns = measure.read_table(path, 5, min_rows=10)
    measure.check_increasing(path, "time", columns[0])
    try:
        return gain_changes(*columns)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def worst_settling(changes):
    """The longest settling time and the least margin to ready's rise."""
    if not changes:
        raise MeasureError("no gain changes")
    longest = max(changes, key=lambda change: change["settle"])
    margins = [change for change in changes if change["ready_rise"] is not None]
    least = min(margins, key=lambda change: change["ready_rise"] - change["settle"],
                default=None)
    return longest, least


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def worst_wake(times):
    """The longest of a case's wake-up times, by load return."""
    if not times:
        raise MeasureError("no wake-up times")
    for name, value in times.items():
        measure.check_positive(f"wake-up time with the load at {name}", value)
    name = max(times, key=times.get)
    return name, times[name]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parameter(path, key):
    """One scalar of a model parameter file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] == [key]:
            if len(fields) != 2 or not measure.is_number(fields[1]):
                raise MeasureError(f"{path}: bad line: {line.strip()}")
            return float(fields[1])
    raise MeasureError(f"{path}: no {key}")


def write_csv(path, names, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(names)
        writer.writerows(rows)


def verdict(miss):
    return "MISS" if miss else "met"


def case_arguments(cases):
    parsed = {}
    for case in cases:
        name, _, path = case.partition("=")
        if not name or not path:
            raise MeasureError(f"--case {case}: expected NAME=PARAMETER_FILE")
        parsed[name] = Path(path).resolve()
    return parsed


# ----------------------------------------------------------------------------
# SFDR record
# ----------------------------------------------------------------------------

def transistor_point(run):
    """thd_dbc of the thd bench at tt, and SFDR and THD from its own record."""
    run = Path(run)
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise MeasureError(f"{values}: missing")
    thd = None
    with open(values, newline="") as source:
        for row in csv.DictReader(source):
            if row.get("row") == "thd" and row.get("where") == "tt":
                if not measure.is_number(row.get("value", "")):
                    raise MeasureError(f"{values}: thd at tt is not a number")
                thd = float(row["value"]), row.get("netlist", "")
    if thd is None:
        raise MeasureError(f"{values}: no thd row at tt")
    figures = record_figures(run / "spec" / "thd" / "tt" / "thd.dat", periods=4, points=1024)
    return thd, figures


def save_figure(figure, axes, path):
    import matplotlib.pyplot as plt

    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_sfdr(path, rows, point):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for gain in GAINS:
        own = [row for row in rows if row[1] == gain]
        axes.plot([row[2] for row in own], [row[3] for row in own], marker="o",
                  markersize=3, label=f"model, gain {gain}")
    axes.plot([point[0]], [point[1]], marker="*", markersize=12, color="black",
              linestyle="none", label="transistors, gain 1")
    axes.set_xlabel("output amplitude (V)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title("SFDR at 10 kHz, tt, 3.3 V")
    save_figure(figure, axes, path)


def sfdr(args):
    cases = case_arguments(args.case)
    if len(cases) != 1:
        raise MeasureError("the SFDR record takes exactly one case")
    (case, params), = cases.items()
    folder = Path(args.folder)
    image = compile_bench(folder, "model_sfdr.sv")
    vdd = parameter(params, "vdd")

    rows = []
    for gain in GAINS:
        for amplitude in sweep_amplitudes(vdd):
            record = folder / f"sfdr_g{gain}_{amplitude * 1000:.0f}mv.dat"
            run_vvp(image, folder, [f"+model_params={params}", f"+sfdr_gain={gain}",
                                    f"+sfdr_amplitude={amplitude}", f"+sfdr_out={record.name}"])
            figures = record_figures(record)
            if abs(figures["amplitude"] / amplitude - 1) > 0.05:
                raise MeasureError(f"{record}: fundamental of {figures['amplitude']:.4f} V, "
                                   f"{amplitude} V expected")
            rows.append(["model", gain, amplitude, figures["sfdr_dbc"], figures["thd_dbc"],
                         figures["harmonic"]])
            print(f"model  {case}  gain {gain}  {amplitude:5.3f} V  SFDR {figures['sfdr_dbc']:6.1f} dBc"
                  f"  THD {figures['thd_dbc']:6.1f} dBc  largest H{figures['harmonic']}", flush=True)

    (thd, _), own = transistor_point(args.thd_run)
    largest = sweep_amplitudes(vdd)[-1]
    rows.append(["transistors", 1, largest, own["sfdr_dbc"], thd, own["harmonic"]])
    model_point = next(row for row in rows if row[:3] == ["model", 1, largest])
    write_csv(args.csv, ["source", "gain", "amplitude_v", "sfdr_dbc", "thd_dbc",
                         "largest_harmonic"],
              [[row[0], row[1], f"{row[2]:.3f}", f"{row[3]:.2f}", f"{row[4]:.2f}", row[5]]
               for row in rows])
    if args.plot:
        plot_sfdr(args.plot, rows[:-1], (largest, own["sfdr_dbc"]))

    print()
    print(f"Gain 1, {largest:.2f} V at {case}, 0.15 V to VDD - 0.15 V:")
    print(f"  transistors  thd_dbc {thd:7.2f} dBc (thd bench), "
          f"SFDR {own['sfdr_dbc']:6.1f} dBc from its record")
    print(f"  model        THD     {model_point[4]:7.2f} dBc, SFDR {model_point[3]:6.1f} dBc")
    return 0


# ----------------------------------------------------------------------------
# Settling record
# ----------------------------------------------------------------------------

def settling(args):
    cases = case_arguments(args.case)
    folder = Path(args.folder)
    image = compile_bench(folder, "model_settling.sv", ctrl=True)

    rows = []
    changes = []
    misses = 0
    print(f"{'case':<8} {'change':>7} {'settle us':>10} {'ready fall us':>14} "
          f"{'ready us':>9} {'margin us':>10}  verdict")
    for case, params in cases.items():
        record = folder / f"settling_{case}.dat"
        run_vvp(image, folder, [f"+model_params={params}", f"+settling_inp={SETTLING_INP}",
                                f"+settling_out={record.name}"])
        for change in read_settling(record):
            changes.append(dict(change, case=case))
            fall = change["ready_fall"]
            rise = change["ready_rise"]
            margin = None if rise is None else rise - change["settle"]
            misses += change["miss"]
            rows.append([case, change["from"], change["to"], f"{change['write'] * 1e6:.3f}",
                         f"{change['final']:.5f}", f"{change['settle'] * 1e6:.3f}",
                         "" if fall is None else f"{fall * 1e6:.3f}",
                         "" if rise is None else f"{rise * 1e6:.3f}",
                         "" if margin is None else f"{margin * 1e6:.3f}",
                         verdict(change["miss"])])
            print(f"{case:<8} {change['from']:>3}->{change['to']:<3} {change['settle'] * 1e6:10.3f} "
                  f"{'never' if fall is None else f'{fall * 1e6:.3f}':>14} "
                  f"{'never' if rise is None else f'{rise * 1e6:.3f}':>9} "
                  f"{'' if margin is None else f'{margin * 1e6:.3f}':>10}  "
                  f"{verdict(change['miss'])}", flush=True)

    write_csv(args.csv, ["case", "from_gain", "to_gain", "write_us", "final_v", "settle_us",
                         "ready_fall_us", "ready_rise_us", "margin_us", "verdict"], rows)
    longest, least = worst_settling(changes)
    print(f"longest settling {longest['settle'] * 1e6:.3f} us, gain {longest['from']} to "
          f"{longest['to']} at {longest['case']}")
    if least is not None:
        print(f"least margin to ready {(least['ready_rise'] - least['settle']) * 1e6:.3f} us, "
              f"gain {least['from']} to {least['to']} at {least['case']}")
    print(f"{misses} MISS" if misses else "every gain change settled before ready rose")
    return 0


# ----------------------------------------------------------------------------
# Wake-up record
# ----------------------------------------------------------------------------

def plot_wake(path, traces):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for label, (time, out) in traces.items():
        axes.plot(time * 1e6, out, label=label)
    axes.set_xlim(0, 10)
    axes.set_xlabel("time (us), en rises at 1.03 us")
    axes.set_ylabel("OUT (V)")
    axes.set_title("Model wake-up at tt, load to VSS while asleep")
    save_figure(figure, axes, path)


def wake(args):
    cases = case_arguments(args.case)
    folder = Path(args.folder)
    image = compile_bench(folder, "model_wakeup.sv", ctrl=True)

    rows = []
    traces = {}
    misses = 0
    print(f"{'case':<8} {'VDD':>5} {'load to VSS us':>15} {'load to VDD us':>15}  verdict")
    for case, params in cases.items():
        vdd = parameter(params, "vdd")
        times = {}
        for name, load in (("vss", 0.0), ("vdd", vdd)):
            record = folder / f"wake_{case}_{name}.dat"
            run_vvp(image, folder, [f"+model_params={params}", f"+model_load={load}",
                                    f"+wake_out={record.name}"])
            times[name] = measure.wake_time(record)
            if name == "vss" and case.startswith("tt"):
                _, (time, _, out, _) = measure.read_table(record, 4, min_rows=3)
                traces[f"VDD = {vdd:.1f} V"] = (time, out)
        _, worst = worst_wake(times)
        miss = worst > WAKE_MAX
        misses += miss
        rows.append([case, f"{vdd:.2f}", f"{times['vss'] * 1e6:.3f}",
                     f"{times['vdd'] * 1e6:.3f}", f"{worst * 1e6:.3f}", verdict(miss)])
        print(f"{case:<8} {vdd:5.2f} {times['vss'] * 1e6:15.3f} {times['vdd'] * 1e6:15.3f}  "
              f"{verdict(miss)}", flush=True)

    write_csv(args.csv, ["case", "vdd_v", "wake_load_vss_us", "wake_load_vdd_us",
                         "wake_us", "verdict"], rows)
    if args.plot and traces:
        plot_wake(args.plot, dict(sorted(traces.items())))
    print(f"{misses} MISS" if misses else "every wake-up within 10 us")
    return 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(
        prog="model_records.py",
        description="Records of the op-amp model: SFDR against amplitude, gain "
                    "settling and wake-up through the sequencer.")
    kinds = parser.add_subparsers(dest="kind", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--case", action="append", required=True,
                        help="NAME=PARAMETER_FILE, once per case")
    common.add_argument("--folder", required=True, help="run folder")
    common.add_argument("--csv", required=True, help="CSV of the figures")

    sfdr_parser = kinds.add_parser("sfdr", parents=[common], help="SFDR against amplitude")
    sfdr_parser.add_argument("--thd-run", required=True, help="output folder of the thd bench at tt")
    sfdr_parser.add_argument("--plot", help="PNG of SFDR against amplitude")
    kinds.add_parser("settling", parents=[common], help="settling after each gain write")
    wake_parser = kinds.add_parser("wake", parents=[common], help="wake-up over the supply")
    wake_parser.add_argument("--plot", help="PNG of OUT against time at tt")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    run = {"sfdr": sfdr, "settling": settling, "wake": wake}[args.kind]
    try:
        return run(args)
    except MeasureError as error:
        print(f"model_records {args.kind}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
