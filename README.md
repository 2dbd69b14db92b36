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

RESULTS_TABLE

## Getting started

On a machine with the tools listed below, two commands do all the set-up:

```
make power_up    # netlists, compiles the sequencer, powers up the whole circuit at tt with 1 mA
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
| rtl/ | the fuse sequencer in SystemVerilog |
| benches/ | ngspice decks, the whole-circuit bench scripts and their measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | design review, design failures |
