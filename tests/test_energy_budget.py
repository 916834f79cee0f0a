# ------------------------------------------------------------------------------
# test_energy_budget.py       settled SST DAC power from the codes
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import energy_budget  # noqa: E402

VDD     = 1.8
UNIT    = 6350.0
WEIGHTS = (1, 2, 4, 8, 16, 32)
IDEAL   = {w: UNIT / w for w in WEIGHTS}


def code_bits(code):
    # binary B0..B4 from bits 4:0, thermometer T0..T2 from bits 6:5
    thermometer = code >> 5
    return [(code >> g) & 1 for g in range(5)] + [int(t < thermometer) for t in range(3)]


def thevenin_power(code):
    # each pad is VDD c / 127 behind 50 ohm, with the load between the pads
    r_source = UNIT / 127
    r_load = energy_budget.TERMINATION_OHM + 2 * energy_budget.LINE_DC_OHM
    f_p, f_n = code / 127, (127 - code) / 127
    current = VDD * (f_p - f_n) / (2 * r_source + r_load)
    v_p = VDD * f_p - current * r_source
    v_n = VDD * f_n + current * r_source
    return VDD * ((VDD - v_p) * f_p + (VDD - v_n) * f_n) / r_source


@pytest.mark.parametrize("code", [0, 42, 63, 85, 127])
def test_power_matches_thevenin(code):
    power = energy_budget.dac_power_w(code_bits(code), IDEAL, IDEAL, VDD)
    assert power == pytest.approx(thevenin_power(code), rel=1e-9)


def test_mid_code_draws_shoot_through():
    # code 63 against 64: almost no load current, VDD^2 f (1 - f) / 50 a side
    power = energy_budget.dac_power_w(code_bits(63), IDEAL, IDEAL, VDD)
    f = 63 / 127
    assert power == pytest.approx(2 * VDD**2 * f * (1 - f) / (UNIT / 127), rel=1e-3)


def test_symbol_bits_follow_seg_order(tmp_path):
    # symbol 5 (k = 1, h = 1) of segment 7 is SEG bit 59
    seg = tmp_path / "seg.hex"
    seg.write_text("0\n0\n" + f"{1 << 59:016x}\n")
    symbols = energy_budget.symbol_bits(seg)
    assert len(symbols) == 8
    assert [index for index, bits in enumerate(symbols) if any(bits)] == [5]
    assert symbols[5] == [0] * 7 + [1]
