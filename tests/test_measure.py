import numpy as np
import pytest

from wrasa.measure import (MeasureError, around, assign_edges, bin_centre, charge_pc, crossings, cycle_time, fit_lsb,
                           ideal_code, include_deck, parse_lsb, read_code, read_levels, read_wrdata, worst_margin)
from wrasa.spice import ROOT


def ramp(t0, t1, rise=True):
    time = np.array([0.0, t0, t1, 2e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2]) if rise else np.array([1.2, 1.2, 0.0, 0.0])
    return time, value


def test_crossing_interpolates_the_midpoint():
    time, value = ramp(100e-12, 150e-12)
    assert crossings(time, value, 0.6, "rise") == pytest.approx([125e-12])
    assert crossings(time, value, 0.6, "fall").size == 0


def test_crossing_tells_edges_apart():
    time, value = ramp(100e-12, 200e-12, rise=False)
    assert crossings(time, value, 0.3, "fall") == pytest.approx([175e-12])
    assert crossings(time, value, 0.3, "rise").size == 0
    with pytest.raises(ValueError):
        crossings(time, value, 0.6, "both")


def test_crossing_needs_a_waveform():
    with pytest.raises(MeasureError):
        crossings([0.0], [0.0], 0.6, "rise")


def test_ideal_code_is_offset_binary_and_clamped():
    assert ideal_code(0.5, 40) == 32
    assert ideal_code(-0.5, 40) == 31
    assert ideal_code(81, 40) == 34
    assert ideal_code(-81, 40) == 29
    assert ideal_code(5000, 40) == 63
    assert ideal_code(-5000, 40) == 0
    with pytest.raises(ValueError):
        ideal_code(10, 0)


def test_bin_centres_cover_the_range_at_both_ends_of_the_lsb_window():
    for lsb in (25.0, 65.0):
        for code in (0, 1, 31, 32, 33, 62, 63):
            delta = bin_centre(code, lsb)
            assert ideal_code(delta, lsb) == code
            assert delta == pytest.approx((code - 31.5) * lsb)
    assert bin_centre(0, 65.0) == pytest.approx(-2047.5)
    assert bin_centre(63, 25.0) == pytest.approx(787.5)
    with pytest.raises(ValueError):
        bin_centre(64, 40.0)


def test_read_code_weights_and_garbled_bit():
    time = np.array([0.0, 1e-9])
    high, low = np.full(2, 1.2), np.zeros(2)
    assert read_code(time, [high, low, low, low, low, high], 0.5e-9, 1.2) == 33
    assert read_code(time, [low, high, high, high, high, low], 0.5e-9, 1.2) == 30
    with pytest.raises(MeasureError):
        read_code(time, [np.full(2, 0.6)] + [low] * 5, 0.5e-9, 1.2)
    with pytest.raises(MeasureError):
        read_code(time, [low] * 6, 2e-9, 1.2)
    with pytest.raises(MeasureError):
        read_code(time, [low] * 5, 0.5e-9, 1.2)


def test_lsb_fit_recovers_the_slope_and_skips_clamped_codes():
    lsb = 38.0
    deltas = [bin_centre(code, lsb) for code in (1, 10, 31, 32, 50, 62)] + [2000.0, -2000.0]
    codes = [ideal_code(delta, lsb) for delta in deltas]
    assert fit_lsb(deltas, codes) == pytest.approx(lsb, rel=1e-9)
    assert fit_lsb(deltas, codes) != pytest.approx(2 * lsb, rel=0.1)
    with pytest.raises(MeasureError):
        fit_lsb([bin_centre(code, lsb) for code in (10, 20)], [20, 10])
    with pytest.raises(MeasureError):
        fit_lsb([100.0], [34])


def test_charge_of_a_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    assert charge_pc(time, current, 1e-9, 9e-9) == pytest.approx(8.0)
    current[time > 5e-9] = -3e-3
    assert charge_pc(time, current, 0.0, 10e-9) == pytest.approx(20.0, rel=0.02)
    assert charge_pc(time, -current, 0.0, 10e-9) == pytest.approx(-20.0, rel=0.02)
    with pytest.raises(MeasureError):
        charge_pc(time, current, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        charge_pc(time, current, 5e-9, 5e-9)


def test_levels_are_read_by_name_and_a_garbled_one_fails():
    time = np.array([0.0, 1e-9])
    high, low = np.full(2, 1.2), np.zeros(2)
    assert read_levels(time, [low, high, low], 0.5e-9, 1.2, ["g1", "g2", "g3"]) == [False, True, False]
    with pytest.raises(MeasureError, match="g2"):
        read_levels(time, [low, np.full(2, 0.5), low], 0.5e-9, 1.2, ["g1", "g2", "g3"])
    with pytest.raises(MeasureError):
        read_levels(time, [low, high], 0.5e-9, 1.2, ["g1", "g2", "g3"])


def test_setup_and_hold_of_an_input_about_a_clock_edge():
    changes = [1.0e-9, 2.7e-9, 3.15e-9, 5.0e-9]
    setup, hold = around(changes, 3.0e-9)
    assert setup == pytest.approx(300.0) and hold == pytest.approx(150.0)
    assert around(list(reversed(changes)), 3.0e-9) == (setup, hold)
    assert around([], 3.0e-9) == (None, None)
    assert around([3.5e-9], 3.0e-9) == (None, pytest.approx(500.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_picks_the_smallest_in_either_order(order):
    times = dict(list({("q6", "code 1"): 300.0, ("f2", "code 32"): 130.0, ("q1", "code 0"): None,
                       ("f4", "code 63"): 700.0}.items())[::order])
    margin, key = worst_margin(times, 112.5)
    assert margin == pytest.approx(17.5) and key == ("f2", "code 32")
    assert worst_margin({"q1": None}, 112.5) is None
    with pytest.raises(MeasureError):
        worst_margin({"q1": float("nan"), "q2": 300.0}, 112.5)


def test_lsb_is_read_once_and_in_picoseconds():
    assert parse_lsb("long_a = 5.4e-10\nlsb_ps              =  4.02185e+01\n") == pytest.approx(40.2185)
    for log in ("", "lsb_ps = failed\n", "lsb_ps = 4.0e-11\n", "lsb_ps = 40\nlsb_ps = 41\n"):
        with pytest.raises(MeasureError):
            parse_lsb(log)


def test_an_included_deck_drops_the_levels_that_the_netlist_holds(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".SUBCKT wrasa_stage3 a_in b_in\n.ends\n")
    body = include_deck(ROOT / "bench" / "lsb.sp", cells)
    assert "wrasa_stage3.sp" not in body and str(ROOT / "netlist" / "wrasa_stage2.sp") in body
    assert ".end\n" not in body and "wrasa lsb" not in body


def test_frames_take_their_own_edges():
    bounds = [4e-9, 8e-9, 12e-9]
    assert assign_edges([1e-9, 4.5e-9, 9.1e-9, 10e-9], bounds) == [[4.5e-9], [9.1e-9, 10e-9]]
    assert assign_edges([8.5e-9, 5e-9], bounds) == [[5e-9], [8.5e-9]]
    with pytest.raises(MeasureError):
        assign_edges([13e-9], bounds)
    with pytest.raises(MeasureError):
        assign_edges([5e-9], [8e-9, 4e-9])


def test_cycle_takes_the_later_of_dclk_and_idle_in_either_order():
    assert cycle_time(1e-9, 3e-9, 2.5e-9, [2.8e-9, 3.4e-9]) == pytest.approx(2.4e-9)
    assert cycle_time(1e-9, 3.6e-9, 2.5e-9, [3.4e-9, 2.8e-9]) == pytest.approx(2.6e-9)
    assert cycle_time(1e-9, 3e-9, 2.5e-9, [2.0e-9, 2.9e-9]) == pytest.approx(2.0e-9)
    with pytest.raises(MeasureError):
        cycle_time(1e-9, 3e-9, 2.5e-9, [2.0e-9])


def test_wrdata_reads_columns_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a) i(vsupply)\n0 0 -1e-3\n1e-9 1.2 -2e-3\n")
    columns = read_wrdata(good, ["v(a)"])
    assert columns["v(a)"][1] == 1.2
    with pytest.raises(MeasureError):
        read_wrdata(good, ["v(b)"])
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(a)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, ["v(a)"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", ["v(a)"])
    short = tmp_path / "short.dat"
    short.write_text("time v(a) v(b)\n0 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["v(a)"])

