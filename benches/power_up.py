#!/usr/bin/env python3
"""Power-up bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = 1.80
STEP = 0.005
TRIM_VDDH = 3.3
TRIM_TEMP = 27
TRIM_LOAD = 1e-3
RAMP = 50e-6
POR_RELEASE = 10e-6
LATE_POR_RELEASE = 2e-3
RUN_END = 700e-6
IQ_WINDOW = (640e-6, 700e-6)
FINAL_WINDOW = (680e-6, 700e-6)
UNTRIMMED_END = 200e-6
DIP_START = 500e-6
DIP_END = 800e-6
DIP_LEVEL = 2.3
DIP_COUT = 0.8e-6
NO_CLOCK_WINDOW = (1.05e-3, 1.1e-3)
BLEED_TIMEOUT_MAX = 1e-3
IDLE_FB_ERROR = 1e-3
LOADED_FB_ERROR = 20e-3
LEVELS = ["design/vref.spice", "design/regulator.spice", "design/fuse_read.spice", "design/ferrovdc.spice"]
SAVED = ["v(vint)", "v(xdut.vref)", "v(xdut.vref_ss)", "v(xdut.fb)", "v(ready)", "v(pgood)", "i(vsup)",
         "v(bleed_d)", "v(trim4_d)", "v(trim3_d)", "v(trim2_d)", "v(trim1_d)", "v(trim0_d)"]
REVERSAL = re.compile(r"time reversal \(([-+.eE0-9]+)->([-+.eE0-9]+)\) in Icarus Shim VPI")
CLOCK = "pulse(0 1.8 0.5u 10n 10n 490n 1u)"

# Fuse lengths in res_generic_po, 1 um wide: 174 ohm intact and 11.6 kohm blown at typical,
# so 200 ohm or less and 10 kohm or more at either resistor corner
FUSE_INTACT_L = 3.6
FUSE_BLOWN_L = 240


def say(text):
    print(f"power_up: {text}", file=sys.stderr, flush=True)


def deck(phase, folder, run):
    """One transient of the whole circuit; only source values and fuse lengths differ between runs.

    run holds vddh, temperature (None for the corner's), iload, fuse_word, override, por, stop and
    optionally clock and cout.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # Name the compiled logic by a relative path, because ngspice lowers the case of sim_args
    logic = (ROOT / "benches/seq_logic.spice").read_text().replace("$ROOT", ".")
    (folder / "seq_logic.spice").write_text(logic)
    lines = [f"* ferrovdc power-up, {phase}", f".include {header}"]
    if run.get("temperature") is not None:
        lines.append(f".temp {run['temperature']}")
    lines += [f".include {netlist}", *(f".include {ROOT / level}" for level in LEVELS),
              f".include {folder / 'seq_logic.spice'}", ""]

    lines += ["* supply and output",
              f"vsup sup 0 {run['vddh']}",
              "rsup sup vddh 0.5",
              f"cout vint vesr {run.get('cout', 1e-6):g}",
              "resr vesr 0 0.1",
              f"bload vint 0 i={run['iload']}*min(1, max(v(vint), 0)/0.2)", ""]

    lines.append("* fuses from each pin to ground")
    bits = measure.word_bits(run["fuse_word"])
    for index, bit in zip(range(4, -1, -1), bits):
        length = FUSE_BLOWN_L if bit else FUSE_INTACT_L
        lines += [f"xfuse{index} fuse{index} 0 sky130_fd_pr__res_generic_po w=1 l={length}",
                  f"cpin{index} fuse{index} 0 2p"]

    lines += ["", "* clock, reset and override pins through 1 kohm",
              f"vclk clk_src 0 {run.get('clock', CLOCK)}",
              "rclk clk_src clk 1k",
              f"vpor por_src 0 {run['por']}",
              "rpor por_src por_n 1k",
              f"vovr_en ovr_en_src 0 {1.8 if run['override'] else 0}",
              "rovr_en ovr_en_src ovr_en 1k"]
    for index, line in zip(range(4, -1, -1), override_lines(run["override"])):
        lines += [f"vovr{index} ovr{index}_src 0 {line}", f"rovr{index} ovr{index}_src ovr{index} 1k"]

    lines += ["", "* circuit and logic",
              "xdut vddh 0 vint fuse4 fuse3 fuse2 fuse1 fuse0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d",
              "+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d comp pgood ferrovdc",
              "xlogic clk por_n comp pgood ovr_en ovr4 ovr3 ovr2 ovr1 ovr0 sen_d sel4_d sel3_d sel2_d sel1_d",
              "+ sel0_d trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d ready seq_logic", "",
              ".control",
              "set num_threads=1",
              "save " + " ".join(SAVED),
              f"tran 50n {run['stop']:g}",
              f"wrdata {folder / phase}.dat " + " ".join(SAVED),
              ".endc", ".end", ""]
    path = folder / f"{phase}.sp"
    path.write_text("\n".join(lines))
    return path


def override_lines(override):
    """Source values of TRIM_OVR[4:0]: a fixed word, or a schedule of (start time, word)."""
    if not override:
        return ["0"] * 5
    schedule = override if isinstance(override, list) else [(0.0, override)]
    lines = []
    for bit in range(5):
        points = []
        for start, word in schedule:
            level = 1.8 * measure.word_bits(word)[bit]
            if points:
                points.append(f"{start:g} {points[-1].split()[1]}")
                points.append(f"{start + 10e-9:g} {level:g}")
            else:
                points.append(f"0 {level:g}")
        lines.append("pwl(" + " ".join(points) + ")")
    return lines


def simulate(path):
    say(f"running {path.name}")
    log = path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).splitlines()
    bad = [line for line in lines
           if (line.lstrip().lower().startswith(("error", "fatal")) and not harmless_reversal(line))
           or "timestep too small" in line.lower() or "transient op" in line.lower()]
    reversals = sum(1 for line in lines if harmless_reversal(line))
    if reversals:
        say(f"{path.name}: {reversals} sub-nanosecond time reversals passed to the logic")
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed on {path.name}: {bad[:2] or done.returncode}; see {log}")
    return measure.read_table(path.with_suffix(".dat"), SAVED)


def harmless_reversal(line):
    """A step that ngspice rejected after the logic had seen it, by less than a nanosecond.

    The logic changes state only on clock edges 500 ns apart, so a reversal this small cannot
    reorder two events. A larger one fails the run.
    """
    found = REVERSAL.search(line)
    return bool(found) and 0 <= float(found.group(1)) - float(found.group(2)) < 1e-9


def output_word(table, time):
    levels = [measure.value_at(table["time"], table[f"v(trim{bit}_d)"], time) for bit in range(4, -1, -1)]
    return measure.bits_word(measure.logic_bits(levels, 1.8))


def pulse_at(time, level=1.8):
    return f"pwl(0 0 {time:g} 0 {time + 100e-9:g} {level:g})"


def ramp_to(vddh):
    return f"pwl(0 0 {RAMP:g} {vddh:g})"


def check_loop(table, start, stop, what, limit):
    """Largest |FB - VREF_SS| in a window, which must show a regulating loop."""
    error = max(abs(fb - ref) for time, fb, ref in zip(table["time"], table["v(xdut.fb)"], table["v(xdut.vref_ss)"])
                if start <= time <= stop)
    if error > limit:
        raise measure.MeasureError(f"|FB - VREF| reaches {error * 1e3:.2f} mV in the {what} window")
    return error


def trim_search(folder):
    """Trim through TRIM_OVR at the trim point, as the trim procedure does; returns the chosen word."""
    # Measure the untrimmed output through the override at word 0
    base = {"vddh": f"dc {TRIM_VDDH}", "temperature": TRIM_TEMP, "iload": TRIM_LOAD, "fuse_word": 0,
            "por": pulse_at(5e-6)}
    table = simulate(deck("untrimmed", folder, {**base, "override": 0, "stop": UNTRIMMED_END}))
    check_loop(table, UNTRIMMED_END - 10e-6, UNTRIMMED_END, "untrimmed", LOADED_FB_ERROR)
    untrimmed = measure.window_mean(table["time"], table["v(vint)"], UNTRIMMED_END - 10e-6, UNTRIMMED_END)
    estimate = max(-16, min(15, round((TARGET / untrimmed - 1) / STEP)))
    say(f"untrimmed {untrimmed:.4f} V, estimated word {estimate}")

    # Step the override through the estimate and its neighbours, one ngspice process
    words = sorted({max(-16, min(15, estimate + offset)) for offset in (-1, 0, 1)})
    # Round the schedule to whole nanoseconds, so no window ends past the last sample
    first_end = UNTRIMMED_END + 8e-6 * (abs(words[0]) + 1) + 40e-6
    starts = [0.0] + [round(first_end + 50e-6 * index, 9) for index in range(len(words) - 1)]
    stop = round(first_end + 50e-6 * (len(words) - 1), 9)
    table = simulate(deck("search", folder, {**base, "override": list(zip(starts, words)), "stop": stop}))
    ends = starts[1:] + [stop]
    vint_by_word = {}
    for word, end in zip(words, ends):
        vint_by_word[word] = measure.window_mean(table["time"], table["v(vint)"], end - 10e-6, end)
        applied = output_word(table, end - 1e-6)
        if applied != word:
            raise measure.MeasureError(f"the logic applied word {applied} while the override asked for {word}")
        say(f"word {word:+d}: {vint_by_word[word]:.4f} V")
    chosen = measure.nearest_word(vint_by_word, TARGET)
    say(f"chosen word {chosen:+d}; fuses programmed with {''.join(map(str, measure.word_bits(chosen)))}")
    print(f"trim_word = {chosen}")
    print(f"untrimmed_err_pct = {(untrimmed - TARGET) / TARGET * 100:.4f}")
    return chosen


def power_up(folder, vddh, iload, word, por=POR_RELEASE, stop=RUN_END, phase="power_up"):
    """Power up at the corner with the fuses blown to word; prints the settling figures."""
    table = simulate(deck(phase, folder, {"vddh": ramp_to(vddh), "iload": iload, "fuse_word": word,
                                          "override": 0, "por": pulse_at(por), "stop": stop}))
    times, vint = table["time"], table["v(vint)"]
    final = measure.window_mean(times, vint, stop - 20e-6, stop)
    latched = output_word(table, stop)
    _, peak = measure.window_extremes(times, vint, 0.0, stop)
    print(f"vint_final_v = {final:.5f}")
    print(f"settle_us = {measure.settle_time(times, vint, final, 0.02) * 1e6:.2f}")
    print(f"bits_ok = {measure.matching_bits(measure.word_bits(latched), measure.word_bits(word))}")
    print(f"vint_peak_v = {peak:.4f}")
    print(f"vref_v = {measure.window_mean(times, table['v(xdut.vref)'], stop - 20e-6, stop):.5f}")
    return table, final


def ready_time(table, after=0.0):
    return measure.first_crossing(table["time"], table["v(ready)"], 0.9, after=after)


def case_main(folder, vddh, iload):
    """Trim at 27 C, then power up at the corner with POR_N released before VDDH is up."""
    chosen = trim_search(folder)
    table, final = power_up(folder, vddh, iload, chosen)
    print(f"vint_err_pct = {measure.error_pct(final, TARGET):.4f}")

    # Take the quiescent current only while the loop regulates and READY is high
    if iload == 0:
        start, stop = IQ_WINDOW
        ready_low, _ = measure.window_extremes(table["time"], table["v(ready)"], start, stop)
        if ready_low < 1.5:
            raise measure.MeasureError("READY is low in the quiescent-current window")
        error = check_loop(table, start, stop, "quiescent-current", IDLE_FB_ERROR)
        iq = -measure.window_mean(table["time"], table["i(vsup)"], start, stop)
        print(f"fb_error_mv = {error * 1e3:.3f}")
        print(f"iq_ua = {iq * 1e6:.3f}")


def case_ends(folder, vddh, iload, word):
    """Power up with the fuses blown to a range-end word, so the whole range is stepped."""
    table, _ = power_up(folder, vddh, iload, word)
    print(f"ready_us = {ready_time(table) * 1e6:.2f}")


def case_late(folder, vddh, word):
    """POR_N released long after VDDH, at no load: READY must wait until VINT has followed the word."""
    stop = round(LATE_POR_RELEASE + 400e-6, 9)
    table, _ = power_up(folder, vddh, 0.0, word, por=LATE_POR_RELEASE, stop=stop)
    ready = ready_time(table, after=LATE_POR_RELEASE)
    print(f"ready_us = {ready * 1e6:.2f}")
    error = max(abs(fb - ref) for time, fb, ref in
                zip(table["time"], table["v(xdut.fb)"], table["v(xdut.vref_ss)"]) if ready <= time <= ready + 20e-6)
    print(f"ready_fb_error_mv = {error * 1e3:.3f}")


def case_brown_out(folder, vddh, iload, word):
    """VDDH dips to 2.3 V and back in 10 us after READY, with the smallest output capacitor."""
    dip = (f"pwl(0 0 {RAMP:g} {vddh:g} {DIP_START:g} {vddh:g} {DIP_START + 5e-6:g} {DIP_LEVEL:g} "
           f"{DIP_START + 10e-6:g} {vddh:g})")
    table = simulate(deck("brown_out", folder, {"vddh": dip, "iload": iload, "fuse_word": word, "override": 0,
                                                "por": pulse_at(POR_RELEASE), "stop": DIP_END, "cout": DIP_COUT}))
    times, vint = table["time"], table["v(vint)"]
    if ready_time(table) > DIP_START:
        raise measure.MeasureError("READY was not high before the dip")
    before = measure.window_mean(times, vint, DIP_START - 20e-6, DIP_START)
    after = measure.window_mean(times, vint, DIP_END - 20e-6, DIP_END)
    low, peak = measure.window_extremes(times, vint, DIP_START, DIP_END)
    latched = output_word(table, DIP_END)
    print(f"vint_before_v = {before:.5f}")
    print(f"vint_low_v = {low:.4f}")
    print(f"vint_peak_v = {peak:.4f}")
    print(f"recovery_err_pct = {abs(after - before) / before * 100:.4f}")
    print(f"bits_ok = {measure.matching_bits(measure.word_bits(latched), measure.word_bits(word))}")

    # Report PGOOD's loss and READY's return only where the dip caused them
    ready_low, _ = measure.window_extremes(times, table["v(ready)"], DIP_START, DIP_END)
    if ready_low < 0.9:
        pgood_low = measure.first_crossing(times, table["v(pgood)"], 0.9, rising=False, after=DIP_START - 1e-6)
        print(f"pgood_low_us = {pgood_low * 1e6:.2f}")
        print(f"ready_again_us = {ready_time(table, after=DIP_START) * 1e6:.2f}")
    else:
        say("READY stayed high through the dip")


def case_no_clock(folder, vddh):
    """No clock at all, then a clock that stops during the scan: the bleed must end by itself."""
    base = {"vddh": ramp_to(vddh), "iload": 0.0, "fuse_word": 0, "override": 0, "por": pulse_at(POR_RELEASE)}
    table = simulate(deck("no_clock", folder, {**base, "clock": "dc 0", "stop": NO_CLOCK_WINDOW[1]}))
    times = table["time"]
    _, ready_high = measure.window_extremes(times, table["v(ready)"], 0.0, NO_CLOCK_WINDOW[1])
    if ready_high > 0.9:
        raise measure.MeasureError("READY rose without a clock")
    iq = -measure.window_mean(times, table["i(vsup)"], *NO_CLOCK_WINDOW)
    vint = measure.window_mean(times, table["v(vint)"], *NO_CLOCK_WINDOW)
    print(f"noclock_iq_ua = {iq * 1e6:.3f}")
    print(f"noclock_vint_v = {vint:.5f}")

    # Stop the clock 12 us after PGOOD, while the sense path is on and the bleed is held
    stop_time = round(measure.first_crossing(times, table["v(pgood)"], 0.9) + 12e-6, 6)
    clock = f"pulse(0 1.8 0.5u 10n 10n 490n 1u {round((stop_time - 0.5e-6) / 1e-6)})"
    window = (stop_time + BLEED_TIMEOUT_MAX + 20e-6, stop_time + BLEED_TIMEOUT_MAX + 70e-6)
    table = simulate(deck("clock_stop", folder, {**base, "clock": clock, "stop": window[1]}))
    bleed_on = measure.first_crossing(table["time"], table["v(bleed_d)"], 0.9)
    if bleed_on > stop_time:
        raise measure.MeasureError("the bleed was not raised before the clock stopped")
    iq = -measure.window_mean(table["time"], table["i(vsup)"], *window)
    print(f"clockstop_iq_ua = {iq * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=["main", "ends", "late", "brown_out", "no_clock"], default="main")
    case = parser.parse_args().case
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddh = float(os.environ["SIGNOFF_VDD"])
    iload = float(os.environ.get("SIGNOFF_ILOAD", TRIM_LOAD))
    word = int(float(os.environ.get("SIGNOFF_WORD", 0)))
    cosim = ROOT / "build/rtl/fuse_seq_cosim"
    if not cosim.exists():
        raise measure.MeasureError(f"{cosim} is missing: run make")
    (folder / "build/rtl").mkdir(parents=True, exist_ok=True)
    link = folder / "build/rtl/fuse_seq_cosim"
    link.unlink(missing_ok=True)
    link.symlink_to(cosim)

    if case == "main":
        case_main(folder, vddh, iload)
    elif case == "ends":
        case_ends(folder, vddh, iload, word)
    elif case == "late":
        case_late(folder, vddh, word)
    elif case == "brown_out":
        case_brown_out(folder, vddh, iload, word)
    else:
        case_no_clock(folder, vddh)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"power_up: failed: {error}", file=sys.stderr)
        sys.exit(1)
