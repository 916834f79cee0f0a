# ------------------------------------------------------------------------------
# test_channel.py             channel loss, delay and pulse response
# ------------------------------------------------------------------------------

import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "board" / "channel.spice"

LOSS_DB       = 8.0
LOSS_TOL_DB   = 0.3
SWEEP_ENDS    = {0.75: 6.0, 1.25: 10.0}
DELAY_NS      = 1.0
DELAY_TOL_NS  = 0.1
PULSE_WIDTH   = 500e-12
PULSE_EDGE    = 30e-12
PULSE_START   = 1e-9
PULSE_ERROR   = 0.02


# ------------------------------------------------------------------------------
# ngspice runs and their output
# ------------------------------------------------------------------------------

class SpiceOutputError(Exception):
    pass


def run_deck(folder, deck):
    """Run a deck with ngspice -b in folder and return its log."""
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SpiceOutputError(f"ngspice exited {result.returncode}\n{log}")
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "singular" in line.lower()]
    if bad:
        raise SpiceOutputError("ngspice reported:\n" + "\n".join(bad))
    return log


def read_columns(path, names, complex_values=False, min_rows=2):
    """Read a wrdata table with one scale column, checking every row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    width = 1 + len(names) * (2 if complex_values else 1)
    if not lines or len(lines[0]) != width:
        raise SpiceOutputError(f"{path} has no header of {width} columns")
    header = [name.lower() for name in lines[0][1:]]
    expected = [name.lower() for name in names
                for _ in range(2 if complex_values else 1)]
    if header != expected:
        raise SpiceOutputError(f"{path} holds {header}, not {expected}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise SpiceOutputError(f"{path} is garbled: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < min_rows or rows.shape[1] != width:
        raise SpiceOutputError(f"{path} has ragged or too few rows")
    if not np.all(np.isfinite(rows)):
        raise SpiceOutputError(f"{path} holds values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise SpiceOutputError(f"{path} scale does not rise")
    table = {"scale": rows[:, 0]}
    for index, name in enumerate(names):
        if complex_values:
            table[name] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
        else:
            table[name] = rows[:, 1 + index]
    return table


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def terminated_line(name, scale="loss_scale=1"):
    """One line between 50 ohm terminations, driven by a 1 V source."""
    return (f"V{name} src_{name} 0 dc 0 ac 1 "
            f"pulse(0 1 {PULSE_START} {PULSE_EDGE} {PULSE_EDGE} "
            f"{PULSE_WIDTH - PULSE_EDGE} 1)\n"
            f"Rsrc_{name} src_{name} in_{name} 50\n"
            f"X{name} in_{name} out_{name} channel_line {scale}\n"
            f"Rload_{name} out_{name} 0 50\n")


def loss_at_1ghz(folder, scales):
    """Insertion loss in dB at 1 GHz for each instance parameter string."""
    lines = "".join(terminated_line(f"l{index}", scale)
                    for index, scale in enumerate(scales))
    names = [f"v(out_l{index})" for index in range(len(scales))]
    deck = (f"channel loss\n.include {CHANNEL}\n{lines}"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"ac lin 1 1g 1g\nwrdata loss.txt {' '.join(names)}\n.endc\n.end\n")
    run_deck(folder, deck)
    table = read_columns(folder / "loss.txt", names, complex_values=True,
                         min_rows=1)
    return [-20 * math.log10(2 * abs(table[name][0])) for name in names]


def pulse_shape(frequency):
    """Spectrum of the source pulse (500 ps at half height, 30 ps edges)."""
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return (PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH)
            * np.sinc(frequency * PULSE_EDGE)
            * np.exp(-2j * math.pi * frequency * centre))


# ------------------------------------------------------------------------------
# Loss, split and delay
# ------------------------------------------------------------------------------

def test_insertion_loss_at_1ghz(tmp_path):
    (loss,) = loss_at_1ghz(tmp_path, ["loss_scale=1"])
    print(f"insertion_loss_1ghz = {loss:.3f} dB")
    assert abs(loss - LOSS_DB) <= LOSS_TOL_DB


def test_loss_follows_sweep_scale(tmp_path):
    scales = sorted(SWEEP_ENDS)
    losses = loss_at_1ghz(tmp_path, [f"loss_scale={scale}" for scale in scales])
    for scale, loss in zip(scales, losses):
        print(f"loss_scale {scale}: {loss:.3f} dB at 1 GHz")
        assert abs(loss - SWEEP_ENDS[scale]) <= LOSS_TOL_DB


def test_skin_and_dielectric_split(tmp_path):
    # a scale of zero would put zero-ohm and open elements in the ladder
    skin, dielectric = loss_at_1ghz(
        tmp_path, ["skin=1 dielectric=1e-6", "skin=1e-6 dielectric=1"])
    print(f"skin {skin:.3f} dB, dielectric {dielectric:.3f} dB at 1 GHz")
    assert 4.5 <= skin <= 5.5
    assert 2.5 <= dielectric <= 3.5


def test_delay_near_1ns(tmp_path):
    deck = (f"channel delay\n.include {CHANNEL}\n{terminated_line('d')}"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            "ac lin 200 5meg 1g\nwrdata delay.txt v(out_d)\n.endc\n.end\n")
    run_deck(tmp_path, deck)
    table = read_columns(tmp_path / "delay.txt", ["v(out_d)"], complex_values=True)
    phase = np.unwrap(np.angle(table["v(out_d)"]))
    delay = -phase[-1] / (2 * math.pi * table["scale"][-1]) * 1e9
    print(f"phase delay at 1 GHz = {delay:.3f} ns")
    assert abs(delay - DELAY_NS) <= DELAY_TOL_NS


# ------------------------------------------------------------------------------
# Pulse response against the inverse FFT of S21
# ------------------------------------------------------------------------------

def test_pulse_response_matches_s21(tmp_path):
    step = 5e6
    points = 8000
    stop = 30e-9
    deck = (f"channel pulse\n.include {CHANNEL}\n{terminated_line('p')}"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 2p {stop} 0 2p\nwrdata pulse.txt v(out_p)\n"
            f"ac lin {points} {step} {step * points}\nwrdata s21.txt v(out_p)\n"
            ".endc\n.end\n")
    run_deck(tmp_path, deck)
    pulse = read_columns(tmp_path / "pulse.txt", ["v(out_p)"], min_rows=1000)
    s21 = read_columns(tmp_path / "s21.txt", ["v(out_p)"], complex_values=True,
                       min_rows=points)

    # the lowest point of the sweep stands in for DC, where S21 is real
    frequency = np.concatenate([[0.0], s21["scale"]])
    assert np.allclose(np.diff(frequency), step, rtol=1e-6)
    low = s21["v(out_p)"][0]
    response = np.concatenate([[low.real], s21["v(out_p)"]])

    samples = 2 * points
    expected = np.fft.irfft(response * pulse_shape(frequency), n=samples) * samples * step
    time = np.arange(samples) / (samples * step)
    window = time <= stop
    simulated = np.interp(time[window], pulse["scale"], pulse["v(out_p)"])
    peak = np.max(np.abs(simulated))
    error = np.max(np.abs(simulated - expected[window])) / peak
    print(f"pulse peak {peak:.4f} V, largest error {100 * error:.3f} % of peak")
    assert peak > 0.1
    assert error <= PULSE_ERROR


# ------------------------------------------------------------------------------
# Output reader on bad input
# ------------------------------------------------------------------------------

def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_columns(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0 0.1\n 1e-12 nan\n",
    " time v(out)\n 0 0.1\n 1e-12 0.2 0.3\n",
    " time v(in)\n 0 0.1\n 1e-12 0.2\n",
    " time v(out)\n 0 0.1\n 1e-12 0.2x\n",
    " time v(out)\n 1e-12 0.1\n 0 0.2\n",
])
def test_reader_rejects_garbled_table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(SpiceOutputError):
        read_columns(path, ["v(out)"])


def test_failed_deck_is_an_error(tmp_path):
    with pytest.raises(SpiceOutputError):
        run_deck(tmp_path, "broken\nX1 a b no_such_subckt\n.control\n"
                           "set num_threads=1\nop\n.endc\n.end\n")


# ------------------------------------------------------------------------------
# Cursor file for the table builder
# ------------------------------------------------------------------------------

def read_cursors(path):
    cursors = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        index, value = line.split()
        cursors[int(index)] = float(value)
    if sorted(cursors) != list(range(-1, 11)):
        raise SpiceOutputError(f"{path} does not hold cursors -1 to 10")
    return cursors


def test_cursor_file_matches_the_deck(tmp_path):
    (tmp_path / "board").symlink_to(ROOT / "board")
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    result = subprocess.run(["ngspice", "-b", "board/pulse_response.sp"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    fresh = read_cursors(tmp_path / "tests" / "cases" / "pulse_cursors.txt")
    stored = read_cursors(ROOT / "tests" / "cases" / "pulse_cursors.txt")
    for index in fresh:
        assert stored[index] == pytest.approx(fresh[index], abs=1e-5)

    # the main cursor dominates and the post-cursors decay
    assert fresh[0] > 3 * fresh[1] > 3 * fresh[2] > 0
    assert fresh[0] > 10 * abs(fresh[-1])
