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

The table gives the worst figure of each row over the corners that the row names, twice. The schematic
column comes from `make schematic_results`, which runs every bench with every cell from its xschem
netlist (junction areas and estimated wire loads). The core-extracted column comes from
the sign-off run in `.ci/run` (`signoff run signoff/ferrovdc.toml`), with the bandgap core extracted
from layout/bgr_core.tcl (capacitance only) and every other cell from its schematic. `make results_table`
prints the table from the two runs. Rows not yet met, and parts not yet built,
are listed in [signoff/pending](signoff/pending).

| Row | Limit | Schematic | Core extracted |
|---|---|---|---|
| pass_gate_swing | at most 0.45 V | 0.435 (sf_hot) | 0.435 (sf_hot) |
| release_peak | at most 1.95 V | 1.812 (ff_hot cout=8e-07 esr=0.01) | 1.812 (ff_hot cout=8e-07 esr=0.01) |
| pgood_low_edge | at least 20 mV | 39.16 (ss_cold) | 39.11 (ss_cold) |
| pgood_high_edge | at least 20 mV | 41.27 (ss_cold) | 41.32 (ss_cold) |
| sense_timeout | 300 to 1000 us | 785 (ss_cold) | 785 (ss_cold) |
| sense_restart | 300 to 1000 us | 783.9 (ss_cold) | 783.9 (ss_cold) |
| vint_peak | at most 1.95 V | 1.812 (ff_hot iload=0) | 1.812 (ff_hot iload=0) |
| fuse_read_word | at least 5 | 5 (tt fuse_bits=10101) | 5 (tt fuse_bits=10101) |
| ends_bits | at least 5 | 5 (tt iload=0.001 word=-16) | 5 (tt iload=0.001 word=-16) |
| ends_peak | at most 1.95 V | 1.931 (tt iload=0.001 word=15) | 1.931 (tt iload=0.001 word=15) |
| ends_settle | at most 500 us | 248.6 (sf_hot iload=0.001 word=-16) | 248.6 (sf_hot iload=0.001 word=-16) |
| late_por_bits | at least 5 | 5 (tt word=-16) | 5 (tt word=-16) |
| late_por_ready | at most 1 mV | 0.856 (ss_cold word=-16) | 0.856 (ss_cold word=-16) |
| brownout_peak | at most 1.95 V | 1.674 (ff_hot iload=0 word=-16) | 1.674 (ff_hot iload=0 word=-16) |
| brownout_recovery | at most 2 % | 0.0262 (ff_hot iload=0 word=-16) | 0.0309 (fs_cold iload=0.001 word=-16) |
| brownout_word | at least 5 | 5 (tt iload=0 word=-16) | 5 (tt iload=0 word=-16) |
| noclock_iq | at most 50 uA | 41.66 (tt) | 41.66 (tt) |
| clockstop_iq | at most 50 uA | 45.04 (tt) | 45.04 (tt) |
| slow_ramp_peak | at most 1.95 V | 1.812 (ff_hot) | 1.812 (ff_hot) |
| uvlo_rise | at most 3 V | 2.787 (tt) | 2.787 (tt) |
| uvlo_rise_mismatch | at most 3 V | 2.907 (tt, 3sigma of 30 samples) | 2.896 (tt, 3sigma of 30 samples) |
| uvlo_margin | at least 0 V | 0.2273 (ss_cold) | 0.2275 (ss_cold) |
| uvlo_margin_mismatch | at least 0 V | 0.2916 (tt, 3sigma of 30 samples) | 0.311 (tt, 3sigma of 30 samples) |
| vint_accuracy | at most 2.5 % | 0.8639 (sf_hot) | 0.8639 (sf_hot) |
| vint_accuracy_mismatch | at most 2.5 % | 1.171 (tt sample 2) | 1.256 (tt sample 14) |
| trim_step | at most 0.6 % | 0.5384 (ss_cold) | 0.5384 (ss_cold) |
| trim_mismatch | at most 0.5 % | 0.2422 (tt sample 11) | 0.2456 (tt sample 11) |
| iq | at most 50 uA | 42.58 (tt iload=0) | 42.58 (tt iload=0) |
| phase_margin | at least 45 deg | 69.16 (ss_cold cout=8e-07 esr=0.01 iload=0.005) | 69.11 (ss_cold cout=8e-07 esr=0.01 iload=0.005) |
| undershoot | at most 60 mV | 16.5 (sf_hot cout=8e-07 esr=0.01) | 16.49 (sf_hot cout=8e-07 esr=0.01) |
| psrr_1k | at least 36 dB | 55.55 (ff_hot cout=8e-07 iload=0.005) | 55.18 (ff_hot cout=8e-07 iload=0.005) |
| startup_settle | at most 500 us | 122.9 (sf_hot iload=0.001) | 122.9 (sf_hot iload=0.001) |
| fuse_bits | at least 5 | 5 (tt iload=0.001) | 5 (tt iload=0.001) |
| function_tt | at most 2.5 % | 0.0152 (tt iload=0.001) | 0.0152 (tt iload=0.001) |
| function_all | at most 2.5 % | 0.4981 (ss_cold iload=0.001) | 0.4981 (ss_cold iload=0.001) |
| bgr_phase_margin | at least 45 deg | 59.97 (ss_cold) | 57.1 (ss_cold) |
| bgr_startup | at most 100 us | 72.15 (ss_cold) | 71.12 (ss_cold) |
| model_agreement | at most 5 mV | not run | not run |
| logic_bench | at most 0 | not run | not run |
| logic_reset | at most 0 | not run | not run |
| flow_slack_slow | at least 0 ns | not run | not run |
| flow_slack_fast | at least 0 ns | not run | not run |
| flow_violations | at most 0 | not run | not run |
| drift (3.3 V, 1 mA) | at most 50 ppm/C | 48.43 (sf_hot) | 48.43 (sf_hot) |
| fuse_leak | at most 50 nA | 4.144e-06 (ff_hot temp=105) | 4.144e-06 (ff_hot temp=105) |

Records without a limit, schematic then core extracted: the untrimmed spread is sigma 0.887% and
1.086% over 30 samples (trim, tt), the line deviation for a 100 mV step is at most 8.69 and 11.93 mV
(line_step), and the fuse path draws 0.44 to 6.58 nA from VDDH at 105 C (fuse_leak). Output noise from
10 Hz to 100 kHz is a .noise estimate: 211 to 1117 uV with the core extracted (`signoff sim` of the noise bench, nine points).
Over 3.0 to 3.6 V and 0 to 5 mA the drift after trim is above the stretch target of 50 ppm/C, because
VINT rises more with temperature at no load.
At sf_hot and 5 mA ngspice's operating-point search does not converge and falls back to a transient
operating point, so the noise bench gives no figure there. The circuit regulates at that point in both
transient benches that run it (see doc/failures.md). The noise row is a record and gates nothing.

The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high),
ff_hot (ff, 3.6 V, 105 C, low), fs_cold (fs, 3.6 V, -40 C) and sf_hot (sf, 3.0 V, 105 C). Mismatch
rows give the statistic that each row names (the worst sample, or mean plus or minus three sigma) over
30 samples at tt. The extracted core alone is signed off
by `signoff run signoff/bgr_core.toml` (DRC, LVS, VREF within 0.001% of the schematic at tt, ss_cold
and ff_hot). The crossings of signoff/crossings.toml (ss at 3.6 V and -40 C, ff at 3.0 V and 105 C,
passives against transistors, fs and sf at 27 C) run the short benches in the sign-off. Their worst
figures in the sign-off run of `.ci/run` (schematic, no layout) are: phase margin 67.4 deg, undershoot
16.3 mV, release peak 1.815 V, psrr_1k 54.7 dB, pass gate swing 0.4426 V, bgr phase margin 57.2 deg,
bgr start-up 67.3 us and 5 fuse bits, every row met.

![bandgap core layout](doc/bgr_core_layout.png)


## Power-up, power-good and reset

The sequencer runs on VINT from CLK (1 MHz). POR_N is the chip's reset and may be released at any
time, before VDDH is up too. The fuses are read only while PGOOD is high. VDDH must rise from 0 to its
final value in 50 us or longer. A faster rise is not supported: it can lift VINT above 1.95 V, and at
no load the fuse read then waits until VINT has decayed into the PGOOD window.

PGOOD (the pgood cell, shifted to VINT) is high while the lock-out's VOK is high and FB lies in a window
about VREF. Its lower edge compares FB with VREF through a 4:1 native pair, so it sits 50.2 mV below
VREF at tt, 39.1 mV (6.6%) at ss_cold and 64.6 mV (10.9%) at ff_hot (pgood bench, core extracted), and PGOOD stays low during the soft start until VINT is near its target.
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
