import numpy as np
import pytest

from wrasa import convert, spice
from wrasa.measure import FULL_SCALE, Frame, MeasureError, include_deck


@pytest.mark.parametrize("lsb", [25.0, 65.0])
def test_frames_reach_both_ends_at_any_lsb(lsb):
    frames = convert.plan_frames(lsb, balance_ps=1.5)
    codes = [frame.ideal for frame in frames]
    for code in (0, 1, 31, 32, 33, 62, 63):
        assert code in codes
    assert any(frame.delta_ps > 0 for frame in frames) and any(frame.delta_ps < 0 for frame in frames)
    assert sum(frame.silent_b for frame in frames) == 1
    for part in convert.PARTS:
        part_codes = [convert.plan_frames(lsb, part)[index].ideal for index in range(len(part))]
        assert all(0 <= code <= FULL_SCALE for code in part_codes)
    first = [frame.ideal for frame in convert.plan_frames(lsb, convert.PARTS[0])]
    pairs = list(zip(first, first[1:]))
    assert (63, 0) in pairs and (0, 63) in pairs and (63, 63) in pairs
    assert sum((a ^ b) & 1 for a, b in pairs) >= len(pairs) // 2
    edges_a, edges_b = convert.input_edges(frames)
    for frame, a, b in zip(frames, edges_a, edges_b):
        assert a == pytest.approx(frame.centre - frame.delta_ps * 0.5e-12)
        if b is not None:
            assert b - a == pytest.approx(frame.delta_ps * 1e-12)
    saturated = [frame for frame in frames if frame.label.endswith("33 LSB")]
    assert sorted(frame.ideal for frame in saturated) == [0, FULL_SCALE]
    assert not convert.in_range(next(frame for frame in frames if frame.label == "+40 LSB"))


def test_near_transition_and_balance_frames():
    frames = {frame.label: frame for frame in convert.plan_frames(40.0, balance_ps=-2.5)}
    assert frames["30/31 edge"].delta_ps == pytest.approx(-39.96)
    assert frames["30/31 edge"].ideal == 31
    assert frames["62/63 edge"].ideal == 63
    assert frames["PD1 +0.001 ps"].delta_ps == pytest.approx(-2.499)
    assert frames["PD1 -0.01 ps"].delta_ps == pytest.approx(-2.51)


def test_wide_frames_get_room_and_never_shorten_their_neighbours():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[-1])
    firsts = convert.earlier_edges(frames)
    for index in range(1, len(frames)):
        # from one conversion's earlier edge to the next one's, at least a period less the range
        room = firsts[index] - firsts[index - 1] - abs(frames[index - 1].delta_ps) * 1e-12
        assert room >= convert.PERIOD - convert.RANGE_LSB * lsb * 1e-12 - 1e-15
    normal = convert.plan_frames(lsb, convert.PARTS[0])
    assert all(later.centre - earlier.centre == pytest.approx(convert.PERIOD) for earlier, later in zip(normal, normal[1:]))


def test_interval_that_cannot_fit_the_frame_is_refused():
    with pytest.raises(ValueError):
        convert.input_edges(convert.plan_frames(80.0, [("too wide", 40.0, "lsb")]))


def test_dclk_pairing_marks_late_lost_and_extra():
    frames = convert.plan_frames(40.0, convert.PARTS[0][:4])
    firsts = convert.earlier_edges(frames)
    on_time = [edge + 3e-9 for edge in firsts]
    assert convert.pair_dclk(frames, on_time) == (on_time, ["ok"] * 4)
    paired, status = convert.pair_dclk(frames, [on_time[0], on_time[2], on_time[3]])
    assert status == ["ok", "lost", "ok", "ok"] and paired[1] is None
    paired, status = convert.pair_dclk(frames, sorted(on_time + [on_time[3] + 0.2e-9]))
    assert status == ["ok", "ok", "ok", "extra dclk"]


def test_a_conversion_past_its_frame_keeps_its_own_dclk():
    frames = convert.plan_frames(40.0, convert.PARTS[0][:4])
    firsts = convert.earlier_edges(frames)
    starts = [edge + 0.1e-9 for edge in firsts]
    clears = [edge + 2.9e-9 for edge in firsts]
    dclk = [edge + 3e-9 for edge in firsts]

    # conversion 1 runs 0.5 ns into frame 2, whose edges come while the fronts are still held, so frame 2 is lost
    clears[1], dclk[1] = firsts[2] + 0.4e-9, firsts[2] + 0.5e-9
    del starts[2], clears[2], dclk[2]
    paired, status = convert.pair_dclk(frames, dclk, clears, starts)
    assert status == ["ok", "late", "lost", "ok"]
    assert paired[1] == firsts[2] + 0.5e-9 and paired[2] is None

    # the windows alone would give the late dclk to frame 2
    assert convert.pair_dclk(frames, dclk)[1] == ["ok", "lost", "ok", "ok"]

    # a late clear whose dclk follows the next frame's own start belongs to the earlier conversion all the same
    starts = [edge + 0.1e-9 for edge in firsts]
    clears = [edge + 2.9e-9 for edge in firsts]
    dclk = [edge + 3e-9 for edge in firsts]
    clears[0], dclk[0] = firsts[1] - 0.05e-9, firsts[1] + 0.1e-9
    paired, status = convert.pair_dclk(frames, sorted(dclk), clears, starts)
    assert status == ["late", "ok", "ok", "ok"]


def ideal_paths(probes, step, edge_a, edge_b, unit, clear, time):
    """Stage inputs and outputs of an ideal converter: 3 units and a 1.5-unit MUX a stage, plus the long leg."""
    a, b = edge_a + 1.3 * unit, edge_b + 1.3 * unit
    window = (time > min(edge_a, edge_b) - 0.5e-9) & (time < clear)
    for k in range(6):
        for column in (f"v(xdut.a{k})", f"v(xdut.b{k})"):
            probes[column][window] = 0
        step(probes[f"v(xdut.a{k})"], a, clear)
        step(probes[f"v(xdut.b{k})"], b, clear)
        if k == 5:
            break
        a_leads = a < b
        for name in ("op", "on"):
            probes[f"v(xdut.xstage{k + 1}.{name})"][window] = 0
        step(probes[f"v(xdut.xstage{k + 1}.{'op' if a_leads else 'on'})"], max(a, b) + unit, clear)
        weight = 2 ** (4 - k) * unit
        a, b = a + 4.5 * unit + (weight if a_leads else 0), b + 4.5 * unit + (0 if a_leads else weight)


def synthetic(frames, lsb, vdd=1.2, offset_codes=None, drop_dclk=None, swap_bits=False, flags=None):
    """A transient that a converter of exactly this LSB would give: raw bit k settles 0.1 ns earlier than bit k + 1,
    the last one 0.3 ns before dclk, and a flag set in a conversion falls 80 ps after its dclk."""
    time = np.arange(0, frames[-1].centre + 4.5e-9, 2e-12)
    names = ["v(in_a)", "v(in_b)", "v(dclk)", "v(xdut.clr)"] + [f"v(xdut.{node})" for node in convert.REARM]
    names += [f"v(xdut.{name})" for name in convert.FLOP_INPUTS + convert.SAMPLED_FLAGS]
    wave = {name: np.zeros_like(time) for name in names}
    bits = [np.zeros_like(time) for _ in range(6)]
    probes = {convert.probe_column(node): np.zeros_like(time) for node in convert.probes()}

    def step(array, start, stop=None):
        array[(time >= start) & ((time < stop) if stop else True)] = vdd

    currents = {f"i(v{supply})": np.full_like(time, -0.1e-3 * (index + 1)) for index, supply in enumerate(convert.SUPPLIES)}
    edges_a, edges_b = convert.input_edges(frames)
    for index, frame in enumerate(frames):
        code = frame.ideal if offset_codes is None else offset_codes[index]
        step(wave["v(in_a)"], edges_a[index], frame.centre + 2e-9)
        if edges_b[index] is not None:
            step(wave["v(in_b)"], edges_b[index], frame.centre + 2e-9)
        decided = max(edges_a[index], edges_b[index] or 0) + 1.5e-9
        dclk = decided + 0.2e-9
        later = frames[index + 1].centre - 2e-9 if index + 1 < len(frames) else time[-1]
        for k in range(1, 7):
            wave[f"v(xdut.q{k})"][time >= dclk - (0.9 - 0.1 * k) * 1e-9] = vdd * ((code >> (6 - k)) & 1)
        for k, flag in enumerate(flags[index] if flags else [0] * 5, start=1):
            if flag:
                step(wave[f"v(xdut.f{k})"], edges_a[index] + 0.4e-9, dclk + 80e-12)
                step(wave[f"v(xdut.g{k})"], dclk + 0.1e-9, later + 2.3e-9)
        if index != drop_dclk:
            step(wave["v(dclk)"], dclk, decided + 0.6e-9)
        step(wave["v(xdut.clr)"], decided + 0.05e-9, decided + 0.17e-9)
        for column in probes:
            if not column.startswith("v(xdut.f"):
                step(probes[column], edges_a[index] + 0.1e-9, decided + 0.25e-9)
        if edges_b[index] is not None:
            ideal_paths(probes, step, edges_a[index], edges_b[index], lsb * 1e-12, decided + 0.25e-9, time)
        for node in convert.REARM:
            step(wave[f"v(xdut.{node})"], decided + 0.3e-9, frame.centre + 3.5e-9)
        for weight in range(6):
            if (code >> (5 - weight if swap_bits else weight)) & 1:
                step(bits[weight], decided + 0.35e-9, decided + 2.5e-9)
    for k in range(1, 6):
        probes[f"v(xdut.f{k})"] = wave.pop(f"v(xdut.f{k})")
    columns = {"time": time, **wave, **probes, **currents}
    columns.update({f"v(d{weight})": bits[weight] for weight in range(6)})
    return columns


def test_analysis_of_an_exact_converter():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    columns = synthetic(frames, lsb)
    charges = convert.analyse(columns, frames, 1.2, counted=len(frames))
    assert all(frame.status == "ok" for frame in frames)
    assert [frame.code for frame in frames] == [frame.ideal for frame in frames]
    assert all(frame.flags == (False,) * 5 for frame in frames)
    slowest = max(frame.cycle_ns for frame in frames)
    assert slowest == pytest.approx(31.5 * lsb * 1e-3 + 1.8, abs=0.01)
    assert frames[0].timeline["clr"] == pytest.approx(31.5 * lsb + 1550, abs=3)
    assert frames[0].timeline["re-armed"] == pytest.approx(31.5 * lsb + 1800, abs=3)

    # code 63 then 0: every raw bit of frame 1 falls, q6 0.3 ns and q1 0.8 ns before its dclk
    assert frames[1].timing["q6"][0] == pytest.approx(300, abs=3)
    assert frames[1].timing["q1"][0] == pytest.approx(800, abs=3)

    # the window runs from the first earlier edge to the end of the transient
    window = columns["time"][-1] - (convert.earlier_edges(frames)[0] - convert.CHARGE_MARGIN)
    assert charges["decision"] == pytest.approx(0.1e-3 * window * 1e12 / len(frames), rel=1e-3)
    assert charges["periphery"] == pytest.approx(4 * charges["decision"], rel=1e-6)


def test_figures_count_wrong_codes_and_price_the_charge():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    wrong = [frame.ideal for frame in frames]
    wrong[4] += 2
    wrong[5] -= 1
    charges = convert.analyse(synthetic(frames, lsb, offset_codes=wrong), frames, 1.2, counted=len(frames))
    results = convert.figures(frames, charges, 1.2, "tt")
    assert results["code_error_lsb"] == 2
    assert results["inexact_codes"] == 2
    assert results["setup_margin_ps"] == pytest.approx(300 - 112.5, abs=3)
    assert results["latch_to_dclk_ps"] == pytest.approx(300, abs=3)
    assert results["charge_pc"] == pytest.approx(sum(charges.values()))
    assert results["power_mw"] == pytest.approx(1.2 * results["charge_pc"] * 1e-12 / 4e-9 * 1e3)
    assert results["power_units_mw"] == pytest.approx(1.2 * charges["units"] * 1e-12 / 4e-9 * 1e3)
    for k in range(1, 6):
        assert results[f"stage{k}_step_lsb"] == pytest.approx(2 ** (5 - k), abs=0.02)
    assert results["step_error_lsb"] < 0.02


def test_flags_are_read_as_sampled_and_timed_for_hold():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    flags = [[0] * 5 for _ in frames]
    flags[3] = [0, 0, 1, 0, 0]
    convert.analyse(synthetic(frames, lsb, flags=flags), frames, 1.2)
    assert frames[3].flags == (False, False, True, False, False)
    assert frames[2].flags == frames[4].flags == (False,) * 5
    assert frames[3].timing["f3"][1] == pytest.approx(80, abs=3)
    setup, hold, excused = convert.flop_margins(frames, "tt")
    assert hold[0] == pytest.approx(80 + 34.2, abs=3) and hold[1:] == ("f3", frames[3].label)
    assert excused == 4
    assert convert.figures(frames, {}, 1.2, "tt")["flagged_bin_centres"] == 1


def test_an_output_not_valid_at_its_time_fails_that_conversion():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    columns = synthetic(frames, lsb)
    columns["v(xdut.g2)"][:] = 0.6
    dclk = frames[0].centre + 0.5 * frames[0].delta_ps * 1e-12 + 1.7e-9
    late = (columns["time"] > dclk + convert.CODE_READ - 0.1e-9) & (columns["time"] < dclk + convert.CODE_READ + 0.1e-9)
    columns["v(d3)"][late] = 0.55
    charges = convert.analyse(columns, frames, 1.2, counted=len(frames))
    assert all(frame.status.startswith(f"not valid {convert.CODE_READ * 1e9:.1f} ns after dclk") for frame in frames)
    assert "d3" in frames[0].status and "g2" in frames[1].status
    assert convert.code_error(frames) == (64, len(frames))
    with pytest.raises(MeasureError):
        convert.figures(frames, charges, 1.2, "tt")


def test_input_edges_keep_a_femtosecond_interval_late_in_a_list(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* leaf cells\n")
    frames = convert.plan_frames(40.0, [("code 32", 32, "code")] * 8 + [("PD1 +0.001 ps", 0.001, "balance")], 0.0)
    assert frames[-1].centre > 30e-9
    text = convert.deck(frames, 1.2, "header.spice", cells, frames[-1].centre + 4e-9)
    sources = {}
    for name in ("vsa", "vsb"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        times = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[::2]]
        sources[name] = 0.5 * (times[-4] + times[-3])
    assert sources["vsb"] - sources["vsa"] == pytest.approx(0.001e-12, abs=1e-19)


def test_swapped_bit_order_is_an_error():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    convert.analyse(synthetic(frames, lsb, swap_bits=True), frames, 1.2)
    assert [frame.code for frame in frames] != [frame.ideal for frame in frames]


def test_missing_dclk_is_marked_lost_counts_as_a_wrong_code_and_leaves_power_out():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    charges = convert.analyse(synthetic(frames, lsb, drop_dclk=4), frames, 1.2, counted=len(frames))
    assert frames[4].status == "lost" and frames[4].code is None
    assert all(frame.status == "ok" for index, frame in enumerate(frames) if index != 4)
    results = convert.figures(frames, charges, 1.2, "tt")
    assert results["unconverted"] == 1 and results["code_error_lsb"] == 64
    assert "power_mw" not in results and "charge_pc" not in results


def test_a_late_conversion_leaves_power_out():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    charges = convert.analyse(synthetic(frames, lsb), frames, 1.2, counted=len(frames))
    assert "power_mw" in convert.figures(frames, charges, 1.2, "tt")
    frames[7].status = "late"
    results = convert.figures(frames, charges, 1.2, "tt")
    assert "power_mw" not in results and results["late_conversions"] == 1 and results["code_error_lsb"] == 0


def test_missing_column_fails():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    for name in ("v(xdut.clr)", "v(xdut.q3)", "v(xdut.g5)"):
        columns = synthetic(frames, lsb)
        del columns[name]
        with pytest.raises(KeyError):
            convert.analyse(columns, frames, 1.2)


def judged(label, ideal, code, status="ok", flags=(False,) * 5, timing=None):
    frame = Frame(0.0, 0.0, ideal, label, lsb_ps=40.0, code=code, status=status, flags=flags, timing=timing)
    frame.cycle_ns = None if status == "lost" else 3.0
    return frame


@pytest.mark.parametrize("order", [1, -1])
def test_code_error_takes_the_worst_in_either_order(order):
    frames = [judged("a", 10, 12), judged("b", 40, 39), judged("c", 20, 20)][::order]
    assert convert.code_error(frames) == (2, 2)
    frames.append(judged("d", 5, None, status="lost"))
    assert convert.code_error(frames) == (64, 3)
    with pytest.raises(MeasureError):
        convert.code_error([])


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_takes_the_worst_stage_in_either_order(order):
    steps = dict(list({1: 16.12, 2: 7.7, 3: 4.05, 4: 2.2, 5: 0.9}.items())[::order])
    assert convert.step_error(steps) == pytest.approx(0.3)
    del steps[4]
    with pytest.raises(MeasureError):
        convert.step_error(steps)
    with pytest.raises(MeasureError):
        convert.step_error({1: 16.0, 2: 8.0, 3: float("nan"), 4: 2.0, 5: 1.0})


def test_balance_codes_off_counts_other_codes_and_lost_conversions():
    frames = [judged("PD1 -0.01 ps", 31, 31), judged("PD1 +0.001 ps", 32, 33), judged("PD1 -0.001 ps", 31, 32),
              judged("PD1 +0.01 ps", 32, None, status="lost"), judged("code 21", 21, 25)]
    assert convert.balance_codes_off(frames) == 2
    assert convert.balance_codes_off(frames[::-1]) == 2
    assert convert.balance_codes_off(frames[:1] + frames[4:]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_flop_margins_take_the_worst_input_in_either_order(order):
    first = judged("code 32", 32, 32, timing={"q1": (900.0, 3000.0), "q6": (300.0, 2500.0), "f1": (800.0, 90.0)})
    second = judged("code 31", 31, 31, timing={"q1": (700.0, 2900.0), "q6": (180.0, 2400.0), "f1": (800.0, 40.0)})
    flagged = judged("PD1 +0.001 ps", 32, 32, flags=(True, False, False, False, False),
                     timing={"q1": (5.0, 20.0), "q6": (4.0, None), "f1": (600.0, 70.0)})
    lost = judged("code 0", 0, None, status="lost", timing={"q6": (1.0, 1.0)})
    setup, hold, excused = convert.flop_margins([first, second, flagged, lost][::order], "ss")
    assert setup == (pytest.approx(180.0 - 190.7), "q6", "code 31")
    assert hold == (pytest.approx(40.0 + 48.9), "f1", "code 31")
    assert excused == 2
    with pytest.raises(MeasureError):
        convert.flop_margins([lost], "ss")


def test_first_conversion_follows_the_reset_release():
    for part in convert.PARTS:
        frames = convert.plan_frames(40.0, part, balance_ps=1.5)
        assert convert.earlier_edges(frames)[0] == pytest.approx(convert.FIRST_EDGE)
    assert 0.5e-9 <= convert.FIRST_EDGE - convert.RESET_RELEASE <= 1.0e-9 + 1e-15


def test_deck_names_every_saved_node(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt wrasa_unit in out clr clrb vdd vss\n.ends\n")
    frames = convert.plan_frames(40.0)
    text = convert.deck(frames, 1.2, "header.spice", cells, 80e-9)
    for vector in convert.saved_vectors():
        assert vector in text
    assert "wrasa_tdc" in text and "rsa source_a in_a 50" in text
    for supply in convert.SUPPLIES:
        assert f"v{supply} {supply} 0" in text
    assert "wrasa_stage3.sp" in text


def test_a_drawn_stage_in_the_configured_netlist_is_not_included_again(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".SUBCKT wrasa_stage3 a_in b_in\n.ends\n")
    text = convert.deck(convert.plan_frames(40.0), 1.2, "header.spice", cells, 80e-9)
    assert "wrasa_stage3.sp" not in text and "wrasa_stage2.sp" in text and "wrasa_stage4.sp" in text
    assert "wrasa_stage3.sp" not in include_deck(spice.ROOT / "bench" / "lsb.sp", cells)
    with pytest.raises(spice.SpiceError):
        convert.deck(convert.plan_frames(40.0), 1.2, "header.spice", tmp_path / "missing.spice", 80e-9)


def test_fatal_lines_of_an_ngspice_log():
    assert spice.FATAL.search("Error: unknown subckt: x1 a b c")
    assert spice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spice.FATAL.search("meas tran tfirst when v(a)=0.6 rise=1 failed!")
    assert not spice.FATAL.search("Warning: Dynamic gmin stepping failed")
    assert not spice.FATAL.search("lsb_ps = 4.0e+01")


def test_a_stage_no_conversion_passed_cleanly_leaves_step_error_unprinted():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    charges = convert.analyse(synthetic(frames, lsb), frames, 1.2, counted=len(frames))
    for frame in frames:
        frame.passages = [passage for passage in frame.passages or [] if passage[0] != 4]
    results = convert.figures(frames, charges, 1.2, "tt")
    assert "step_error_lsb" not in results and "stage4_step_lsb" not in results
    assert results["stages_without_step"] == 1 and results["code_error_lsb"] == 0


def test_timeline_is_that_of_a_conversion_counted_in_cycle_ns(capsys):
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    convert.analyse(synthetic(frames, lsb), frames, 1.2)
    convert.print_timeline(frames, lsb)
    assert "slowest conversion" in capsys.readouterr().out
    for frame in frames:
        frame.status = "extra dclk"
    convert.print_timeline(frames, lsb)
    assert capsys.readouterr().out == ""


def pulse(time, rise, fall, vdd=1.2):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_return_to_idle_takes_the_last_own_fall():
    time = np.arange(0, 10e-9, 1e-12)
    early, late = pulse(time, 1e-9, 3.0e-9), pulse(time, 1e-9, 3.5e-9)
    for traces in ([early, late], [late, early]):
        assert convert.return_to_idle(time, traces, 0.6, 2e-9, 4e-9, 5.5e-9) == pytest.approx(3.5e-9, abs=2e-12)


def test_return_to_idle_keeps_a_node_still_high_at_the_next_edge():
    time = np.arange(0, 10e-9, 1e-12)
    held = pulse(time, 1e-9, 4.6e-9)
    assert convert.return_to_idle(time, [held], 0.6, 2e-9, 4e-9, 5.5e-9) == pytest.approx(4.6e-9, abs=2e-12)

    # its next pulse, inside the next conversion, is that conversion's
    twice = held + pulse(time, 4.9e-9, 5.3e-9)
    assert convert.return_to_idle(time, [twice], 0.6, 2e-9, 4e-9, 5.5e-9) == pytest.approx(4.6e-9, abs=2e-12)


def test_return_to_idle_leaves_a_pulse_of_the_next_conversion_out():
    time = np.arange(0, 10e-9, 1e-12)
    own, next_one = pulse(time, 1e-9, 3e-9), pulse(time, 4.5e-9, 5e-9)
    assert convert.return_to_idle(time, [own, next_one], 0.6, 2e-9, 4e-9, 5.5e-9) == pytest.approx(3e-9, abs=2e-12)
    assert convert.return_to_idle(time, [next_one], 0.6, 2e-9, 4e-9, 5.5e-9) is None


def test_crossings_take_the_largest_flip_flop_setup_and_hold():
    from wrasa.measure import CROSSING_CORNERS, FLOP_HOLD_PS, FLOP_SETUP_PS
    for name in CROSSING_CORNERS:
        assert FLOP_SETUP_PS[name] == 190.7
        assert FLOP_HOLD_PS[name] == -22.0


def test_every_crossing_row_has_flip_flop_timing():
    import tomllib
    from wrasa.measure import CROSSING_CORNERS
    config = tomllib.loads((spice.ROOT / "bench" / "crossings.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith("convert.")]
    assert rows
    for row in rows:
        assert sorted(row["corners"]) == sorted(CROSSING_CORNERS)
    named = {corner["name"] for corner in config["corner"]}
    assert set(CROSSING_CORNERS) <= named
