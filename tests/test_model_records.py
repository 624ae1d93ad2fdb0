# ============================================================================
# test_model_records.py  -  Known answers for model_records.py
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import model_records as records  # noqa: E402
from sikrail_measure import MeasureError  # noqa: E402

from test_measure import write_table  # noqa: E402

FREQ = 10e3


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def sine(time, amplitude=1.0, harmonics=None, centre=1.65):
    """A sine at FREQ with harmonics given as {order: level in dBc}."""
    out = centre + amplitude * np.sin(2 * math.pi * FREQ * time)
    for order, level in (harmonics or {}).items():
        out += amplitude * 10 ** (level / 20) * np.sin(2 * math.pi * order * FREQ * time + 0.3)
    return out


def model_grid(periods=2, points=1000, start=20e-6):
    return start + np.arange(periods * points + 1) / (points * FREQ)


def exponential(time, start, before, after, tau):
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return before + (after - before) * rise


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_sfdr_known_answer():
    time = model_grid()
    out = sine(time, 1.2, {3: -60.0, 5: -70.0})
    figures = records.spur_figures(records.harmonic_amplitudes(time, out, FREQ, 2, 1000))
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.01)
    assert figures["harmonic"] == 3
    assert figures["amplitude"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("levels, harmonic", [({2: -66.0, 3: -60.0}, 3),
                                              ({2: -60.0, 3: -66.0}, 2)])
def test_sfdr_picks_the_largest_harmonic_in_both_orders(levels, harmonic):
    time = model_grid()
    figures = records.spur_figures(records.harmonic_amplitudes(time, sine(time, 1.0, levels),
                                                               FREQ, 2, 1000))
    assert figures["harmonic"] == harmonic
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)


def test_sfdr_reaches_the_tenth_harmonic_only():
    time = model_grid()
    out = sine(time, 1.0, {10: -70.0, 11: -50.0})
    figures = records.spur_figures(records.harmonic_amplitudes(time, out, FREQ, 2, 1000))
    assert figures["harmonic"] == 10
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.01)


def test_sfdr_of_an_uneven_transient_record():
    # ngspice steps of up to period / 1000, as in the thd bench
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-7, 1e-7, 50000)
    time = 100e-6 + np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= 560e-6]
    out = sine(time, 1.5, {2: -75.0, 3: -80.0})
    figures = records.spur_figures(records.harmonic_amplitudes(time, out, FREQ, 4, 1024))
    assert figures["sfdr_dbc"] == pytest.approx(75.0, abs=0.2)
    assert figures["harmonic"] == 2


def test_harmonics_refuse_a_short_record_and_a_wrong_tone():
    time = model_grid(periods=1)
    with pytest.raises(MeasureError, match="shorter than 2 periods"):
        records.harmonic_amplitudes(time, sine(time), FREQ, 2, 1000)
    time = model_grid(periods=2)
    with pytest.raises(MeasureError, match="largest tone"):
        records.harmonic_amplitudes(time, sine(time), FREQ / 2, 1, 1000)


def test_spur_figures_need_harmonic_content():
    with pytest.raises(MeasureError, match="no harmonic content"):
        records.spur_figures([1.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="finite"):
        records.spur_figures([1.0, float("nan")])


def test_record_figures_from_file(tmp_path):
    time = model_grid()
    path = tmp_path / "sfdr.dat"
    write_table(path, ["time", "out"], time, sine(time, 0.7, {2: -80.0}))
    figures = records.record_figures(path)
    assert figures["sfdr_dbc"] == pytest.approx(80.0, abs=0.01)
    assert figures["amplitude"] == pytest.approx(0.7, rel=1e-6)


def test_record_figures_fail_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        records.record_figures(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    path.write_text(" time out\n 1.0e-5 1.6\n 1.1e-5 x\n 1.2e-5 1.7\n")
    with pytest.raises(MeasureError, match="not a number"):
        records.record_figures(path)


def test_sweep_amplitudes_stay_inside_the_range():
    assert records.sweep_amplitudes(3.3) == [0.1, 0.2, 0.4, 0.7, 1.0, 1.3, 1.5]
    assert records.sweep_amplitudes(3.0)[-1] == pytest.approx(1.35)
    assert 6 <= len(records.sweep_amplitudes(3.0)) <= 8


# ----------------------------------------------------------------------------
# Gain settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after, expected", [
    (1.0, 2.0, 0.5e-6 * math.log(1.0 / 2e-3)),
    (2.0, 1.0, 0.5e-6 * math.log(1.0 / 1e-3)),
])
def test_settle_time_known_answer_both_edges(before, after, expected):
    time = np.arange(0, 12e-6, 1e-9)
    out = exponential(time, 1e-6, before, after, 0.5e-6)
    assert records.settle_time(time, out, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_unsettled():
    time = np.arange(0, 12e-6, 1e-9)
    out = exponential(time, 1e-6, 1.0, 2.0, 3e-6)
    with pytest.raises(MeasureError, match="not settled"):
        records.settle_time(time, out, 1e-6)


def settling_record(ready_rise, tau=0.4e-6, ready_fall=0.3e-6, inp=0.35):
    """Gain 1 to 2 at 10 us and 2 to 4 at 22 us, ready times from each write."""
    time = np.arange(5e-6, 34e-6, 5e-9)
    gain = np.where(time < 10e-6, 1, np.where(time < 22e-6, 2, 4))
    out = np.where(time < 22e-6, exponential(time, 10e-6, inp, 2 * inp, tau),
                   exponential(time, 22e-6, 2 * inp, 4 * inp, tau))
    ready = np.ones(time.shape, dtype=int)
    for write in (10e-6, 22e-6):
        ready[(time >= write + ready_fall) & (time < write + ready_rise)] = 0
    return time, gain, ready, out, np.full(time.shape, inp)


def test_gain_changes_known_answer():
    changes = records.gain_changes(*settling_record(4.7e-6))
    assert [(change["from"], change["to"]) for change in changes] == [(1, 2), (2, 4)]
    first, second = changes
    assert first["settle"] == pytest.approx(0.4e-6 * math.log(0.35 / 0.7e-3), rel=0.01)
    assert second["settle"] == pytest.approx(0.4e-6 * math.log(0.7 / 1.4e-3), rel=0.01)
    assert first["ready_fall"] == pytest.approx(0.3e-6, abs=5e-9)
    assert first["ready_rise"] == pytest.approx(4.7e-6, abs=5e-9)
    assert not first["miss"] and not second["miss"]


def test_gain_changes_miss_when_ready_rises_first():
    changes = records.gain_changes(*settling_record(1.5e-6))
    assert all(change["miss"] for change in changes)


def test_gain_changes_miss_when_ready_never_falls():
    changes = records.gain_changes(*settling_record(4.7e-6, ready_fall=20e-6))
    assert changes[0]["ready_fall"] is None
    assert changes[0]["miss"]


def test_gain_changes_refuse_a_wrong_gain():
    time, gain, ready, out, inp = settling_record(4.7e-6)
    with pytest.raises(MeasureError, match="OUT/INP"):
        records.gain_changes(time, gain, ready, out * 1.2, inp)


def test_worst_settling_in_both_orders():
    slow = {"settle": 2e-6, "ready_rise": 4.7e-6}
    tight = {"settle": 1e-6, "ready_rise": 1.2e-6}
    for changes in ([slow, tight], [tight, slow]):
        longest, least = records.worst_settling(changes)
        assert longest is slow
        assert least is tight


def test_read_settling_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        records.read_settling(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    lines = [" time gain ready out inp"]
    lines += [f" {k * 5e-9:.9e} 1 {'x' if k == 3 else 0} 0.35 0.35" for k in range(20)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        records.read_settling(path)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def test_worst_wake_in_both_orders():
    assert records.worst_wake({"vss": 6.5e-6, "vdd": 6.1e-6}) == ("vss", 6.5e-6)
    assert records.worst_wake({"vss": 6.1e-6, "vdd": 6.5e-6}) == ("vdd", 6.5e-6)
    with pytest.raises(MeasureError, match="positive"):
        records.worst_wake({"vss": -1e-6})


def test_wake_time_of_a_model_record(tmp_path):
    # en as a logic level, OUT released 5.5 us after en and settling from VSS
    time = np.arange(0.5e-6, 16e-6, 2e-9)
    enable = (time >= 1.03e-6).astype(float)
    out = exponential(time, 6.53e-6, 0.0, 1.65, 0.3e-6)
    path = tmp_path / "wake.dat"
    write_table(path, ["t", "en", "out", "inp"], time, enable, out, np.full(time.shape, 1.65))
    expected = 5.5e-6 + 0.3e-6 * math.log(1000)
    assert records.measure.wake_time(path) == pytest.approx(expected, abs=5e-9)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_parameter_reads_a_scalar(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("# header\nvdd        3.000000e+00\ngm         0.1 2e-4\n")
    assert records.parameter(path, "vdd") == 3.0
    with pytest.raises(MeasureError, match="no r_load"):
        records.parameter(path, "r_load")
    with pytest.raises(MeasureError, match="bad line"):
        records.parameter(path, "gm")
    with pytest.raises(MeasureError, match="missing"):
        records.parameter(tmp_path / "absent.txt", "vdd")


def test_transistor_point_needs_the_thd_row(tmp_path):
    spec = tmp_path / "spec"
    (spec / "thd" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "gm,tt,5.0,%,schematic\n")
    with pytest.raises(MeasureError, match="no thd row"):
        records.transistor_point(tmp_path)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "thd,tt,-77.6,dBc,schematic\n")
    with pytest.raises(MeasureError, match="missing"):
        records.transistor_point(tmp_path)
    time = 100e-6 + np.arange(4601) * 1e-7
    write_table(spec / "thd" / "tt" / "thd.dat", ["time", "v(out)"], time,
                sine(time, 1.5, {3: -78.0}))
    (thd, netlist), figures = records.transistor_point(tmp_path)
    assert thd == -77.6 and netlist == "schematic"
    assert figures["sfdr_dbc"] == pytest.approx(78.0, abs=0.05)


def test_case_arguments():
    cases = records.case_arguments(["tt=a/model_params.txt", "ss_hot=b/model_params.txt"])
    assert list(cases) == ["tt", "ss_hot"]
    with pytest.raises(MeasureError, match="NAME=PARAMETER_FILE"):
        records.case_arguments(["tt"])
