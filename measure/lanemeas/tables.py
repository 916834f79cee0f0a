# ------------------------------------------------------------------------------
# tables.py                   ngspice table and sent-symbol readers
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_ROWS    = 16
MIN_SYMBOLS = 127
LEVEL_COUNT = 4


class MeasurementError(Exception):
    pass


@dataclass
class Wave:
    path:    Path
    time:    np.ndarray
    columns: dict


@dataclass
class Grid:
    anchor:      float
    step:        float
    first_index: int
    values:      dict

    def __len__(self):
        return len(next(iter(self.values.values())))


# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

def _open_text(path, what):
    path = Path(path)
    try:
        return path, path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{what} {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{what} {path} cannot be read: {error}") from None


def _match_column(names, wanted, path):
    if wanted in names:
        return names.index(wanted)
    folded = [name.lower() for name in names]
    if folded.count(wanted.lower()) == 1:
        return folded.index(wanted.lower())
    raise MeasurementError(
        f"{path}: no column {wanted!r} (columns are {' '.join(names)})")


def read_wave(path, columns, min_rows=MIN_ROWS):
    path, lines = _open_text(path, "waveform table")

    # header
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty waveform table")
    names = numbered[0][1].split()
    if names[0].lower() != "time":
        raise MeasurementError(
            f"{path}: first column is {names[0]!r}, not time "
            "(write the table with wr_vecnames and wr_singlescale set)")
    if len(set(names)) != len(names):
        raise MeasurementError(
            f"{path}: repeated column names (write the table with wr_singlescale set)")
    wanted = [_match_column(names, name, path) for name in columns]

    # rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)

    # time order
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(
            f"{path}:{numbered[bad + 1][0]}: time {time[bad]:.6e} s does not increase")

    return Wave(path, time, {name: data[:, index] for name, index in zip(columns, wanted)})


# ------------------------------------------------------------------------------
# Sent symbols
# ------------------------------------------------------------------------------

def read_symbols(path, min_count=MIN_SYMBOLS):
    path, lines = _open_text(path, "symbol file")
    symbols = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            level = int(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a level index") from None
        if not 0 <= level < LEVEL_COUNT:
            raise MeasurementError(f"{path}:{number}: level {level} is outside 0 to 3")
        symbols.append(level)
    if len(symbols) < min_count:
        raise MeasurementError(f"{path}: {len(symbols)} symbols, at least {min_count} needed")
    return np.array(symbols, dtype=int)


# ------------------------------------------------------------------------------
# Uniform grid
# ------------------------------------------------------------------------------

def resample(wave, anchor, step):
    # Grid points sit at anchor + k * step, so every sampling instant of a
    # delay on the 1/N UI raster lands exactly on a point and is never
    # interpolated twice.
    slack = 1e-6
    first = math.ceil((wave.time[0] - anchor) / step - slack)
    last = math.floor((wave.time[-1] - anchor) / step + slack)
    if last - first < 1:
        raise MeasurementError(f"{wave.path}: waveform shorter than one grid step")
    times = anchor + np.arange(first, last + 1) * step
    times = np.clip(times, wave.time[0], wave.time[-1])
    values = {name: np.interp(times, wave.time, column) for name, column in wave.columns.items()}
    return Grid(anchor, step, first, values)
