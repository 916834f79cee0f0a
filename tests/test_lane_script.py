# ------------------------------------------------------------------------------
# test_lane_script.py         lane bench script: figures and parameters
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("lane_script", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

WEIGHTS = (1, 2, 4, 8, 16, 32)


# ------------------------------------------------------------------------------
# Figure parsing
# ------------------------------------------------------------------------------

NGSPICE_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
q_rise              =  4.537360e-09
 meas tran crossing when v(xw32.txp)=9.0e-01 cross=1 td=4.5e-09
leg_up_ohm_32 = 198.787
leg_down_ohm_32 = 198.089
ngspice-45 done
"""


def test_figures_are_read_among_ngspice_lines():
    figures = lane.parse_figures(NGSPICE_LOG, ["leg_up_ohm_32", "leg_down_ohm_32"], "legs.log")
    assert figures == {"leg_up_ohm_32": 198.787, "leg_down_ohm_32": 198.089}


def test_missing_figure_fails():
    with pytest.raises(lane.LaneError, match="no leg_edge_s_32"):
        lane.parse_figures(NGSPICE_LOG, ["leg_up_ohm_32", "leg_edge_s_32"], "legs.log")


@pytest.mark.parametrize("line", ["leg_up_ohm_32 = 198.7.87", "leg_up_ohm_32 = ",
                                  "leg_up_ohm_32 = nan", "leg_up_ohm_32 = 1e400",
                                  "leg_up_ohm_32 = 198.787\nleg_up_ohm_32 = 198.787"])
def test_garbled_or_repeated_figure_fails(line):
    with pytest.raises(lane.LaneError):
        lane.parse_figures(f"{line}\nleg_down_ohm_32 = 198.089\n",
                           ["leg_up_ohm_32", "leg_down_ohm_32"], "legs.log")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def block_figures():
    figures = {"slot_latency_s": 4.25e-9, "pad_cap_f": 200e-15, "step_final_v": 0.47}
    for w in WEIGHTS:
        figures[f"leg_up_ohm_{w}"] = 6360.0 / w
        figures[f"leg_down_ohm_{w}"] = 6340.0 / w
        figures[f"leg_delay_rise_s_{w}"] = 160e-12 + w * 1e-13
        figures[f"leg_delay_fall_s_{w}"] = 180e-12 - w * 1e-13
        figures[f"leg_edge_s_{w}"] = 24e-12
    for k in range(4):
        figures[f"slot_pad_s_{k}"] = 300e-12 + k * 500e-12 + k * 1e-12
    return figures


def read_parameters(path):
    params = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        assert name not in params
        params[name] = value
    return params


def test_parameter_file_holds_every_contract_name(tmp_path):
    params = lane.model_parameters(block_figures(), 1.71, 0.58, "step.txt")
    lane.write_parameters(tmp_path / "params.txt", params)
    written = read_parameters(tmp_path / "params.txt")

    names = {"vdd_v", "ui_s", "v0_v", "compression", "step_dt_s", "step_file"}
    for w in WEIGHTS:
        names |= {f"leg_up_ohm_{w}", f"leg_down_ohm_{w}", f"leg_delay_rise_s_{w}",
                  f"leg_delay_fall_s_{w}", f"leg_edge_s_{w}"}
    names |= {f"slot_start_s_{k}" for k in range(4)}
    assert set(written) == names

    assert float(written["vdd_v"]) == 1.71
    assert float(written["ui_s"]) == 500e-12
    assert float(written["v0_v"]) == 0.58
    assert float(written["compression"]) == 0.2
    assert float(written["leg_up_ohm_4"]) == 1590.0
    assert float(written["leg_delay_fall_s_16"]) == pytest.approx(178.4e-12, abs=1e-18)
    assert written["step_file"] == "step.txt"


def test_slot_starts_are_referred_to_the_q_edge(tmp_path):
    # latency 4.25 ns, pad 0.3 ns + k UI + k ps, 32-unit mean delay 170 ps
    params = lane.model_parameters(block_figures(), 1.8, 0.58, "step.txt")
    for k in range(4):
        want = 4.25e-9 + 300e-12 + k * 500e-12 + k * 1e-12 - 170e-12
        assert params[f"slot_start_s_{k}"] == pytest.approx(want, abs=1e-18)
    assert params["slot_start_s_1"] - params["slot_start_s_0"] == pytest.approx(501e-12)


def test_numbers_round_trip_exactly(tmp_path):
    params = {"leg_edge_s_1": 2.41583e-11, "slot_start_s_0": 4.385290123456789e-09}
    lane.write_parameters(tmp_path / "params.txt", params)
    written = read_parameters(tmp_path / "params.txt")
    assert float(written["slot_start_s_0"]) == params["slot_start_s_0"]
    assert "e" in written["leg_edge_s_1"] and " " not in written["leg_edge_s_1"]


def test_missing_block_figure_fails():
    figures = block_figures()
    del figures["slot_pad_s_2"]
    with pytest.raises(lane.LaneError, match="slot_pad_s_2"):
        lane.model_parameters(figures, 1.8, 0.58, "step.txt")


@pytest.mark.parametrize("params", [{"leg_edge_s_1": math.nan}, {"leg_edge_s_1": math.inf},
                                    {"step_file": "two words"}, {"step_file": ""}])
def test_unwritable_parameter_fails(tmp_path, params):
    with pytest.raises(lane.LaneError):
        lane.write_parameters(tmp_path / "params.txt", params)


def test_far_end_v0_is_read_from_the_subcircuit():
    assert lane.far_end_v0(ROOT) == pytest.approx(0.580)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def write_step_wave(path, tau=100e-12, stop=62e-9):
    # -0.25 V before the ramp, +0.25 V settled through one time constant
    time = np.concatenate((np.linspace(0, lane.STEP_START, 50),
                           np.linspace(lane.STEP_START + 1e-13, stop, 20000)))
    start = lane.STEP_START + lane.STEP_EDGE / 2
    x = np.where(time < start, -0.25, 0.25 - 0.5 * np.exp(-(time - start) / tau))
    path.write_text("time v(x)\n" + "".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, x)))


def test_step_samples_start_at_the_ramp_midpoint(tmp_path):
    write_step_wave(tmp_path / "step_wave.txt")
    samples = lane.write_step(tmp_path / "step_wave.txt", tmp_path / "step.txt")
    written = np.array([float(line) for line in (tmp_path / "step.txt").read_text().split()])

    assert len(written) == int(round(lane.STEP_SPAN / lane.STEP_DT)) + 1
    assert written == pytest.approx(samples, rel=1e-8, abs=1e-12)
    assert written[0] == pytest.approx(0.0, abs=5e-3)
    k = int(round(100e-12 / lane.STEP_DT))
    assert written[k] == pytest.approx(0.5 * (1 - math.exp(-k * lane.STEP_DT / 100e-12)), abs=2e-3)
    assert written[-1] == pytest.approx(0.5, abs=1e-9)


def test_short_step_wave_fails(tmp_path):
    write_step_wave(tmp_path / "step_wave.txt", stop=30e-9)
    with pytest.raises(lane.LaneError, match="before the step span"):
        lane.write_step(tmp_path / "step_wave.txt", tmp_path / "step.txt")


@pytest.mark.parametrize("damage", ["header", "text"])
def test_garbled_step_wave_fails(tmp_path, damage):
    path = tmp_path / "step_wave.txt"
    write_step_wave(path)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "time v(y)"
    else:
        lines[200] = "1.0e-09 abc"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lane.LaneError):
        lane.write_step(path, tmp_path / "step.txt")


# ------------------------------------------------------------------------------
# Launch edge and state files
# ------------------------------------------------------------------------------

def test_launch_time_is_the_third_clk250_rise(tmp_path):
    time = np.arange(0, 20e-9, 10e-12)
    clock = np.where((time - 2e-9) % 4e-9 < 2e-9, 1.8, 0.0)
    clock[time < 2e-9] = 0.0
    path = tmp_path / "wave.txt"
    path.write_text("time v(fe_y) v(clk250)\n"
                    + "".join(f"{t:.6e} 0 {c}\n" for t, c in zip(time, clock)))
    assert lane.launch_time(path, 2, 1.8) == pytest.approx(10e-9, abs=1e-12)


def test_launch_time_without_clock_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(fe_y)\n0 0\n1e-9 0\n")
    with pytest.raises(lane.LaneError):
        lane.launch_time(path, 2, 1.8)


def test_state_files_step_through_the_words(tmp_path):
    hex_path = tmp_path / "seg.hex"
    hex_path.write_text("8000000000000001\nffffffff00000000\n")
    assert lane.write_state_files(hex_path, tmp_path) == 2
    high = (tmp_path / "seg_states_hi.txt").read_text().splitlines()
    low = (tmp_path / "seg_states_lo.txt").read_text().splitlines()

    # state 0 repeats word 0, state 2 is the last and holds itself
    assert high[0].startswith("0 1s " + "0s " * 31 + "0 -> 1")
    assert low[0].startswith("0 " + "0s " * 31 + "1s 0 -> 1")
    assert high[4] == "2 " + "1s " * 32 + "0 -> 2"
    assert low[4] == "2 " + "0s " * 32 + "0 -> 2"
    assert high[5] == "  1 -> 2"


def test_empty_seg_file_fails(tmp_path):
    (tmp_path / "seg.hex").write_text("\n")
    with pytest.raises(lane.LaneError):
        lane.write_state_files(tmp_path / "seg.hex", tmp_path)
