# ============================================================================
# test_measure.py  -  Known answers for sikrail_measure.py
# ============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sikrail_measure.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import sikrail_measure as measure  # noqa: E402

VDD = 3.3


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_table(path, names, *columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .10e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def clean_env(**extra):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    env.update(extra)
    return env


def cli(kind, folder, *options, env=None):
    command = [sys.executable, str(SCRIPT), kind, "--dir", str(folder), *options]
    return subprocess.run(command, capture_output=True, text=True,
                          env=env or clean_env(), cwd=ROOT)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def run_ok(kind, folder, *options, env=None):
    done = cli(kind, folder, *options, env=env)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    return figures(done.stdout)


def run_fails(kind, folder, *options, says="", env=None):
    done = cli(kind, folder, *options, env=env)
    assert done.returncode != 0
    assert done.stdout == ""
    assert says in done.stderr
    return done.stderr


# ----------------------------------------------------------------------------
# Synthetic benches
# ----------------------------------------------------------------------------

def gm_bench(folder, low=70e-6, dip=7):
    vcm = np.round(np.arange(0, VDD + 0.025, 0.05), 6)
    gm = np.full(vcm.size, 100e-6)
    middle = vcm.size // 2
    gm[middle:middle + dip] = low
    write_table(folder / "gm.dat", ["v-sweep", "gm"], vcm, gm)
    return vcm.size


def ramps_bench(folder):
    vcm = np.round(np.arange(0, VDD + 0.025, 0.05), 6)
    i_n = 40e-6 * np.clip((vcm - 1.0) / 0.4, 0, 1)
    i_p = 50e-6 * np.clip(np.minimum(0.02 + 0.98 * vcm / 0.2, (2.0 - vcm) / 0.5), 0, 1)
    write_table(folder / "ramps.dat", ["v-sweep", "i_n", "i_p"], vcm, i_n, i_p)


def thd_bench(folder, freq=10e3, periods=6, max_step=150e-9, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-9, max_step, int(periods / freq / 20e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / freq]
    phase = 2 * np.pi * freq * time
    vout = (1.65 + 1.5 * np.sin(phase)
            + 3.0e-3 * np.sin(2 * phase + 0.4)
            + 1.5e-3 * np.cos(3 * phase)
            + 15e-3 * np.sin(10 * phase)
            + 0.3 * np.exp(-time / 20e-6) * np.sin(3 * phase))
    write_table(folder / "thd.dat", ["time", "v(out)"], time, vout)


def loop_gain(freq, dc_gain, *poles):
    gain = np.full(freq.shape, dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * freq / pole
    return gain


def loop_answer(dc_gain, *poles):
    """Unity-gain frequency by bisection in log frequency, and its margin."""
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(loop_gain(np.array([10 ** middle]), dc_gain, *poles)[0]) > 1:
            low = middle
        else:
            high = middle
    ugf = 10 ** low
    pm = 180 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles)
    return ugf, pm


def loop_file(path, dc_gain, *poles, names=("frequency", "t", "t")):
    freq = np.logspace(0, 9, 9 * 20 + 1)
    gain = loop_gain(freq, dc_gain, *poles)
    write_table(path, names, freq, gain.real, gain.imag)


def scan_file(path, peak_first=True):
    """gm scan with its peak at 1.0 V and dip at 2.0 V (or the other way
    round), and the N pair's share reaching the P pair's at 1.5 V."""
    vcm = np.arange(0, 3.3001, 0.05)
    bump = 10e-6 * (np.exp(-((vcm - 1.0) / 0.2) ** 2) - np.exp(-((vcm - 2.0) / 0.2) ** 2))
    gm = 200e-6 + (bump if peak_first else -bump)
    gm_n = gm / (1 + np.exp(-(vcm - 1.5) / 0.1))
    gm_n[np.argmin(np.abs(vcm - 1.5))] = gm[np.argmin(np.abs(vcm - 1.5))] / 2
    write_table(path, ["vcm_scan", "gm_scan", "gm_n", "gm_p"], vcm, gm, gm_n, gm - gm_n)


# INP and gain of the loop cases, by tag
LOOP_LEVELS = {"f0p15": (0.15, 1), "f03": (0.3, 1), "f17": (1.7, 1), "fpeak": (2.45, 1),
               "f30": (VDD - 0.3, 1), "ftop": (VDD - 0.15, 1),
               "g2": (0.825, 2), "g4": (0.4125, 4), "g8": (0.20625, 8)}


def levels_file(folder, levels=None):
    """The loop deck's level table, by default a row for each loop file."""
    if levels is None:
        tags = sorted(path.stem[len("loop_"):] for path in folder.glob("loop_*.dat")
                      if path.name != "loop_levels.dat")
        levels = {tag: LOOP_LEVELS[tag] for tag in tags}
    rows = ["tag inp gain"] + [f"{tag} {inp:g} {gain:g}" for tag, (inp, gain) in levels.items()]
    (folder / "loop_levels.dat").write_text("\n".join(rows) + "\n")


def loop_bench(folder):
    scan_file(folder / "gm_scan.dat")
    loop_file(folder / "loop_f03.dat", 1e4, 500, 8e6)
    loop_file(folder / "loop_f30.dat", 1e4, 500, 8e6)
    loop_file(folder / "loop_g2.dat", 5e3, 500, 8e6)
    levels_file(folder)


LOOPS_POINTS = ("gain8", "bottom", "low", "middle", "high", "top",
                "handover", "peak", "dip")
LOOPS_LEVELS = (0.15 / 8, 0.15, 0.3, VDD / 2, VDD - 0.3, VDD - 0.15, 1.95, 1.8, 2.45)
LOOPS_TAIL = (1e-12, 2e-12, 1e-9, 0.006, 1e-6, 1e-7, 0.004, 0.005, 2e-4)


def loops_bench(folder, second_pole=None, tail=LOOPS_TAIL):
    """Every local loop at 500 Hz and 20 MHz, unless second_pole moves one."""
    for loop in ("regulation", "mirror"):
        for point in LOOPS_POINTS:
            pole = (second_pole or {}).get(f"{loop}_{point}", 20e6)
            loop_file(folder / f"loops_{loop}_{point}.dat", 1e3, 500, pole)
    write_table(folder / "loops_tail.dat", ["level", "tail"], LOOPS_LEVELS, tail)


def noise_inputs(gain, vdd=VDD):
    """The noise deck's INP grid: steps of 0.1 V, or 0.2 V/gain above gain 2,
    from 0.15 V/gain, the last one ending on (VDD - 0.15 V)/gain."""
    start, top = 0.15 / gain, (vdd - 0.15) / gain
    step = min(0.1, 0.2 / gain)
    points = math.ceil((top - start) / step - 1e-6) + 1
    inp = start + step * np.arange(points)
    inp[-1] = top
    return inp


def noise_bench(folder, worst_gain=2, worst_index=3, vdd=VDD):
    """Flat 20 nV/rtHz at every gain, 35 at one point, 30 at another gain."""
    worst = None
    for gain in (1, 2, 4, 8):
        inp = noise_inputs(gain, vdd)
        density = np.full(inp.size, 20e-9)
        if gain == worst_gain:
            density[worst_index] = 35e-9
            worst = inp[worst_index]
        elif gain == 8:
            density[-1] = 30e-9
        else:
            density[0] = 30e-9
        write_table(folder / f"noise_g{gain}.dat", ["inp", "en"], inp, density)
    return worst


def wakeup_file(path, start, tau, delay=0.5e-6, final=VDD / 2, seed=2,
                record=20e-6, woken=True, ripple=0.0):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(5e-9, 20e-9, 2000))))
    time = np.sort(np.concatenate((time[time < record], [2.0e-6, 2.01e-6, record])))
    time = np.unique(time)
    enable = np.interp(time, [0, 2.0e-6, 2.01e-6, record], [0, 0, 1.2, 1.2])
    t_en = 2.005e-6
    elapsed = np.maximum(time - t_en - delay, 0)
    if woken:
        out = (final + (start - final) * np.exp(-elapsed / tau)
               + ripple * np.sin(2 * np.pi * 1e6 * elapsed))
    else:
        out = np.full(time.size, start)
    inp = np.full(time.size, final)
    write_table(path, ["time", "v(en)", "v(out)", "v(inp)"], time, enable, out, inp)
    return delay + tau * math.log(abs(start - final) / (1e-3 * final))


def function_log(folder, segments, spread=None):
    """segments: (gain, input levels, error in % of each step).
    spread: VOUT_PP of the levels of some segments, by index."""
    spread = spread or {}
    lines = ["", "Circuit: * sikrail function bench", ""]
    for index, (gain, levels, errors) in enumerate(segments):
        vout = 0.012 + gain * levels[0]
        outputs = [vout]
        for step, error in enumerate(errors):
            vout += gain * (1 + error / 100) * (levels[step + 1] - levels[step])
            outputs.append(vout)
        for vin, vout in zip(levels, outputs):
            lines.append(f"fnlevel {gain} {vin:.6f} {vout:.9f} "
                         f"{spread.get(index, 20e-6):.3e}")
        lines.append("No. of Data Rows : 1201")
    lines.append("Note: Simulation executed from .control section")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


SEQUENCE = [
    (1, [0.3, 3.0, 0.3], [0.05, 0.1]),
    (8, [0.05, 0.35], [0.3]),
    (1, [0.5, 2.5], [0.1]),
    (2, [0.4, 1.4], [0.2]),
    (4, [0.2, 0.7], [0.3]),
    (8, [0.05, 0.35], [0.4]),
]


def cmrr_bench(folder):
    vcm = np.round(np.arange(0, VDD + 0.025, 0.05), 6)
    vos = 1.1e-3 + 0.1e-3 * np.sin(2 * np.pi * vcm / VDD)
    write_table(folder / "cmrr.dat", ["v-sweep", "vos"], vcm, vos)
    return vos.max() - vos.min()


def offset_bench(folder, values=(0.5e-3, -2.1e-3, 1.7e-3)):
    write_table(folder / "offset.dat", ["v-sweep", "vos"],
                [0.3, VDD / 2, VDD - 0.3], values)


SETTLING_CASES = ("g1_rise", "g1_fall", "g8_rise", "g8_fall")


def first_order(tau):
    """Remaining fraction of a step, and the time at which it falls to f."""
    return (lambda elapsed: np.exp(-elapsed / tau),
            lambda fraction: tau * math.log(1 / fraction))


def last_exit(remaining, fraction):
    """Last exit from the band, on a 0.1 ns grid."""
    grid = np.arange(0, 30e-6, 0.1e-9)
    outside = np.nonzero(np.abs(remaining(grid)) > fraction)[0]
    assert outside[-1] + 1 < grid.size
    return grid[outside[-1] + 1]


def second_order(zeta, natural_hz):
    omega = 2 * np.pi * natural_hz
    damped = omega * math.sqrt(1 - zeta ** 2)

    def remaining(elapsed):
        return np.exp(-zeta * omega * elapsed) * (
            np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))

    return remaining, lambda fraction: last_exit(remaining, fraction)


def doublet(tau_fast, tau_slow, share):
    """Fast settling with a slow tail of the given share of the step."""
    def remaining(elapsed):
        return (1 - share) * np.exp(-elapsed / tau_fast) + share * np.exp(-elapsed / tau_slow)

    return remaining, lambda fraction: last_exit(remaining, fraction)


def step_file(path, gain, rising, response, delay=0.3e-6, record=31e-6,
              edge=1e-6, offset=1e-3, seed=4, ripple=0.0):
    """Input edge of 10 ns at edge, OUT following response after delay.
    Returns the settling times to 0.1 % and 0.01 % from the edge's midpoint."""
    remaining, settled = response
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(4e-9, 10e-9, int(record / 4e-9)))))
    time = np.unique(np.concatenate((time[time < record], [edge, edge + 10e-9, record])))

    low, high = 0.15 / gain, (VDD - 0.15) / gain
    start, end = (low, high) if rising else (high, low)
    source = np.interp(time, [0, edge, edge + 10e-9, record], [start, start, end, end])
    elapsed = np.maximum(time - edge - 5e-9 - delay, 0)
    step = gain * (end - start)
    out = (offset + gain * end - step * remaining(elapsed)
           + ripple * np.cos(2 * np.pi * 1e6 * (time - record)))
    write_table(path, ["time", "src", "out"], time, source, out)
    return delay + settled(1e-3), delay + settled(1e-4)


def settling_bench(folder, responses=None):
    """Every case first-order with tau 0.4 us, unless responses change one."""
    answers = {}
    for index, tag in enumerate(SETTLING_CASES):
        gain = int(tag[1])
        response = (responses or {}).get(tag, first_order(0.4e-6))
        answers[tag] = step_file(folder / f"settling_{tag}.dat", gain, tag.endswith("rise"),
                                 response, seed=10 + index)
    return answers


PSRR_FREQ = np.logspace(3, 7, 41)


def psrr_file(path, ratio, freq=PSRR_FREQ, names=("frequency", "ratio", "ratio")):
    write_table(path, names, freq, ratio.real, ratio.imag)


PSRR_PEAK = 10 ** 6.5


def psrr_bench(folder, peak_gain=None):
    """OUT over VDD of 1e-4 rising from 10 kHz at gain 1, and 8e-3 falling
    above 1 MHz at gain 8. peak_gain lifts one gain's OUT 1000 times at
    3.16 MHz, between the printed points."""
    ratios = {1: 1e-4 * (1 + 1j * PSRR_FREQ / 1e4),
              8: 8e-3 / (1 + 1j * PSRR_FREQ / 1e6)}
    if peak_gain:
        detuning = PSRR_FREQ / PSRR_PEAK - PSRR_PEAK / PSRR_FREQ
        ratios[peak_gain] = ratios[peak_gain] * 1000 / (1 + 1000j * detuning)
    for gain, ratio in ratios.items():
        psrr_file(folder / f"psrr_g{gain}.dat", ratio)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_gm_dip(tmp_path):
    points = gm_bench(tmp_path)
    mean = 100 - 7 * 30 / points
    result = run_ok("gm", tmp_path, "--vdd", "3.3")
    assert result["gm_mean_us"] == pytest.approx(mean, rel=1e-5)
    assert result["gm_deviation_pct"] == pytest.approx(100 * (mean - 70) / mean, rel=1e-5)
    assert result["gm_min_us"] == pytest.approx(70, rel=1e-5)
    assert result["gm_max_us"] == pytest.approx(100, rel=1e-5)


def test_gm_needs_full_sweep(tmp_path):
    gm_bench(tmp_path)
    run_fails("gm", tmp_path, "--vdd", "3.6", says="not 0 to 3.6 V")
    run_fails("gm", tmp_path, says="VDD unknown")


def test_gm_negative_mean_fails(tmp_path):
    vcm = np.linspace(0, VDD, 67)
    write_table(tmp_path / "gm.dat", ["v-sweep", "gm"], vcm, np.full(67, -1e-4))
    run_fails("gm", tmp_path, "--vdd", "3.3", says="not positive")


def test_ramps_edges(tmp_path):
    ramps_bench(tmp_path)
    result = run_ok("ramps", tmp_path)
    assert result["vcm_n95_v"] == pytest.approx(1.38, abs=1e-6)
    assert result["vcm_p05_v"] == pytest.approx(1.975, abs=1e-6)
    assert result["vcm_n50_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["vcm_p50_v"] == pytest.approx(1.75, abs=1e-6)


def test_ramps_half_points_follow_each_pair(tmp_path):
    # N ramp late and P ramp early: N50 lies above P50
    vcm = np.round(np.arange(0, VDD + 0.025, 0.05), 6)
    i_n = 20e-6 * np.clip((vcm - 1.6) / 0.4, 0, 1)
    i_p = 20e-6 * np.clip((1.4 - vcm) / 0.4, 0, 1)
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"], vcm, i_n, i_p)
    result = run_ok("ramps", tmp_path)
    assert result["vcm_n50_v"] == pytest.approx(1.8, abs=1e-6)
    assert result["vcm_p50_v"] == pytest.approx(1.2, abs=1e-6)

    # the same currents swapped between the pairs
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"], vcm,
                20e-6 * np.clip((vcm - 1.0) / 0.4, 0, 1), 20e-6 * np.clip((2.0 - vcm) / 0.4, 0, 1))
    result = run_ok("ramps", tmp_path)
    assert result["vcm_n50_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["vcm_p50_v"] == pytest.approx(1.8, abs=1e-6)


def test_ramps_weighted_sum(tmp_path):
    # Complementary ramps, symmetric about 1.2 V
    vcm = np.round(np.arange(0, 2.4 + 0.005, 0.01), 6)
    share = np.clip((vcm - 1.0) / 0.4, 0, 1)
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"],
                vcm, 1.16 * 30e-6 * share, 1.43 * 30e-6 * (1 - share))
    assert run_ok("ramps", tmp_path)["wsum_dev_pct"] == pytest.approx(0, abs=1e-6)
    swapped = run_ok("ramps", tmp_path, "--nn", "1.43", "--np", "1.16")
    assert swapped["wsum_dev_pct"] > 5

    # Unweighted, the sum runs from 0.5 to 1 of its peak about a mean of 0.75
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"],
                vcm, 30e-6 * share, 30e-6 * (1 - share))
    result = run_ok("ramps", tmp_path, "--nn", "1", "--np", "2")
    assert result["wsum_dev_pct"] == pytest.approx(100 / 3, rel=1e-5)


def test_ramps_n_half_at_first_point_fails(tmp_path):
    # N tail already above half its plateau at 0 V, but not at 95 %
    vcm = np.round(np.arange(0, VDD + 0.025, 0.05), 6)
    i_n = 20e-6 * np.clip(0.6 + vcm, 0, 1)
    i_p = 20e-6 * np.clip((2.0 - vcm) / 0.4, 0, 1)
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"], vcm, i_n, i_p)
    run_fails("ramps", tmp_path, says="half its max")


def test_ramps_without_edges_fail(tmp_path):
    vcm = np.linspace(0, VDD, 67)
    on = np.full(67, 40e-6)
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"], vcm, on, on)
    run_fails("ramps", tmp_path, says="first vcm")
    write_table(tmp_path / "ramps.dat", ["v-sweep", "i_n", "i_p"],
                vcm, np.clip(vcm - 1, 0, 1) * 1e-5, on)
    run_fails("ramps", tmp_path, says="never falls")


def test_thd_harmonics(tmp_path):
    thd_bench(tmp_path)
    expected = 20 * math.log10(math.hypot(3.0e-3, 1.5e-3) / 1.5)
    result = run_ok("thd", tmp_path)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.05)


def test_thd_record_checks(tmp_path):
    thd_bench(tmp_path)
    run_fails("thd", tmp_path, "--periods", "7", says="shorter than 7 periods")
    thd_bench(tmp_path, max_step=80e-9)
    run_fails("thd", tmp_path, "--freq", "20e3", says="largest tone")
    thd_bench(tmp_path, max_step=400e-9)
    run_fails("thd", tmp_path, says="tmax")


def test_loop_margin(tmp_path):
    scan_file(tmp_path / "gm_scan.dat")
    loop_file(tmp_path / "loop_f03.dat", 1e4, 500, 8e6)
    loop_file(tmp_path / "loop_f30.dat", 1e4, 500, 8e6)
    loop_file(tmp_path / "loop_g2.dat", 5e3, 500, 8e6, names=("frequency", "real(t)", "imag(t)"))
    levels_file(tmp_path)
    ugf, pm = loop_answer(1e4, 500, 8e6)
    _, pm_gain = loop_answer(5e3, 500, 8e6)
    assert 50 < pm < 70 and pm_gain - pm > 5
    result = run_ok("loop", tmp_path, "--vdd", "3.3")
    assert result["pm_follower_deg"] == pytest.approx(pm, abs=0.2)
    assert result["pm_deg_f03"] == pytest.approx(pm, abs=0.2)
    assert result["ugf_mhz_f03"] == pytest.approx(ugf / 1e6, rel=5e-3)
    assert result["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=5e-3)
    assert result["pm_gain_deg"] == pytest.approx(pm_gain, abs=0.2)
    assert result["pm_deg_g2"] == pytest.approx(pm_gain, abs=0.2)


def test_loop_unwraps_past_180(tmp_path):
    scan_file(tmp_path / "gm_scan.dat")
    loop_file(tmp_path / "loop_f03.dat", 1e4, 500, 1e6, 2e6)
    loop_file(tmp_path / "loop_f30.dat", 1e4, 500, 8e6)
    loop_file(tmp_path / "loop_g2.dat", 5e3, 500, 8e6)
    levels_file(tmp_path)
    _, pm = loop_answer(1e4, 500, 1e6, 2e6)
    assert pm < -5
    assert run_ok("loop", tmp_path, "--vdd", "3.3")["pm_follower_deg"] == pytest.approx(pm, abs=0.3)


@pytest.mark.parametrize("worst_last", [False, True])
def test_loop_worst_case(tmp_path, worst_last):
    follower_poles = [8e6, 12e6, 16e6]
    gain_poles = [2e6, 8e6, 20e6]
    if worst_last:
        follower_poles.reverse()
        gain_poles.reverse()
    cases = {}
    for tag, pole in zip(["f03", "f17", "f30"], follower_poles):
        cases[tag] = (1e4, pole)
    for tag, dc_gain, pole in zip(["g2", "g4", "g8"], [5e3, 2.5e3, 1.25e3], gain_poles):
        cases[tag] = (dc_gain, pole)
    scan_file(tmp_path / "gm_scan.dat")
    for tag, (dc_gain, pole) in cases.items():
        loop_file(tmp_path / f"loop_{tag}.dat", dc_gain, 500, pole)
    levels_file(tmp_path)
    answers = {tag: loop_answer(dc_gain, 500, pole) for tag, (dc_gain, pole) in cases.items()}

    # Worst case sits in the first or last file of each set
    follower_pm = [answers[tag][1] for tag in ["f03", "f17", "f30"]]
    gain_pm = [answers[tag][1] for tag in ["g2", "g4", "g8"]]
    position = 2 if worst_last else 0
    assert follower_pm.index(min(follower_pm)) == position
    assert gain_pm.index(min(gain_pm)) == position

    result = run_ok("loop", tmp_path, "--vdd", "3.3")
    assert result["pm_follower_deg"] == pytest.approx(min(follower_pm), abs=0.2)
    assert result["pm_gain_deg"] == pytest.approx(min(gain_pm), abs=0.2)
    slowest = min(answers[tag][0] for tag in ["f03", "f17", "f30"])
    assert result["ugf_mhz"] == pytest.approx(slowest / 1e6, rel=5e-3)
    for tag, (ugf, pm) in answers.items():
        assert result[f"pm_deg_{tag}"] == pytest.approx(pm, abs=0.2)
        assert result[f"ugf_mhz_{tag}"] == pytest.approx(ugf / 1e6, rel=5e-3)


@pytest.mark.parametrize("peak_first", [True, False])
def test_loop_scan_points(tmp_path, peak_first):
    loop_bench(tmp_path)
    scan_file(tmp_path / "gm_scan.dat", peak_first)
    result = run_ok("loop", tmp_path, "--vdd", "3.3")
    assert result["vcm_peak_v"] == pytest.approx(1.0 if peak_first else 2.0)
    assert result["vcm_dip_v"] == pytest.approx(2.0 if peak_first else 1.0)
    assert result["vcm_handover_v"] == pytest.approx(1.5)


def test_loop_scan_points_stay_where_a_follower_can_stand(tmp_path):
    loop_bench(tmp_path)
    path = tmp_path / "gm_scan.dat"
    _, (vcm, gm, gm_n, gm_p) = measure.read_table(path, 4)
    gm = gm + 50e-6 * (vcm > 3.2) - 50e-6 * (vcm < 0.1)
    write_table(path, ["vcm_scan", "gm_scan", "gm_n", "gm_p"], vcm, gm, gm_n, gm_p)
    result = run_ok("loop", tmp_path, "--vdd", "3.3")
    assert result["vcm_peak_v"] == pytest.approx(1.0)
    assert result["vcm_dip_v"] == pytest.approx(2.0)


def test_loop_scan_failures(tmp_path):
    loop_bench(tmp_path)
    path = tmp_path / "gm_scan.dat"
    _, (vcm, gm, gm_n, gm_p) = measure.read_table(path, 4)
    write_table(path, ["vcm_scan", "gm_scan", "gm_n", "gm_p"], vcm, gm, gm_n * 0, gm)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="never reaches")
    write_table(path, ["vcm_scan", "gm_scan", "gm_n", "gm_p"], vcm, -gm, gm_n, gm_p)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="not positive")
    path.write_text(path.read_text().replace("e-04", "e-04 x", 1))
    run_fails("loop", tmp_path, "--vdd", "3.3", says="columns")
    path.unlink()
    run_fails("loop", tmp_path, "--vdd", "3.3", says="gm_scan.dat: missing")


def test_loop_failures(tmp_path):
    scan_file(tmp_path / "gm_scan.dat")
    loop_file(tmp_path / "loop_g2.dat", 5e3, 500, 8e6)
    levels_file(tmp_path)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="no follower loop file")

    loop_file(tmp_path / "loop_f03.dat", -1e4, 500, 8e6)
    levels_file(tmp_path)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="sign of T")
    loop_file(tmp_path / "loop_f03.dat", 0.5, 500, 8e6)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="not above 1")
    loop_file(tmp_path / "loop_f03.dat", 1e12, 1e3)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="no unity-gain crossing")

    loop_file(tmp_path / "loop_f03.dat", 1e4, 500, 8e6)
    (tmp_path / "loop_g2.dat").unlink()
    levels_file(tmp_path)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="no gain loop file")
    loop_file(tmp_path / "loop_x1.dat", 1e4, 500, 8e6)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="neither a follower")


@pytest.mark.parametrize("reverse", [False, True])
def test_loop_ugf_spread(tmp_path, reverse):
    # Followers inside 0.3 V to VDD - 0.3 V near 4, 2, 2.5 and 3 MHz; the
    # follower at 0.15 V and VDD - 0.15 V and the gain case lie outside.
    inside = [8e3, 4e3, 5e3, 6e3]
    if reverse:
        inside.reverse()
    cases = dict(zip(["f03", "f17", "fpeak", "f30"], inside))
    cases.update({"f0p15": 1.5e3, "ftop": 2e4, "g2": 5e4})
    scan_file(tmp_path / "gm_scan.dat")
    for tag, dc_gain in cases.items():
        loop_file(tmp_path / f"loop_{tag}.dat", dc_gain, 500, 100e6)
    levels_file(tmp_path)

    ugf = np.array([loop_answer(dc_gain, 500, 100e6)[0] for dc_gain in inside])
    assert ugf.max() / ugf.mean() == pytest.approx(4 / 2.875, rel=0.01)
    result = run_ok("loop", tmp_path, "--vdd", "3.3")
    assert result["ugf_spread_high_pct"] == pytest.approx(100 * (ugf.max() / ugf.mean() - 1),
                                                          rel=1e-3)
    assert result["ugf_spread_low_pct"] == pytest.approx(100 * (ugf.min() / ugf.mean() - 1),
                                                         rel=1e-3)
    assert result["ugf_spread_high_pct"] == pytest.approx(39.1, abs=0.5)
    assert result["ugf_spread_low_pct"] == pytest.approx(-30.4, abs=0.5)
    assert result["ugf_mhz"] == pytest.approx(loop_answer(1.5e3, 500, 100e6)[0] / 1e6, rel=5e-3)


def test_loop_ugf_spread_needs_both_ends(tmp_path):
    loop_bench(tmp_path)
    run_fails("loop", tmp_path, "--vdd", "3.6", says="no follower case at 3.3 V")
    (tmp_path / "loop_f03.dat").unlink()
    levels_file(tmp_path)
    run_fails("loop", tmp_path, "--vdd", "3.3", says="no follower case at 0.3 V")


@pytest.mark.parametrize("row, says", [
    ("tag inp gain\nf03 0.3 1\nf30 3 1\n", "loop_g2.dat: no row for g2"),
    ("tag inp gain\nf03 0.3 1\nf30 3 1\ng2 0.825 2\ng4 0.4 4\n", "loop_g4.dat: missing"),
    ("tag inp gain\nf03 0.3 1\nf30 3 2\ng2 0.825 2\n", "f30 runs at gain 2"),
    ("tag inp gain\nf03 0.3 1\nf30 3 1\ng2 0.825 1\n", "g2 runs at gain 1"),
    ("tag inp gain\nf03 0.3 1\nf30 3 1\ng2 0.825 3\n", "at gain 3"),
    ("tag inp gain\nf03 0.3 1\nf30 3 1\ng2 0.825 2\nf03 0.3 1\n", "f03 listed twice"),
    ("tag inp gain\nf03 0.3 1\nf30 x3 1\ng2 0.825 2\n", "not a number"),
    ("tag inp gain\nf03 0.3 1\nf30 nan 1\ng2 0.825 2\n", "INP nan"),
    ("tag inp gain\nf03 0.3 1\nf30 3\ng2 0.825 2\n", "2 columns"),
    ("f03 0.3 1\nf30 3 1\ng2 0.825 2\n", "no header"),
    ("tag inp gain\n", "no cases"),
    ("", "no header"),
])
def test_loop_levels_garbled(tmp_path, row, says):
    loop_bench(tmp_path)
    (tmp_path / "loop_levels.dat").write_text(row)
    run_fails("loop", tmp_path, "--vdd", "3.3", says=says)


def test_loop_levels_missing(tmp_path):
    loop_bench(tmp_path)
    (tmp_path / "loop_levels.dat").unlink()
    run_fails("loop", tmp_path, "--vdd", "3.3", says="loop_levels.dat: missing")


def test_loops_margins(tmp_path):
    names = [f"{loop}_{point}" for loop in ("regulation", "mirror") for point in LOOPS_POINTS]
    poles = {name: 2e6 + 1e6 * index for index, name in enumerate(names)}
    poles["mirror_top"] = 1e6
    loops_bench(tmp_path, poles)
    ugf, pm_worst = loop_answer(1e3, 500, 1e6)

    result = run_ok("loops", tmp_path)
    assert result["pm_min_deg"] == pytest.approx(pm_worst, abs=0.3)
    assert result["ugf_mhz_mirror_top"] == pytest.approx(ugf / 1e6, rel=0.01)
    for name, pole in poles.items():
        ugf, pm = loop_answer(1e3, 500, pole)
        assert result[f"pm_deg_{name}"] == pytest.approx(pm, abs=0.3)
        assert result[f"ugf_mhz_{name}"] == pytest.approx(ugf / 1e6, rel=0.01)
    for point, level, tail in zip(LOOPS_POINTS, LOOPS_LEVELS, LOOPS_TAIL):
        assert result[f"vcm_v_{point}"] == pytest.approx(level, abs=1e-6)
        assert result[f"tail_gain_{point}"] == pytest.approx(tail, rel=1e-6)
    assert result["tail_gain_max"] == pytest.approx(0.006, rel=1e-6)


@pytest.mark.parametrize("worst", ["regulation_gain8", "mirror_peak", "mirror_dip"])
def test_loops_worst_case(tmp_path, worst):
    poles = {"regulation_middle": 4e6, "mirror_low": 3e6, "regulation_dip": 3e6,
             "mirror_gain8": 3e6}
    poles[worst] = 1e6
    loops_bench(tmp_path, poles)
    _, pm_worst = loop_answer(1e3, 500, 1e6)
    assert run_ok("loops", tmp_path)["pm_min_deg"] == pytest.approx(pm_worst, abs=0.3)


@pytest.mark.parametrize("first", [True, False])
def test_loops_tail_worst(tmp_path, first):
    tail = [0.01] * len(LOOPS_POINTS)
    tail[0 if first else -1] = 0.3
    tail[-1 if first else 0] = 0.2
    loops_bench(tmp_path, tail=tail)
    result = run_ok("loops", tmp_path)
    assert result["tail_gain_max"] == pytest.approx(0.3, rel=1e-6)


def test_loops_failures(tmp_path):
    for latch in (1.0, 1.02):
        loops_bench(tmp_path, tail=LOOPS_TAIL[:3] + (latch,) + LOOPS_TAIL[4:])
        run_fails("loops", tmp_path, says="not below one")

    for point in ("gain8", "peak", "dip"):
        loops_bench(tmp_path)
        (tmp_path / f"loops_mirror_{point}.dat").unlink()
        run_fails("loops", tmp_path, says=f"loops_mirror_{point}.dat: missing")

    loops_bench(tmp_path)
    loop_file(tmp_path / "loops_regulation_high.dat", -1e3, 500, 20e6)
    run_fails("loops", tmp_path, says="sign of T")

    loops_bench(tmp_path)
    loop_file(tmp_path / "loops_output_low.dat", 1e3, 500, 20e6)
    run_fails("loops", tmp_path, says="not a loop or point")
    (tmp_path / "loops_output_low.dat").unlink()

    write_table(tmp_path / "loops_tail.dat", ["level", "tail"],
                LOOPS_LEVELS + (2.5,), LOOPS_TAIL + (0.1,))
    run_fails("loops", tmp_path, says="10 rows")
    write_table(tmp_path / "loops_tail.dat", ["level", "tail"],
                LOOPS_LEVELS[:-1], LOOPS_TAIL[:-1])
    run_fails("loops", tmp_path, says="8 rows")


def test_noise_grid():
    # 1.35 V at gain 2 and 3.0 V is thirteen and a half steps, so the last
    # one is short
    inp = noise_inputs(2, 3.0)
    assert inp.size == 15
    assert inp[0] == pytest.approx(0.075, abs=1e-9)
    assert inp[-2] == pytest.approx(1.375, abs=1e-9)
    assert inp[-1] == pytest.approx(1.425, abs=1e-9)
    assert noise_inputs(1).size == 31 and noise_inputs(8).size == 16
    assert np.diff(noise_inputs(8)).max() == pytest.approx(0.025, abs=1e-9)


@pytest.mark.parametrize("worst_gain, worst_index", [(1, 0), (1, 30), (2, 5), (8, 2),
                                                     (8, 15)])
def test_noise_worst(tmp_path, worst_gain, worst_index):
    inp = noise_bench(tmp_path, worst_gain, worst_index)
    result = run_ok("noise", tmp_path, "--vdd", "3.3")
    assert result["en_1k_nv"] == pytest.approx(35, rel=1e-5)
    assert result["gain_worst"] == worst_gain
    assert result["inp_worst_v"] == pytest.approx(inp, abs=1e-6)
    assert result[f"en_g{worst_gain}_nv"] == pytest.approx(35, rel=1e-5)
    others = [gain for gain in (1, 2, 4, 8) if gain != worst_gain]
    assert all(result[f"en_g{gain}_nv"] == pytest.approx(30, rel=1e-5) for gain in others)


def test_noise_each_gain_read(tmp_path):
    noise_bench(tmp_path, worst_gain=4, worst_index=1)
    result = run_ok("noise", tmp_path, "--vdd", "3.3")
    assert result["inp_g4_v"] == pytest.approx(0.0875, abs=1e-6)
    assert result["inp_g8_v"] == pytest.approx(0.39375, abs=1e-6)
    assert result["inp_g2_v"] == pytest.approx(0.075, abs=1e-6)
    assert result["inp_g1_v"] == pytest.approx(0.15, abs=1e-6)


def test_noise_negative_fails(tmp_path):
    noise_bench(tmp_path)
    write_table(tmp_path / "noise_g4.dat", ["inp", "en"], [0.15, 0.2], [20e-9, -1e-9])
    run_fails("noise", tmp_path, "--vdd", "3.3", says="negative")


def test_noise_range_fails(tmp_path):
    noise_bench(tmp_path, vdd=3.0)
    run_fails("noise", tmp_path, "--vdd", "3.3", says="not 0.15 to 3.15 V")

    # gain 2 from 0.15 V, which leaves OUT below 0.3 V unchecked
    noise_bench(tmp_path)
    inp = np.append(np.arange(0.15, 1.5501, 0.05), 1.575)
    write_table(tmp_path / "noise_g2.dat", ["inp", "en"], inp, np.full(inp.size, 20e-9))
    run_fails("noise", tmp_path, "--vdd", "3.3", says="not 0.075 to 1.575 V")


def test_noise_gap_fails(tmp_path):
    noise_bench(tmp_path)
    inp = np.delete(noise_inputs(4), 7)
    write_table(tmp_path / "noise_g4.dat", ["inp", "en"], inp, np.full(inp.size, 20e-9))
    run_fails("noise", tmp_path, "--vdd", "3.3", says="more than 0.05 V")


def test_noise_coarse_gain1_fails(tmp_path):
    noise_bench(tmp_path)
    inp = np.delete(noise_inputs(1), 5)
    write_table(tmp_path / "noise_g1.dat", ["inp", "en"], inp, np.full(inp.size, 20e-9))
    run_fails("noise", tmp_path, "--vdd", "3.3", says="more than 0.1 V")


def test_noise_needs_supply(tmp_path):
    noise_bench(tmp_path)
    run_fails("noise", tmp_path, says="VDD unknown")


@pytest.mark.parametrize("tau_lo, tau_hi", [(0.4e-6, 0.6e-6), (0.6e-6, 0.4e-6)])
def test_wakeup_first_order(tmp_path, tau_lo, tau_hi):
    expected_lo = wakeup_file(tmp_path / "wakeup_lo.dat", 0.0, tau_lo)
    expected_hi = wakeup_file(tmp_path / "wakeup_hi.dat", VDD, tau_hi, seed=3)
    result = run_ok("wakeup", tmp_path)
    assert result["t_wake_lo_us"] == pytest.approx(expected_lo * 1e6, rel=0.01)
    assert result["t_wake_hi_us"] == pytest.approx(expected_hi * 1e6, rel=0.01)
    assert result["t_wake_us"] == pytest.approx(max(expected_lo, expected_hi) * 1e6, rel=0.01)


def test_wakeup_failures(tmp_path):
    wakeup_file(tmp_path / "wakeup_lo.dat", 0.0, 0.4e-6)
    run_fails("wakeup", tmp_path, says="wakeup_hi.dat: missing")

    wakeup_file(tmp_path / "wakeup_hi.dat", VDD, 0.4e-6, ripple=5e-3)
    run_fails("wakeup", tmp_path, says="not settled")
    wakeup_file(tmp_path / "wakeup_hi.dat", VDD, 0.4e-6, woken=False)
    run_fails("wakeup", tmp_path, says="did not wake")

    wakeup_file(tmp_path / "wakeup_hi.dat", VDD, 0.4e-6)
    header, columns = measure.read_table(tmp_path / "wakeup_hi.dat", 4)
    time, _, out, inp = columns
    write_table(tmp_path / "wakeup_hi.dat", header, time, np.zeros(time.size), out, inp)
    run_fails("wakeup", tmp_path, says="en never rises")
    write_table(tmp_path / "wakeup_hi.dat", header, time, np.full(time.size, 1.2), out, inp)
    run_fails("wakeup", tmp_path, says="already high")


@pytest.mark.parametrize("worst", [0, 5])
def test_function_worst_segment(tmp_path, worst):
    segments = [(gain, levels, list(errors)) for gain, levels, errors in SEQUENCE]
    segments[worst][2][-1] = -0.9
    function_log(tmp_path, segments)
    result = run_ok("function", tmp_path, "--vdd", "3.3")
    assert result["gain_error_pct"] == pytest.approx(0.9, abs=1e-5)
    expected = {1: 0.1, 2: 0.2, 4: 0.3, 8: 0.4}
    expected[segments[worst][0]] = 0.9
    for gain, error in expected.items():
        assert result[f"gain_error_pct_g{gain}"] == pytest.approx(error, abs=1e-5)


def test_function_settling_threshold(tmp_path):
    # 0.1% of 3.3 V is 3.3 mV
    function_log(tmp_path, SEQUENCE, spread={4: 2.5e-3})
    result = run_ok("function", tmp_path, env=clean_env(SIGNOFF_VDD="3.3"))
    assert result["gain_error_pct_g4"] == pytest.approx(0.3, abs=1e-5)
    function_log(tmp_path, SEQUENCE, spread={4: 4.5e-3})
    result = run_ok("function", tmp_path, env=clean_env(SIGNOFF_VDD="3.3"))
    assert result["gain_error_pct_g4"] == 100
    assert result["gain_error_pct"] == 100
    assert result["gain_error_pct_g2"] == pytest.approx(0.2, abs=1e-5)
    run_fails("function", tmp_path, says="VDD unknown")


def test_function_inverted_output(tmp_path):
    segments = [(gain, levels, list(errors)) for gain, levels, errors in SEQUENCE]
    segments[3] = (2, [0.4, 1.4], [-200])
    function_log(tmp_path, segments)
    result = run_ok("function", tmp_path, "--vdd", "3.3")
    assert result["gain_error_pct_g2"] == pytest.approx(200, abs=1e-5)


def test_function_failures(tmp_path):
    function_log(tmp_path, [segment for segment in SEQUENCE if segment[0] != 4])
    run_fails("function", tmp_path, "--vdd", "3.3", says="no segment at gain 4")
    function_log(tmp_path, SEQUENCE + [(2, [0.4], [])])
    run_fails("function", tmp_path, "--vdd", "3.3", says="single level")
    (tmp_path / "run.log").write_text("Circuit: * sikrail function bench\n")
    run_fails("function", tmp_path, "--vdd", "3.3", says="no fnlevel lines")


def test_cmrr_span(tmp_path):
    span = cmrr_bench(tmp_path)
    assert span == pytest.approx(0.2e-3, rel=0.01)
    result = run_ok("cmrr", tmp_path, env=clean_env(SIGNOFF_VDD="3.3"))
    assert result["vos_span_mv"] == pytest.approx(span * 1e3, rel=1e-5)
    assert result["cmrr_db"] == pytest.approx(20 * math.log10(3.3 / span), abs=1e-4)
    assert run_ok("cmrr", tmp_path, "--vdd", "3.6")["cmrr_db"] == pytest.approx(
        20 * math.log10(3.6 / span), abs=1e-4)


def test_cmrr_flat_fails(tmp_path):
    write_table(tmp_path / "cmrr.dat", ["v-sweep", "vos"], [0, 1.65, 3.3], [1e-3] * 3)
    run_fails("cmrr", tmp_path, "--vdd", "3.3", says="unbounded")


@pytest.mark.parametrize("values, expected", [
    ((0.5e-3, -2.1e-3, 1.7e-3), -2.1),
    ((-2.1e-3, 0.5e-3, 1.7e-3), -2.1),
    ((-0.4e-3, 1.0e-3, 2.5e-3), 2.5),
    ((2.5e-3, -0.4e-3, 1.0e-3), 2.5),
])
def test_offset_sign_kept(tmp_path, values, expected):
    offset_bench(tmp_path, values)
    assert run_ok("offset", tmp_path)["vos_mv"] == pytest.approx(expected, rel=1e-5)


def test_settling_first_order(tmp_path):
    answers = settling_bench(tmp_path)
    t01, t001 = answers["g1_rise"]
    assert t01 == pytest.approx(0.3e-6 + 0.4e-6 * math.log(1e3))
    result = run_ok("settling", tmp_path)
    for tag, (t01, t001) in answers.items():
        assert result[f"t01_us_{tag}"] == pytest.approx(t01 * 1e6, abs=0.01)
        assert result[f"t001_us_{tag}"] == pytest.approx(t001 * 1e6, abs=0.01)


def test_settling_second_order(tmp_path):
    # ringing at 1 MHz with damping 0.3, so the last exits lie near its peaks
    answers = settling_bench(tmp_path, {"g8_rise": second_order(0.3, 1e6)})
    t01, t001 = answers["g8_rise"]
    assert t001 > t01 + 0.5e-6
    result = run_ok("settling", tmp_path)
    assert result["t01_us_g8_rise"] == pytest.approx(t01 * 1e6, abs=0.02)
    assert result["t001_us_g8_rise"] == pytest.approx(t001 * 1e6, abs=0.02)


@pytest.mark.parametrize("first, last", [("g1_rise", "g8_fall"), ("g8_fall", "g1_rise")])
def test_settling_worst_case(tmp_path, first, last):
    # The slow first-order case is worst at 0.1 %, the one with a tail at 0.01 %
    answers = settling_bench(tmp_path, {first: first_order(0.5e-6),
                                        last: doublet(0.2e-6, 2e-6, 2e-3)})
    assert answers[first][0] > answers[last][0]
    assert answers[last][1] > answers[first][1]
    result = run_ok("settling", tmp_path)
    assert result["t01_us"] == pytest.approx(answers[first][0] * 1e6, abs=0.02)
    assert result["t001_us"] == pytest.approx(answers[last][1] * 1e6, abs=0.02)


def test_settling_swapped_edge(tmp_path):
    settling_bench(tmp_path)
    step_file(tmp_path / "settling_g1_fall.dat", 1, True, first_order(0.4e-6))
    run_fails("settling", tmp_path, says="settling_g1_fall.dat: the input does not fall")


def test_settling_step_must_follow_gain(tmp_path):
    settling_bench(tmp_path)
    path = tmp_path / "settling_g8_rise.dat"
    header, (time, source, out) = measure.read_table(path, 3)
    write_table(path, header, time, source * 8, out)
    run_fails("settling", tmp_path, says="not by 8 x")


def test_settling_never_in_band(tmp_path):
    settling_bench(tmp_path)
    step_file(tmp_path / "settling_g8_fall.dat", 8, False, first_order(0.4e-6),
              ripple=10e-3)
    run_fails("settling", tmp_path, says="never enters the 0.1 % band")


def test_settling_window_too_short(tmp_path):
    # tau 2 us: 0.1 % at 14.1 us and 0.01 % at 18.7 us in a window of 30 us
    settling_bench(tmp_path, {"g1_fall": first_order(2e-6)})
    run_fails("settling", tmp_path, says="too late in a window of 30 us")
    settling_bench(tmp_path, {"g1_fall": first_order(1.5e-6)})
    assert run_ok("settling", tmp_path)["t001_us_g1_fall"] == pytest.approx(
        0.3 + 1.5 * math.log(1e4), abs=0.01)


def test_psrr_known_answer(tmp_path):
    psrr_bench(tmp_path)
    result = run_ok("psrr", tmp_path)
    for label, freq in (("1khz", 1e3), ("10khz", 1e4), ("100khz", 1e5),
                        ("1mhz", 1e6), ("10mhz", 1e7)):
        follower = 80 - 10 * math.log10(1 + (freq / 1e4) ** 2)
        gain8 = 60 + 10 * math.log10(1 + (freq / 1e6) ** 2)
        assert result[f"psrr_db_g1_{label}"] == pytest.approx(follower, abs=1e-3)
        assert result[f"psrr_db_g8_{label}"] == pytest.approx(gain8, abs=1e-3)
    assert result["psrr_db_g1_100khz"] == pytest.approx(59.957, abs=1e-3)
    assert result["psrr_min_db_g1"] == pytest.approx(20.0, abs=1e-3)
    assert result["psrr_min_db_g8"] == pytest.approx(60.0, abs=1e-3)
    assert result["psrr_min_db"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("peak_gain", [1, 8])
def test_psrr_lowest_between_points(tmp_path, peak_gain):
    psrr_bench(tmp_path, peak_gain=peak_gain)
    plain = {1: 80 - 10 * math.log10(1 + (PSRR_PEAK / 1e4) ** 2),
             8: 60 + 10 * math.log10(1 + (PSRR_PEAK / 1e6) ** 2)}
    lowest = plain[peak_gain] - 60
    assert lowest < min(20.0, plain[9 - peak_gain]) - 5
    result = run_ok("psrr", tmp_path)
    assert result["psrr_min_db"] == pytest.approx(lowest, abs=1e-3)
    assert result[f"psrr_min_db_g{peak_gain}"] == pytest.approx(lowest, abs=1e-3)


def test_psrr_sweep_checks(tmp_path):
    psrr_bench(tmp_path)
    path = tmp_path / "psrr_g8.dat"
    sparse = np.logspace(3, 7, 21)
    psrr_file(path, np.full(sparse.size, 1e-4, dtype=complex), freq=sparse)
    run_fails("psrr", tmp_path, says="21 points from 1000 to 1e+07 Hz")
    shifted = np.logspace(2.975, 7.025, 82)
    psrr_file(path, np.full(shifted.size, 1e-4, dtype=complex), freq=shifted)
    run_fails("psrr", tmp_path, says="no point at 1000 Hz")

    flat = np.full(PSRR_FREQ.size, 1e-4, dtype=complex)
    psrr_file(path, flat * 0)
    run_fails("psrr", tmp_path, says="does not move with VDD")
    psrr_file(path, flat, names=("frequency", "vdb(out)", "vp(out)"))
    run_fails("psrr", tmp_path, says="one complex vector")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def wakeup_bench(folder):
    wakeup_file(folder / "wakeup_lo.dat", 0.0, 0.4e-6)
    wakeup_file(folder / "wakeup_hi.dat", VDD, 0.6e-6)


def function_bench(folder):
    function_log(folder, SEQUENCE)


# Builder, file to damage, options, and what a missing file reports
BENCHES = {
    "gm":       (gm_bench,       "gm.dat",        ["--vdd", "3.3"], "gm.dat"),
    "ramps":    (ramps_bench,    "ramps.dat",     [],               "ramps.dat"),
    "thd":      (thd_bench,      "thd.dat",       [],               "thd.dat"),
    "loop":     (loop_bench,     "loop_f03.dat",  ["--vdd", "3.3"], "loop_f03.dat: missing"),
    "loops":    (loops_bench,    "loops_tail.dat", [],              "loops_tail.dat"),
    "noise":    (noise_bench,    "noise_g2.dat",  ["--vdd", "3.3"], "noise_g2.dat"),
    "wakeup":   (wakeup_bench,   "wakeup_hi.dat", [],               "wakeup_hi.dat"),
    "function": (function_bench, "run.log",       ["--vdd", "3.3"], "run.log"),
    "cmrr":     (cmrr_bench,     "cmrr.dat",      ["--vdd", "3.3"], "cmrr.dat"),
    "offset":   (offset_bench,   "offset.dat",    [],               "offset.dat"),
    "settling": (settling_bench, "settling_g8_fall.dat", [],        "settling_g8_fall.dat"),
    "psrr":     (psrr_bench,     "psrr_g8.dat",   [],               "psrr_g8.dat"),
}


def damage(path, how):
    lines = path.read_text().splitlines()
    if how == "empty":
        path.write_text("")
        return
    if how == "short":
        path.write_text("\n".join(lines[:2]) + "\n")
        return

    if path.name == "run.log":
        rows = [index for index, line in enumerate(lines) if line.startswith("fnlevel")]
    else:
        rows = list(range(1, len(lines)))
    row = rows[len(rows) // 2]
    fields = lines[row].split()
    if how == "text":
        fields[-1] = "x1.5e-3"
    elif how == "nan":
        fields[-1] = "nan"
    else:
        fields = fields[:-1]
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", sorted(BENCHES))
def test_clean_bench_passes(tmp_path, kind):
    build, _, options, _ = BENCHES[kind]
    build(tmp_path)
    assert run_ok(kind, tmp_path, *options)


@pytest.mark.parametrize("kind", sorted(BENCHES))
def test_missing_input_fails(tmp_path, kind):
    build, name, options, says = BENCHES[kind]
    build(tmp_path)
    (tmp_path / name).unlink()
    run_fails(kind, tmp_path, *options, says=says)


# One offset point is a whole record, so offset has no short case
GARBLED = [(kind, how) for kind in sorted(BENCHES)
           for how in ["empty", "short", "text", "nan", "columns"]
           if (kind, how) != ("offset", "short")]


@pytest.mark.parametrize("kind, how", GARBLED)
def test_garbled_input_fails(tmp_path, kind, how):
    build, name, options, _ = BENCHES[kind]
    build(tmp_path)
    damage(tmp_path / name, how)
    run_fails(kind, tmp_path, *options, says=name)


def test_missing_folder_fails(tmp_path):
    run_fails("noise", tmp_path / "absent", says="not a folder")
    done = subprocess.run([sys.executable, str(SCRIPT), "noise"],
                          capture_output=True, text=True, env=clean_env(), cwd=ROOT)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_signoff_dir_default(tmp_path):
    noise_bench(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), "noise"], capture_output=True,
                          text=True, env=clean_env(SIGNOFF_DIR=str(tmp_path),
                                                   SIGNOFF_VDD="3.3"), cwd=ROOT)
    assert done.returncode == 0
    assert figures(done.stdout)["en_1k_nv"] == pytest.approx(35, rel=1e-5)


@pytest.mark.parametrize("case, kind, name, says", [
    ("gm_inf.dat",                "gm",       "gm.dat",        "NaN or infinite"),
    ("gm_nan.dat",                "gm",       "gm.dat",        "NaN or infinite"),
    ("gm_complex.dat",            "gm",       "gm.dat",        "3 columns"),
    ("gm_truncated.dat",          "gm",       "gm.dat",        "1 columns"),
    ("thd_no_vecnames.dat",       "thd",      "thd.dat",       "no header"),
    ("wakeup_no_singlescale.dat", "wakeup",   "wakeup_lo.dat", "6 columns"),
    ("loop_magphase.dat",         "loop",     "loop_f03.dat",  "one complex vector"),
    ("function_garbled.txt",      "function", "run.log",       "expected fnlevel"),
])
def test_garbled_cases(tmp_path, case, kind, name, says):
    if kind == "loop":
        scan_file(tmp_path / "gm_scan.dat")
        levels_file(tmp_path, {"f03": LOOP_LEVELS["f03"]})
    shutil.copy(CASES / case, tmp_path / name)
    run_fails(kind, tmp_path, says=says, env=clean_env(SIGNOFF_VDD="1.0"))
