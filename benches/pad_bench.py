#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pad_bench.py                decks holding pad_esd, with corner wiring
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from lane import LaneError, env, finish_ngspice, prepare_corner_run, start_ngspice
from pad_wiring import WiringError

BENCHES     = Path("benches")
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$",
                         re.MULTILINE)

# figures that each deck must print, and a script that measures its waveform
DECKS = {
    "pad_cap":     {"figures": ["pad_cap_ff"]},
    "pad_hbm":     {"figures": ["d1_forward_v", "d2_forward_v", "d1_esd_model_v", "d2_esd_model_v"]},
    "return_loss": {"figures": ["sdd22_db_1ghz", "zdiff_1mhz_ohm", "zdiff_1ghz_ohm", "side_ohm",
                                "swing_vppd", "common_mode_v", "edge_rise_ps", "edge_fall_ps"]},
    "slots":       {"figures": [], "post": BENCHES / "slots_post.py"},
    "clock_start": {"figures": ["clk250_edges", "pulses_min", "ck_pin_swing_v"]},
    "segment_skew": {"figures": ["seg_skew_ps", "txp_txn_skew_ps", "ser4_q_qb_skew_ps"]},
}


def fail(message):
    print(f"pad_bench: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def parameters(text):
    names = set()
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"]:
            names.update(word for word, following in zip(words[1:], words[2:]) if following == "=")
    return names


def run_deck(text, header=""):
    # The run folder's header.spice and cells.spice go in after the title line
    # of a deck that does not include them itself. A deck may not bring its
    # own copy of a cell, nor set a parameter of the corner's header, because
    # either would stand in place of the corner's.
    lines = text.splitlines()
    if not lines:
        raise LaneError("the deck is empty")
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and len(words) > 1 and "build/xschem" in words[1]:
            raise LaneError(f"the deck includes {words[1]}, a cell that cells.spice supplies")
    shared = sorted(parameters(text) & parameters(header))
    if shared:
        raise LaneError(f"the deck sets {', '.join(shared)}, which the corner's header sets")
    if not any(line.split()[:2] == [".include", "cells.spice"] for line in lines):
        lines[1:1] = [".include header.spice", ".include cells.spice"]
    return "\n".join(lines) + "\n"


def figures_of(text, names, source):
    found = FIGURE_LINE.findall(text)
    printed = [name for name, _ in found]
    for name in names:
        if printed.count(name) != 1:
            raise LaneError(f"{source} printed {name} {printed.count(name)} times, not once")
    return [(name, float(value)) for name, value in found if name in names]


def run_post(root, script, run_dir):
    result = subprocess.run([sys.executable, str(root / script)], cwd=root, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(run_dir)})
    (run_dir / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise LaneError(f"{script} exited with {result.returncode}, see {run_dir / 'post.log'}")
    figures = FIGURE_LINE.findall(result.stdout)
    if not figures:
        raise LaneError(f"{script} printed no figure")
    return [(name, float(value)) for name, value in figures]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1 or argv[0] not in DECKS:
        fail(f"usage: pad_bench.py {'|'.join(DECKS)}")
    bench = argv[0]
    settings = DECKS[bench]
    root = Path.cwd()
    try:
        run_dir, scaled, pad_ff = prepare_corner_run(root)
        deck = run_dir / f"{bench}.sp"
        deck.write_text(run_deck((root / BENCHES / deck.name).read_text(),
                                 Path(env("SIGNOFF_HEADER")).read_text()))
        text = finish_ngspice(deck, *start_ngspice(deck, run_dir), run_dir)
        figures = figures_of(text, settings["figures"], deck.name)
        if "post" in settings:
            figures += run_post(root, settings["post"], run_dir)
    except (LaneError, WiringError, OSError) as error:
        fail(str(error))

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"pad_wiring_ff = {pad_ff:.4f}")
    print(f"wiring_capacitors = {scaled}")


if __name__ == "__main__":
    main(sys.argv[1:])
