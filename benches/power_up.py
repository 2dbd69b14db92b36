#!/usr/bin/env python3
"""Power-up bench"""

import os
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
POR_RELEASE = 150e-6
RUN_END = 700e-6
IQ_WINDOW = (640e-6, 700e-6)
FINAL_WINDOW = (680e-6, 700e-6)
LEVELS = ["design/vref.spice", "design/regulator.spice", "design/fuse_read.spice", "design/ferrovdc.spice"]
SAVED = ["v(vint)", "v(xdut.vref)", "v(xdut.vref_ss)", "v(xdut.fb)", "v(ready)", "i(vsup)",
         "v(trim4_d)", "v(trim3_d)", "v(trim2_d)", "v(trim1_d)", "v(trim0_d)"]

# Fuse lengths in res_generic_po, 1 um wide: 174 ohm intact and 11.6 kohm blown at typical,
# so 200 ohm or less and 10 kohm or more at either resistor corner
FUSE_INTACT_L = 3.6
FUSE_BLOWN_L = 240


def say(text):
    print(f"power_up: {text}", file=sys.stderr, flush=True)


def deck(phase, folder, vddh_line, temperature, iload, fuse_word, override, por_line, stop):
    """One transient of the whole circuit; only source values and fuse lengths differ between phases."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # Name the compiled logic by a relative path, because ngspice lowers the case of sim_args
    logic = (ROOT / "benches/seq_logic.spice").read_text().replace("$ROOT", ".")
    (folder / "seq_logic.spice").write_text(logic)
    lines = [f"* ferrovdc power-up, {phase}", f".include {header}"]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [f".include {netlist}", *(f".include {ROOT / level}" for level in LEVELS),
              f".include {folder / 'seq_logic.spice'}", ""]

    lines += ["* supply and output",
              f"vsup sup 0 {vddh_line}",
              "rsup sup vddh 0.5",
              "cout vint vesr 1u",
              "resr vesr 0 0.1",
              f"bload vint 0 i={iload}*min(1, max(v(vint), 0)/0.2)", ""]

    lines.append("* fuses from each pin to ground")
    bits = measure.word_bits(fuse_word)
    for index, bit in zip(range(4, -1, -1), bits):
        length = FUSE_BLOWN_L if bit else FUSE_INTACT_L
        lines += [f"xfuse{index} fuse{index} 0 sky130_fd_pr__res_generic_po w=1 l={length}",
                  f"cpin{index} fuse{index} 0 2p"]

    lines += ["", "* clock, reset and override pins through 1 kohm",
              "vclk clk_src 0 pulse(0 1.8 0.5u 10n 10n 490n 1u)",
              "rclk clk_src clk 1k",
              f"vpor por_src 0 {por_line}",
              "rpor por_src por_n 1k",
              f"vovr_en ovr_en_src 0 {1.8 if override else 0}",
              "rovr_en ovr_en_src ovr_en 1k"]
    for index, line in zip(range(4, -1, -1), override_lines(override)):
        lines += [f"vovr{index} ovr{index}_src 0 {line}", f"rovr{index} ovr{index}_src ovr{index} 1k"]

    lines += ["", "* circuit and logic",
              "xdut vddh 0 vint fuse4 fuse3 fuse2 fuse1 fuse0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d",
              "+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d comp ferrovdc",
              "xlogic clk por_n comp ovr_en ovr4 ovr3 ovr2 ovr1 ovr0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d",
              "+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d ready seq_logic", "",
              ".control",
              "save " + " ".join(SAVED),
              f"tran 50n {stop:g}",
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
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "transient op" in line.lower()]
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed on {path.name}: {bad[:2] or done.returncode}; see {log}")
    return measure.read_table(path.with_suffix(".dat"), SAVED)


def output_word(table, time):
    levels = [measure.value_at(table["time"], table[f"v(trim{bit}_d)"], time) for bit in range(4, -1, -1)]
    return measure.bits_word(measure.logic_bits(levels, 1.8))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddh = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    iload = float(os.environ.get("SIGNOFF_ILOAD", TRIM_LOAD))
    cosim = ROOT / "build/rtl/fuse_seq_cosim"
    if not cosim.exists():
        raise measure.MeasureError(f"{cosim} is missing: run make")
    (folder / "build/rtl").mkdir(parents=True, exist_ok=True)
    link = folder / "build/rtl/fuse_seq_cosim"
    link.unlink(missing_ok=True)
    link.symlink_to(cosim)

    # Measure the untrimmed output through the override at word 0
    por_early = "pwl(0 0 5u 0 5.1u 1.8)"
    table = simulate(deck("untrimmed", folder, f"dc {TRIM_VDDH}", TRIM_TEMP, TRIM_LOAD, 0, 0, por_early, 100e-6))
    untrimmed = measure.window_mean(table["time"], table["v(vint)"], 90e-6, 100e-6)
    estimate = max(-16, min(15, round((TARGET / untrimmed - 1) / STEP)))
    say(f"untrimmed {untrimmed:.4f} V, estimated word {estimate}")

    # Step the override through the estimate and its neighbours, one ngspice process
    words = sorted({max(-16, min(15, estimate + offset)) for offset in (-1, 0, 1)})
    # Round the schedule to whole nanoseconds, so no window ends past the last sample
    first_end = 60e-6 + 8e-6 * (abs(words[0]) + 1) + 40e-6
    starts = [0.0] + [round(first_end + 50e-6 * index, 9) for index in range(len(words) - 1)]
    stop = round(first_end + 50e-6 * (len(words) - 1), 9)
    table = simulate(deck("search", folder, f"dc {TRIM_VDDH}", TRIM_TEMP, TRIM_LOAD, 0,
                          list(zip(starts, words)), por_early, stop))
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

    # Power up at the corner with the fuses blown
    ramp = f"pwl(0 0 50u {vddh:g})"
    por = f"pwl(0 0 {POR_RELEASE:g} 0 {POR_RELEASE + 100e-9:g} 1.8)"
    table = simulate(deck("power_up", folder, ramp, None, iload, chosen, 0, por, RUN_END))
    times, vint = table["time"], table["v(vint)"]
    final = measure.window_mean(times, vint, *FINAL_WINDOW)
    settle = measure.settle_time(times, vint, final, 0.02)
    latched = output_word(table, RUN_END)
    bits_ok = measure.matching_bits(measure.word_bits(latched), measure.word_bits(chosen))
    _, peak = measure.window_extremes(times, vint, 0.0, RUN_END)
    vref = measure.window_mean(times, table["v(xdut.vref)"], *FINAL_WINDOW)

    print(f"trim_word = {chosen}")
    print(f"untrimmed_err_pct = {(untrimmed - TARGET) / TARGET * 100:.4f}")
    print(f"vint_final_v = {final:.5f}")
    print(f"vint_err_pct = {measure.error_pct(final, TARGET):.4f}")
    print(f"settle_us = {settle * 1e6:.2f}")
    print(f"bits_ok = {bits_ok}")
    print(f"vint_peak_v = {peak:.4f}")
    print(f"vref_v = {vref:.5f}")
    if vref < 0.5:
        raise measure.MeasureError(f"VREF ended at {vref:.3f} V: the bandgap is in a false state")

    # Take the quiescent current only while the loop regulates and READY is high
    if iload == 0:
        start, stop = IQ_WINDOW
        error = [abs(fb - ref) for time, fb, ref in zip(times, table["v(xdut.fb)"], table["v(xdut.vref_ss)"])
                 if start <= time <= stop]
        ready_low, _ = measure.window_extremes(times, table["v(ready)"], start, stop)
        if ready_low < 1.5:
            raise measure.MeasureError("READY is low in the quiescent-current window")
        if max(error) > 1e-3:
            raise measure.MeasureError(f"|FB - VREF| reaches {max(error) * 1e3:.2f} mV in the quiescent-current window")
        iq = -measure.window_mean(times, table["i(vsup)"], start, stop)
        print(f"fb_error_mv = {max(error) * 1e3:.3f}")
        print(f"iq_ua = {iq * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"power_up: failed: {error}", file=sys.stderr)
        sys.exit(1)
