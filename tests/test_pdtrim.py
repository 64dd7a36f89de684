import math

import pytest

from wrasa import pdtrim
from wrasa.spice import SpiceError
from wrasa.pdtrim import (BenchError, Session, bisect_flip, check_trim, edge_points, in_units, logic_level, parse_figures,
                          regeneration_tau, reset_time, search_code, settled, to_lsb, worst)


def detector(flip_ps):
    return lambda interval: interval > flip_ps


def test_bisection_finds_positive_flip():
    assert bisect_flip(detector(3.7), -40, 40) == pytest.approx(3.7, abs=0.05)


def test_bisection_keeps_the_sign():
    assert bisect_flip(detector(-3.7), -40, 40) == pytest.approx(-3.7, abs=0.05)


def test_bisection_counts_its_trials():
    trials = []
    bisect_flip(lambda interval: trials.append(interval) or interval > 1.0, -40, 40)
    assert len(trials) == 2 + 11


@pytest.mark.parametrize("flip", [-50.0, 50.0])
def test_bisection_without_bracket_raises(flip):
    with pytest.raises(BenchError):
        bisect_flip(detector(flip), -40, 40)


def test_swapped_detector_is_not_bracketed():
    with pytest.raises(BenchError):
        bisect_flip(lambda interval: interval < 3.7, -40, 40)


def model_search(offset_ps, step_ps):
    # flip point at a code; q = 1 at zero interval when the flip point is below zero
    return search_code(lambda code: offset_ps - step_ps * (code - 4) < 0)


@pytest.mark.parametrize("offset, code", [(0.2, 4), (3.6, 5), (-3.6, 2), (-3.4, 3), (13.0, 7), (-13.0, 0), (7.5, 6)])
def test_search_keeps_the_highest_code_with_q_low(offset, code):
    assert model_search(offset, 3.5) == code


def test_search_follows_polarity():
    # a detector whose code pushes the wrong way drives the search to an end
    assert search_code(lambda code: 2.0 + 3.5 * (code - 4) < 0) == 7


def test_trim_check_gives_span_and_step():
    span, step = check_trim({0: 12.0, 4: 0.5, 7: -12.5})
    assert span == pytest.approx(24.5)
    assert step == pytest.approx(3.5)


def test_trim_check_detects_swapped_polarity():
    with pytest.raises(BenchError, match="favour"):
        check_trim({0: -12.0, 4: 0.0, 7: 12.0})


def test_trim_check_detects_non_monotonic_code():
    with pytest.raises(BenchError, match="monotonic"):
        check_trim({0: 12.0, 3: -2.0, 4: 1.0, 7: -12.0})


def test_lsb_conversion_is_a_magnitude():
    assert to_lsb(-3.9, 39.0) == pytest.approx(0.1)
    assert to_lsb(7.8, 39.0) == pytest.approx(0.2)
    with pytest.raises(BenchError):
        to_lsb(1.0, 0.0)


@pytest.mark.parametrize("values", [[60.0, 75.0], [75.0, 60.0]])
def test_worst_picks_the_larger_in_either_order(values):
    assert worst(values) == 75.0


def test_worst_of_nothing_raises():
    with pytest.raises(BenchError):
        worst([])
    with pytest.raises(BenchError):
        worst([60.0, float("nan")])


def test_parse_reads_figures():
    text = "ngspice 12 -> echo\n@@ qlevel 1.19\n@@ decision 6.1e-11\n"
    assert parse_figures(text, ["qlevel", "decision"]) == {"qlevel": 1.19, "decision": 6.1e-11}


def test_parse_missing_figure_raises():
    with pytest.raises(BenchError, match="decision"):
        parse_figures("@@ qlevel 1.19\n", ["qlevel", "decision"])


def test_parse_garbled_figure_raises():
    with pytest.raises(BenchError, match="garbled"):
        parse_figures("@@ qlevel 1.1.9\n", ["qlevel"])


def test_parse_failed_measure_raises():
    text = "Error: measure  tout  when(WHEN) : out of interval\n meas tran tout failed!\n@@ tout 6.1e-11\n"
    with pytest.raises(BenchError, match="ngspice"):
        parse_figures(text, ["tout"])


def test_parse_empty_output_raises():
    with pytest.raises(BenchError):
        parse_figures("", ["qlevel"])


def test_logic_level():
    assert logic_level(1.15, 1.2, "q") is True
    assert logic_level(0.05, 1.2, "q") is False
    with pytest.raises(BenchError):
        logic_level(0.6, 1.2, "q")


def test_edge_points_centre_the_edge():
    points = [float(value) for value in edge_points(200e-12, 1.2).split()]
    times, volts = points[0::2], points[1::2]
    assert times[1] == pytest.approx(175e-12) and times[2] == pytest.approx(225e-12)
    assert volts == [0.0, 0.0, 1.2, 1.2, 0.0]
    with pytest.raises(BenchError):
        edge_points(5e-9, 1.2)


def test_undecided_trial_ends_the_bisection_on_the_flip_point():
    def detector_with_window(interval):
        if abs(interval - 1.25) < 0.01:
            return None
        return interval > 1.25
    assert bisect_flip(detector_with_window, -40, 40) == pytest.approx(1.25, abs=0.01)


def test_undecided_bracket_end_raises():
    with pytest.raises(BenchError):
        bisect_flip(lambda interval: None if interval > 30 else interval > 1.0, -40, 40)


def test_undecided_search_step_raises():
    with pytest.raises(BenchError, match="no decision"):
        search_code(lambda code: None)


def test_settled_reads_each_output_and_waits_for_both():
    assert settled(1.19, 0.01, 1.2) is True
    assert settled(0.01, 1.19, 1.2) is False
    assert settled(0.02, 0.03, 1.2) is None
    assert settled(0.6, 0.01, 1.2) is None
    assert settled(1.1, 1.1, 1.2) is None


def test_session_refuses_a_deck_that_does_not_load(tmp_path):
    deck = tmp_path / "broken.cir"
    deck.write_text("broken deck\nxone a b missing_cell\n.end\n")
    with pytest.raises(SpiceError):
        Session(deck, tmp_path)


def test_tau_from_two_decision_times():
    # 46 ps regeneration: t = t0 + tau ln(1 / interval)
    times = [100.0 + 46.0 * math.log(1.0 / interval) for interval in (1.0, 0.01)]
    assert regeneration_tau(1.0, 0.01, *times) == pytest.approx(46.0)


def test_tau_rejects_swapped_or_flat_times():
    with pytest.raises(BenchError, match="not slower"):
        regeneration_tau(1.0, 0.01, 312.0, 100.0)
    with pytest.raises(BenchError):
        regeneration_tau(0.01, 1.0, 100.0, 312.0)
    with pytest.raises(BenchError):
        regeneration_tau(1.0, 0.0, 100.0, 312.0)


def test_reset_takes_the_last_output():
    assert reset_time(1500.0, {"op": 1580.0, "short_b": 1612.5, "long_a": 1590.0}) == pytest.approx(112.5)


def test_reset_with_an_output_left_high_raises():
    with pytest.raises(BenchError, match="short_b"):
        reset_time(1500.0, {"op": 1580.0, "short_b": float("nan")})
    with pytest.raises(BenchError):
        reset_time(1500.0, {})


def test_units_of_the_corner():
    assert in_units(97.5, 39.0) == pytest.approx(2.5)
    with pytest.raises(BenchError):
        in_units(97.5, 0.0)


def test_unit_delay_of_the_chain_deck_is_read_once_in_picoseconds():
    from wrasa.pdtrim import parse_unit
    assert parse_unit("span = 1.2e-10\nunit                =  4.00000e-11\n") == pytest.approx(40.0)
    with pytest.raises(BenchError):
        parse_unit("span = 1.2e-10\n")
    with pytest.raises(BenchError):
        parse_unit("unit = failed\n")
    with pytest.raises(BenchError):
        parse_unit("unit = 4e-8\n")


def test_a_mismatch_sample_is_told_by_its_model_sections(tmp_path):
    from wrasa.pdtrim import mismatch_sample
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n")
    assert not mismatch_sample(nominal)
    assert mismatch_sample(sample)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no models\n")
    with pytest.raises(BenchError):
        mismatch_sample(empty)
    with pytest.raises(BenchError):
        mismatch_sample(tmp_path / "missing.spice")


class FlipStub:
    def __init__(self, flip_ps):
        self.flip_ps, self.trials = flip_ps, []

    def trial(self, interval, code):
        self.trials.append(interval)
        return interval > self.flip_ps


def test_narrow_bracket_saves_trials_and_falls_back_to_the_full_one():
    from wrasa.pdtrim import Bench, Unbracketed
    near, far = FlipStub(3.7), FlipStub(-55.0)
    assert Bench.flip(near, 4, 20.0) == pytest.approx(3.7, abs=0.05)
    assert Bench.flip(far, 4, 20.0) == pytest.approx(-55.0, abs=0.05)
    full = FlipStub(3.7)
    Bench.flip(full, 4)
    assert len(near.trials) < len(full.trials)
    with pytest.raises(Unbracketed):
        Bench.flip(FlipStub(150.0), 4, 20.0)


def test_stage_wiring_is_read_from_the_generator_without_running_it(tmp_path, monkeypatch):
    from wrasa import pdtrim
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "stages.py").write_text(
        'OUT = "written"\n'
        'STAGE3_WIRING = {"in": 17.5, "op": 6.1, "q": 5.0, "long_select": 6.4, "short_select": 11.2, "flagb": 12.0,\n'
        '                 "flag": 4.0, "out": 7.5, "clrb": 59.4}\n'
        'open(OUT, "w").write("netlists")\n')
    monkeypatch.setattr(pdtrim, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    wiring = pdtrim.stage3_wiring()
    assert wiring["in"] == 17.5 and wiring["short_select"] == 11.2
    assert not (tmp_path / "written").exists()
    (tools / "stages.py").write_text('STAGE3_WIRING = {"in": 17.5, "op": 6.1}\n')
    with pytest.raises(BenchError, match="short_select"):
        pdtrim.stage3_wiring()
    (tools / "stages.py").write_text('WIRING = {"in": 17.5}\n')
    with pytest.raises(BenchError):
        pdtrim.stage3_wiring()
    (tools / "stages.py").unlink()
    with pytest.raises(BenchError):
        pdtrim.stage3_wiring()


def test_deck_loads_the_detector_like_the_drawn_stage_and_clears_it_from_the_strobe():
    from wrasa import pdtrim
    wiring = pdtrim.stage3_wiring()
    text = pdtrim.deck("header.spice", "cells.spice", wiring)
    for line in (f"cw_ip ip vss {wiring['in']}f", f"cw_on on vss {wiring['op']}f",
                 f"cw_short_b short_b vss {wiring['short_select']}f", f"cw_long_a long_a vss {wiring['long_select']}f",
                 f"cw_relb relb vss {wiring['flagb']}f", f"cw_qb qb vss {wiring['q']}f"):
        assert line in text
    assert "xpd ip in cal relb op on long_a short_a long_b short_b tp tn clr clrb vdd vss wrasa_pd" in text
    assert "xstrobe decided decided op on rst_n clr dclk vdd vss wrasa_strobe" in text
    assert "xdecided decided op on vdd vss sg13g2_or2_1" in text
    assert "xfront_a ga vss vss clr sel_a sel_b ip vdd vss wrasa_front" in text
    assert "vclr" not in text and " 3f" not in text


@pytest.mark.parametrize("late_value", [True, False])
def test_trim_search_reads_a_late_decision_and_refuses_none(late_value):
    bench = pdtrim.Bench(session=None)

    def late_trial(interval_ps, code, mode=0):
        assert interval_ps == 0.0 and mode == 1
        bench.late = late_value if code != 4 else None
        return None

    bench.trial = late_trial
    assert bench.code_decision(6) is late_value
    with pytest.raises(pdtrim.BenchError):
        pdtrim.search_code(bench.code_decision)
