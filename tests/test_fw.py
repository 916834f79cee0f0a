# ------------------------------------------------------------------------------
# test_fw.py                  Table builder and lane stimulus tests
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FW = ROOT / "fw"
CFLAGS = ["-O2", "-std=c11", "-Wall", "-Wextra", "-Werror"]
LIBRARY = sorted(str(p) for p in FW.glob("*.c") if p.name != "lane_stim.c")

LEVEL_OF_SYMBOL = {0: 0, 1: 1, 3: 2, 2: 3}
SYMBOL_OF_LEVEL = {level: symbol for symbol, level in LEVEL_OF_SYMBOL.items()}
LEVEL_VALUES = (-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0)
SEGMENT_UNITS = (1, 2, 4, 8, 16, 32, 32, 32)


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fw")
    stim = folder / "lane_stim"
    check = folder / "lut_check"
    subprocess.run(["gcc", *CFLAGS, "-o", str(stim), str(FW / "lane_stim.c"), *LIBRARY, "-lm"],
                   check=True)
    subprocess.run(["gcc", *CFLAGS, f"-I{FW}", "-o", str(check),
                    str(ROOT / "tests" / "fw" / "lut_check.c"), *LIBRARY, "-lm"], check=True)
    return {"stim": stim, "check": check}


def check_output(programs, *args):
    result = subprocess.run([str(programs["check"]), *map(str, args)],
                            capture_output=True, text=True, check=True)
    return result.stdout


def run_stim(programs, *args):
    return subprocess.run([str(programs["stim"]), *map(str, args)],
                          capture_output=True, text=True)


def read_numbers(path):
    lines = Path(path).read_text().splitlines()
    return [int(line) for line in lines if line and not line.startswith("#")]


def unpack_seg(word):
    """Eight codes of one SEG word, j = 0 first."""
    codes = []
    for j in range(8):
        stream, half = j % 4, j // 4
        bits = [(word >> (8 * g + 2 * stream + half)) & 1 for g in range(8)]
        thermometer = bits[5] + bits[6] + bits[7]
        assert bits[5:8] == sorted(bits[5:8], reverse=True), "thermometer not filled from T0"
        codes.append(32 * thermometer + sum(bits[g] << g for g in range(5)))
    return codes


# ------------------------------------------------------------------------------
# PRBS7 and Gray mapping
# ------------------------------------------------------------------------------

def test_prbs7_first_bits_and_period(programs):
    bits_text, word_line, symbol_line = check_output(programs, "prbs", 400).splitlines()
    bits = [int(b) for b in bits_text]

    # seed 1111111, b[n] = b[n-7] xor b[n-6] with the seed as b[-7..-1]
    assert bits_text.startswith("000000100000110000101")
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 400))
    assert all(bits[n] == bits[n + 127] for n in range(400 - 127))
    assert sum(bits[:127]) == 64

    word = int(word_line.split()[1], 16)
    assert word == sum(bit << n for n, bit in enumerate(bits[:32]))
    symbols = [int(s) for s in symbol_line.split()]
    assert symbols == [bits[2 * n] | bits[2 * n + 1] << 1 for n in range(16)]
    assert symbols[:7] == [0, 0, 0, 1, 0, 0, 3]


def test_gray_mapping(programs):
    rows = [line.split() for line in check_output(programs, "gray").splitlines()]
    assert [(int(r[0]), int(r[1])) for r in rows] == [(0, 0), (1, 1), (2, 3), (3, 2)]
    assert [float(r[2]) for r in rows] == pytest.approx([-1.0, -1 / 3, 1.0, 1 / 3], abs=1e-6)
    assert [int(r[3]) for r in rows] == [0, 1, 2, 3]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_reset_table(programs, tmp_path):
    assert run_stim(programs, "--reset-table", "--out", tmp_path).returncode == 0
    codes = read_numbers(tmp_path / "table.txt")
    assert len(codes) == 64
    by_symbol = {0: 0, 1: 42, 3: 85, 2: 127}
    assert codes == [by_symbol[(address >> 2) & 3] for address in range(64)]
    assert check_output(programs, "reset").split() == [str(c) for c in codes]


TAP_CASES = [
    # address {pre, main, post}, E = -0.125 pre + main - 0.0625 post, full scale 1.1875
    (0b00_10_00, 127),  # pre -1, main +1, post -1: E = +1.1875
    (0b10_10_10, 107),  # +1, +1, +1: E = 0.8125, 63.5 + 63.5 * 0.6842 = 106.95
    (0b10_01_00, 42),   # +1, -1/3, -1: E = -0.3958, 63.5 - 21.17 = 42.33
    (0b10_00_10, 0),    # +1, -1, +1: E = -1.1875
    (0b11_11_01, 80),   # +1/3, +1/3, -1/3: E = 0.3125, 63.5 + 16.71 = 80.21
]


@pytest.mark.parametrize("address, code", TAP_CASES)
def test_linear_taps_by_hand(programs, address, code):
    codes = [int(c) for c in check_output(programs, "taps", -0.125, 1, -0.0625).split()]
    assert codes[address] == code


def test_linear_taps_from_file(programs, tmp_path):
    coeffs = tmp_path / "taps.txt"
    coeffs.write_text("# three-tap FFE\na_pre  -0.125\na_main  1\na_post -0.0625  # post\n")
    assert run_stim(programs, "--coeffs", coeffs, "--out", tmp_path).returncode == 0
    codes = read_numbers(tmp_path / "table.txt")
    assert [codes[address] for address, _ in TAP_CASES] == [code for _, code in TAP_CASES]
    assert codes == [int(c) for c in check_output(programs, "taps", -0.125, 1, -0.0625).split()]


def test_full_scale_clamps(programs, tmp_path):
    coeffs = tmp_path / "scale.txt"
    coeffs.write_text("a_main 1\nfull_scale 0.5\n")
    assert run_stim(programs, "--coeffs", coeffs, "--out", tmp_path).returncode == 0
    codes = read_numbers(tmp_path / "table.txt")
    # main -1/3 gives 63.5 - 42.33 = 21.17, the outer levels clamp
    assert sorted(set(codes)) == [0, 21, 106, 127]


# ------------------------------------------------------------------------------
# Even terms against a one-sided compression
# ------------------------------------------------------------------------------

def test_even_terms_undo_top_compression(programs, tmp_path):
    v0, compression = 0.5, 0.2
    k = compression / (8.444 * v0 ** 2)

    def far_end(x):
        return x - k * max(x + v0, 0.0) ** 3

    # outer levels stay at -V0 and +V0, inner ones are solved by fixed point
    bottom, top = far_end(-v0), far_end(v0)
    levels = [-v0]
    for index in (1, 2):
        target = bottom + (top - bottom) * index / 3
        x = target
        for _ in range(200):
            x = target + k * (x + v0) ** 3
        levels.append(x)
    levels.append(v0)
    assert levels[1] == pytest.approx(-0.19557, abs=1e-4)
    assert levels[2] == pytest.approx(0.12684, abs=1e-4)

    # codes 63.5 + 63.5 x / V0 for x = -0.5, -0.19557, 0.12684, 0.5
    expected = [0, 39, 80, 127]

    lines = check_output(programs, "fit", *(x / v0 for x in levels)).splitlines()
    fitted = dict(line.split(None, 1) for line in lines)
    codes = [int(c) for c in fitted.pop("codes").split()]
    by_level = [codes[SYMBOL_OF_LEVEL[level] << 2] for level in range(4)]
    assert by_level == expected
    assert all(codes[a] == by_level[LEVEL_OF_SYMBOL[(a >> 2) & 3]] for a in range(64))

    # the even terms carry the asymmetry, an odd-only table could not
    assert float(fitted["e_main_2"]) > 0.05
    assert float(fitted["e0"]) < -0.05

    # same table through the coefficient file
    coeffs = tmp_path / "even.txt"
    coeffs.write_text("".join(f"{name} {value}\n" for name, value in fitted.items()))
    assert run_stim(programs, "--coeffs", coeffs, "--out", tmp_path).returncode == 0
    assert read_numbers(tmp_path / "table.txt") == codes

    # far-end eyes equal within one code step, the reset table's are not
    def eyes(table_levels):
        y = [far_end(v0 * (2 * c - 127) / 127) for c in table_levels]
        return [y[1] - y[0], y[2] - y[1], y[3] - y[2]]

    step = v0 * 2 / 127
    trained = eyes(by_level)
    assert max(trained) - min(trained) < step
    plain = eyes([0, 42, 85, 127])
    assert min(plain) / np.mean(plain) < 0.9


# ------------------------------------------------------------------------------
# Segments and SEG packing
# ------------------------------------------------------------------------------

def test_segment_split(programs):
    # 100 = 11 00100: m = 3 sets T0..T2, B2 set
    assert check_output(programs, "split", 100).strip() == "e4"
    # 63 = 01 11111: T0 and B0..B4
    assert check_output(programs, "split", 63).strip() == "3f"
    assert check_output(programs, "split", 64).strip() == "60"
    for code in (0, 1, 31, 32, 95, 96, 127):
        segment = int(check_output(programs, "split", code), 16)
        weight = sum(u for g, u in enumerate(SEGMENT_UNITS) if segment >> g & 1)
        complement = sum(u for g, u in enumerate(SEGMENT_UNITS) if not segment >> g & 1)
        assert (weight, complement) == (code, 127 - code)


def test_seg_packing_by_hand(programs):
    # code 100 at j = 5 (stream 1, half 1): bits 8g + 3 for g = 2, 5, 6, 7
    word = check_output(programs, "pack", 0, 0, 0, 0, 0, 100, 0, 0).strip()
    assert word == "0808080000080000"
    assert int(word, 16) == (1 << 19) | (1 << 43) | (1 << 51) | (1 << 59)

    # code 1 at j = 0 and code 16 at j = 7: bits 0 and 8 * 4 + 2 * 3 + 1
    assert check_output(programs, "pack", 1, 0, 0, 0, 0, 0, 0, 16).strip() == \
        f"{(1 << 0) | (1 << 39):016x}"


# ------------------------------------------------------------------------------
# Stimulus files
# ------------------------------------------------------------------------------

def test_stimulus_round_trip(programs, tmp_path):
    coeffs = tmp_path / "taps.txt"
    coeffs.write_text("a_pre -0.125\na_main 1\na_post -0.0625\n")
    result = run_stim(programs, "--coeffs", coeffs, "--symbols", 176, "--lead-in", 3,
                      "--out", tmp_path)
    assert result.returncode == 0, result.stderr

    words = (tmp_path / "seg.hex").read_text().split()
    assert len(words) == 3 + 176 // 8
    assert all(len(w) == 16 for w in words)
    assert words[:3] == ["0000ffffffffffff"] * 3

    table = read_numbers(tmp_path / "table.txt")
    sent = read_numbers(tmp_path / "sent.txt")
    assert (tmp_path / "sent.txt").read_text().startswith("#")
    assert len(sent) == 176
    assert sent[:7] == [0, 0, 0, 1, 0, 0, 2]

    bits = check_output(programs, "prbs", 2 * 177).split()[0]
    symbols = [int(bits[2 * n]) | int(bits[2 * n + 1]) << 1 for n in range(177)]
    assert sent == [LEVEL_OF_SYMBOL[s] for s in symbols[:176]]

    codes = [c for w in words[3:] for c in unpack_seg(int(w, 16))]
    for n in range(176):
        post = symbols[n - 1] if n else 0
        assert codes[n] == table[symbols[n + 1] << 4 | symbols[n] << 2 | post], n


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

BAD_FILES = {
    "unknown name":    "a_main 1\nb_main_pre_3 0.1\n",
    "bad number":      "a_main 1x\n",
    "missing value":   "a_main\n",
    "extra field":     "a_main 1 2\n",
    "given twice":     "a_main 1\na_main 1\n",
    "not finite":      "a_main nan\n",
    "zero full scale": "a_main 1\nfull_scale 0\n",
    "only comments":   "# nothing\n\n",
    "zero polynomial": "a_main 0\nfull_scale 1\n",
    "long line":       "a_main 1 " + "#" * 400 + "\n",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_coefficient_file_fails(programs, tmp_path, case):
    coeffs = tmp_path / "bad.txt"
    coeffs.write_text(BAD_FILES[case])
    result = run_stim(programs, "--coeffs", coeffs, "--out", tmp_path)
    assert result.returncode != 0
    assert result.stderr
    assert not (tmp_path / "seg.hex").exists()


BAD_ARGUMENTS = {
    "no table":         [],
    "both tables":      ["--reset-table", "--coeffs", "{good}"],
    "missing file":     ["--coeffs", "{missing}"],
    "too few symbols":  ["--reset-table", "--symbols", "160"],
    "not multiple":     ["--reset-table", "--symbols", "172"],
    "bad count":        ["--reset-table", "--symbols", "17x"],
    "negative lead-in": ["--reset-table", "--lead-in", "-1"],
    "no value":         ["--reset-table", "--symbols"],
    "unknown option":   ["--reset-table", "--verbose"],
    "missing folder":   ["--reset-table", "--out", "{missing}/out"],
}


@pytest.mark.parametrize("case", sorted(BAD_ARGUMENTS))
def test_bad_arguments_fail(programs, tmp_path, case):
    good = tmp_path / "good.txt"
    good.write_text("a_main 1\n")
    arguments = [a.format(good=good, missing=tmp_path / "missing")
                 for a in BAD_ARGUMENTS[case]]
    if "--out" not in arguments:
        arguments += ["--out", str(tmp_path)]
    result = run_stim(programs, *arguments)
    assert result.returncode != 0
    assert result.stderr


# ------------------------------------------------------------------------------
# First-cut coefficients
# ------------------------------------------------------------------------------

# made-up cursors of an 8 dB path, h[-1] first
CURSORS = "0.040\n0.280\n0.120\n0.045\n0.025\n0.016\n0.011\n0.008\n0.006\n0.004\n"


def first_cut(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "first_cut_coeffs.py"),
                           *map(str, args)], capture_output=True, text=True)


def far_end_means(table, cursors, v0, compression):
    """Mean far-end y by level over one PRBS7 pass of symbols."""
    bits = []
    state = 0x7F
    for _ in range(2 * 127 * 4):
        bit = (state >> 6 ^ state >> 5) & 1
        state = (state << 1 | bit) & 0x7F
        bits.append(bit)
    symbols = [bits[2 * n] | bits[2 * n + 1] << 1 for n in range(127 * 4)]
    drive = [1.8 * (2 * table[symbols[n + 1] << 4 | symbols[n] << 2 | symbols[n - 1]] - 127) / 127
             for n in range(1, len(symbols) - 1)]
    x = np.convolve(drive, cursors)[: len(drive)]
    k = compression / (8.444 * v0 ** 2)
    y = x - k * np.maximum(x + v0, 0.0) ** 3
    levels = np.array([LEVEL_OF_SYMBOL[s] for s in symbols[1:-1]])
    # cursor h[-1] comes first, so sample n + 1 belongs to symbol n
    sampled, levels = y[1 + 40:], levels[40:len(y) - 1]
    return [sampled[levels == level].mean() for level in range(4)]


def test_first_cut_equalises_made_up_channel(programs, tmp_path):
    cursors = tmp_path / "pulse_cursors.txt"
    cursors.write_text(CURSORS)
    out = tmp_path / "first_cut.txt"
    result = first_cut("--cursors", cursors, "--out", out)
    assert result.returncode == 0, result.stderr

    text = out.read_text()
    assert text.startswith("# generated")
    assert "scripts/first_cut_coeffs.py" in text.splitlines()[0]
    assert run_stim(programs, "--coeffs", out, "--out", tmp_path).returncode == 0
    table = read_numbers(tmp_path / "table.txt")
    assert min(table) == 0 and max(table) == 127

    values = [float(v) for v in CURSORS.split()]
    v0 = 1.8 * values[1]
    trained = np.diff(far_end_means(table, values, v0, 0.2))
    plain = np.diff(far_end_means([0, 0, 0, 0, 42, 42, 42, 42, 127, 127, 127, 127,
                                   85, 85, 85, 85] * 4, values, v0, 0.2))
    assert trained.min() / trained.mean() > 0.95
    assert plain.min() / plain.mean() < 0.9


@pytest.mark.parametrize("text", [
    "",
    "0.04\n0.28\n",
    "0.04\nabc\n0.1\n",
    "h[-1] 0.04\nh[0] 0.28\nh[0] 0.1\nh[1] 0.1\n",
    "0.04\n-0.28\n0.1\n",
    "0.04\n0.28\n0.1 0.2 0.3\n",
])
def test_first_cut_rejects_bad_cursors(tmp_path, text):
    cursors = tmp_path / "pulse_cursors.txt"
    cursors.write_text(text)
    result = first_cut("--cursors", cursors, "--out", tmp_path / "out.txt")
    assert result.returncode != 0
    assert not (tmp_path / "out.txt").exists()


def test_first_cut_missing_cursor_file(tmp_path):
    result = first_cut("--cursors", tmp_path / "none.txt", "--out", tmp_path / "out.txt")
    assert result.returncode != 0


def test_first_cut_file_is_current(tmp_path):
    out = tmp_path / "first_cut.txt"
    assert first_cut("--out", out).returncode == 0
    committed = (ROOT / "fw" / "coeffs" / "first_cut.txt").read_text().splitlines()
    fresh = out.read_text().splitlines()
    assert committed[1:] == fresh[1:], "regenerate fw/coeffs/first_cut.txt"
