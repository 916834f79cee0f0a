#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# retime_window.py          retiming window of the 250 MHz domain
# ------------------------------------------------------------------------------

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from lane import (LaneError, child_cpu_s, env, finish_ngspice, prepare_corner_run, stage,
                  start_ngspice)
from pad_wiring import WiringError
from rail import read_columns
from slots_post import crossings as interpolated_crossings

UI            = 500e-12
FRAME         = 4 * UI
CYCLE         = 8 * UI
TPHASE        = 2e-9
PRBS_SEED     = 0x7F

# SEG changes midway between capture edges. The capture edge is taken 0.75 ns
# after the domain's CK180 edge, and the buffer's delay is taken off the source.
CAPTURE_AFTER = 0.75e-9
SEG_BUFFER    = 0.14e-9
SEG_EDGE      = 100e-12
SEG_AFTER_CLK250 = (0.3e-9, 2.7e-9)

COMPARE_FROM  = 9e-9
COMPARED_BITS = 64
STOP_AFTER    = 1e-9

# Shifts in ps. Each edge is bracketed by two steps PROBE either side of the
# edge predicted from the nominal step's serialiser inputs, then halved until
# the bracket is at most FINE_STEP. A side still error-free at its outer step
# moves out by LEAP up to SCAN_LIMIT. DATA_LAG, the lag of ser4's data path
# behind its pulse path (about 100 ps at typical), only places the probes.
PROBE         = 40
FINE_STEP     = 10
LEAP          = 100
SCAN_LIMIT    = 1500
MAX_STEPS     = 24
DATA_LAG      = 100e-12

POLARITY      = 1

PIN_TOLERANCE = 0.15
PIN_NAMES     = ("ck0", "ck180", "div0", "div180")
PIN_STANDIN   = {"ck0": 67.6, "ck180": 67.3, "div0": 6.8, "div180": 6.8}

WAVE_NAMES = ["time", "p0", "txp0", "txn0", "clk250_0", "xd0.s0"] + [f"xd0.xseg.y{k}" for k in range(4)]

PIN_LINE = re.compile(r"^retime pins (\S+) (\S+) (\S+) (\S+)\s*$")


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def prbs7(count, seed=PRBS_SEED):
    # x^7 + x^6 + 1, the feedback bit is the output bit, as fw/prbs7.c
    state = seed & 0x7F
    if state == 0:
        raise LaneError("a PRBS7 seed of zero never leaves zero")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def seg_words(bits):
    # Input 2k + h of a segment carries symbol k + 4h of each 250 MHz cycle.
    words = []
    for start in range(0, len(bits) - 7, 8):
        symbols = bits[start:start + 8]
        words.append([symbols[index // 2 + 4 * (index % 2)] for index in range(8)])
    return words


def first_capture(shift):
    return TPHASE + 1e-9 + shift + CAPTURE_AFTER


def seg_points(levels, shift, vdd):
    # word m is held from capture m - 1 plus half a cycle
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = first_capture(shift) + index * CYCLE - CYCLE / 2 - SEG_BUFFER
            points.append((centre - SEG_EDGE / 2, levels[index - 1] * vdd))
            points.append((centre + SEG_EDGE / 2, levels[index] * vdd))
    return points


# ------------------------------------------------------------------------------
# Generated part of the deck
# ------------------------------------------------------------------------------

def stop_time():
    return compare_span()[1] + STOP_AFTER


def word_count():
    return int(math.ceil((stop_time() - TPHASE) / CYCLE)) + 2


def pwl_lines(name, positive, points):
    lines = [f"{name} {positive} 0 pwl("]
    lines += [f"+ {t:.7e} {v:.7e}" for t, v in points]
    lines.append("+ )")
    return lines


def domain_lines(index, shift, words, vdd):
    start = TPHASE + shift
    if start < 100e-12:
        raise LaneError(f"a shift of {shift * 1e12:.0f} ps starts before the run")
    lines = [f"* domain {index}, shifted {shift * 1e12:+.1f} ps",
             f"vck0_{index}   d{index}_ck0   0 pulse(0 {vdd} {start - 25e-12:.7e} 50p 50p 0.95n 2n)",
             f"vck180_{index} d{index}_ck180 0 pulse(0 {vdd} {start + 1e-9 - 25e-12:.7e} 50p 50p 0.95n 2n)",
             f"vrst_{index}   d{index}_rst   0 pwl(0 0 {start + 0.4e-9:.7e} 0 {start + 0.5e-9:.7e} {vdd})"]
    for bit in range(8):
        levels = [word[bit] for word in words]
        lines += pwl_lines(f"vq{bit}_{index}", f"d{index}_q{bit}", seg_points(levels, shift, vdd))
    lines.append(f"xd{index} d{index}_ck0 d{index}_ck180 d{index}_rst")
    lines.append("+ " + " ".join(f"d{index}_q{bit}" for bit in range(8)))
    lines.append(f"+ p0 p1 p2 p3 pb0 pb1 pb2 pb3 txp{index} txn{index} clk250_{index} vdd retime_domain")
    lines.append(f".nodeset v(xd{index}.xseg.xser.xq)=0 v(xd{index}.xseg.xser.xb)={vdd}")
    return lines


def write_steps(path, shift, vdd):
    words = seg_words(prbs7(8 * word_count()))
    lines = ["* retime_steps.spice written by retime_window.py for one run",
             f".csparam tphase = {TPHASE!r}",
             f".csparam tstop = {stop_time()!r}",
             f".csparam shift = {shift!r}",
             f".param tphase = {TPHASE!r}"]
    lines += [f".param {name} = {PIN_STANDIN[pin] * 1e-15!r}" for name, pin in
              (("pg_ck0", "ck0"), ("pg_ck180", "ck180"), ("div_ck0", "div0"), ("div_ck180", "div180"))]
    lines += domain_lines(0, shift, words, vdd)
    saved = ["v(vdd)", "v(p0)", "i(vpin_ck0)", "i(vpin_ck180)", "i(v.xd0.vpin_div0)",
             "i(v.xd0.vpin_div180)", "v(txp0)", "v(txn0)", "v(clk250_0)", "v(xd0.s0)"]
    saved += [f"v(xd0.xseg.y{k})" for k in range(4)]
    lines.append(".save " + " ".join(saved))
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction=0):
    return interpolated_crossings(time, value, level, direction)[0]


def pulse_rises(time, p0, vdd):
    # every P0 rise after the phases start, regular over the compared span
    rises = crossings(time, p0, vdd / 2, +1)
    rises = rises[rises > TPHASE]
    start, stop = compare_span()
    inside = rises[(rises >= start - FRAME) & (rises <= stop + FRAME)]
    if len(inside) < 2:
        raise LaneError(f"P0 rises {len(inside)} times around the compared span")
    periods = np.diff(inside)
    if np.max(np.abs(periods - FRAME)) > 10e-12:
        raise LaneError(f"P0 periods run from {np.min(periods) * 1e12:.1f} to "
                        f"{np.max(periods) * 1e12:.1f} ps, not {FRAME * 1e12:.0f} ps")
    return rises


def grid_phase(time, difference, rises, start, stop):
    # Mean phase of the pair's zero crossings after each P0 rise, modulo a UI.
    # The UI centre lies half a UI after it.
    times = crossings(time, difference, 0.0)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 8:
        raise LaneError(f"the nominal pair crosses zero {len(times)} times in the compared span")
    frame = np.searchsorted(rises, times, side="right") - 1
    times, frame = times[frame >= 0], frame[frame >= 0]
    angles = 2 * math.pi * ((times - rises[frame]) % UI) / UI
    mean = complex(np.mean(np.cos(angles)), np.mean(np.sin(angles)))
    if abs(mean) < 0.9:
        raise LaneError(f"the nominal crossings spread over the UI (vector strength {abs(mean):.2f})")
    return (math.atan2(mean.imag, mean.real) % (2 * math.pi)) * UI / (2 * math.pi)


def sample_levels(time, difference, rises, centre):
    # level at each UI centre of the compared span, by pulse-grid index
    start, _ = compare_span()
    first = int(np.searchsorted(rises, start))
    levels = {}
    for index in range(4 * first, 4 * first + COMPARED_BITS):
        frame, slot = divmod(index, 4)
        at = rises[frame] + slot * UI + centre if frame < len(rises) else math.inf
        if at > time[-1]:
            raise LaneError(f"the run ends before UI {index} of the pulse grid")
        levels[index] = float(np.interp(at, time, difference))
    return levels


def bit_errors(levels, sent, latency, polarity=1):
    # wrong decisions, bits compared and the smallest signed level
    errors = 0
    compared = 0
    worst = math.inf
    for index, level in sorted(levels.items()):
        symbol = index - latency
        if symbol < 0 or symbol >= len(sent):
            continue
        signed = polarity * level * (1 if sent[symbol] else -1)
        errors += signed <= 0
        compared += 1
        worst = min(worst, signed)
    return errors, compared, worst


def find_latency(levels, sent, polarity, latencies):
    # latency in UI with the fewest errors; every candidate must compare
    # exactly as many bits, so that no latency wins by comparing fewer
    best = None
    for latency in latencies:
        errors, compared, _ = bit_errors(levels, sent, latency, polarity)
        if compared != len(levels):
            raise LaneError(f"latency {latency} UI leaves {len(levels) - compared} bits without a sent bit")
        if best is None or errors < best[1]:
            best = (latency, errors)
    return best


def change_phases(time, value, vdd, rises, start, stop, centre):
    # times where value crosses mid-rail, after the P0 rise, folded into a
    # pulse period around centre
    times = crossings(time, value, vdd / 2)
    times = times[(times >= start) & (times <= stop)]
    if len(times) == 0:
        raise LaneError("a serialiser input does not change in the compared span")
    frame = np.searchsorted(rises, times, side="right") - 1
    if np.any(frame < 0):
        raise LaneError("a serialiser input changes before the first P0 rise")
    phases = times - rises[frame]
    return (phases - centre + FRAME / 2) % FRAME + centre - FRAME / 2


def table_margin(pair_phases):
    # Streams 0 and 1 must not change from 0 to 1.0 ns after P0, streams 2
    # and 3 from 1.0 to 2.0 ns; each pair's changes are folded around its
    # nominal change time, 1.5 and 0.5 ns.
    low01, high01 = min(pair_phases[0]), max(pair_phases[0])
    low23, high23 = min(pair_phases[1]), max(pair_phases[1])
    return min(low01 - 1.0e-9, 2.0e-9 - high01, low23 - 0.0, 1.0e-9 - high23)


def seg_offsets(time, clk250, seg, vdd, start, stop):
    # each SEG change after the last CLK250 rise before it
    rises = crossings(time, clk250, vdd / 2, +1)
    changes = crossings(time, seg, vdd / 2)
    changes = changes[(changes >= start) & (changes <= stop)]
    offsets = []
    for change in changes:
        before = rises[rises < change]
        if len(before) == 0:
            raise LaneError("SEG changes before the first CLK250 rise")
        offsets.append(change - before[-1])
    if not offsets:
        raise LaneError("SEG does not change in the compared span")
    return min(offsets), max(offsets)


# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

def window_edges(results):
    # results: shift in ps -> errors. Walks out from 0 on each side and gives
    # (last error-free shift, first shift with errors or None) per side.
    if results.get(0) is None:
        raise LaneError("the nominal step was not simulated")
    if results[0] != 0:
        raise LaneError(f"the nominal step has {results[0]} bit errors, so no window holds it")
    sides = []
    for sign in (-1, +1):
        passed, failed = 0, None
        for shift in sorted((s for s in results if s * sign > 0), key=abs):
            if results[shift] == 0:
                passed = shift
            else:
                failed = shift
                break
        sides.append((passed, failed))
    return sides


def predicted_edges(pairs):
    # Shifts at which a serialiser input change reaches the centre of the slot
    # that reads it: stream 1 (slot 1) and stream 3 (slot 3) for the early
    # edge, stream 0 (slot 0) and stream 2 (slot 2) for the late one. The
    # pairs change together, so each pair's earliest and latest change count.
    early = max(1.5 * UI - np.min(pairs[0]), 3.5 * UI - FRAME - np.min(pairs[1]))
    late = min(FRAME + 0.5 * UI - np.max(pairs[0]), 2.5 * UI - np.max(pairs[1]))
    return early - DATA_LAG, late - DATA_LAG


def search_side(probe, results, guess, sign):
    # probe(shift) simulates one step and returns its errors
    inner = round(sign * max(abs(guess) - PROBE, FINE_STEP))
    outer = round(sign * min(abs(guess) + PROBE, SCAN_LIMIT))
    for shift in (inner, outer):
        if shift not in results:
            results[shift] = probe(shift)
    while True:
        passed, failed = window_edges(results)[(sign + 1) // 2]
        if failed is None:
            if abs(passed) >= SCAN_LIMIT:
                return
            shift = sign * min(abs(passed) + LEAP, SCAN_LIMIT)
        elif abs(failed - passed) > FINE_STEP:
            shift = round((passed + failed) / 2)
        else:
            return
        results[shift] = probe(shift)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(root, run_dir, shift, vdd, number):
    stage(f"retime_window: step {number}, shift {shift:+.0f} ps")
    write_steps(run_dir / "retime_steps.spice", shift * 1e-12, vdd)
    wave_path = run_dir / "retime_wave.txt"
    wave_path.unlink(missing_ok=True)
    deck = run_dir / "retime_window.sp"
    shutil.copy(root / "benches" / "retime_window.sp", deck)
    text = finish_ngspice(deck, *start_ngspice(deck, run_dir), run_dir)
    shutil.copy(run_dir / "retime_window.log", run_dir / f"retime_step_{number}.log")
    wave = read_columns(wave_path, WAVE_NAMES)
    if wave["time"][-1] < stop_time() - 1e-12:
        raise LaneError(f"step {number} ends at {wave['time'][-1] * 1e9:.2f} ns")
    return text, wave


def compare_span():
    # from the first P0 rise after COMPARE_FROM, COMPARED_BITS UI
    return COMPARE_FROM, COMPARE_FROM + FRAME + COMPARED_BITS * UI


def read_pins(text):
    for line in text.splitlines():
        match = PIN_LINE.match(line.strip())
        if match:
            try:
                return {name: float(value) for name, value in zip(PIN_NAMES, match.groups())}
            except ValueError:
                break
    raise LaneError("the run printed no clock pin charge")


def check_pins(pins):
    for name, measured in pins.items():
        standin = PIN_STANDIN[name]
        if not abs(measured - standin) <= PIN_TOLERANCE * measured:
            raise LaneError(f"the {name} clock pin takes {measured:.2f} fF, and its stand-in "
                            f"of {standin:.2f} fF is more than {PIN_TOLERANCE:.0%} away")


class Reference:
    # grid phase, latency and amplitude, found once on the nominal step
    def __init__(self, wave, sent, vdd):
        start, stop = compare_span()
        time = wave["time"]
        rises = pulse_rises(time, wave["p0"], vdd)
        difference = wave["txp0"] - wave["txn0"]
        self.centre = (grid_phase(time, difference, rises, start, stop) + UI / 2) % UI
        levels = sample_levels(time, difference, rises, self.centre)
        self.latency, errors = find_latency(levels, sent, POLARITY, range(0, min(levels) + 1))
        if errors:
            raise LaneError(f"the nominal step has {errors} bit errors at its best latency "
                            f"of {self.latency} UI, so no window holds it")
        self.amplitude = float(np.mean(np.abs(list(levels.values()))))


def evaluate(wave, reference, sent, vdd):
    # errors, bits compared and the smallest signed level over the amplitude
    time = wave["time"]
    rises = pulse_rises(time, wave["p0"], vdd)
    levels = sample_levels(time, wave["txp0"] - wave["txn0"], rises, reference.centre)
    errors, compared, worst = bit_errors(levels, sent, reference.latency, POLARITY)
    if compared != COMPARED_BITS:
        raise LaneError(f"{compared} bits compared, not {COMPARED_BITS}")
    return errors, compared, worst / reference.amplitude


def nominal_timing(wave, vdd):
    # serialiser input changes after P0, pair by pair, and SEG after CLK250
    start, stop = compare_span()
    time = wave["time"]
    rises = pulse_rises(time, wave["p0"], vdd)
    pairs = []
    for streams, centre in (((0, 1), 1.5e-9), ((2, 3), 0.5e-9)):
        pairs.append(np.concatenate([change_phases(time, wave[f"xd0.xseg.y{k}"], vdd, rises,
                                                   start, stop, centre) for k in streams]))
    low, high = seg_offsets(time, wave["clk250_0"], wave["xd0.s0"], vdd, start, stop)
    if not SEG_AFTER_CLK250[0] <= low <= high <= SEG_AFTER_CLK250[1]:
        raise LaneError(f"SEG changes {low * 1e9:.2f} to {high * 1e9:.2f} ns after CLK250, "
                        f"outside {SEG_AFTER_CLK250[0] * 1e9:.1f} to "
                        f"{SEG_AFTER_CLK250[1] * 1e9:.1f} ns")
    return pairs, (low, high)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def write_table(path, steps):
    lines = ["shift_ps,errors,compared,worst_level"]
    for shift in sorted(steps):
        errors, compared, worst = steps[shift]
        lines.append(f"{shift:.0f},{errors},{compared},{worst:.4f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    root = Path.cwd()
    try:
        run_dir, _, _ = prepare_corner_run(root)
        vdd = float(env("SIGNOFF_VDD"))
        kit = Path(env("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
        (run_dir / "retime_cells.spice").write_text(f".include {kit / 'sky130_fd_sc_hd.spice'}\n")
        start = child_cpu_s()
        sent = prbs7(8 * word_count())

        text, wave = simulate(root, run_dir, 0, vdd, 1)
        pins = read_pins(text)
        check_pins(pins)
        reference = Reference(wave, sent, vdd)
        steps = {0: evaluate(wave, reference, sent, vdd)}
        pairs, seg_range = nominal_timing(wave, vdd)
        guesses = [round(edge * 1e12) for edge in predicted_edges(pairs)]

        def probe(shift):
            if len(steps) >= MAX_STEPS:
                raise LaneError(f"the edges are not bracketed to {FINE_STEP} ps in {MAX_STEPS} steps")
            text, wave = simulate(root, run_dir, shift, vdd, len(steps) + 1)
            check_pins(read_pins(text))
            steps[shift] = evaluate(wave, reference, sent, vdd)
            errors, compared, worst = steps[shift]
            print(f"step {shift:+5.0f} ps: {errors} errors in {compared} bits, "
                  f"worst level {worst:+.3f}", flush=True)
            return errors

        results = {0: steps[0][0]}
        for guess, sign in zip(guesses, (-1, +1)):
            search_side(probe, results, guess, sign)

        write_table(run_dir / "retime_steps.csv", steps)
        (early, early_fail), (late, late_fail) = window_edges(results)
        for name, fail_at in (("early", early_fail), ("late", late_fail)):
            if fail_at is None:
                print(f"no {name} edge within {SCAN_LIMIT} ps, so its figure is the scan limit")
        print(f"retime_early_edge_ps = {early:.0f}")
        print(f"retime_late_edge_ps = {late:.0f}")
        print(f"retime_window_ps = {late - early:.0f}")
        print(f"retime_margin_ps = {min(late, -early):.0f}")
        print(f"retime_early_found = {int(early_fail is not None)}")
        print(f"retime_late_found = {int(late_fail is not None)}")
        if early_fail is not None:
            print(f"retime_early_bracket_ps = {early - early_fail:.0f}")
        if late_fail is not None:
            print(f"retime_late_bracket_ps = {late_fail - late:.0f}")
        print(f"retime_early_predicted_ps = {guesses[0]}")
        print(f"retime_late_predicted_ps = {guesses[1]}")
        print(f"retime_bits_compared = {COMPARED_BITS}")
        print(f"retime_steps = {len(steps)}")
        print(f"retime_latency_ui = {reference.latency}")
        print(f"retime_nominal_worst_level = {steps[0][2]:.3f}")
        print(f"retime_d01_change_ns = {np.min(pairs[0]) * 1e9:.3f}")
        print(f"retime_d01_change_last_ns = {np.max(pairs[0]) * 1e9:.3f}")
        print(f"retime_d23_change_ns = {np.min(pairs[1]) * 1e9:.3f}")
        print(f"retime_d23_change_last_ns = {np.max(pairs[1]) * 1e9:.3f}")
        print(f"retime_table_margin_ps = {table_margin(pairs) * 1e12:.0f}")
        print(f"retime_seg_after_clk250_ns = {seg_range[0] * 1e9:.2f}")
        print(f"retime_seg_after_clk250_last_ns = {seg_range[1] * 1e9:.2f}")
        for name in PIN_NAMES:
            print(f"retime_pin_{name}_ff = {pins[name]:.2f}")
        print(f"retime_cpu_minutes = {(child_cpu_s() - start) / 60:.2f}")
    except (LaneError, WiringError, OSError, ValueError) as error:
        print(f"retime_window: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
