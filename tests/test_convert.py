import numpy as np
import pytest

from wrasa import convert
from wrasa.measure import FULL_SCALE, MeasureError


@pytest.mark.parametrize("lsb", [25.0, 65.0])
def test_frames_reach_both_ends_at_any_lsb(lsb):
    frames = convert.plan_frames(lsb)
    codes = [frame.ideal for frame in frames]
    for code in (0, 1, 31, 32, 33, 62, 63):
        assert code in codes
    assert any(frame.delta_ps > 0 for frame in frames) and any(frame.delta_ps < 0 for frame in frames)
    assert sum(frame.silent_b for frame in frames) == 1
    pairs = list(zip(codes, codes[1:]))
    assert (63, 0) in pairs and (0, 63) in pairs
    assert sum((a ^ b) & 1 for a, b in pairs) >= len(pairs) // 2
    edges_a, edges_b = convert.input_edges(frames)
    for frame, a, b in zip(frames, edges_a, edges_b):
        assert a == pytest.approx(frame.centre - frame.delta_ps * 0.5e-12)
        if b is not None:
            assert b - a == pytest.approx(frame.delta_ps * 1e-12)
    saturated = [frame for frame in frames if frame.label.endswith("33 LSB")]
    assert sorted(frame.ideal for frame in saturated) == [0, FULL_SCALE]


def test_near_transition_frames_sit_on_the_transitions():
    frames = convert.plan_frames(40.0)
    near = {frame.label: frame for frame in frames}
    assert near["31/32 edge"].delta_ps == pytest.approx(0.04)
    assert near["31/32 edge"].ideal == 32
    assert near["47/48 edge"].ideal == 48


def test_interval_that_cannot_fit_the_frame_is_refused():
    with pytest.raises(ValueError):
        convert.input_edges(convert.plan_frames(80.0, [("too wide", 40.0, "lsb")]))


def synthetic(frames, lsb, vdd=1.2, offset_codes=None, drop_dclk=None, swap_bits=False):
    """A transient that a converter of exactly this LSB would give."""
    time = np.arange(0, frames[-1].centre + 3.2e-9, 2e-12)
    wave = {name: np.zeros_like(time) for name in ["v(in_a)", "v(in_b)", "v(dclk)", "v(xdut.clr)", "v(xdut.q6)"]}
    bits = [np.zeros_like(time) for _ in range(6)]
    probes = {convert.probe_column(node): np.zeros_like(time) for node in convert.probes()}

    def step(array, start, stop=None):
        array[(time >= start) & ((time < stop) if stop else True)] = vdd

    current = np.full_like(time, -0.5e-3)
    edges_a, edges_b = convert.input_edges(frames)
    for index, frame in enumerate(frames):
        code = frame.ideal if offset_codes is None else offset_codes[index]
        step(wave["v(in_a)"], edges_a[index], frame.centre + 2e-9)
        if edges_b[index] is not None:
            step(wave["v(in_b)"], edges_b[index], frame.centre + 2e-9)
        decided = max(edges_a[index], edges_b[index] or 0) + 1.5e-9
        step(wave["v(xdut.q6)"], decided, decided + 2.5e-9) if code & 1 else None
        if index != drop_dclk:
            step(wave["v(dclk)"], decided + 0.2e-9, decided + 0.6e-9)
        step(wave["v(xdut.clr)"], decided + 0.05e-9, decided + 0.17e-9)
        for column in probes.values():
            step(column, edges_a[index] + 0.1e-9, decided + 0.25e-9)
        for weight in range(6):
            if (code >> (5 - weight if swap_bits else weight)) & 1:
                step(bits[weight], decided + 0.35e-9, decided + 2.5e-9)
        current[(time > edges_a[index]) & (time < decided)] = -1.5e-3
    columns = {"time": time, **wave, **probes, "i(vsupply)": current}
    columns.update({f"v(d{weight})": bits[weight] for weight in range(6)})
    return columns


def test_analysis_of_an_exact_converter():
    lsb = 40.0
    frames = convert.plan_frames(lsb)
    results = convert.analyse(synthetic(frames, lsb), frames, 1.2, "tt")
    assert results["code_error_lsb"] == 0
    assert results["inexact_codes"] == 0
    assert results["lsb_fit_ps"] == pytest.approx(lsb, rel=0.02)
    assert results["cycle_ns"] == pytest.approx(33 * lsb * 1e-3 + 1.75, abs=0.01)
    assert results["cycle_over_range_ns"] == pytest.approx(1.8 + 1.75, abs=0.01)
    assert results["latch_to_dclk_ps"] == pytest.approx(200, abs=3)
    assert results["setup_margin_ps"] == pytest.approx(200 - 112.5, abs=3)
    assert 0.6 < results["power_mw"] < 1.8


def test_analysis_counts_wrong_codes():
    lsb = 40.0
    frames = convert.plan_frames(lsb)
    wrong = [frame.ideal for frame in frames]
    wrong[3] += 2
    wrong[5] -= 1
    results = convert.analyse(synthetic(frames, lsb, offset_codes=wrong), frames, 1.2, "tt")
    assert results["code_error_lsb"] == 2
    assert results["inexact_codes"] == 2


def test_swapped_bit_order_is_an_error():
    lsb = 40.0
    frames = convert.plan_frames(lsb)
    with pytest.raises(MeasureError):
        convert.analyse(synthetic(frames, lsb, swap_bits=True), frames, 1.2, "tt")


def test_missing_dclk_fails():
    lsb = 40.0
    frames = convert.plan_frames(lsb)
    with pytest.raises(MeasureError):
        convert.analyse(synthetic(frames, lsb, drop_dclk=4), frames, 1.2, "tt")


def test_missing_column_fails():
    lsb = 40.0
    frames = convert.plan_frames(lsb)
    columns = synthetic(frames, lsb)
    del columns["v(xdut.clr)"]
    with pytest.raises(KeyError):
        convert.analyse(columns, frames, 1.2, "tt")


def test_deck_names_every_saved_node():
    frames = convert.plan_frames(40.0)
    text = convert.deck(frames, 1.2, "header.spice", "cells.spice", 80e-9)
    for vector in convert.saved_vectors():
        assert vector in text
    assert "wrasa_tdc" in text and "rsa source_a in_a 50" in text


def test_fatal_lines_of_an_ngspice_log():
    assert convert.FATAL.search("Error: unknown subckt: x1 a b c")
    assert convert.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert convert.FATAL.search("meas tran tfirst when v(a)=0.6 rise=1 failed!")
    assert not convert.FATAL.search("Warning: Dynamic gmin stepping failed")
    assert not convert.FATAL.search("lsb_ps = 4.0e+01")


def test_lsb_is_read_once_and_in_picoseconds():
    assert convert.parse_lsb("long_a = 5.4e-10\nlsb_ps              =  4.02185e+01\n") == pytest.approx(40.2185)
    for log in ("", "lsb_ps = failed\n", "lsb_ps = 4.0e-11\n", "lsb_ps = 40\nlsb_ps = 41\n"):
        with pytest.raises(MeasureError):
            convert.parse_lsb(log)
