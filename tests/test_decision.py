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
    assert "xdrv_a a0 vss vss vdd clrl clrb a2" in light
    assert "wrasa_stage4" in light and "wrasa_stage5" not in light and "wrasa_strobe" not in light
    assert "wrasa_stage2" not in light and "ra src_a in_a 50" in light
    assert "v(q3)=0" in light and "v(a0)=0" in light
    full = decision.deck(3, "header.spice", cells, 1.2, full=True)
    assert "wrasa_stage6" in full and "wrasa_strobe" in full and "v(dclk)" in full
    assert "vclr" not in full and "spower vdd clr power 0" in full
    assert "vclr clr 0 pwl(" in light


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
