import math

import pytest

from wrasa import decision


def test_tau_from_two_decision_times():
    # t = 100 - 30 ln(delta): 0.001 ps takes 30 ln(100) longer than 0.1 ps
    small, large = 0.001, 0.1
    time = lambda delta: 100 - 30 * math.log(delta)
    assert decision.tau_ps(small, time(small), large, time(large)) == pytest.approx(30.0)


def test_tau_refuses_swapped_or_flat_inputs():
    with pytest.raises(decision.BenchError):
        decision.tau_ps(0.1, 200.0, 0.001, 300.0)
    with pytest.raises(decision.BenchError):
        decision.tau_ps(0.001, 200.0, 0.1, 250.0)


def test_bisection_finds_the_threshold_in_a_fixed_count():
    calls = []

    def above(value):
        calls.append(value)
        return value > 3.3

    low, high = decision.bisect(above, -20.0, 20.0, 14)
    assert low < 3.3 <= high and high - low == pytest.approx(40.0 / 2 ** 14)
    assert len(calls) == 16


def test_bisection_needs_a_bracket_in_the_right_order():
    with pytest.raises(decision.BenchError):
        decision.bisect(lambda value: value < 0, -1.0, 1.0, 4)
    with pytest.raises(decision.BenchError):
        decision.bisect(lambda value: True, -1.0, 1.0, 4)


def test_values_are_read_by_name_and_a_garbled_or_missing_one_fails():
    text = "noise\n@@ tout 1.25e-09\n@@ tlater 1.1e-09\n"
    assert decision.parse_values(text, ["tout", "tlater"]) == {"tout": 1.25e-09, "tlater": 1.1e-09}
    with pytest.raises(decision.BenchError):
        decision.parse_values(text, ["tout", "tsel"])
    with pytest.raises(decision.BenchError):
        decision.parse_values("@@ tout failed\n", ["tout"])


def test_edges_of_a_trial():
    points = decision.edge_points(1e-9, 1.2).split()
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    assert times[1] == pytest.approx(1e-9 - 25e-12) and times[2] == pytest.approx(1e-9 + 25e-12)
    with pytest.raises(decision.BenchError):
        decision.edge_points(decision.FALL_AT, 1.2)


def test_deck_drives_the_stage_through_fronts_and_the_full_one_ends_at_dclk(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* leaf cells\n")
    light = decision.deck(3, "header.spice", cells, 1.2)
    assert "xdrv_a a0 vss vss vdd clrb a2 vdd vss wrasa_mux" in light and "xclrb clrb clr vdd vss sg13g2_inv_2" in light
    assert "wrasa_stage4" in light and "wrasa_stage5" not in light and "xstage6" not in light
    assert "xstrobe vss vss vss vss rst_n clr dclk vdd vss wrasa_strobe" in light
    assert "wrasa_stage2" not in light and "ra src_a in_a 50" in light
    assert "v(q3)=0" in light and "v(a0)=0" in light
    assert "xstage3 a2 b2 a3 b3 q3 qb3 f3 vss vss vdd vss clr dclk vdd vdd vdd vss wrasa_stage3" in light
    full = decision.deck(3, "header.spice", cells, 1.2, full=True)
    assert "wrasa_stage6" in full and "xstrobe a5 b5 op6 on6 rst_n clr dclk vdd vss wrasa_strobe" in full
    assert "xflop_q3 r3 dclk q3 rst_n" in full and "xflop_f5 g5 dclk f5 rst_n" in full and "xflop_q2" not in full
    for text in (light, full):
        assert "vrst rst_n 0 pwl(" in text and "vclr" not in text and " sw " not in text


class FakeStage:
    """A detector balanced at 0.3 ps whose decision time follows 100 - 30 ln(residue); near the balance it picks at random."""

    stage = 1

    def __init__(self, wrong_outside=False):
        self.wrong_outside = wrong_outside

    def balance(self):
        self.bracket_ps = 0.02
        return 0.3

    def trial(self, interval_ps, stop=None):
        residue = interval_ps - 0.3
        one = residue > 0
        if abs(residue) < 0.002 or (self.wrong_outside and abs(residue) > 1.0):
            one = not one
        time = 100 - 30 * math.log(max(abs(residue), 1e-6))
        return {"decision": one, "decision_ps": time, "select_ps": time + 20, "flag": abs(residue) < 5, "out": time}

    def late_margin(self, interval_ps):
        return 900.0, None


class LopsidedStage(FakeStage):
    """The same detector, slower on one side of its balance and with its flag set further out on the other."""

    def __init__(self, slow_sign):
        super().__init__()
        self.slow_sign = slow_sign

    def trial(self, interval_ps, stop=None):
        result = super().trial(interval_ps, stop)
        residue = interval_ps - 0.3
        if residue * self.slow_sign > 0:
            for name in ("decision_ps", "select_ps", "out"):
                result[name] += 25.0 + 15.0 * math.log(max(abs(residue), 1e-6))
        result["flag"] = abs(residue) < (9.0 if residue * self.slow_sign < 0 else 5.0)
        return result

    def late_margin(self, interval_ps):
        return (700.0 if (interval_ps - 0.3) * self.slow_sign > 0 else 900.0), None


@pytest.mark.parametrize("slow_sign", [1, -1])
def test_survey_takes_the_worst_side_in_either_order(slow_sign):
    figures, _ = decision.survey(LopsidedStage(slow_sign), LopsidedStage(slow_sign), 40.0, "tt")
    # at 40 ps the slow side takes 100 - 30 ln 40 + 25 + 15 ln 40 and the other 100 - 30 ln 40
    assert figures["decision_1lsb_ps"] == pytest.approx(125 - 15 * math.log(40.0))
    assert figures["select_1lsb_ps"] == pytest.approx(145 - 15 * math.log(40.0))
    assert figures["select_1lsb_u"] == pytest.approx((145 - 15 * math.log(40.0)) / 40.0)
    # the slow side regenerates with 15 ps, the other with 30 ps
    assert figures["tau_ps"] == pytest.approx(30.0, rel=0.01)
    assert 9 / 40 <= figures["flag_threshold_lsb"] < 20 / 40
    assert figures["late_margin_ps"] == pytest.approx(700 - 112.5)


@pytest.mark.parametrize("order", [1, -1])
def test_stages_combine_to_their_worst_in_either_order(order):
    one = {"flags_at_1lsb": 1, "late_margin_ps": 640.0, "select_1lsb_u": 3.1, "tau_ps": 30.0}
    three = {"flags_at_1lsb": 0, "late_margin_ps": 910.0, "select_1lsb_u": 3.6, "tau_ps": 45.0}
    results = decision.combine(dict([(1, one), (3, three)][::order]))
    assert results["flags_at_1lsb"] == 1
    assert results["late_margin_ps"] == 640.0 and results["select_1lsb_u"] == 3.6
    assert results["pd1_tau_ps"] == 30.0 and results["pd3_late_margin_ps"] == 910.0
    with pytest.raises(decision.BenchError):
        decision.combine({1: one, 3: {**three, "late_margin_ps": float("nan")}})
    with pytest.raises(KeyError):
        decision.combine({1: one, 3: {"flags_at_1lsb": 0}})
    with pytest.raises(decision.BenchError):
        decision.combine({})


def test_survey_takes_either_way_inside_the_balance_bracket_only():
    figures, curve = decision.survey(FakeStage(), FakeStage(), 40.0, "tt")
    assert figures["balance_ps"] == 0.3
    assert figures["tau_ps"] == pytest.approx(30.0, rel=0.01)
    assert figures["flags_at_1lsb"] == 0
    assert 5 / 40 <= figures["flag_threshold_lsb"] < 10 / 40
    assert figures["late_margin_ps"] == pytest.approx(900 - 112.5)
    with pytest.raises(decision.BenchError):
        decision.survey(FakeStage(wrong_outside=True), FakeStage(), 40.0, "tt")


class SlowStage(FakeStage):
    """The same detector, undecided within the short run below 0.05 ps from its balance."""

    def trial(self, interval_ps, stop=None):
        result = super().trial(interval_ps, stop)
        if abs(interval_ps - 0.3) < 0.05:
            result["decision"] = None
        return result

    def decides_one(self, interval_ps):
        return self.trial(interval_ps)["decision"]


def test_undecided_trials_near_the_balance_are_kept_and_tau_uses_decided_ones():
    figures, curve = decision.survey(SlowStage(), SlowStage(), 40.0, "tt")
    assert figures["undecided_residues"] == 4
    assert figures["tau_ps"] == pytest.approx(30.0, rel=0.01)
    assert sum(math.isnan(row[1]) for row in curve) == 4


def test_balance_stops_on_an_undecided_trial():
    bench = decision.StageBench.__new__(decision.StageBench)
    bench.stage = 1
    bench.decides_one = lambda interval: None if abs(interval - 0.3) < 0.05 else interval > 0.3
    assert abs(decision.StageBench.balance(bench) - 0.3) < 0.05
    assert bench.bracket_ps == pytest.approx(2 * decision.BALANCE_PS)


@pytest.mark.parametrize("balance", [3.7, -25.3, 31.0])
def test_balance_widens_its_bracket_and_resolves_to_a_hundredth(balance):
    trials = []
    bench = decision.StageBench.__new__(decision.StageBench)
    bench.stage = 3
    bench.decides_one = lambda interval: trials.append(interval) or interval > balance
    assert decision.StageBench.balance(bench) == pytest.approx(balance, abs=decision.BALANCE_PS)
    assert bench.bracket_ps <= decision.BALANCE_PS
    assert len(trials) <= (13 if abs(balance) < decision.BRACKET_PS else 17)


def test_balance_outside_the_wide_bracket_fails():
    bench = decision.StageBench.__new__(decision.StageBench)
    bench.stage = 3
    bench.decides_one = lambda interval: interval > -55.0
    with pytest.raises(decision.BenchError):
        decision.StageBench.balance(bench)
