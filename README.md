# ferrovdc

ferrovdc is an always-on internal voltage down converter for a power-management chip, built in SKY130
5 V devices. It turns a 3.0 to 3.6 V rail (VDDH) into a fuse-trimmed 1.80 V supply (VINT) for the
chip's sequencer logic, delivers 0 to 5 mA into an off-chip 1 uF capacitor, and runs from -40 to
105 C. A low-voltage bandgap with split resistors and a native NMOS amplifier makes a 0.59 V
reference. A single-stage error amplifier drives a PMOS source follower and a g5v0d10v5 PMOS pass
device, and a high-sheet-poly divider with a 5-bit tap closes the loop. At power-up a small sequencer
reads five eFuses through one shared sense comparator and applies the trim word one step at a time.

```
 VDDH ─┬────────────────┬──────────────────────┬──────────────────────────────┐
       │                │                      │                              │
  ┌────┴─────┐   ┌──────┴─────┐  EA_OUT   ┌────┴────┐ PGATE  ┌───────────┐    │
  │ startup  │   │   ea_ota   ├──────────►│ sf_buf  ├───────►│ pass_pmos ├────┴─ VINT ─┬─ 1 uF
  │ soft     │   └──┬──────┬──┘           └─────────┘        └───────────┘             │
  │ start    │ VREF_SS    FB                                                           │
  ├──────────┤      │      └──────────────── fb_div (355 kohm, 32 taps) ◄── T[4:0] ◄── lvl_up ×5
  │ bgr_core │──────┘                                                                  │
  │ bgr_amp  │── NB NC PB PC bias lines to every block                            fuse_seq (VINT)
  │ bias_gen │                                                                         │
  └──────────┘   FUSE[4:0] ── fuse_sense (select, 20 uA sense, 2 kohm reference, comparator)
                               ── lvl_down ──► fuse_seq ──► dig_buf ──► SEL, SEN, TRIM, bleed
```

## Results

Every figure below is from the schematic: the xschem netlists of the leaf cells, with junction areas
and estimated wire loads, simulated by `signoff run signoff/ferrovdc.toml` (bench and corner named).
Rows not yet met, and parts not yet built, are listed in [signoff/pending](signoff/pending).

| Row | Limit | Worst result | Bench, where |
|---|---|---|---|
| function_tt: VINT error after trim, whole circuit | 2.5% | 0.015% | power_up, tt, 1 mA |
| function_all | 2.5% | 0.50% | power_up, ss_cold, 1 mA |
| vint_accuracy: after trim, 3.0 to 3.6 V, -40 to 105 C, 0 to 5 mA | 2.5% | 0.83% | trim, ss_cold |
| vint_accuracy_mismatch | 2.5% | 1.256% over 30 samples | trim, tt, 30 samples |
| trim_step | 0.6% | 0.54% | trim, ss_cold |
| trim_mismatch: after trim at 27 C | 0.5% | 0.246% over 30 samples | trim, tt, 30 samples |
| iq: no load, fuses latched | 50 uA | 42.0 uA | power_up, tt, no load |
| phase_margin: 0 to 5 mA, 0.8 to 1.2 uF, 10 to 200 mohm | 45 deg | 69.2 deg | loop_ac, ss_cold, 5 mA, 0.8 uF, 10 mohm |
| undershoot: 0 to 5 mA in 1 us | 60 mV | 16.6 mV | load_step, ff_hot, 0.8 uF, 10 mohm |
| psrr_1k: no load and 5 mA | 36 dB | 55.5 dB | psrr_ac, ff_hot, 5 mA, 0.8 uF |
| startup_settle: within 2%, 1 mA | 500 us | 117.3 us | power_up, ss_cold |
| fuse_bits | 5 | 5 | power_up, every corner |
| bgr_phase_margin | 45 deg | 58.5 deg | bgr_loop, ss_cold |
| bgr_startup | 100 us | 63.7 us | bgr_start, ss_cold |
| vint_peak: during power-up | 1.95 V | 1.812 V | power_up, ff_hot, no load |
| slow_ramp_peak: 10 ms VDDH ramp | 1.95 V | 1.808 V | slow_ramp, tt |
| uvlo_rise: lock-out release | 3.0 V | 2.787 V, 2.896 V at 3 sigma | uvlo, tt, 30 samples |
| ends_settle: words 10000 and 01111 | 500 us | 217.5 us | power_up_ends, ss_cold |
| pass_gate_swing: no load to 5 mA | 0.45 V | 0.435 V (0.4426 V at the crossings) | pass_swing, sf_hot |
| fuse_read_word: 10101, 01010, 11001 | 5 | 5 | fuse_read, every corner |
| drift (stretch) | 50 ppm/C | 45.9 ppm/C | trim, ff_hot |
| fuse_leak at 105 C (stretch) | 50 nA | below 1 pA | fuse_leak, every corner |
| untrimmed error at each corner (record) | | -0.06% to +0.08% | trim, every corner |
| untrimmed spread (record) | | sigma 1.086% over 30 samples | trim, tt, 30 samples |
| output noise, 10 Hz to 100 kHz (record, a .noise estimate) | | 202 to 1144 uV | noise, every corner, 0 and 5 mA |
| model_agreement, logic_bench, logic_reset, flow rows | | not built yet | |

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high),
ff_hot (ff, 3.6 V, 105 C, low), fs_cold (fs, 3.6 V, -40 C) and sf_hot (sf, 3.0 V, 105 C). Rows whose
figures changed with the corner fixes were rerun bench by bench with `signoff sim` with the bandgap core
extracted (capacitance only); the other figures are from the schematic run of the first cut at three
corners. The extracted core alone is signed off by `signoff run signoff/bgr_core.toml` (DRC, LVS, VREF
within 0.001% of the schematic at tt, ss_cold and ff_hot). The crossings of signoff/crossings.toml (ss at
3.6 V and -40 C, ff at 3.0 V and 105 C, passives against transistors, fs and sf at 27 C) met every row of
the short benches: phase margin 67.4 deg, undershoot 16.3 mV, psrr_1k 54.7 dB, pass gate swing
0.4426 V, bgr phase margin 57.2 deg, bgr start-up 67.4 us, and 5 fuse bits (worst of each).

![bandgap core layout](doc/bgr_core_layout.png)


## Power-up, power-good and reset

The sequencer runs on VINT from CLK (1 MHz). POR_N is the chip's reset and may be released at any
time, before VDDH is up too. The fuses are read only while PGOOD is high.

PGOOD (the pgood cell, shifted to VINT) is high while the lock-out's VOK is high and FB lies in a window
about VREF. Its lower edge compares FB with VREF through a 4:1 native pair, so it sits about 50 mV below
VREF (7% at -40 C, 11% at 105 C), and PGOOD stays low during the soft start until VINT is near its target.
Its upper edge compares FB with VREF_SS in the same way. Both edges are wider than one trim step and than
the 60 mV load-step undershoot, and neither depends on a bias current, so the fuse sense path switching
on does not move them.

| Event | Sequencer action |
|---|---|
| POR_N low | trim word to mid-scale (00000), sense path off, bleed off, READY low |
| PGOOD high after POR_N | sense path on, bleed on, the five fuses read, the word walked to the read word one code every 8 us, bleed off 48 cycles after the last step, READY 176 cycles after the last step |
| PGOOD low | READY, the scan and the fuse word are cleared, the trim word is kept, a fresh read starts when PGOOD returns |
| CLK stopped | the bleed and the sense path end by themselves within 1 ms of their start, VINT regulates at the word reached, READY stays low |

READY is high only while PGOOD is high. A brown-out of VDDH below 3.0 V is not ridden through
regulated: the lock-out holds the pass device off and re-arms the soft start, VINT stays at or below
1.95 V, and it returns to its trimmed value with the kept word once VDDH is back.

## Getting started

On a machine with the tools listed below, two commands do all the set-up:

```
make power_up    # netlists, compiles the sequencer, powers up the whole circuit at tt (no load and 1 mA)
make test        # the measurement code's tests
```

`make power_up` runs the main job: the trim search through TRIM_OVR at 27 C, 3.3 V and 1 mA, then the
whole transistor-level power-up with the fuses blown to that word and the sequencer running in the
same ngspice transient through d_cosim. It prints the figures and writes doc/power_up_tt.png (VINT,
VREF and READY).

![power-up at tt](doc/power_up_tt.png)

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, xschem, the SKY130 PDK under
$PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command. signoff
runs the benches at the corners and against the rows of signoff/ferrovdc.limits.toml (the
specification's locked limits) and prints a verdict on its last line. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

CI runs `.ci/run`: it installs the Python packages, builds the netlists and the sequencer from source,
runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| design/ | one xschem leaf cell a block, and the hand-written SPICE levels above them (vref, regulator, fuse_read, ferrovdc) |
| layout/ | the bandgap core in Magic Tcl (`make layout`, `make layout_plot`) |
| rtl/ | the fuse sequencer in SystemVerilog |
| benches/ | ngspice decks, the whole-circuit bench scripts and their measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | design review, design failures |
