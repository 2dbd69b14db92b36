#!/usr/bin/env python3
"""Trim bench"""

import os
import re
import subprocess
import sys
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
RESULT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) vint=(\S+) vref=(\S+)$", re.M)


def say(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def deck(name, folder, points):
    """Operating points of the whole circuit with the logic's outputs held by sources.

    Each point is (word, supply, temperature, load). The netlist is the same for every point and
    every run, so a mismatch sample keeps its draw.
    """
    lines = [f"* ferrovdc trim, {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", *(f".include {ROOT / level}" for level in LEVELS), ""]
    lines += ["* supply, output and load",
              f"vsup vddh 0 dc {TRIM_POINT[0]}",
              "cout vint vesr 1u",
              "resr vesr 0 0.1",
              # The load fades out below 0.2 V, so no operating point has it pull VINT negative
              "vload load_set 0 dc 0",
              "bload vint 0 i=v(load_set)*min(1, max(v(vint), 0)/0.2)", ""]
    lines.append("* intact fuses and idle sense path")
    for index in range(4, -1, -1):
        lines.append(f"xfuse{index} fuse{index} 0 sky130_fd_pr__res_generic_po w=1 l=3.6")
    for pin in ["sen_d", "sel4_d", "sel3_d", "sel2_d", "sel1_d", "sel0_d", "bleed_d"]:
        lines.append(f"r{pin} {pin} 0 1k")
    lines += ["", "* trim word through 1 kohm"]
    for index in range(4, -1, -1):
        lines += [f"vtrim{index} trim{index}_src 0 dc 0", f"rtrim{index} trim{index}_src trim{index}_d 1k"]
    lines += ["", "xdut vddh 0 vint fuse4 fuse3 fuse2 fuse1 fuse0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d",
              "+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d comp ferrovdc", ""]
    # Start each operating point near regulation, because from zero some points at 3.6 V and 5 mA
    # fail gmin and source stepping and ngspice then falls back to a transient operating point.
    # VREF is still checked at every point, so a false bandgap state still fails the run.
    lines += [".nodeset v(vint)=1.8 v(xdut.vref)=0.595 v(xdut.vref_ss)=0.595 v(xdut.fb)=0.595", ".control"]
    for word, supply, temperature, load in points:
        lines += [f"option temp={temperature}", f"alter vsup dc={supply}", f"alter vload dc={load}"]
        lines += [f"alter vtrim{index} dc={1.8 * bit}" for index, bit in zip(range(4, -1, -1), measure.word_bits(word))]
        lines += ["op", "let vint_now = v(vint)", "let vref_now = v(xdut.vref)",
                  f'echo "point {word} {supply} {temperature} {load} vint=$&vint_now vref=$&vref_now"']
    lines += [".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def simulate(path, count):
    say(f"running {path.name}, {count} operating points")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    bad = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
           or "transient op" in line.lower() or "could not be simulated" in line.lower()]
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed on {path.name}: {bad[:2] or done.returncode}")
    points = [(int(word), float(supply), float(temperature), float(load), float(vint), float(vref))
              for word, supply, temperature, load, vint, vref in RESULT.findall(text)]
    if len(points) != count:
        raise measure.MeasureError(f"{path.name} gave {len(points)} of {count} operating points")
    for word, supply, temperature, load, vint, vref in points:
        if not 0.5 < vref < 0.7:
            raise measure.MeasureError(f"VREF is {vref:.3f} V at word {word}, {supply} V, {temperature} C: "
                                       "the bandgap settled in a false state")
    return points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply, temperature, load = TRIM_POINT

    # Sweep every word at the trim point
    points = simulate(deck("sweep", folder, [(word, supply, temperature, load) for word in WORDS]), len(WORDS))
    vint_by_word = {point[0]: point[4] for point in points}
    chosen = measure.nearest_word(vint_by_word, TARGET)
    say(f"word 0 gives {vint_by_word[0]:.4f} V, word {chosen:+d} gives {vint_by_word[chosen]:.4f} V")

    # Hold the chosen word over the ends of supply and load at each temperature, and at the trim
    # point's supply and load for the drift. Temperature only ever moves to the next one up, because
    # an operating point after a jump from 105 C to -40 C can fail to converge.
    window = []
    for each_temperature in TEMPERATURES:
        window += [(chosen, each_supply, each_temperature, each_load) for each_supply in SUPPLIES for each_load in LOADS]
        window.append((chosen, supply, each_temperature, load))
    results = simulate(deck("window", folder, window), len(window))
    worst = max(results, key=lambda point: measure.error_pct(point[4], TARGET))
    say(f"worst point {worst[1]} V, {worst[2]} C, {worst[3] * 1e3:g} mA: {worst[4]:.4f} V")
    drift = measure.box_drift_ppm({point[2]: point[4] for point in results
                                   if point[1] == supply and point[3] == load})

    print(f"trim_word = {chosen}")
    print(f"vref_v = {points[0][5]:.5f}")
    print(f"untrimmed_err_pct = {(vint_by_word[0] - TARGET) / TARGET * 100:.4f}")
    print(f"trim_err_pct = {measure.error_pct(vint_by_word[chosen], TARGET):.4f}")
    print(f"step_max_pct = {measure.largest_step_pct(vint_by_word):.4f}")
    print(f"range_low_pct = {(vint_by_word[-16] - vint_by_word[0]) / vint_by_word[0] * 100:.3f}")
    print(f"range_high_pct = {(vint_by_word[15] - vint_by_word[0]) / vint_by_word[0] * 100:.3f}")
    print(f"vint_err_pct = {measure.error_pct(worst[4], TARGET):.4f}")
    print(f"drift_ppm = {drift:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
