# ------------------------------------------------------------------------------
# test_rail.py                IP rail extremes against known waveforms
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from lanemeas import MeasurementError, read_wave  # noqa: E402
from lanemeas.rail import format_rail, rail_extremes  # noqa: E402
from test_measure import (LANES, build, command, link_arguments,  # noqa: E402
                          write_table)

VDD   = 1.8
START = 10e-9
STOP  = 60e-9


# ------------------------------------------------------------------------------
# Known rail
# ------------------------------------------------------------------------------

def rail_table(path, dip_at, peak_at, swap=False):
    # VDD carries a 40 mV dip and VSS a 25 mV rise at dip_at, and VDD a 30 mV
    # peak at peak_at. Larger excursions sit outside the span and must be
    # ignored.
    time = np.linspace(0.0, 80e-9, 8001)

    def bump(centre, height):
        return height * np.exp(-((time - centre) / 0.5e-9) ** 2)

    vdd = VDD - bump(dip_at, 0.040) + bump(peak_at, 0.030) - bump(5e-9, 0.300) + bump(70e-9, 0.200)
    vss = bump(dip_at, 0.025)
    names, columns = ["time", "v(rail_vdd)", "v(rail_vss)"], [time, vdd, vss]
    if swap:
        names[1:], columns[1:] = names[:0:-1], columns[:0:-1]
    write_table(path, names, columns)
    return read_wave(path, ["v(rail_vdd)", "v(rail_vss)"])


@pytest.mark.parametrize("dip_at, peak_at", [(20e-9, 45e-9), (45e-9, 20e-9)])
def test_extremes_in_both_orders(tmp_path, dip_at, peak_at):
    wave = rail_table(tmp_path / "rail.txt", dip_at, peak_at)
    figures = rail_extremes(wave, "v(rail_vdd)", "v(rail_vss)", START, STOP)
    assert figures["rail_min_v"] == pytest.approx(VDD - 0.065, abs=1e-4)
    assert figures["rail_max_v"] == pytest.approx(VDD + 0.030, abs=1e-4)


def test_column_order_in_table(tmp_path):
    wave = rail_table(tmp_path / "rail.txt", 20e-9, 45e-9, swap=True)
    figures = rail_extremes(wave, "v(rail_vdd)", "v(rail_vss)", START, STOP)
    assert figures["rail_min_v"] == pytest.approx(VDD - 0.065, abs=1e-4)


def test_span_ends_interpolated(tmp_path):
    wave = rail_table(tmp_path / "rail.txt", 20e-9, 45e-9)
    figures = rail_extremes(wave, "v(rail_vdd)", "v(rail_vss)", 20e-9 + 1e-12, 20e-9 + 3e-12)
    assert figures["rail_min_v"] == pytest.approx(VDD - 0.065, abs=1e-4)
    assert figures["rail_max_v"] < VDD - 0.064


def test_format():
    lines = format_rail({"rail_min_v": 1.84213, "rail_max_v": 1.90127})
    assert lines == ["rail_min_v = 1.8421", "rail_max_v = 1.9013"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_column_fails(tmp_path):
    path = tmp_path / "no_vss.txt"
    time = np.linspace(0.0, 80e-9, 101)
    write_table(path, ["time", "v(rail_vdd)"], [time, np.full(101, VDD)])
    with pytest.raises(MeasurementError, match="no column 'v\\(rail_vss\\)'"):
        read_wave(path, ["v(rail_vdd)", "v(rail_vss)"])


@pytest.mark.parametrize("start, stop, message", [
    (60e-9, 10e-9, "is empty"),
    (10e-9, 90e-9, "outside the waveform"),
])
def test_bad_span_fails(tmp_path, start, stop, message):
    wave = rail_table(tmp_path / "rail.txt", 20e-9, 45e-9)
    with pytest.raises(MeasurementError, match=message):
        rail_extremes(wave, "v(rail_vdd)", "v(rail_vss)", start, stop)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def lane_with_rail(folder):
    # the synthetic lane of test_measure with a flat rail, dipped once
    # inside the compared symbols and once before them
    wave, sent = build(folder, LANES["bottom_smallest"])
    lines = wave.read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in lines[1:]])
    vdd = VDD - 0.02 * np.exp(-((time - 60e-9) / 0.3e-9) ** 2) - 0.5 * (time < 1e-9)
    vss = np.zeros_like(time)
    body = [f"{line}  {high: .8e}  {low: .8e}" for line, high, low in zip(lines[1:], vdd, vss)]
    wave.write_text("\n".join([lines[0] + f"{'v(rail_vdd)':<16}{'v(rail_vss)':<16}", *body]) + "\n")
    return wave, sent


def test_command_prints_rail(tmp_path):
    wave, sent = lane_with_rail(tmp_path)
    result = command("lanemeas.link", *link_arguments(wave, sent),
                     "--rail-cols", "v(rail_vdd)", "v(rail_vss)")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-2:] == [f"rail_min_v = {VDD - 0.02:.4f}", f"rail_max_v = {VDD:.4f}"]


def test_command_missing_rail_column_fails(tmp_path):
    wave, sent = lane_with_rail(tmp_path)
    result = command("lanemeas.link", *link_arguments(wave, sent),
                     "--rail-cols", "v(rail_vdd)", "v(absent)")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no column" in result.stderr
