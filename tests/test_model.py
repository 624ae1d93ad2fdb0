# ============================================================================
# test_model.py  -  Known answers for sikrail_model.py and the model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import sikrail_model as model  # noqa: E402
from sikrail_measure import MeasureError  # noqa: E402

from test_measure import write_table  # noqa: E402

VDD = 3.3


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def two_pole(freq, gm, miller, pole, share, zero=None):
    """Pair currents and summing-node transfers of a two-pole loop."""
    s = 2j * math.pi * freq
    transfer = 1 / (s * miller * (1 + s / (2 * math.pi * pole)))
    if zero:
        transfer = transfer * (1 + s / (2 * math.pi * zero))
    gop = np.full(freq.shape, share * gm, dtype=complex)
    gon = np.full(freq.shape, (1 - share) * gm, dtype=complex)
    return gop, gon, transfer, transfer


def write_complex(path, freq, **vectors):
    names, columns = ["frequency"], [freq]
    for name, values in vectors.items():
        names += [name, name]
        columns += [values.real, values.imag]
    write_table(path, names, *columns)


FREQ = np.logspace(3, 8, 101)


# ----------------------------------------------------------------------------
# Level fit
# ----------------------------------------------------------------------------

def implied(fit, freq):
    """The fitted loop with its doublet, pole and zero, at freq."""
    s = 2j * math.pi * freq
    corner = 2 * math.pi * fit["fd"]
    doublet = (1 + s * fit["boost"] / corner) / (1 + s / corner)
    return (fit["gm"] * doublet * (1 + s * fit["tz"]) /
            (s * fit["cm"] * (1 + s / (2 * math.pi * fit["f2"]))))


def test_fit_level_known_answer():
    loop = two_pole(FREQ, 200e-6, 7.7e-12, 16e6, 0.3)
    fit = model.fit_level(FREQ, *loop)
    assert fit["gm"] == pytest.approx(200e-6, rel=1e-6)
    assert fit["cm"] == pytest.approx(7.7e-12, rel=0.02)
    assert fit["f2"] == pytest.approx(16e6, rel=0.2)
    single = 200e-6 / (2 * math.pi * 7.7e-12)
    assert fit["ugf"] == pytest.approx(single / math.sqrt(1 + (fit["ugf"] / 16e6) ** 2), rel=0.01)
    assert abs(implied(fit, fit["ugf"])) == pytest.approx(1, rel=1e-3)
    assert 180 + math.degrees(np.angle(implied(fit, fit["ugf"]))) == pytest.approx(fit["pm"], abs=3)


def test_fit_level_known_zero():
    fit = model.fit_level(FREQ, *two_pole(FREQ, 200e-6, 7.7e-12, 8e6, 0.3, zero=30e6))
    assert fit["cm"] == pytest.approx(7.7e-12, rel=0.03)
    assert fit["tz"] > 0
    assert abs(implied(fit, fit["ugf"])) == pytest.approx(1, rel=1e-3)
    assert 180 + math.degrees(np.angle(implied(fit, fit["ugf"]))) == pytest.approx(fit["pm"], abs=0.1)


@pytest.mark.parametrize("boost", [0.9, 1.08])
def test_fit_level_known_doublet(boost):
    gop, gon, zop, zon = two_pole(FREQ, 200e-6, 7.7e-12, 16e6, 0.3)
    s = 2j * math.pi * FREQ
    corner = 2 * math.pi * 300e3
    doublet = (1 + s * boost / corner) / (1 + s / corner)
    fit = model.fit_level(FREQ, gop, gon, zop * doublet, zon * doublet)
    assert fit["cm"] == pytest.approx(7.7e-12, rel=0.02)
    assert fit["boost"] == pytest.approx(boost, rel=0.03)
    assert abs(implied(fit, fit["ugf"])) == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("magnitude, lag", [(0.8, 0.4), (0.95, 0.2), (0.5, 0.9)])
def test_pole_and_zero_meet_both_conditions(magnitude, lag):
    pole, zero = model.pole_and_zero(magnitude, lag)
    if zero > 0:
        assert math.atan(pole) - math.atan(zero) == pytest.approx(lag, rel=1e-6)
    else:
        assert math.atan(pole) < lag
    assert math.sqrt((1 + zero ** 2) / (1 + pole ** 2)) == pytest.approx(magnitude, rel=1e-6)


def test_pole_and_zero_refuses_a_gain():
    with pytest.raises(MeasureError, match="between 0 and 1"):
        model.pole_and_zero(1.2, 0.3)
    with pytest.raises(MeasureError, match="phase lag"):
        model.pole_and_zero(0.8, -0.1)


def test_fit_level_follows_the_node_that_carries_the_current():
    gop, gon, fast, _ = two_pole(FREQ, 200e-6, 7.7e-12, 16e6, 1.0)
    _, _, slow, _ = two_pole(FREQ, 200e-6, 7.7e-12, 4e6, 1.0)
    on_fast = model.fit_level(FREQ, gop, gon, fast, slow)
    on_slow = model.fit_level(FREQ, gon, gop, fast, slow)
    assert on_fast["f2"] == pytest.approx(16e6, rel=0.2)
    assert on_slow["f2"] < 0.5 * on_fast["f2"]
    assert on_slow["ugf"] < on_fast["ugf"]


def test_fit_level_without_excess_fails():
    gop, gon, transfer, _ = two_pole(FREQ, 200e-6, 7.7e-12, 16e6, 0.5)
    s = 2j * math.pi * FREQ
    lead = transfer * (1 + s / (2 * math.pi * 8e6)) ** 2
    with pytest.raises(MeasureError, match="crosses unity"):
        model.fit_level(FREQ, gop, gon, lead, lead)


def test_complex_columns_names(tmp_path):
    gop, gon, zop, zon = two_pole(FREQ, 200e-6, 7.7e-12, 16e6, 0.5)
    path = tmp_path / "model_level_0.dat"
    write_complex(path, FREQ, gop=gop, gon=gon, zop=zop, zon=zon)
    freq, vectors = model.complex_columns(path, ("gop", "gon", "zop", "zon"))
    assert np.allclose(vectors[2], zop)
    with pytest.raises(MeasureError, match="expected complex zop, got gon"):
        model.complex_columns(path, ("gop", "zop", "gon", "zon"))
    with pytest.raises(MeasureError, match="missing"):
        model.complex_columns(tmp_path / "absent.dat", ("gop",))


# ----------------------------------------------------------------------------
# Static transfer, slew and wake-up
# ----------------------------------------------------------------------------

def test_static_rows_known_answer():
    vin = np.arange(0, 3.3001, 0.01)
    vout = 0.98 * vin + 0.02
    rows = model.static_rows(vin, vout)
    assert len(rows) == 67
    out, vd = rows[10]
    assert out == pytest.approx(0.98 * 0.5 + 0.02)
    assert vd == pytest.approx(0.5 - out)


def test_static_rows_fails_on_a_falling_output():
    vin = np.arange(0, 1.0, 0.01)
    with pytest.raises(MeasureError, match="does not rise"):
        model.static_rows(vin, 1 - vin)


def slew_trace(rise, fall):
    time = np.arange(0, 4.2e-6, 2e-9)
    out = np.full(time.shape, 1.15)
    up = (time > 200e-9) & (time <= 2.2e-6)
    out[up] = np.minimum(1.15 + rise * (time[up] - 200e-9), 2.15)
    down = time > 2.2e-6
    out[down] = np.maximum(2.15 - fall * (time[down] - 2.2e-6), 1.15)
    return time, out


@pytest.mark.parametrize("rise, fall", [(2e6, 1e6), (1e6, 2e6)])
def test_slew_rates_known_answer(rise, fall):
    time, out = slew_trace(rise, fall)
    got_rise, got_fall = model.slew_rates(time, out, 200e-9, 2.2e-6)
    assert got_rise == pytest.approx(rise, rel=0.02)
    assert got_fall == pytest.approx(fall, rel=0.02)


def test_slew_rates_fails_without_a_response():
    time = np.arange(0, 4.2e-6, 2e-9)
    with pytest.raises(MeasureError, match="did not follow"):
        model.slew_rates(time, np.full(time.shape, 1.15), 200e-9, 2.2e-6)


def wake_trace(t_bias, t_release, dead_fall, dead_rise, vdd=VDD, vddd=1.2):
    """BIAS_EN at 0.5 us, OUT_EN pulses from 6.5, 12 and 18 us, OUT slewing
    at 1 V/us after each rail release's dead time."""
    time = np.arange(0, 22e-6, 5e-9)
    bias_en = np.where(time >= 0.5e-6, vddd, 0.0)
    enabled = ((time >= 6.5e-6) & (time < 10e-6)) | ((time >= 12e-6) & (time < 16e-6)) | \
              (time >= 18e-6)
    out_en = np.where(enabled, vddd, 0.0)
    idd = np.where(time < 0.5e-6, 1e-9, 100e-6)
    idd = idd * np.where(time < 0.5e-6 + t_bias, 0.5, 1.0)
    clamped = time < 6.5e-6 + t_release
    op = np.where(clamped, vdd, vdd - 0.9)
    on = np.where(clamped, 0.0, 0.8)
    out = np.full(time.shape, vdd / 2)
    fall = (time >= 10e-6) & (time < 18e-6)
    out[fall] = np.maximum(vdd - 1e6 * np.maximum(time[fall] - 12e-6 - dead_fall, 0), vdd / 2)
    rise = time >= 16e-6
    out[rise] = np.minimum(1e6 * np.maximum(time[rise] - 18e-6 - dead_rise, 0), vdd / 2)
    return time, bias_en, out_en, out, op, on, idd


@pytest.mark.parametrize("t_bias, t_release, dead_fall, dead_rise",
                         [(2e-6, 0.15e-6, 1.2e-6, 0.4e-6), (0.15e-6, 2e-6, 0.4e-6, 1.2e-6)])
def test_wake_delays_known_answer(t_bias, t_release, dead_fall, dead_rise):
    got = model.wake_delays(*wake_trace(t_bias, t_release, dead_fall, dead_rise),
                            vdd=VDD, vddd=1.2)
    assert got["t_bias"] == pytest.approx(t_bias, abs=10e-9)
    assert got["t_release"] == pytest.approx(t_release, abs=10e-9)
    assert got["t_release_fall"] == pytest.approx(dead_fall, abs=20e-9)
    assert got["t_release_rise"] == pytest.approx(dead_rise, abs=20e-9)


def test_rail_release_leaves_no_dead_time_after_a_kick():
    time = np.arange(0, 2e-6, 5e-9)
    out = np.where(time < 0.5e-6, 0.0, np.minimum(0.4 + 1e6 * (time - 0.5e-6), VDD / 2))
    assert model.rail_release(time, out, 0.5e-6, VDD / 2) == 0.0


def test_wake_delays_fails_when_the_gates_stay_clamped():
    time, bias_en, out_en, out, op, on, idd = wake_trace(2e-6, 0.15e-6, 1e-6, 1e-6)
    with pytest.raises(MeasureError, match="clamp rails"):
        model.wake_delays(time, bias_en, out_en, out, np.full(time.shape, VDD), on, idd,
                          vdd=VDD, vddd=1.2)


def test_wake_delays_fails_without_three_pulses():
    time, bias_en, out_en, out, op, on, idd = wake_trace(2e-6, 0.15e-6, 1e-6, 1e-6)
    out_en = np.where(time >= 6.5e-6, 1.2, 0.0)
    with pytest.raises(MeasureError, match="three OUT_EN pulses"):
        model.wake_delays(time, bias_en, out_en, out, op, on, idd, vdd=VDD, vddd=1.2)


# ----------------------------------------------------------------------------
# Comparison and logs
# ----------------------------------------------------------------------------

def test_ugf_errors_picks_the_worst_in_both_orders():
    transistors = {"low": 4.0e6, "mid": 3.5e6, "high": 3.0e6}
    first = {"low": 4.4e6, "mid": 3.5e6, "high": 3.03e6}
    second = {"low": 4.04e6, "mid": 3.5e6, "high": 3.3e6}
    errors, worst = model.ugf_errors(first, transistors)
    assert worst == pytest.approx(10.0)
    assert errors["high"] == pytest.approx(1.0)
    assert model.ugf_errors(second, transistors)[1] == pytest.approx(10.0)


def test_ugf_errors_fails_on_a_missing_or_bad_point():
    transistors = {"low": 4.0e6, "mid": 3.5e6, "high": 3.0e6}
    with pytest.raises(MeasureError, match="points differ"):
        model.ugf_errors({"low": 4.0e6, "mid": 3.5e6}, transistors)
    with pytest.raises(MeasureError, match="positive"):
        model.ugf_errors({"low": 4.0e6, "mid": -3.5e6, "high": 3.0e6}, transistors)


def test_level_values():
    text = "noise\nmodel_level 0 0.15\nmodel_level 11 1.65\n"
    assert model.level_values(text) == {0: 0.15, 11: 1.65}
    with pytest.raises(MeasureError, match="unparsed"):
        model.level_values(text + "model_level 3\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        model.level_values("model_level 0 0.15\n")


def test_check_log(tmp_path):
    model.check_log("run.log", "Note: Dynamic gmin stepping completed\n")
    with pytest.raises(MeasureError, match="run.log:2"):
        model.check_log("run.log", "ok\nError: unknown subckt: x1\n")
    with pytest.raises(MeasureError, match="transient fallback"):
        model.check_log("run.log", "Note: Transient op started\n")


def test_compose_deck(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* title\n.include $ROOT/build/cells/sikrail_bias.spice\n"
                    ".include $ROOT/spice/sikrail_opamp.spice\nr1 a 0 1k\n.end\n")
    deck = model.compose_deck(body, "head.spice", "cells.spice").splitlines()
    assert deck[:3] == ["* title", ".include head.spice", ".include cells.spice"]
    assert f".include {model.ROOT}/spice/sikrail_opamp.spice" in deck
    assert not any("build/cells" in line for line in deck)


# ----------------------------------------------------------------------------
# The model itself, in Icarus
# ----------------------------------------------------------------------------

def typed_parameters(gm=200e-6, miller=7.7e-12, pole=1e9):
    return {
        "vdd": VDD, "r_load": 10e3, "c_load": 10e-12, "v_load": VDD / 2,
        "slew_rise": 20e-6, "slew_fall": 20e-6, "t_bias": 2e-6, "t_release": 0.2e-6,
        "t_release_fall": 1e-6, "t_release_rise": 0.5e-6,
        "tap": list(enumerate([1, 0.5, 0.25, 0.125])),
        "gm": [(0.0, gm), (VDD, gm)],
        "level": [(0.15, {"cm": miller, "boost": 1.0, "fd": 1e6, "f2": pole, "tz": 0.0}),
                  (VDD - 0.15, {"cm": miller, "boost": 1.0, "fd": 1e6, "f2": pole, "tz": 0.0})],
        "static": [(0.01, 0.0), (VDD - 0.01, 1e-5)],
    }


@pytest.mark.parametrize("gm", [200e-6, 100e-6])
def test_model_ugf_known_answer(tmp_path, gm):
    params = tmp_path / "model_params.txt"
    model.write_parameters(params, typed_parameters(gm=gm), "typed")
    ugf = model.model_ugf(tmp_path, params, VDD)
    expected = gm / (2 * math.pi * 7.7e-12)
    for name in model.COMPARE_NAMES:
        assert ugf[name] == pytest.approx(expected, rel=0.02)


def test_model_stops_on_a_garbled_file(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_parameters(params, typed_parameters(), "typed")
    text = params.read_text().replace("slew_fall", "slew_fal")
    params.write_text(text)
    with pytest.raises(MeasureError, match="vvp model_ugf.vvp .* failed"):
        model.model_ugf(tmp_path, params, VDD)


def test_model_stops_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="vvp model_ugf.vvp .* failed"):
        model.model_ugf(tmp_path, tmp_path / "absent.txt", VDD)
