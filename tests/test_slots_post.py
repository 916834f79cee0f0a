# ------------------------------------------------------------------------------
# test_slots_post.py        slot width extraction on synthetic waveforms
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("slots_post", ROOT / "benches" / "slots_post.py")
slots_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slots_post)

UI = 500e-12
PERIOD = 4 * UI
VDD = 1.8
SWING = 0.45
EDGE = 15e-12


def bits(periods, invert=False, repeat=None):
    # 1010 in every period, or 0101, with one bit optionally held over
    pattern = []
    for period in range(periods):
        for slot in range(4):
            pattern.append(int((slot % 2 == 0) != invert))
    if repeat is not None:
        pattern[repeat] = pattern[repeat - 1]
    return pattern


def write_wave(directory, widths, periods=8, delay=250e-12, glitch=None, rail_dip=0.0,
               drop_phase=None, invert=False, repeat=None):
    time = np.arange(0.0, periods * PERIOD, 2e-12)
    starts = np.cumsum([0.0] + list(widths[:3]))
    offset = 0.3e-9

    # slot pulses P0..P3 at their nominal times, one UI wide
    pulses = {}
    for slot in range(4):
        wave = np.zeros_like(time)
        for period in range(periods):
            rise = offset + period * PERIOD + slot * UI
            wave += 0.5 * (np.tanh((time - rise) / EDGE) - np.tanh((time - rise - UI) / EDGE))
        pulses[slot] = VDD * wave

    # pad difference: each bit change lands at its slot start plus the delay
    pattern = bits(periods, invert, repeat)
    diff = np.full_like(time, SWING if pattern[0] else -SWING)
    for index in range(1, len(pattern)):
        if pattern[index] == pattern[index - 1]:
            continue
        period, slot = divmod(index, 4)
        cross = offset + period * PERIOD + starts[slot] + delay
        step = SWING if pattern[index] else -SWING
        diff += step * (1 + np.tanh((time - cross) / EDGE))
    if glitch is not None:
        diff += 2 * SWING * np.exp(-((time - glitch) / 8e-12) ** 2) * -np.sign(np.interp(glitch, time, diff))

    rail_vdd = VDD - rail_dip * np.sin(2 * math.pi * time / 4.4e-9) ** 2
    rail_vss = np.zeros_like(time)
    columns = [time, VDD / 2 + diff / 2, VDD / 2 - diff / 2, rail_vdd, rail_vss]
    names = ["time", "v(txp)", "v(txn)", "v(rail_vdd)", "v(rail_vss)"]
    for slot in range(4):
        if slot == drop_phase:
            continue
        columns.append(pulses[slot])
        names.append(f"v(p{slot})")
    data = np.column_stack(columns)
    path = Path(directory) / slots_post.WAVE_FILE
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, data, fmt="%.9e")
    return path


def test_equal_slots_read_no_spread(tmp_path):
    write_wave(tmp_path, [UI] * 4)
    figures = slots_post.measure(tmp_path)
    assert figures["slot_spread_ui"] == pytest.approx(0.0, abs=1e-3)
    for slot in range(4):
        assert figures[f"slot{slot}_width_ps"] == pytest.approx(500.0, abs=0.2)
    assert figures["pad_delay_ps"] == pytest.approx(250.0, abs=0.5)


def test_uneven_slots_are_found(tmp_path):
    widths = [520e-12, 490e-12, 505e-12, 485e-12]
    write_wave(tmp_path, widths)
    figures = slots_post.measure(tmp_path)
    for slot, width in enumerate(widths):
        assert figures[f"slot{slot}_width_ps"] == pytest.approx(width * 1e12, abs=0.3)
    assert figures["slot_spread_ui"] == pytest.approx(35e-12 / UI, abs=1e-3)
    assert figures["pulse_start_spread_ui"] == pytest.approx(0.0, abs=1e-3)


def test_rail_range_after_settling(tmp_path):
    write_wave(tmp_path, [UI] * 4, rail_dip=0.05)
    figures = slots_post.measure(tmp_path)
    assert figures["rail_max_v"] == pytest.approx(VDD, abs=1e-3)
    assert figures["rail_min_v"] == pytest.approx(VDD - 0.05, abs=2e-3)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(slots_post.SlotsError, match="missing"):
        slots_post.measure(tmp_path)


def test_short_run_fails(tmp_path):
    write_wave(tmp_path, [UI] * 4, periods=6)
    with pytest.raises(slots_post.SlotsError, match="needed"):
        slots_post.measure(tmp_path)


def test_pad_glitch_fails(tmp_path):
    write_wave(tmp_path, [UI] * 4, glitch=9.15e-9)
    with pytest.raises(slots_post.SlotsError):
        slots_post.measure(tmp_path)


def test_missing_phase_fails(tmp_path):
    write_wave(tmp_path, [UI] * 4, drop_phase=2)
    with pytest.raises(slots_post.SlotsError, match="p2"):
        slots_post.measure(tmp_path)


def test_wrong_bits_fail(tmp_path):
    write_wave(tmp_path, [UI] * 4, invert=True)
    with pytest.raises(slots_post.SlotsError, match="wrong bit"):
        slots_post.measure(tmp_path)


def test_missing_crossing_fails(tmp_path):
    write_wave(tmp_path, [UI] * 4, repeat=17)
    with pytest.raises(slots_post.SlotsError, match="no pad crossing"):
        slots_post.measure(tmp_path)


def test_main_exits_non_zero_without_wave(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slots_post.main() == 1
    assert "slot_spread_ui" not in capsys.readouterr().out
