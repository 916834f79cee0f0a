# ------------------------------------------------------------------------------
# test_retime_window.py       retiming bench pattern, decisions and search
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import retime_window as rw  # noqa: E402
from lane import LaneError  # noqa: E402

UI    = 500e-12
FRAME = 4 * UI
VDD   = 1.8


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def test_prbs7_matches_the_firmware_generator():
    # first bits from seed 0x7f with x^7 + x^6 + 1, and the period of 127
    bits = rw.prbs7(254)
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_segment_inputs_carry_symbols_in_lane_order():
    # input 2k + h carries symbol k + 4h of the cycle
    words = rw.seg_words(list(range(16)))
    assert words[0] == [0, 4, 1, 5, 2, 6, 3, 7]
    assert words[1] == [8, 12, 9, 13, 10, 14, 11, 15]


def test_seg_edges_move_with_the_shift():
    levels = [0, 1, 1, 0]
    early = rw.seg_points(levels, 0.0, VDD)
    late = rw.seg_points(levels, 300e-12, VDD)
    assert len(early) == len(late) == 5
    for (t0, v0), (t1, v1) in zip(early[1:], late[1:]):
        assert t1 - t0 == pytest.approx(300e-12)
        assert v0 == v1


# ------------------------------------------------------------------------------
# Decisions on a known waveform
# ------------------------------------------------------------------------------

def nrz(bits, first_rise, delay, amplitude=0.2, edge=40e-12):
    # bit n of the pulse grid from first_rise + n UI + delay, straight edges
    time = np.arange(0.0, first_rise + (len(bits) + 2) * UI, 5e-12)
    levels = np.array([amplitude if b else -amplitude for b in bits])
    starts = first_rise + np.arange(len(bits)) * UI + delay
    wave = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        step = (levels[index] - levels[index - 1]) * np.clip(
            (time - starts[index] + edge / 2) / edge, 0.0, 1.0)
        wave += step
    return time, wave


def grid(first_rise, count):
    return first_rise + FRAME * np.arange(count)


def test_grid_phase_and_centre_sampling():
    bits = rw.prbs7(60)
    time, wave = nrz(bits, 1e-9, 120e-12)
    rises = grid(1e-9, 15)
    phase = rw.grid_phase(time, wave, rises, 2e-9, 25e-9)
    assert phase == pytest.approx(120e-12, abs=2e-12)
    centre = (phase + UI / 2) % UI
    values = [float(np.interp(rises[0] + n * UI + centre, time, wave)) for n in range(40)]
    assert [v > 0 for v in values] == [bool(b) for b in bits[:40]]


def test_latency_found_and_errors_counted():
    sent = rw.prbs7(120)
    levels = {n: (0.2 if sent[n - 5] else -0.2) for n in range(20, 84)}
    latency, errors = rw.find_latency(levels, sent, 1, range(0, 20))
    assert (latency, errors) == (5, 0)
    wrong = dict(levels)
    wrong[30] = -wrong[30]
    wrong[31] = 0.1 * wrong[31]
    errors, compared, worst = rw.bit_errors(wrong, sent, 5, 1)
    assert (errors, compared) == (1, 64)
    assert worst == pytest.approx(-0.2)
    errors, _, _ = rw.bit_errors(levels, sent, 5, -1)
    assert errors == 64


def test_latency_refuses_a_span_without_sent_bits():
    sent = rw.prbs7(30)
    levels = {n: 0.2 for n in range(20, 40)}
    with pytest.raises(LaneError):
        rw.find_latency(levels, sent, 1, range(0, 5))


def test_sampling_refuses_a_short_run():
    time, wave = nrz(rw.prbs7(30), 1e-9, 100e-12)
    rises = grid(1e-9, 30)
    with pytest.raises(LaneError):
        rw.sample_levels(time, wave, rises, 350e-12)


def test_pulse_rises_refuse_an_irregular_grid():
    time = np.arange(0.0, 50e-9, 5e-12)
    p0 = np.where(((time - 2.4e-9) % FRAME) < UI, VDD, 0.0)
    p0[(time > 20e-9) & (time < 20.6e-9)] = 0.0
    with pytest.raises(LaneError):
        rw.pulse_rises(time, p0, VDD)


# ------------------------------------------------------------------------------
# Serialiser input timing
# ------------------------------------------------------------------------------

def test_table_margin_picks_the_worst_pair_and_side():
    # pair 0 from 1.3 to 1.6 ns, pair 1 from 0.2 to 0.9 ns: 100 ps from 1.0 ns
    pairs = [np.array([1.3e-9, 1.6e-9]), np.array([0.2e-9, 0.9e-9])]
    assert rw.table_margin(pairs) == pytest.approx(100e-12)
    pairs = [np.array([1.05e-9, 1.5e-9]), np.array([0.4e-9, 0.6e-9])]
    assert rw.table_margin(pairs) == pytest.approx(50e-12)
    pairs = [np.array([1.5e-9]), np.array([-0.1e-9, 0.5e-9])]
    assert rw.table_margin(pairs) == pytest.approx(-100e-12)


def test_predicted_edges_follow_the_changes():
    # pair 0 changes at 1.5 ns, pair 1 at 0.5 ns: centres of slots 1 and 0
    # are 750 ps away, less the data path's lag
    lag = rw.DATA_LAG
    pairs = [np.array([1.5e-9]), np.array([0.5e-9])]
    early, late = rw.predicted_edges(pairs)
    assert early == pytest.approx(-750e-12 - lag)
    assert late == pytest.approx(750e-12 - lag)
    pairs = [np.array([1.4e-9, 1.6e-9]), np.array([0.5e-9, 0.55e-9])]
    early, late = rw.predicted_edges(pairs)
    assert early == pytest.approx(-650e-12 - lag)
    assert late == pytest.approx(650e-12 - lag)
    pairs = [np.array([1.5e-9]), np.array([0.3e-9, 0.8e-9])]
    early, late = rw.predicted_edges(pairs)
    assert early == pytest.approx(-550e-12 - lag)
    assert late == pytest.approx(450e-12 - lag)


def test_change_phases_fold_around_the_nominal_time():
    time = np.arange(0.0, 20e-9, 5e-12)
    rises = grid(1e-9, 10)
    # changes 1.9 ns after each P0 rise, folded around 0.5 ns to -0.1 ns
    value = np.where(((time - 1e-9 - 1.9e-9) % (2 * FRAME)) < FRAME, VDD, 0.0)
    phases = rw.change_phases(time, value, VDD, rises, 4e-9, 18e-9, 0.5e-9)
    assert np.allclose(phases, -0.1e-9, atol=6e-12)


def test_seg_offsets_after_clk250():
    time = np.arange(0.0, 30e-9, 5e-12)
    clk250 = np.where(((time - 1e-9) % 4e-9) < 2e-9, VDD, 0.0)
    seg = np.where(((time - 2.5e-9) % 8e-9) < 4e-9, VDD, 0.0)
    low, high = rw.seg_offsets(time, clk250, seg, VDD, 5e-9, 28e-9)
    assert low == pytest.approx(1.5e-9, abs=6e-12)
    assert high == pytest.approx(1.5e-9, abs=6e-12)


# ------------------------------------------------------------------------------
# Window and search
# ------------------------------------------------------------------------------

def test_window_edges_walk_out_from_nominal():
    results = {0: 0, -300: 0, -400: 2, -500: 0, 200: 0, 250: 5}
    assert rw.window_edges(results) == [(-300, -400), (200, 250)]
    assert rw.window_edges({0: 0, 100: 0}) == [(0, None), (100, None)]


def test_window_edges_refuse_a_failed_nominal():
    with pytest.raises(LaneError):
        rw.window_edges({0: 3, 100: 0})
    with pytest.raises(LaneError):
        rw.window_edges({100: 0})


@pytest.mark.parametrize("early, late", [(-640, 415), (-415, 640)])
def test_search_brackets_known_edges(early, late):
    probed = []

    def probe(shift):
        probed.append(shift)
        return 0 if early <= shift <= late else 1

    results = {0: 0}
    rw.search_side(probe, results, -500, -1)
    rw.search_side(probe, results, +500, +1)
    (passed_low, failed_low), (passed_high, failed_high) = rw.window_edges(results)
    assert passed_low >= early and failed_low < early
    assert passed_high <= late and failed_high > late
    assert passed_low - failed_low <= rw.FINE_STEP
    assert failed_high - passed_high <= rw.FINE_STEP
    assert len(probed) == len(set(probed))


def test_search_stops_at_the_scan_limit():
    results = {0: 0}
    rw.search_side(lambda shift: 0, results, 1200, +1)
    assert rw.window_edges(results)[1] == (rw.SCAN_LIMIT, None)


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def test_pin_line_read_and_checked():
    text = "noise\nretime pins 67.0 67.5 6.9 6.7\n"
    pins = rw.read_pins(text)
    assert pins == {"ck0": 67.0, "ck180": 67.5, "div0": 6.9, "div180": 6.7}
    rw.check_pins(pins)
    with pytest.raises(LaneError):
        rw.check_pins(dict(pins, ck0=30.0))
    with pytest.raises(LaneError):
        rw.check_pins(dict(pins, div0=3.0))
    with pytest.raises(LaneError):
        rw.read_pins("retime pins 67.0 nan-ish 3 3\n")
    with pytest.raises(LaneError):
        rw.read_pins("no pins here\n")


def test_columns_refuse_missing_and_garbled_files(tmp_path):
    names = ["time", "p0"]
    with pytest.raises(LaneError):
        rw.read_columns(tmp_path / "absent.txt", names)
    path = tmp_path / "wave.txt"
    path.write_text("time p0\n0 0\n1e-12 0.5 0.7\n2e-12 1\n")
    with pytest.raises(LaneError):
        rw.read_columns(path, names)
    path.write_text("time p0\n0 0\n1e-12 nan\n2e-12 1\n")
    with pytest.raises(LaneError):
        rw.read_columns(path, names)
    path.write_text("time txp0\n0 0\n1e-12 0.5\n2e-12 1\n")
    with pytest.raises(LaneError):
        rw.read_columns(path, names)
