# ------------------------------------------------------------------------------
# test_rail_bench.py          rail bench pattern, clock replay and figures
# ------------------------------------------------------------------------------

import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rail  # noqa: E402
from lane import LaneError  # noqa: E402

UI  = 500e-12
VDD = 1.8


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def groups(flags):
    sizes = []
    for flag in flags:
        if sizes and sizes[-1][0] == flag:
            sizes[-1][1] += 1
        else:
            sizes.append([flag, 1])
    return [(flag, size) for flag, size in sizes]


def test_eleven_symbols_give_six_outer_and_five_inner():
    flags = [rail.is_outer(n, Fraction(11)) for n in range(33)]
    assert groups(flags) == [(True, 6), (False, 5)] * 3


def test_half_symbol_period_alternates_groups():
    flags = [rail.is_outer(n, Fraction(23, 2)) for n in range(46)]
    assert groups(flags) == [(True, 6), (False, 6), (True, 6), (False, 5)] * 2


def test_span_codes_hold_outer_and_toggle_inner():
    codes = rail.span_codes(Fraction(11), 0)
    assert len(codes) == rail.SPAN_SYMBOLS
    assert codes[:11] == [127] * 6 + [63, 64, 63, 64, 63]
    assert rail.span_codes(Fraction(11), 1)[6:8] == [64, 63]


@pytest.mark.parametrize("code", range(128))
def test_segment_weights_sum_to_the_code(code):
    bits = rail.segment_bits(code)
    weights = {"b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "t0": 32, "t1": 32, "t2": 32}
    assert sum(weights[name] * bit for name, bit in bits.items()) == code
    assert bits["t0"] >= bits["t1"] >= bits["t2"]


def test_inner_codes_flip_every_switching_segment():
    low, high = rail.segment_bits(63), rail.segment_bits(64)
    flipped = sorted(name for name in low if low[name] != high[name])
    assert flipped == ["b0", "b1", "b2", "b3", "b4", "t1"]


@pytest.mark.parametrize("code", [-1, 128])
def test_code_out_of_range_fails(code):
    with pytest.raises(LaneError):
        rail.segment_bits(code)


def test_bit_edges_centred_on_the_symbol_boundaries():
    phase = 123e-12
    points = rail.bit_points([0, 0, 1, 1, 0], phase, VDD)
    assert points[0] == (0.0, 0.0)
    rise = [t for t, v in points[1:3]]
    fall = [t for t, v in points[3:5]]
    assert sum(rise) / 2 == pytest.approx(2 * UI + phase)
    assert sum(fall) / 2 == pytest.approx(4 * UI + phase)
    assert rise[1] - rise[0] == pytest.approx(rail.EDGE)
    assert [v for _, v in points] == [0.0, 0.0, VDD, VDD, 0.0]


def test_stimulus_holds_every_source_and_the_replay(tmp_path):
    samples = np.full(int(round(rail.CLOCK_PERIOD / rail.CLOCK_STEP)), 5e-3)
    path = tmp_path / "rail_stimulus.spice"
    rail.write_stimulus(path, (Fraction(11), Fraction(8)), 100e-12, samples, VDD)
    text = path.read_text()
    for side in "pn":
        for segment in rail.SEGMENTS:
            assert f"vsrc_{side}_{segment} src_{side}_{segment} 0 pwl(" in text
    assert ".csparam points = 2" in text
    assert "+ ) r=0" in text


# ------------------------------------------------------------------------------
# Clock and serialiser current
# ------------------------------------------------------------------------------

def clock_wave(mean=6e-3, ripple=4e-3, crossing=150e-12, drift=0.0):
    time = np.arange(0.0, 24e-9 + 1e-12, 2e-12)
    current = mean + ripple * np.sin(2 * math.pi * time / 2e-9) ** 8
    current = current * (1 + drift * (time < 16e-9))
    level = ((time - crossing) // UI) % 2
    q = np.where(level > 0, VDD, 0.0)
    return time, current, q


def test_replay_keeps_the_mean_and_the_edge_phase():
    time, current, q = clock_wave()
    samples, mean, phase = rail.clock_replay(time, current, q, VDD)
    assert len(samples) == int(round(rail.CLOCK_PERIOD / rail.CLOCK_STEP))
    exact = 6e-3 + 4e-3 * 35 / 128
    assert mean == pytest.approx(exact, rel=1e-3)
    assert float(np.mean(samples)) == pytest.approx(exact, rel=1e-3)
    assert phase == pytest.approx(150e-12, abs=2e-12)


@pytest.mark.parametrize("crossing", [3e-12, 497e-12])
def test_edge_phase_near_the_unit_interval_boundary(crossing):
    time, current, q = clock_wave(crossing=crossing)
    _, _, phase = rail.clock_replay(time, current, q, VDD)
    distance = min(abs(phase - crossing), UI - abs(phase - crossing))
    assert distance < 2e-12


def test_current_that_is_not_periodic_fails():
    time, current, q = clock_wave(drift=0.10)
    with pytest.raises(LaneError, match="not periodic"):
        rail.clock_replay(time, current, q, VDD)


def test_current_of_the_wrong_sign_fails():
    time, current, q = clock_wave()
    with pytest.raises(LaneError):
        rail.clock_replay(time, -current, q, VDD)


def test_short_run_fails():
    time, current, q = clock_wave()
    keep = time < 20e-9
    with pytest.raises(LaneError):
        rail.clock_replay(time[keep], current[keep], q[keep], VDD)


def test_serialiser_that_never_toggles_fails():
    time, current, _ = clock_wave()
    with pytest.raises(LaneError):
        rail.clock_replay(time, current, np.zeros_like(time), VDD)


def test_waveform_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(LaneError):
        rail.read_columns(tmp_path / "none.txt", ["time"])
    path = tmp_path / "wave.txt"
    path.write_text("time i(vclk)\n0 1\n1e-9 oops\n2e-9 3\n")
    with pytest.raises(LaneError):
        rail.read_columns(path, ["time", "i(vclk)"])
    path.write_text("time i(vclk)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(LaneError, match="no column"):
        rail.read_columns(path, ["time", "v(q)"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def window_text(values):
    lines = ["ngspice log"]
    lines += [f"rail window {index} lowest {low} highest {high}"
              for index, (low, high) in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_windows_read_in_order():
    values = [(1.75, 1.83), (1.76, 1.82), (1.77, 1.81)]
    assert rail.read_windows(window_text(values), 3, VDD) == values


def test_missing_window_fails():
    text = window_text([(1.75, 1.83), (1.76, 1.82)])
    with pytest.raises(LaneError, match="not measured"):
        rail.read_windows(text, 3, VDD)


def test_repeated_window_fails():
    text = window_text([(1.75, 1.83)]) + "rail window 0 lowest 1.7 highest 1.9\n"
    with pytest.raises(LaneError, match="twice"):
        rail.read_windows(text, 1, VDD)


@pytest.mark.parametrize("line", ["rail window 0 lowest nan highest 1.8",
                                  "rail window 0 lowest 1.9 highest 1.8",
                                  "rail window 0 lowest -1 highest 1.8",
                                  "rail window x lowest 1.7 highest 1.8"])
def test_garbled_window_fails(line):
    with pytest.raises(LaneError):
        rail.read_windows(line + "\n", 1, VDD)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_windows_in_both_orders(reverse):
    periods = [Fraction(20), Fraction(11), Fraction(7)]
    windows = [(1.790, 1.805), (1.752, 1.821), (1.771, 1.834)]
    if reverse:
        periods, windows = periods[::-1], windows[::-1]
    figures = rail.worst_windows(windows, periods, VDD)
    assert figures["rail_droop_mv"] == pytest.approx(48.0)
    assert figures["rail_droop_rate_mhz"] == pytest.approx(2000 / 11)
    assert figures["rail_peak_mv"] == pytest.approx(34.0)
    assert figures["rail_peak_rate_mhz"] == pytest.approx(2000 / 7)
