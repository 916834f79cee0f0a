# ------------------------------------------------------------------------------
# test_model.py               Real-number lane model against known answers
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT     = Path(__file__).resolve().parents[1]
LANE_TB  = ROOT / "build" / "tb" / "lane_tb"
DECK     = ROOT / "tb" / "nominal_step.sp"
CHANNEL  = ROOT / "board" / "channel.spice"

VDD      = 1.8
UI       = 500e-12
UNIT_OHM = 6350.0
WEIGHTS  = (1, 2, 4, 8, 16, 32)
STEP_DT  = 2e-12

# first-order step, gain 0.5 and 0.5 ns time constant, settled well within 40 ns
STEP_GAIN = 0.5
STEP_TAU  = 0.5e-9
STEP_LONG = 40e-9


# ------------------------------------------------------------------------------
# Parameter files and runs
# ------------------------------------------------------------------------------

def write_step(folder, values):
    path = folder / "step.txt"
    path.write_text("".join(f"{value:.12e}\n" for value in values))
    return path.name


def first_order_step():
    time = np.arange(0.0, STEP_LONG, STEP_DT)
    return STEP_GAIN * (1.0 - np.exp(-time / STEP_TAU))


def write_params(folder, step=None, up_scale=1.0, edge=60e-12, slot_origin=0.0,
                 compression=0.2, v0=0.580, drop=(), replace=None):
    values = {"vdd_v": VDD, "ui_s": UI, "v0_v": v0, "compression": compression}
    for weight in WEIGHTS:
        values[f"leg_up_ohm_{weight}"] = up_scale * UNIT_OHM / weight
        values[f"leg_down_ohm_{weight}"] = UNIT_OHM / weight
        values[f"leg_delay_rise_s_{weight}"] = 0.0
        values[f"leg_delay_fall_s_{weight}"] = 0.0
        values[f"leg_edge_s_{weight}"] = edge
    for slot in range(4):
        values[f"slot_start_s_{slot}"] = slot_origin + slot * UI
    values["step_dt_s"] = STEP_DT
    values["step_file"] = write_step(folder, first_order_step() if step is None else step)

    lines = []
    for name, value in values.items():
        if name in drop:
            continue
        if replace and name in replace:
            value = replace[name]
        lines.append(f"{name} {value}")
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*plusargs, expect_ok=True):
    if not LANE_TB.is_file():
        pytest.fail(f"{LANE_TB} is not built (make lane-tb)")
    result = subprocess.run([str(LANE_TB), *plusargs], cwd=ROOT, capture_output=True, text=True)
    if expect_ok:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def levels(params, code):
    return figures(run("+case=levels", f"+code={code}", f"+params={params}"))


def compress(params, x):
    return figures(run("+case=compress", f"+x={x!r}", f"+params={params}"))["y_v"]


# ------------------------------------------------------------------------------
# SST divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 40, 63, 127])
def test_divider_with_equal_legs(tmp_path, code):
    found = levels(write_params(tmp_path), code)
    assert found["txp_v"] == pytest.approx(VDD * code / 127, abs=1e-7)
    assert found["txn_v"] == pytest.approx(VDD * (127 - code) / 127, abs=1e-7)
    assert found["open_circuit_v"] == pytest.approx(VDD * (2 * code - 127) / 127, abs=1e-7)


@pytest.mark.parametrize("code", [10, 63, 100])
def test_divider_with_weak_pull_up(tmp_path, code):
    # pull-up legs twice the pull-down resistance: VDD c / (c + 2 (127 - c))
    found = levels(write_params(tmp_path, up_scale=2.0), code)
    assert found["txp_v"] == pytest.approx(VDD * code / (code + 2 * (127 - code)), rel=1e-7)
    assert found["txn_v"] == pytest.approx(VDD * (127 - code) / (127 - code + 2 * code), rel=1e-7)


# ------------------------------------------------------------------------------
# Channel by step response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 100, 127])
def test_settled_code_scales_step_gain(tmp_path, code):
    found = levels(write_params(tmp_path), code)
    assert found["x_rest_v"] == pytest.approx(STEP_GAIN * VDD * (2 * 63 - 127) / 127, abs=1e-6)
    assert found["x_settled_v"] == pytest.approx(STEP_GAIN * VDD * (2 * code - 127) / 127, abs=1e-6)


def test_sampler_at_pulse_peak(tmp_path):
    # With no edge, the one-UI pulse of a first-order step peaks one UI after
    # its start, and the slots here start 1 ns after the launch edge.
    found = levels(write_params(tmp_path, edge=0.0, slot_origin=1e-9), 127)
    assert found["sampling_delay_ns"] == pytest.approx(1.0 + UI * 1e9, abs=2 * STEP_DT * 1e9)


def test_nominal_channel_settles_to_divider(tmp_path):
    # The line's DC resistance is 30 sections of Rdc; 50 ohm a side drives 100 ohm.
    section = re.search(r"^Rdc\s+A\s+s1\s+\{([0-9.]+) \* skin\}", CHANNEL.read_text(), re.MULTILINE)
    line_ohm = 30 * float(section.group(1))
    gain = 100.0 / (200.0 + 2 * line_ohm)

    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(tmp_path / "nominal_step.txt", skiprows=1)
    step = np.interp(np.arange(100e-12, table[-1, 0], STEP_DT), table[:, 0], table[:, 1])

    found = levels(write_params(tmp_path, step=step), 127)
    assert found["x_settled_v"] == pytest.approx(VDD * gain, rel=1e-3)


# ------------------------------------------------------------------------------
# Far-end compression
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("compression", [0.1, 0.2, 0.3])
def test_compression_shrinks_untrained_eyes(tmp_path, compression):
    v0 = 0.580
    params = write_params(tmp_path, compression=compression, v0=v0)
    y = [compress(params, level * v0 / 3) for level in (-3, -1, 1, 3)]
    eye = 2 * v0 / 3
    shrink = [1 - (y[index + 1] - y[index]) / eye for index in range(3)]

    # the coefficient 8.444 rounds 152/18, hence the tolerance
    assert shrink[2] == pytest.approx(compression, rel=1e-4)
    assert shrink[1] == pytest.approx(compression * 56 / 152, rel=1e-4)
    assert shrink[0] == pytest.approx(compression * 8 / 152, rel=1e-4)


def test_compression_spares_levels_below_minus_v0(tmp_path):
    params = write_params(tmp_path)
    assert compress(params, -0.7) == pytest.approx(-0.7, abs=1e-12)


# ------------------------------------------------------------------------------
# Parameter file errors
# ------------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    result = run("+case=compress", "+x=0", f"+params={tmp_path / 'absent.txt'}", expect_ok=False)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_missing_parameter_fails(tmp_path):
    params = write_params(tmp_path, drop=("leg_edge_s_8",))
    result = run("+case=compress", "+x=0", f"+params={params}", expect_ok=False)
    assert result.returncode != 0
    assert "leg_edge_s_8 is missing" in result.stdout + result.stderr


def test_unparsable_parameter_fails(tmp_path):
    params = write_params(tmp_path, replace={"ui_s": "500p"})
    result = run("+case=compress", "+x=0", f"+params={params}", expect_ok=False)
    assert result.returncode != 0
    assert "is not a number" in result.stdout + result.stderr
