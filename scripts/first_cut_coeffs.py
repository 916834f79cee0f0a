#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# first_cut_coeffs.py         First-cut table coefficients from cursors
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

VDD = 1.8
COMPRESSION = 0.2
LEVELS = (-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0)
PRE_RANGE = (-0.40, 0.40)
POST_RANGE = (-0.60, 0.60)
COARSE_STEP = 0.01
FINE_STEP = 0.0025


class CursorError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cursor file
# ------------------------------------------------------------------------------

def read_cursors(path):
    """Cursors by index. Lines hold a value, or an index (n or h[n]) and a value.
    Bare values run from h[-1] on."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CursorError(f"{path}: {error.strerror}") from None

    cursors = {}
    next_index = -1
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) == 1:
            index, value = next_index, fields[0]
        elif len(fields) == 2:
            match = re.fullmatch(r"(?:h\[)?([+-]?\d+)\]?", fields[0])
            if not match:
                raise CursorError(f"{path}:{number}: bad cursor index '{fields[0]}'")
            index, value = int(match.group(1)), fields[1]
        else:
            raise CursorError(f"{path}:{number}: expected 'value' or 'index value'")
        try:
            value = float(value)
        except ValueError:
            raise CursorError(f"{path}:{number}: bad number '{value}'") from None
        if not math.isfinite(value):
            raise CursorError(f"{path}:{number}: value is not finite")
        if index in cursors:
            raise CursorError(f"{path}:{number}: cursor {index} given twice")
        cursors[index] = value
        next_index = index + 1

    for index in (-1, 0, 1):
        if index not in cursors:
            raise CursorError(f"{path}: cursor h[{index}] is missing")
    if cursors[0] <= 0.0 or any(abs(v) >= cursors[0] for i, v in cursors.items() if i):
        raise CursorError(f"{path}: h[0] must be positive and the largest cursor")
    return cursors


# ------------------------------------------------------------------------------
# Linear taps
# ------------------------------------------------------------------------------

def equalised(cursors, pre, post):
    """Cursors after the taps. The pre tap sends S[n+1], the post tap S[n-1]."""
    taps = {-1: pre, 0: 1.0, 1: post}
    result = {}
    for index, value in cursors.items():
        for shift, tap in taps.items():
            result[index + shift] = result.get(index + shift, 0.0) + tap * value
    return result


def worst_eye(cursors, pre, post):
    """Peak-distortion inner eye in volts per unit of full-scale drive."""
    response = equalised(cursors, pre, post)
    isi = sum(abs(value) for index, value in response.items() if index)
    return VDD * (2.0 / 3.0 * response[0] - 2.0 * isi) / (1.0 + abs(pre) + abs(post))


def best_taps(cursors):
    def grid(low, high, step):
        count = round((high - low) / step)
        return [low + step * n for n in range(count + 1)]

    def search(pre_range, post_range, step):
        return max((worst_eye(cursors, pre, post), pre, post)
                   for pre in grid(*pre_range, step) for post in grid(*post_range, step))

    _, pre, post = search(PRE_RANGE, POST_RANGE, COARSE_STEP)
    span = 2 * COARSE_STEP
    _, pre, post = search((pre - span, pre + span), (post - span, post + span), FINE_STEP)
    return round(pre, 4), round(post, 4)


# ------------------------------------------------------------------------------
# Compression pre-distortion
# ------------------------------------------------------------------------------

def compress(x, v0, compression):
    k = compression / (8.444 * v0 * v0)
    return x - k * max(x + v0, 0.0) ** 3


def invert(y, v0, compression):
    """x with compress(x) = y, on the rising branch below x = -v0 + 1/sqrt(3k)."""
    k = compression / (8.444 * v0 * v0)
    low, high = y - 10.0 * v0, -v0 + 1.0 / math.sqrt(3.0 * k)
    if compress(high, v0, compression) < y:
        raise CursorError("compression target is above the far end's largest output")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if compress(middle, v0, compression) < y:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_main(level):
    """a_main, b_main_main_2, e_main_2, e0 through four main levels."""
    odd_outer = 0.5 * (level[3] - level[0])
    odd_inner = 0.5 * (level[2] - level[1])
    even_outer = 0.5 * (level[3] + level[0])
    even_inner = 0.5 * (level[2] + level[1])
    cubic = 9.0 * (odd_outer - 3.0 * odd_inner) / 8.0
    square = 9.0 * (even_outer - even_inner) / 8.0
    return odd_outer - cubic, cubic, square, even_outer - square


def predistort(cursors, pre, post, v0, compression):
    """Main levels (table units) whose far-end means come out equally spaced.

    The outer main levels stay at -1 and +1 so the code range is kept, and
    the inner two move. Far-end means are the cursor sum of each level, with
    the even part's mean riding on every other cursor as an offset."""
    scale = VDD / (1.0 + abs(pre) + abs(post))
    gain_linear = cursors.get(1, 0.0) * pre + cursors.get(-1, 0.0) * post
    gain_rest = sum(value for index, value in cursors.items() if index)

    level = list(LEVELS)
    for _ in range(50):
        offset = scale * gain_rest * sum(level) / 4.0

        def far_x(index):
            return scale * (cursors[0] * level[index] + gain_linear * LEVELS[index]) + offset

        bottom = compress(far_x(0), v0, compression)
        top = compress(far_x(3), v0, compression)
        for index in (1, 2):
            target = bottom + (top - bottom) * index / 3.0
            x = invert(target, v0, compression)
            level[index] = ((x - offset) / scale - gain_linear * LEVELS[index]) / cursors[0]
    return level


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_coefficients(path, command, source, pre, post, main, v0, compression, eye):
    linear, cubic, square, constant = main
    rows = [
        ("a_pre", pre),
        ("a_main", linear),
        ("a_post", post),
        ("b_main_main_2", cubic),
        ("e_main_2", square),
        ("e0", constant),
    ]
    lines = [
        "# generated, do not edit: " + command,
        f"# cursors from {source}",
        f"# far end V0 {v0:.4f} V, compression {compression:g}",
        f"# peak-distortion inner eye {eye * 1e3:.1f} mV before compression",
    ]
    lines += [f"{name:<16}{value: .6f}" for name, value in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cursors", default="tests/cases/pulse_cursors.txt")
    parser.add_argument("--out", default="fw/coeffs/first_cut.txt")
    parser.add_argument("--compression", type=float, default=COMPRESSION)
    parser.add_argument("--v0", type=float, default=None,
                        help="far-end top level in volts (default VDD * h[0])")
    args = parser.parse_args(argv)

    try:
        cursors = read_cursors(args.cursors)
        if not 0.0 <= args.compression < 0.5:
            raise CursorError("compression must lie in 0 to 0.5")
        v0 = args.v0 if args.v0 is not None else VDD * cursors[0]
        if not v0 > 0.0:
            raise CursorError("V0 must be positive")
        pre, post = best_taps(cursors)
        eye = worst_eye(cursors, pre, post)
        level = predistort(cursors, pre, post, v0, args.compression)
    except CursorError as error:
        print(f"first_cut_coeffs: {error}", file=sys.stderr)
        return 1

    command = "python3 scripts/first_cut_coeffs.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    write_coefficients(args.out, command.strip(), args.cursors, pre, post,
                       fit_main(level), v0, args.compression, eye)
    print(f"taps pre {pre:+.4f} post {post:+.4f}, inner eye {eye * 1e3:.1f} mV, "
          f"main levels {', '.join(f'{v:+.4f}' for v in level)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
