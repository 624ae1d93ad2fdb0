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
sys.path.insert(0, str(ROOT / "model"))
import sikrail_model as model  # noqa: E402
from sikrail_measure import MeasureError  # noqa: E402

from test_measure import write_table  # noqa: E402

VDD = 3.3


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_complex(path, freq, **vectors):
    names, columns = ["frequency"], [freq]
    for name, values in vectors.items():
        names += [name, name]
        columns += [values.real, values.imag]
    write_table(path, names, *columns)


FREQ = np.logspace(3, 8, 101)
S = 2j * math.pi * FREQ


def summing_currents(gm, share, fp, boost, fq, boost2=1.0, fq2=50e6):
    """Currents into the AC-grounded summing nodes for 1 V at INP, with the
    deck's sign (out of the node into its capacitor)."""
    total = gm * model.fold_response(S, fp, boost, fq, boost2, fq2)
    return -share * total, -(1 - share) * total


def output_transfer(cm, boost, fd, f2, tz):
    """OUT for 1 A into the summing nodes, with the deck's sign."""
    return -model.output_response(S, cm, boost, fd, f2, tz)


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fp, boost, fq, boost2, fq2", [(5e6, 2.2, 35e6, 1.0, 50e6),
                                                        (3e6, 0.5, 12e6, 1.0, 50e6),
                                                        (1e6, 4.0, 3e6, 0.5, 15e6),
                                                        (1.5e6, 8.0, 8e6, 2.0, 20e6)])
def test_fit_fold_known_answer(fp, boost, fq, boost2, fq2):
    fit = model.fit_fold(FREQ, *summing_currents(200e-6, 0.3, fp, boost, fq, boost2, fq2))
    assert fit["gm"] == pytest.approx(200e-6, rel=1e-3)
    assert fit["share"] == pytest.approx(0.3, rel=1e-3)
    assert fit["rms"] < 1e-3
    inside = (FREQ >= model.FOLD_BAND[0]) & (FREQ <= model.FOLD_BAND[1])
    fitted = model.fold_response(S, fit["fp"], fit["boost"], fit["fq"], fit["boost2"], fit["fq2"])
    typed = model.fold_response(S, fp, boost, fq, boost2, fq2)
    assert np.max(np.abs(fitted / typed - 1)[inside]) < 0.005
    assert fit["fp"] <= min(fit["fq"], fit["fq2"]) and fit["fq"] <= fit["fq2"]
    if boost2 != 1.0:
        assert fit["fp"] == pytest.approx(fp, rel=0.02)
        assert (fit["boost"], fit["fq"]) == pytest.approx((boost, fq), rel=0.02)
        assert (fit["boost2"], fit["fq2"]) == pytest.approx((boost2, fq2), rel=0.02)


def test_fit_fold_orders_its_poles():
    # pole 2 MHz with doublets (3, 5 MHz) and (0.5, 12 MHz), written with
    # the pole at 5 MHz and the first doublet at 2 MHz
    fit = model.fit_fold(FREQ, *summing_currents(200e-6, 0.3, 5e6, 3 * 2 / 5, 2e6, 0.5, 12e6))
    assert fit["fp"] == pytest.approx(2e6, rel=0.02)
    assert (fit["boost"], fit["fq"]) == pytest.approx((3, 5e6), rel=0.02)
    assert (fit["boost2"], fit["fq2"]) == pytest.approx((0.5, 12e6), rel=0.02)


def test_fit_fold_starts_from_its_neighbour():
    typed = {"fp": 1.2e6, "boost": 3.0, "fq": 5e6, "boost2": 0.7, "fq2": 14e6}
    fit = model.fit_fold(FREQ, *summing_currents(200e-6, 0.3, *typed.values()), typed)
    for key, value in typed.items():
        assert fit[key] == pytest.approx(value, rel=0.01)


def test_fit_fold_refuses_a_negative_gm():
    gop, gon = summing_currents(200e-6, 0.3, 5e6, 2, 30e6)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_fold(FREQ, -gop, -gon)


def test_fit_fold_refuses_a_run_that_starts_too_high():
    gop, gon = summing_currents(200e-6, 0.3, 5e6, 2, 30e6)
    with pytest.raises(MeasureError, match="decade below"):
        model.fit_fold(FREQ[40:], gop[40:], gon[40:])


@pytest.mark.parametrize("cm, boost, f2, tz", [(7.5e-12, 1.1, 22e6, 16e-9),
                                               (15e-12, 0.9, 40e6, 8e-9)])
def test_fit_output_known_answer(cm, boost, f2, tz):
    fit = model.fit_output(FREQ, output_transfer(cm, boost, 600e3, f2, tz))
    assert fit["cm"] == pytest.approx(cm, rel=0.02)
    assert fit["boost"] == pytest.approx(boost, rel=0.02)
    assert fit["f2"] == pytest.approx(f2, rel=0.05)
    assert fit["tz"] == pytest.approx(tz, rel=0.05)
    assert fit["rms"] < 1e-3


def test_fit_output_refuses_a_wrong_sign():
    with pytest.raises(MeasureError, match="not an integrator"):
        model.fit_output(FREQ, -output_transfer(7.5e-12, 1.0, 600e3, 22e6, 16e-9))


def test_fit_output_refuses_a_response_it_cannot_follow():
    resonance = 1 / (1 + S / (2 * math.pi * 3e6 * 2) + (S / (2 * math.pi * 3e6)) ** 2)
    with pytest.raises(MeasureError, match="misses the response"):
        model.fit_output(FREQ, output_transfer(7.5e-12, 1.0, 600e3, 22e6, 16e-9) * resonance)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_of_in_both_orders(order):
    vcm = np.array([0.0, 0.5, 1.0, 1.5, 2.0])[::order]
    gm = np.array([230e-6, 200e-6, 190e-6, 212e-6, 205e-6])[::order]
    assert model.peak_of(vcm, gm, 0.15, 3.15) == 1.5
    assert model.peak_of(vcm, gm, 0.0, 3.3) == 0.0
    with pytest.raises(MeasureError, match="no gm"):
        model.peak_of(vcm, gm, 2.5, 3.0)


def test_gm_table_merges_the_fine_points(tmp_path):
    write_table(tmp_path / "model_gm.dat", ["vcm", "gm"], np.array([0.0, 0.1, 0.2]),
                np.array([200e-6, 210e-6, 205e-6]))
    write_table(tmp_path / "model_gm_fine.dat", ["fine", "gm_fine"], np.array([0.05, 0.15]),
                np.array([208e-6, 212e-6]))
    vcm, gm = model.gm_table(tmp_path)
    assert list(vcm) == pytest.approx([0.0, 0.05, 0.1, 0.15, 0.2])
    assert model.peak_of(vcm, gm, 0.0, 3.3) == pytest.approx(0.15)
    (tmp_path / "model_gm_fine.dat").write_text("fine gm_fine\n0.05 x\n0.15 2e-4\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.gm_table(tmp_path)
    (tmp_path / "model_gm_fine.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.gm_table(tmp_path)


# ----------------------------------------------------------------------------
# Output stage's gain against OUT
# ----------------------------------------------------------------------------

def test_miller_weight_known_answer():
    vout = np.linspace(0.1, 3.2, 311)
    gate_p = 2.5 - vout / 20
    gate_n = 0.9 - vout / 5
    weight = model.miller_weight(vout, gate_p, gate_n)
    assert weight == pytest.approx(1 + (1 / 20 + 1 / 5) / 2)


def test_miller_weight_fails_on_a_falling_output():
    vout = np.linspace(3.2, 0.1, 311)
    with pytest.raises(MeasureError, match="does not rise"):
        model.miller_weight(vout, vout, vout)


def test_level_rows_take_the_weight_at_their_own_out():
    fits = [(0.4, {"cm": 2 * 7e-12, "boost": 1.0, "fd": 1e6, "f2": 20e6, "tz": 10e-9}),
            (1.6, {"cm": 7e-12, "boost": 1.2, "fd": 1e6, "f2": 30e6, "tz": 10e-9})]
    vout = np.arange(0.0, 2.001, 0.01)
    weight = np.where(vout < 0.5, 2.0, 1.0)
    rows = {round(out, 3): row for out, row in model.level_rows(fits, vout, weight)}
    assert rows[0.3]["cm"] == pytest.approx(14e-12)
    assert rows[1.0]["cm"] == pytest.approx(7e-12)
    assert rows[1.0]["f2"] == pytest.approx(25e6)
    assert rows[2.0]["boost"] == pytest.approx(1.2)
    assert len(rows) == 41


def test_complex_columns_names(tmp_path):
    gop, gon = summing_currents(200e-6, 0.3, 5e6, 2, 30e6)
    path = tmp_path / "model_scan_0.dat"
    write_complex(path, FREQ, gop=gop, gon=gon)
    freq, vectors = model.complex_columns(path, ("gop", "gon"))
    assert np.allclose(vectors[1], gon)
    with pytest.raises(MeasureError, match="expected complex gon, got gop"):
        model.complex_columns(path, ("gon", "gop"))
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
    time = np.arange(0, 1.2e-6, 2e-9)
    drive = np.zeros(time.shape)
    up = (time >= 100e-9) & (time < 600e-9)
    since = time[up] - 100e-9
    drive[up] = rise * (1 - np.exp(-since / 20e-9)) * np.exp(-since / 1e-6)
    down = time >= 600e-9
    drive[down] = -fall * (1 - np.exp(-(time[down] - 600e-9) / 20e-9))
    return time, drive


@pytest.mark.parametrize("rise, fall", [(20e-6, 9e-6), (9e-6, 20e-6)])
def test_slew_currents_known_answer(rise, fall):
    got_rise, got_fall = model.slew_currents(*slew_trace(rise, fall), 100e-9, 600e-9)
    assert got_rise == pytest.approx(rise, rel=0.1)
    assert got_fall == pytest.approx(fall, rel=0.01)


def test_slew_currents_fail_without_a_response():
    time, drive = slew_trace(20e-6, 9e-6)
    with pytest.raises(MeasureError, match="both ways"):
        model.slew_currents(time, np.abs(drive), 100e-9, 600e-9)
    with pytest.raises(MeasureError, match="both steps"):
        model.slew_currents(time[:200], drive[:200], 100e-9, 600e-9)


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
    transistors = {"low": 4.0e6, "mid": 3.5e6, "high": 3.0e6, "peak": 3.6e6}
    first = {"low": 4.4e6, "mid": 3.5e6, "high": 3.03e6, "peak": 3.6e6}
    second = {"low": 4.04e6, "mid": 3.5e6, "high": 3.3e6, "peak": 3.6e6}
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


def test_echo_rows():
    text = "noise\nmodel_level 1 0.4 0.002\nmodel_level 0 0.1 0.001\n"
    assert model.echo_rows(text, "model_level", 2) == [(0, 0.1, 0.001), (1, 0.4, 0.002)]
    with pytest.raises(MeasureError, match="unparsed"):
        model.echo_rows(text + "model_level 3 0.7\n", "model_level", 2)
    with pytest.raises(MeasureError, match="unparsed"):
        model.echo_rows(text + "model_level 3 0.7 x\n", "model_level", 2)
    with pytest.raises(MeasureError, match="fewer than two"):
        model.echo_rows("model_level 0 0.1 0.001\n", "model_level", 2)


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


@pytest.mark.parametrize("bench", ["model_blocks.sp", "loop.sp"])
def test_block_runs_get_the_wells(bench):
    deck = model.compose_deck(model.ROOT / "benches" / bench, "head.spice", "cells.spice")
    wells = model.ROOT / "spice" / "sikrail_wells.spice"
    assert f".include {wells}" in deck.splitlines()
    assert wells.is_file()
    assert sum(" sikrail_wells" in line for line in deck.splitlines()) == 1


# ----------------------------------------------------------------------------
# The model itself, in Icarus
# ----------------------------------------------------------------------------

def typed_parameters(gm=200e-6, miller=7.7e-12, pole=1e9, fold=1e10):
    flat = {"cm": miller, "boost": 1.0, "fd": 1e6, "f2": pole, "tz": 0.0}
    folding = {"fp": fold, "boost": 1.0, "fq": 1e9, "boost2": 1.0, "fq2": 1e9}
    return {
        "vdd": VDD, "r_load": 10e3, "c_load": 10e-12, "v_load": VDD / 2,
        "slew_rise": 20e-6, "slew_fall": 20e-6, "t_bias": 2e-6, "t_release": 0.2e-6,
        "t_release_fall": 1e-6, "t_release_rise": 0.5e-6,
        "tap": list(enumerate([1, 0.5, 0.25, 0.125])),
        "gm": [(0.0, gm), (VDD, gm)],
        "fold": [(0.0, folding), (VDD, folding)],
        "level": [(0.15, flat), (VDD - 0.15, flat)],
        "static": [(0.01, 0.0), (VDD - 0.01, 1e-5)],
    }


LEVELS = model.compare_levels(VDD, 2.4)


@pytest.mark.parametrize("gm", [200e-6, 100e-6])
def test_model_ugf_known_answer(tmp_path, gm):
    params = tmp_path / "model_params.txt"
    model.write_parameters(params, typed_parameters(gm=gm), "typed")
    ugf = model.model_ugf(tmp_path, params, LEVELS)
    expected = gm / (2 * math.pi * 7.7e-12)
    assert set(ugf) == set(model.COMPARE_NAMES)
    for name in model.COMPARE_NAMES:
        assert ugf[name] == pytest.approx(expected, rel=0.02)


def test_model_ugf_follows_the_folding_pole(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_parameters(params, typed_parameters(fold=4e6), "typed")
    ugf = model.model_ugf(tmp_path, params, LEVELS)
    single = 200e-6 / (2 * math.pi * 7.7e-12)
    expected = 4e6 * math.sqrt((math.sqrt(1 + 4 * (single / 4e6) ** 2) - 1) / 2)
    assert ugf["mid"] == pytest.approx(expected, rel=0.02)


def test_model_stops_on_a_garbled_file(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_parameters(params, typed_parameters(), "typed")
    text = params.read_text().replace("slew_fall", "slew_fal")
    params.write_text(text)
    with pytest.raises(MeasureError, match="vvp model_ugf.vvp .* failed"):
        model.model_ugf(tmp_path, params, LEVELS)


def test_model_stops_without_its_fold_rows(tmp_path):
    params = tmp_path / "model_params.txt"
    model.write_parameters(params, typed_parameters(), "typed")
    text = "".join(line for line in params.read_text().splitlines(True)
                   if not line.startswith("fold"))
    params.write_text(text)
    with pytest.raises(MeasureError, match="vvp model_ugf.vvp .* failed"):
        model.model_ugf(tmp_path, params, LEVELS)


def test_model_stops_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="vvp model_ugf.vvp .* failed"):
        model.model_ugf(tmp_path, tmp_path / "absent.txt", LEVELS)
