import numpy as np
import pytest

from wrasa import convert, spice
from wrasa.measure import FULL_SCALE, MeasureError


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


def synthetic(frames, lsb, vdd=1.2, offset_codes=None, drop_dclk=None, swap_bits=False):
    """A transient that a converter of exactly this LSB would give."""
    time = np.arange(0, frames[-1].centre + 3.2e-9, 2e-12)
    names = ["v(in_a)", "v(in_b)", "v(dclk)", "v(xdut.clr)", "v(xdut.c0)"] + [f"v(xdut.{node})" for node in convert.REARM]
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
        step(wave["v(xdut.c0)"], decided, decided + 2.5e-9) if code & 1 else None
        if index != drop_dclk:
            step(wave["v(dclk)"], decided + 0.2e-9, decided + 0.6e-9)
        step(wave["v(xdut.clr)"], decided + 0.05e-9, decided + 0.17e-9)
        for column in probes.values():
            step(column, edges_a[index] + 0.1e-9, decided + 0.25e-9)
        if edges_b[index] is not None:
            ideal_paths(probes, step, edges_a[index], edges_b[index], lsb * 1e-12, decided + 0.25e-9, time)
        for node in convert.REARM:
            step(wave[f"v(xdut.{node})"], decided + 0.3e-9, frame.centre + 3.5e-9)
        for weight in range(6):
            if (code >> (5 - weight if swap_bits else weight)) & 1:
                step(bits[weight], decided + 0.35e-9, decided + 2.5e-9)
    columns = {"time": time, **wave, **probes, **currents}
    columns.update({f"v(d{weight})": bits[weight] for weight in range(6)})
    return columns


def test_analysis_of_an_exact_converter():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    power = convert.analyse(synthetic(frames, lsb), frames, 1.2, "tt", power_frames=len(frames))
    assert all(frame.status == "ok" for frame in frames)
    assert [frame.code for frame in frames] == [frame.ideal for frame in frames]
    slowest = max(frame.cycle_ns for frame in frames)
    assert slowest == pytest.approx(31.5 * lsb * 1e-3 + 1.8, abs=0.01)
    assert frames[0].timeline["clr"] == pytest.approx(31.5 * lsb + 1550, abs=3)
    assert frames[0].timeline["re-armed"] == pytest.approx(31.5 * lsb + 1800, abs=3)
    assert frames[0].latch_to_dclk_ps == pytest.approx(200, abs=3)
    assert power["decision"] == pytest.approx(0.12, rel=0.01)
    assert power["periphery"] == pytest.approx(0.48, rel=0.01)


def test_figures_count_wrong_codes_and_need_an_over_range_frame_only_if_run():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    wrong = [frame.ideal for frame in frames]
    wrong[4] += 2
    wrong[5] -= 1
    power = convert.analyse(synthetic(frames, lsb, offset_codes=wrong), frames, 1.2, "tt", power_frames=len(frames))
    results = convert.figures(frames, power, "tt")
    assert results["code_error_lsb"] == 2
    assert results["inexact_codes"] == 2
    assert results["setup_margin_ps"] == pytest.approx(200 - 112.5, abs=3)
    assert results["power_mw"] == pytest.approx(1.2, rel=0.01)
    for k in range(1, 6):
        assert results[f"stage{k}_step_lsb"] == pytest.approx(2 ** (5 - k), abs=0.02)
    assert results["step_error_lsb"] < 0.02


def test_swapped_bit_order_is_an_error():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    convert.analyse(synthetic(frames, lsb, swap_bits=True), frames, 1.2, "tt")
    assert [frame.code for frame in frames] != [frame.ideal for frame in frames]


def test_missing_dclk_is_marked_lost_and_counts_as_a_wrong_code():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    power = convert.analyse(synthetic(frames, lsb, drop_dclk=4), frames, 1.2, "tt", power_frames=len(frames))
    assert frames[4].status == "lost" and frames[4].code is None
    assert all(frame.status == "ok" for index, frame in enumerate(frames) if index != 4)
    results = convert.figures(frames, power, "tt")
    assert results["unconverted"] == 1 and results["code_error_lsb"] == 64


def test_missing_column_fails():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    columns = synthetic(frames, lsb)
    del columns["v(xdut.clr)"]
    with pytest.raises(KeyError):
        convert.analyse(columns, frames, 1.2, "tt")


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
    assert "wrasa_stage3.sp" not in convert.include_deck(convert.ROOT / "bench" / "lsb.sp", cells)
    with pytest.raises(spice.SpiceError):
        convert.deck(convert.plan_frames(40.0), 1.2, "header.spice", tmp_path / "missing.spice", 80e-9)


def test_fatal_lines_of_an_ngspice_log():
    assert spice.FATAL.search("Error: unknown subckt: x1 a b c")
    assert spice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spice.FATAL.search("meas tran tfirst when v(a)=0.6 rise=1 failed!")
    assert not spice.FATAL.search("Warning: Dynamic gmin stepping failed")
    assert not spice.FATAL.search("lsb_ps = 4.0e+01")


def test_lsb_is_read_once_and_in_picoseconds():
    assert convert.parse_lsb("long_a = 5.4e-10\nlsb_ps              =  4.02185e+01\n") == pytest.approx(40.2185)
    for log in ("", "lsb_ps = failed\n", "lsb_ps = 4.0e-11\n", "lsb_ps = 40\nlsb_ps = 41\n"):
        with pytest.raises(MeasureError):
            convert.parse_lsb(log)


def test_a_stage_no_conversion_passed_cleanly_leaves_step_error_unprinted():
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    power = convert.analyse(synthetic(frames, lsb), frames, 1.2, "tt", power_frames=len(frames))
    for frame in frames:
        frame.passages = [passage for passage in frame.passages or [] if passage[0] != 4]
    results = convert.figures(frames, power, "tt")
    assert "step_error_lsb" not in results and "stage4_step_lsb" not in results
    assert results["stages_without_step"] == 1 and results["code_error_lsb"] == 0


def test_timeline_is_that_of_a_conversion_counted_in_cycle_ns(capsys):
    lsb = 40.0
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    convert.analyse(synthetic(frames, lsb), frames, 1.2, "tt", power_frames=len(frames))
    convert.print_timeline(frames, lsb)
    assert "slowest conversion" in capsys.readouterr().out
    for frame in frames:
        frame.status = "extra dclk"
    convert.print_timeline(frames, lsb)
    assert capsys.readouterr().out == ""
