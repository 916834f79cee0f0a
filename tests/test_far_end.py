# ------------------------------------------------------------------------------
# test_far_end.py             far-end termination and cubic compression
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from test_channel import SpiceOutputError, read_columns, run_deck

ROOT    = pathlib.Path(__file__).resolve().parents[1]
FAR_END = ROOT / "board" / "far_end.spice"

SHRINK_TOP    = 1.0
SHRINK_MIDDLE = 0.37
SHRINK_BOTTOM = 0.05


def compressed(x, c, v0):
    k = c / (8.444 * v0 ** 2)
    return x - k * np.maximum(x + v0, 0.0) ** 3


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def drive(folder, points, c, v0, analysis, names=("v(x)", "v(y)")):
    """Drive the pads with x split evenly between INP and INN, then read X, Y."""
    inp = pwl([(time, value / 2) for time, value in points])
    inn = pwl([(time, -value / 2) for time, value in points])
    deck = (f"far end\n.include {FAR_END}\n"
            f"Vinp inp 0 {inp}\nVinn inn 0 {inn}\n"
            f"Xfar inp inn x y far_end c={c} v0={v0}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}\nwrdata far.txt {' '.join(names)}\n.endc\n.end\n")
    log = run_deck(folder, deck)
    if "too small" in log.lower():
        raise SpiceOutputError("ngspice cut the time step")
    return read_columns(folder / "far.txt", list(names), min_rows=10)


def plateaus(levels, hold=1e-9, edge=60e-12):
    points, time = [], 0.0
    for level in levels:
        points += [(time, level), (time + hold - edge, level)]
        time += hold
    return points


# ------------------------------------------------------------------------------
# Compression law
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c, v0", [(0.2, 0.5), (0.3, 0.4)])
def test_y_follows_the_cubic(tmp_path, c, v0):
    levels = [-0.9, -v0, -v0 / 3, 0.0, v0 / 3, v0, 0.85]
    table = drive(tmp_path, plateaus(levels), c, v0, "tran 10p 7n 0 10p")
    x, y = table["v(x)"], table["v(y)"]

    # edges are held to the simulator's own tolerance, plateaus to the formula
    assert np.max(np.abs(y - compressed(x, c, v0))) < 1e-3
    for index, level in enumerate(levels):
        middle = np.argmin(np.abs(table["scale"] - (index + 0.5) * 1e-9))
        assert x[middle] == pytest.approx(level, abs=1e-9)
        assert y[middle] == pytest.approx(compressed(level, c, v0), abs=1e-6)

    # below -V0 nothing is compressed, and the top level is
    assert y[np.argmin(np.abs(table["scale"] - 0.5e-9))] == pytest.approx(-0.9, abs=1e-9)
    top = y[np.argmin(np.abs(table["scale"] - 5.5e-9))]
    assert top == pytest.approx(v0 * (1 - 8 * c / 8.444), abs=1e-6)


@pytest.mark.parametrize("c", [0.1, 0.2, 0.3])
def test_untrained_eye_shrink(tmp_path, c):
    v0 = 0.5
    levels = [-v0, -v0 / 3, v0 / 3, v0]
    table = drive(tmp_path, plateaus(levels), c, v0, "tran 10p 4n 0 10p")
    centre = [np.argmin(np.abs(table["scale"] - (index + 0.5) * 1e-9))
              for index in range(4)]
    y = table["v(y)"][centre]
    shrink = [1 - (y[index + 1] - y[index]) / (2 * v0 / 3) for index in range(3)]
    bottom, middle, top = shrink
    print(f"c = {c}: eye shrink bottom {bottom:.4f}, middle {middle:.4f}, top {top:.4f}")
    assert top == pytest.approx(SHRINK_TOP * c, rel=0.01)
    assert middle == pytest.approx(SHRINK_MIDDLE * c, rel=0.01)
    assert bottom == pytest.approx(SHRINK_BOTTOM * c, rel=0.06)


# ------------------------------------------------------------------------------
# Time step and loading
# ------------------------------------------------------------------------------

def test_compression_costs_no_time_steps(tmp_path):
    # PAM4 steps with 60 ps edges from 50 ohm sources, crossing -V0 and
    # passing +V0. A small capacitor on Y puts the compressed voltage under
    # the truncation-error control, so a kink in y would cut the step.
    rng = np.random.default_rng(7)
    levels = rng.choice([-1.0, -0.33, 0.33, 1.0], size=40)
    points = plateaus(levels, hold=500e-12)
    inp = pwl([(time, value / 2) for time, value in points])
    inn = pwl([(time, -value / 2) for time, value in points])
    counts = {}
    for c in (0.0, 0.2):
        folder = tmp_path / f"c{c}"
        folder.mkdir()
        deck = (f"far end steps\n.include {FAR_END}\n"
                f"Vinp srcp 0 {inp}\nVinn srcn 0 {inn}\n"
                "Rsrcp srcp inp 50\nRsrcn srcn inn 50\n"
                f"Xfar inp inn x y far_end c={c} v0=0.5\nCprobe y 0 10f\n"
                ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                "tran 10p 20n 0 50p\nwrdata far.txt v(x) v(y)\n.endc\n.end\n")
        log = run_deck(folder, deck)
        assert "too small" not in log.lower()
        table = read_columns(folder / "far.txt", ["v(x)", "v(y)"], min_rows=100)
        assert np.max(np.abs(table["v(y)"] - compressed(table["v(x)"], c, 0.5))) < 1e-3
        counts[c] = len(table["scale"])
    print(f"time points: {counts[0.0]} plain, {counts[0.2]} compressed")
    assert counts[0.2] <= 1.1 * counts[0.0]


def test_pads_see_only_capacitance_and_termination(tmp_path):
    deck = (f"far end load\n.include {FAR_END}\n"
            "Vinp inp 0 dc 0 ac 1\nVinn inn 0 dc 0\n"
            "Xfar inp inn x y far_end\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            "ac lin 1 1g 1g\nlet admittance = -i(vinp)\n"
            "wrdata load.txt admittance\n.endc\n.end\n")
    run_deck(tmp_path, deck)
    table = read_columns(tmp_path / "load.txt", ["admittance"],
                         complex_values=True, min_rows=1)
    admittance = table["admittance"][0]
    capacitance = admittance.imag / (2 * math.pi * 1e9)
    print(f"pad load: {1 / admittance.real:.2f} ohm, {capacitance * 1e15:.2f} fF")
    assert 1 / admittance.real == pytest.approx(100.0, rel=1e-3)
    assert capacitance == pytest.approx(150e-15, rel=1e-3)
