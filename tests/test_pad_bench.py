# ------------------------------------------------------------------------------
# test_pad_bench.py           pad_esd wiring at the corners, in every bench
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from lane import LaneError  # noqa: E402
from pad_bench import figures_of, run_deck  # noqa: E402
from pad_wiring import (WiringError, corner_factor, corner_netlist, read_wiring,  # noqa: E402
                        scale_wiring)

TABLE = """# test table
net      net             typ       high        low
PAD      VDD         20.0000    24.0000    18.0000
PAD      VSS        100.0000   130.0000    90.0000
VDD      VSS         10.0000    10.0000    10.0000
"""

NETLIST = """* extracted
.subckt pad_esd PAD VDD VSS
X0 PAD VDD sky130_fd_pr__diode_pd2nw_05v5 perim=19.5 area=2.375
Cw0 PAD VDD 2e-14
Cw1 PAD VSS 0.1p
Cw2 VDD VSS 1e-14
.ends pad_esd
C9 a b 1e-12
"""

# PAD-VDD against 21 fF and PAD-VSS against 110 fF, the corner styles' midpoints
PAD_FF = {"typ": 120.0,
          "high": 20 * 24 / 21 + 100 * 130 / 110,
          "low":  20 * 18 / 21 + 100 * 90 / 110}


def write_table(tmp_path, text=TABLE):
    path = tmp_path / "pad_esd_wiring.txt"
    path.write_text(text)
    return path


def capacitors(netlist):
    return {line.split()[0]: float(line.split()[3]) for line in netlist.splitlines()
            if line.startswith("C")}


# ------------------------------------------------------------------------------
# Method
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cap", ["typ", "high", "low"])
def test_scaled_by_pair(tmp_path, cap):
    netlist, scaled, total = scale_wiring(NETLIST, read_wiring(write_table(tmp_path)), cap)
    assert scaled == 3
    assert total == pytest.approx(PAD_FF[cap])
    values = capacitors(netlist)
    assert values["Cw2"] == pytest.approx(1e-14)
    assert values["C9"] == pytest.approx(1e-12)


def test_low_style_above_nominal_cannot_raise():
    # the low style reads above nominal, as PAD-VDD did on ff0ab81
    values = {"typ": 47.16, "high": 57.51, "low": 51.10}
    assert corner_factor(values, "low") < 1.0 < corner_factor(values, "high")
    assert corner_factor(values, "low") == pytest.approx(51.10 / 54.305)
    assert corner_factor(values, "high") == pytest.approx(57.51 / 54.305)


@pytest.mark.parametrize("high, low", [(24.0, 18.0), (18.0, 24.0)])
def test_styles_in_either_order(high, low):
    # styles that disagree on the direction leave the pair at nominal
    values = {"typ": 20.0, "high": high, "low": low}
    expected = {"high": high / 21.0, "low": low / 21.0} if high >= low else {"high": 1.0, "low": 1.0}
    for cap in ("high", "low"):
        assert corner_factor(values, cap) == pytest.approx(expected[cap])


def test_unknown_corner():
    with pytest.raises(WiringError, match="not one of"):
        corner_factor({"typ": 1.0, "high": 1.1, "low": 0.9}, "slow")


# ------------------------------------------------------------------------------
# Bad tables and netlists
# ------------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(WiringError, match="missing"):
        read_wiring(tmp_path / "pad_esd_wiring.txt")


def test_wrong_columns(tmp_path):
    with pytest.raises(WiringError, match="columns"):
        read_wiring(write_table(tmp_path, TABLE.replace("high        low", "low        high")))


def test_garbled_value(tmp_path):
    with pytest.raises(WiringError, match="cannot read"):
        read_wiring(write_table(tmp_path, TABLE.replace("24.0000", "24,0000")))


def test_no_header(tmp_path):
    text = "\n".join(line for line in TABLE.splitlines() if not line.startswith("net"))
    with pytest.raises(WiringError, match="cannot read"):
        read_wiring(write_table(tmp_path, text))


def test_pair_not_in_table(tmp_path):
    table = read_wiring(write_table(tmp_path, TABLE.replace("VDD      VSS", "VDD      VPP")))
    with pytest.raises(WiringError, match="Cw2"):
        scale_wiring(NETLIST, table, "high")


def test_stale_table(tmp_path):
    table = read_wiring(write_table(tmp_path, TABLE.replace("20.0000", "25.0000")))
    with pytest.raises(WiringError, match="stale"):
        scale_wiring(NETLIST, table, "typ")


def test_schematic_pad_fails(tmp_path):
    schematic = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
    with pytest.raises(WiringError, match="no wiring capacitor"):
        scale_wiring(schematic, read_wiring(write_table(tmp_path)), "typ")


def test_corner_netlist_needs_table(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(WiringError, match="missing"):
        corner_netlist(tmp_path, tmp_path / "run", tmp_path / "cells.spice", "high")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_gets_header_and_cells():
    text = run_deck("title line\n.include spice/segment.spice\n.end\n")
    assert text.splitlines()[:3] == ["title line", ".include header.spice", ".include cells.spice"]


def test_deck_with_own_includes_kept():
    deck = "title\n.include header.spice\n.include cells.spice\n.end\n"
    assert run_deck(deck) == deck


def test_deck_with_own_cell_fails():
    with pytest.raises(LaneError, match="build/xschem/pad_esd.spice"):
        run_deck("title\n.include build/xschem/pad_esd.spice\n.end\n")


def test_deck_setting_corner_parameter_fails():
    header = "* slow\n.param MC_MM_SWITCH=0\n.temp 85\n.param vdd=1.71\n"
    with pytest.raises(LaneError, match="sets vdd"):
        run_deck("title\n.param vdd=1.8\n.param rload=100\n.end\n", header)
    with pytest.raises(LaneError, match="sets vdd"):
        run_deck("title\n.param rload = 100 vdd = 1.8\n.end\n", header)
    assert "rload" in run_deck("title\n.param rload=100\n.end\n", header)


def test_figures_once():
    log = "sdd22_db_1ghz = -21.1\nvp_hi               =  1.234e+00\nnoise\n"
    assert figures_of(log, ["sdd22_db_1ghz"], "deck") == [("sdd22_db_1ghz", -21.1)]
    with pytest.raises(LaneError, match="0 times"):
        figures_of(log, ["swing_vppd"], "deck")
    with pytest.raises(LaneError, match="2 times"):
        figures_of(log + "sdd22_db_1ghz = -20\n", ["sdd22_db_1ghz"], "deck")


# ------------------------------------------------------------------------------
# Every bench that holds pad_esd fails without the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command", [["lane.py", "link"], ["lane.py", "model"], ["rail.py"],
                                     ["pad_bench.py", "slots"], ["pad_bench.py", "return_loss"],
                                     ["pad_bench.py", "pad_cap"]])
def test_bench_fails_without_table(tmp_path, command):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* header\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.71",
                   "SIGNOFF_CORNER": "slow", "SIGNOFF_CAP": "high",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    script = ROOT / "benches" / command[0]
    result = subprocess.run([sys.executable, str(script), *command[1:]], cwd=tmp_path,
                            capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode != 0
    assert "pad_esd_wiring.txt is missing" in result.stderr
    assert not (tmp_path / "run" / "cells.spice").exists()
