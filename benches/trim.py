#!/usr/bin/env python3
"""Trim bench"""

import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 1.80
TRIM_POINT = (3.3, 27, 1e-3)
SUPPLIES = (3.0, 3.6)
TEMPERATURES = (-40, -15, 27, 60, 80, 105)
LOADS = (0.0, 5e-3)
WORDS = range(-16, 16)
LEVELS = ["design/vref.spice", "design/regulator.spice", "design/fuse_read.spice", "design/ferrovdc.spice"]
SAVED = ["v(vint)", "v(xdut.vref)", "v(xdut.vref_ss)", "v(xdut.fb)"]

# A point is accepted only with VREF within VREF_BAND of its settled value at that temperature, the
# soft start over (VREF_SS equal to VREF) and the loop regulating. FB_BAND covers the amplifier's
# offset in a mismatch sample and its finite gain at 5 mA, and nothing of a railed loop.
VREF_BAND = 0.5e-3
SOFT_START_BAND = 0.1e-3
FB_BAND = 20e-3
SETTLE_BAND = 50e-6

# Continuation timing: sources move between RAMP_START and RAMP_END, and the point is read over the
# last READ of RUN_END, against the same window SETTLE_GAP earlier
RAMP_START = 20e-6
RAMP_END = 220e-6
RUN_END = 3e-3
READ = 100e-6
SETTLE_GAP = 500e-6

# Power-up timing: the word is applied at 1 mA once the soft start is over, then supply and load move
WORD_AT = 400e-6
POWER_RAMP = (800e-6, 1000e-6)
POWER_END = 3.5e-3
REFERENCE_END = 600e-6

Point = namedtuple("Point", "word supply temperature load")
State = namedtuple("State", "vint vref vref_ss fb how")

FIGURES = r"vint=(\S+) vref=(\S+) vref_ss=(\S+) fb=(\S+)"
SETTLED = re.compile(rf"^settled vint_early=(\S+) {FIGURES}$", re.M)
REFERENCE = re.compile(r"^reference vref_early=(\S+) vref=(\S+)$", re.M)


def say(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def describe(point):
    return f"word {point.word:+d}, {point.supply:g} V, {point.temperature:g} C, {point.load * 1e3:g} mA"


def netlist(name, sources, nodeset=True):
    """The whole circuit with the logic's outputs held by sources.

    Only source values change between decks and runs, so a mismatch sample keeps its draw, and the
    devices are the power-up bench's in the same order.
    """
    lines = [f"* ferrovdc trim, {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", *(f".include {ROOT / level}" for level in LEVELS), ""]
    lines += ["* supply, output and load",
              f"vsup vddh 0 {sources['supply']}",
              "cout vint vesr 1u",
              "resr vesr 0 0.1",
              # The load fades out below 0.2 V, so no operating point has it pull VINT negative
              f"vload load_set 0 {sources['load']}",
              "bload vint 0 i=v(load_set)*min(1, max(v(vint), 0)/0.2)", ""]
    lines.append("* intact fuses and idle sense path")
    for index in range(4, -1, -1):
        lines.append(f"xfuse{index} fuse{index} 0 sky130_fd_pr__res_generic_po w=1 l=3.6")
    for pin in ["sen_d", "sel4_d", "sel3_d", "sel2_d", "sel1_d", "sel0_d", "bleed_d"]:
        lines.append(f"r{pin} {pin} 0 1k")
    lines += ["", "* trim word through 1 kohm"]
    for index, line in zip(range(4, -1, -1), sources["bits"]):
        lines += [f"vtrim{index} trim{index}_src 0 {line}", f"rtrim{index} trim{index}_src trim{index}_d 1k"]
    lines += ["", "xdut vddh 0 vint fuse4 fuse3 fuse2 fuse1 fuse0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d",
              "+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d comp pgood ferrovdc", ""]
    if nodeset:
        # Start operating points near regulation; every point is still checked against the
        # settled reference, so a false state cannot pass.
        lines += [".nodeset v(vint)=1.8 v(xdut.vref)=0.595 v(xdut.vref_ss)=0.595 v(xdut.fb)=0.595", ""]
    return lines


def bit_levels(word):
    return [1.8 * bit for bit in measure.word_bits(word)]


def op_deck(name, folder, points):
    """Operating points, one after another in one process."""
    lines = netlist(name, {"supply": f"dc {TRIM_POINT[0]}", "load": "dc 0", "bits": ["dc 0"] * 5})
    lines.append(".control")
    for index, point in enumerate(points):
        lines += ["destroy all", f"option temp={point.temperature}", f"alter vsup dc={point.supply}",
                  f"alter vload dc={point.load}"]
        lines += [f"alter vtrim{bit} dc={level:g}" for bit, level in zip(range(4, -1, -1), bit_levels(point.word))]
        lines += [f'echo "begin {index}"', "op", "let vint_now = v(vint)", "let vref_now = v(xdut.vref)",
                  "let vref_ss_now = v(xdut.vref_ss)", "let fb_now = v(xdut.fb)",
                  f'echo "point {index} vint=$&vint_now vref=$&vref_now vref_ss=$&vref_ss_now fb=$&fb_now"']
    lines += [".endc", ".end", ""]
    return write(folder, name, lines)


def ramp(start, stop, begin, end):
    return f"pwl(0 {start:g} {begin:g} {start:g} {end:g} {stop:g})"


def transient_deck(name, folder, anchor, point):
    """Move from a converged anchor to the point in time, and let the loop settle."""
    bits = [ramp(old, new, RAMP_START, RAMP_START + 10e-9) for old, new in
            zip(bit_levels(anchor.word), bit_levels(point.word))]
    sources = {"supply": ramp(anchor.supply, point.supply, RAMP_START, RAMP_END),
               "load": ramp(anchor.load, point.load, RAMP_START, RAMP_END), "bits": bits}
    lines = netlist(name, sources)
    lines += settle_control(point.temperature, RUN_END)
    return write(folder, name, lines)


def power_up_deck(name, folder, point):
    """Power up at the point's temperature, apply the word at 1 mA, then move supply and load."""
    bits = [ramp(0, level, WORD_AT, WORD_AT + 10e-9) for level in bit_levels(point.word)]
    supply = f"pwl(0 0 50u {TRIM_POINT[0]:g} {POWER_RAMP[0]:g} {TRIM_POINT[0]:g} {POWER_RAMP[1]:g} {point.supply:g})"
    sources = {"supply": supply, "load": ramp(TRIM_POINT[2], point.load, *POWER_RAMP), "bits": bits}
    lines = netlist(name, sources, nodeset=False)
    lines += settle_control(point.temperature, POWER_END)
    return write(folder, name, lines)


def settle_control(temperature, end):
    read = end - READ
    early = read - SETTLE_GAP
    lines = [".control", f"option temp={temperature}", "save " + " ".join(SAVED), f"tran 1u {end:g} 0 2u",
             f"meas tran vint_early avg v(vint) from={early:g} to={early + READ:g}"]
    for name, vector in zip(["vint_now", "vref_now", "vref_ss_now", "fb_now"], SAVED):
        lines.append(f"meas tran {name} avg {vector} from={read:g} to={end:g}")
    lines += ['echo "settled vint_early=$&vint_early vint=$&vint_now vref=$&vref_now '
              'vref_ss=$&vref_ss_now fb=$&fb_now"', ".endc", ".end", ""]
    return lines


def reference_deck(folder, temperature):
    """Power up at the temperature and read the settled reference."""
    name = f"reference_{temperature:g}C"
    sources = {"supply": f"pwl(0 0 50u {TRIM_POINT[0]:g})", "load": f"dc {TRIM_POINT[2]:g}", "bits": ["dc 0"] * 5}
    lines = netlist(name, sources, nodeset=False)
    end = REFERENCE_END
    lines += [".control", f"option temp={temperature}", "save v(xdut.vref)", f"tran 1u {end:g} 0 1u",
              f"meas tran vref_early avg v(xdut.vref) from={end - 120e-6:g} to={end - 100e-6:g}",
              f"meas tran vref_now avg v(xdut.vref) from={end - 20e-6:g} to={end:g}",
              'echo "reference vref_early=$&vref_early vref=$&vref_now"', ".endc", ".end", ""]
    return write(folder, name, lines)


def write(folder, name, lines):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def simulate(path):
    """Run one deck in its own ngspice process; stdout is line-buffered so that notes stay in order."""
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=path.parent,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    path.with_suffix(".log").write_text(done.stdout)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {done.returncode} on {path.name}")
    return done.stdout


def failed(text):
    return [line for line in text.splitlines() if any(word in line.lower() for word in measure.SIMULATOR_TROUBLE)]


def number(text):
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"ngspice printed {text} for a figure") from None


def run_batch(folder, name, points):
    """Operating points in one process, up to the first that fails.

    Returns the states before the failure, the failed point or None, and the points after it,
    which must be run again in a fresh process because ngspice's later results cannot be trusted.
    """
    text = simulate(op_deck(name, folder, points))
    found, failure, line = measure.operating_points(text, len(points))
    states = {points[index]: State(figures["vint"], figures["vref"], figures["vref_ss"], figures["fb"],
                                   "operating point") for index, figures in found.items()}
    if failure is None:
        return states, None, []
    say(f"{describe(points[failure])}: {line}")
    return states, points[failure], points[failure + 1:]


def problem(state, true_vref):
    return measure.regulation_problem(state.vref, state.vref_ss, state.fb, true_vref,
                                      VREF_BAND, SOFT_START_BAND, FB_BAND)


def anchors(point, solved):
    """Converged neighbours to continue from: same temperature, then same load, supply and word first."""
    same = [other for other in solved if other.temperature == point.temperature and other != point]
    return sorted(same, key=lambda other: (other.word != point.word, other.load != point.load,
                                           other.supply != point.supply, abs(other.word - point.word),
                                           abs(other.load - point.load), abs(other.supply - point.supply)))


def settled_state(path, how):
    text = simulate(path)
    trouble = failed(text)
    if trouble:
        raise measure.MeasureError(f"{path.name}: {trouble[0]}")
    found = SETTLED.search(text)
    if not found:
        raise measure.MeasureError(f"{path.name} printed no settled point")
    early, vint, vref, vref_ss, fb = map(number, found.groups())
    if abs(vint - early) > SETTLE_BAND:
        raise measure.MeasureError(f"{path.name}: VINT still moves {(vint - early) * 1e6:+.0f} uV in "
                                   f"{SETTLE_GAP * 1e6:g} us")
    return State(vint, vref, vref_ss, fb, how)


def continue_point(folder, point, solved, true_vref, tag):
    """Reach a point that the operating point missed: from a converged neighbour, else by a power-up."""
    attempts = [(f"{tag}_from_{index}", transient_deck(f"{tag}_from_{index}", folder, anchor, point),
                 f"settled from {describe(anchor)}") for index, anchor in enumerate(anchors(point, solved)[:2])]
    for name, path, how in attempts + [(f"{tag}_power_up", None, "settled after a power-up")]:
        if path is None:
            path = power_up_deck(name, folder, point)
        try:
            state = settled_state(path, how)
        except measure.MeasureError as error:
            say(f"{describe(point)}: {error}")
            continue
        reason = problem(state, true_vref)
        if reason is None:
            say(f"{describe(point)}: {state.vint:.4f} V, {how}")
            return state
        say(f"{describe(point)}: {name}: {reason}")
    raise measure.MeasureError(f"no regulating state found at {describe(point)}")


def solve(folder, name, points, true_vref, solved):
    """States of every point: operating points first, continuation for those that fail or are false."""
    states, pending, missed, batch = {}, list(points), [], 0
    while pending:
        batch += 1
        say(f"running {name}_{batch}, {len(pending)} operating points")
        found, failure, pending = run_batch(folder, f"{name}_{batch}", pending)
        states.update(found)
        if failure is not None:
            missed.append(failure)
    for point, state in list(states.items()):
        reason = problem(state, true_vref[point.temperature])
        if reason:
            say(f"{describe(point)}: {reason}")
            del states[point]
            missed.append(point)
    for index, point in enumerate(missed):
        pool = {**solved, **states}
        states[point] = continue_point(folder, point, pool, true_vref[point.temperature], f"{name}_continue_{index}")
    return states


def settled_reference(folder, temperature):
    path = reference_deck(folder, temperature)
    text = simulate(path)
    trouble = failed(text)
    found = REFERENCE.search(text)
    if trouble or not found:
        raise measure.MeasureError(f"{path.name}: {trouble[0] if trouble else 'no reference printed'}")
    early, vref = map(number, found.groups())
    if abs(vref - early) > SOFT_START_BAND:
        raise measure.MeasureError(f"VREF still moves {(vref - early) * 1e6:+.0f} uV at {temperature:g} C")
    say(f"settled VREF at {temperature:g} C: {vref:.5f} V")
    return vref


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply, temperature, load = TRIM_POINT

    # Settle the reference at each temperature, in its own process
    true_vref = {each: settled_reference(folder, each) for each in TEMPERATURES}

    # Sweep every word at the trim point
    sweep = solve(folder, "sweep", [Point(word, supply, temperature, load) for word in WORDS], true_vref, {})
    vint_by_word = {point.word: state.vint for point, state in sweep.items()}
    chosen = measure.nearest_word(vint_by_word, TARGET)
    say(f"word 0 gives {vint_by_word[0]:.4f} V, word {chosen:+d} gives {vint_by_word[chosen]:.4f} V")

    # Hold the chosen word over the ends of supply and load at each temperature, and at the trim
    # point's supply and load for the drift. Temperature only ever moves to the next one up, because
    # an operating point after a jump from 105 C to -40 C can fail to converge.
    window = []
    for each_temperature in TEMPERATURES:
        window += [Point(chosen, each_supply, each_temperature, each_load)
                   for each_supply in SUPPLIES for each_load in LOADS]
        window.append(Point(chosen, supply, each_temperature, load))
    results = solve(folder, "window", window, true_vref, sweep)
    worst = max(results, key=lambda point: measure.error_pct(results[point].vint, TARGET))
    say(f"worst point {describe(worst)}: {results[worst].vint:.4f} V")
    drift = measure.box_drift_ppm({point.temperature: state.vint for point, state in results.items()
                                   if point.supply == supply and point.load == load})
    fb_error = max(abs(state.fb - state.vref_ss) for state in [*sweep.values(), *results.values()])
    continued = [point for point, state in [*sweep.items(), *results.items()] if state.how != "operating point"]
    say(f"{len(continued)} of {len(sweep) + len(results)} points came from a settled transient")

    print(f"trim_word = {chosen}")
    print(f"vref_v = {sweep[Point(chosen, supply, temperature, load)].vref:.5f}")
    print(f"fb_error_mv = {fb_error * 1e3:.3f}")
    print(f"untrimmed_err_pct = {(vint_by_word[0] - TARGET) / TARGET * 100:.4f}")
    print(f"trim_err_pct = {measure.error_pct(vint_by_word[chosen], TARGET):.4f}")
    print(f"step_max_pct = {measure.largest_step_pct(vint_by_word):.4f}")
    print(f"range_low_pct = {(vint_by_word[-16] - vint_by_word[0]) / vint_by_word[0] * 100:.3f}")
    print(f"range_high_pct = {(vint_by_word[15] - vint_by_word[0]) / vint_by_word[0] * 100:.3f}")
    print(f"vint_err_pct = {measure.error_pct(results[worst].vint, TARGET):.4f}")
    print(f"drift_ppm = {drift:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
