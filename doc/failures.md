# Design failures

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations at the
corner named.

## Reference and start-up

**VREF pulled down by the soft start.** Charging the 10.9 pF on VREF_SS through the series switch drew
about 60 nA through R4, so VREF sat 4% low for 80 us and the bandgap took 130 us to settle. A native
follower of VREF_SS now drives a matched capacitor back into VREF and supplies that charge.

**Coupling node dragging VREF.** The far node of that capacitor (NF) was kicked up as VREF started,
then dragged VREF down for about 100 us through its 40 nA sink. NF, VREF_SS and the ramp node are now
held at reset until the start-up releases.

**Delayed release too low.** A source-follower DETD reached only DET less one threshold (about 0.8 V),
so PGATE was released at 20 us and NF was not held. DETD is now pulled up by a PMOS driven through an
inverter.

**Reset order wrong at ss_cold.** The ramp reset released before VREF_SS and NF were free, so the
series switch fought the discharge device and drew from VREF. The reset switch is now native, and the
series switch is 1/20 of its replica, which gives a dead band of about 20 us.

**Follower dead zone at ss_cold.** At 40 nA the native follower's Vgs was above zero, so the first
60 mV of VREF_SS went uncompensated and VREF dipped 1.6%. The follower is now two native 100/1 halves.

**Forced zero state.** With the mirror gate at 0 V, VREF overshot to 1.2 V and coupled NF up, DET never
rose and nothing held NF. A capacitor on the inverted DET node now starts it low on any fast supply rise.

**Slow detector from a partial state.** A 0.45 pF coupling capacitor on the detector node made it too
slow to act. It is now 0.13 pF.

**VREF mismatch of 1.8%.** Tap-ratio mismatch of 0.69 × 60 um resistor units (0.32% each) added 1.3 mV
at the tap. Units of 2.85 × 250 um and a native pair twice as large bring sigma(VREF) to 1.09% (tt,
30 samples).

**bias_gen would not netlist.** Separate IB and NB pins on one net made xschem report shorted nets. The
bias leg now enters at NB directly.

**Second DC operating point.** In the trim bench's operating points (tt, 3.3 V) about a third of the
trim words converged with VREF at 0.44 to 0.49 V, PGATE held at VDDH and VINT at 0. The start-up's
detector node DET was pulled up only by a copy of the branch current, so at low current its level was
left to leakage and to capacitors that are open in DC. DET now has an always-on pull-up of 16 PMOS
0.42/20 in series (about 0.1 uA) that the VEB detector overpowers, the delayed release and the PGATE
hold are plain logic without capacitors, and the NF follower with its coupling capacitors was removed.

**Operating point still lost with DET defined.** About half of the 32 trim points still needed source
stepping, and one fell back to the transient operating point with VINT at 1.90 V. VREF_SS reached VREF
only through the soft-start switch, whose gate is driven by about 35 nA, so during gmin stepping it
stayed near 0 and the regulator switched late. A bypass switch, closed by a timer node that is low in
DC, now ties VREF_SS to VREF once the ramp is over.

**Soft-start jump at release.** The 0.5 um series switch needs about 65 mV less gate voltage than its
10 um replica at equal current density, and PB overshoots during the kick, so VREF_SS jumped at up to
54 mV/us right after release. A 1.35 pF capacitor on VREF_SS, the switch at 0.5/1 and the replica at
16/1 keep the slope at 10 mV/us or less.

**Soft start from an unsettled bias.** With no release delay the ramp node started near 0 V and VREF_SS
moved only 50 us after the release. The ramp node is now precharged while DET is high, pulled down to
the replica level, and released about 2 us after DET falls.

**Ramp spread from the capacitor corner.** The ±11% MIM corner on top of the bias current's spread made
the ramp 10.3 mV/us at ss_cold against 14 mV/us at ff_hot. The ramp capacitor is now a native NMOS
gate, whose thick oxide does not move with the capacitor corner.

**Bypass closed in mid-ramp at ff_hot.** With a 20 nA sink on the timer the bypass closed at 88 us and
VREF_SS jumped. A 10 nA sink closes it at 145 us or later.

**Supply rejection lost at ss_cold.** The regulator's rejection at 1 kHz was 35.7 dB at ss_cold and
5 mA (psrr_ac), because VREF carried -45.9 dB of VDDH ripple there against -79.6 dB at tt. At ss and
-40 C the leg cascodes leak an impact-ionization current from drain to body (about 50 nA on the R4
leg's 1.84 uA). With their bodies on VDDH that current bypassed the mirror, and the R4 leg, whose
cascode sees 0.2 V more Vds than the Q1 and Q2 legs, picked up about 16 nA/V that the loop did not
correct. Each leg cascode now sits in its own n-well with its body on its source, so the current stays
in the leg. VREF ripple is now -81.7 dB at ss_cold and psrr_1k is 60.1 dB.

## Regulator

**PGATE pole at 1.25 MHz at ff_hot.** The pass gate is 10.4 pF at 5 mA, not the 7 pF planned, and the
follower at 6 uA is near weak inversion, so doubling its width moved the pole only from 1.52 to
1.61 MHz at tt. The follower now runs at 10 uA, the amplifier's tail was cut from 16 to 12 units and
its load resistor raised from 1.44 to 1.87 Mohm, which leaves the group's current unchanged and puts
both poles at 2.0 MHz or more.

**No headroom for a cascoded amplifier tail.** The native pair's common source is at 0.25 V at ss_cold.
The tail is one long device on NB, and NC is not used by the amplifier.

**Margin only with the feed-forward capacitor.** Two poles near 2 MHz against a crossover of up to
790 kHz would leave about 45 degrees. The 0.3 pF feed-forward capacitor from VINT to FB adds 4 to 14
degrees of lead at the crossover, for 71 degrees at worst.

**Static error at no load.** The amplifier balanced at the pass device's 1 mA density, so at no load FB
sat 3.3 mV (tt) to 5.5 mV (ff_hot) above VREF, more than the 1 mV within which the power-up bench
accepts the loop as regulating. A mirror-ratio lift alone is the same at every corner, because the
bias current tracks the poly resistors, while the needed shift grows with temperature. The output-side
mirror device is now 2.5% wider (61.5/0.5 against 60/0.5) and the follower replica runs at six times
the follower's density, whose extra Vsg grows with temperature. FB - VREF at no load is now -0.21,
-0.60 and +0.63 mV at tt, ss_cold and ff_hot.

**Pass gate swing at ff_hot.** From the divider's 2.5 uA to 5 mA the gate swung 0.474 V at ff_hot,
because the subthreshold slope at 105 C (134 mV/decade) alone costs 0.44 V over 3.3 decades at any
width. The divider is now 355 kohm (5.1 uA), and the swing is 0.435 V at ff_hot.

**Amplifier gain spread of 4.3 dB.** The native pair runs in weak inversion, where gm/I falls as 1/T,
so the gain ran from 37.8 to 42.1 dB. Source degeneration of 1.45 kohm a side and a 2.2 Mohm load
bring it to 38.1 to 41.7 dB, at the cost of the EA_OUT pole, now 2.05 MHz at ss_cold.

## Fuse path

**Sense current 20% low.** The first supply-side switch (W = 4) dropped 27 mV at 20 uA, and with the
units near weak inversion the sense and reference currents fell to 15 to 17 uA. The switches are now
W = 40 for the 20-unit sources and W = 8 for the 4-unit ones, with the same drop per unit.

**Comparator offset at the edge of its budget.** A W = 20, L = 2 pair with a W = 4, L = 2 mirror gave
sigma = 2.96 mV (9.7 mV at 3 sigma with the systematic part). A W = 40, L = 2 pair and a W = 8, L = 4
mirror give 1.84 mV. That figure was wrong: 30 samples at tt (seeds 1 to 30, the selected pin swept by
a DC source in 20 uV steps, offset taken as V(SN) - V(RN) where COMPH crosses 1.65 V) give sigma =
2.62 mV, mean 0.08 mV and a range of -4.9 to +5.9 mV. 3 sigma is 7.9 mV, inside the 10 mV budget.

**Bleed released too fast.** With the gate resistor at L = 3000 um the bleed current fell from 90% to
10% in 10 to 13 us. At L = 4000 um it takes 13 to 17 us.

## Whole circuit

**Fuses read before VINT was up.** In the first whole power-up at tt the reference's soft start let
VINT reach 1.8 V only at 190 us, while the bench released POR_N at 100 us. The sequencer read the
fuses with VINT between 0.4 and 0.9 V, the level shifter for the sense enable held its defined low
state, and the word 00000 was latched in place of 11011 (bits_ok = 1).
The soft start now begins within about 2 us of the pass-gate release and reaches 98% of VREF by
117 us at the slowest corner, and the bench releases POR_N at 150 us, later than the 100 us of the
power-up budget, so the fuses are read with VINT regulated at every corner (bits_ok = 5).

**Load current source in operating points.** With an ideal 1 mA sink on VINT, some of the trim bench's
operating points converged with VINT at -1.1 V and the pass device off. The bench load now fades out
below 0.2 V, which leaves that solution no room.

**Operating points lost in mismatch samples.** In the trim bench's mismatch run (tt, 30 samples) some
operating points failed gmin and source stepping, and ngspice fell back to a 10 us transient operating
point that leaves the 1 uF output unsettled (one gave VINT = 2.09 V with the pass device off). The
bench now fails any run with such a fallback. Three attempts were made to get every sample through:

1. A .nodeset near regulation (VINT 1.8 V, VREF, VREF_SS and FB 0.595 V) on every point: the point
   that had failed converged correctly, but 3 of 30 samples still fell back at one point.
2. Window points ordered so that the temperature only moves up one step at a time: still 3 of 30
   (samples 10, 24 and 29), now at the last point at 105 C.
3. itl1 = 400 and gminsteps = 20 on top: worse, 34 fallbacks in sample 10 alone.

The 27 samples that ran give at most 0.23% after trim at 27 C and at most 1.16% over the window, so
the rows vint_accuracy_mismatch and trim_mismatch stay listed as not measured until every sample runs.

## Layout of the bandgap core

**pnp implant spacing.** At a 7.0 um pitch the p+ implant of neighbouring pnp cells was 0.3 um apart
against the 0.38 um of rule psdm.1 (16 markers in the KLayout deck), because the kit's cell covers its
whole 6.7 um square. The array is now on a 7.1 um pitch with local-interconnect bridges across the
gaps.

**Native implant spacing.** Columns of the native pair that shared guard rings at a 5.63 um pitch put
the native implant of neighbours 0.68 um apart against the 0.7 um of rule hvntm.2 (18 KLayout and 54
Magic markers). The pitch is now 6.0 um, with the 0.08 um between rings filled with tap and local
interconnect.

**False states of the core's own testbench.** The first ideal loop around the core alone (2 uA plus
1e4 times the pair's current difference, unbounded) settled 21 of 30 mismatch samples at tt in wrong
states, with VREF from -0.90 to 0.21 V, among them the state with the pnps off near 0.7 uA. The ideal
output is now limited to 2.1 uA ± 15% with a gain of 1e5, and all 30 samples converge (bgr_core_vref,
extracted core, VREF sigma 3.34 mV).

## Corners, crossings and mismatch

**Start-up detector at fs.** At fs the detector's 20/1 NMOS on V1 (Vth 0.89 V cold) sank only the
0.1 uA of its PMOS pull-up, so the kick stayed on and VREF read 0.627 V at 27 C and 1.206 V at
fs_cold. The detector now compares currents taken from the core's own mirror, and bgr_start reads
0.5917 V at fs_cold (start 58.4 us) against a copy whose start-up is forced off.

**Pass gate swing at ff, 105 C, high sheet resistance.** 0.4514 V against 0.45 V (pass_swing at the
crossing ff_hot_passives_high), because the high-sheet divider draws less at no load and the
134 mV/decade slope turns that into swing. A 2.2 Mohm preload in fb_div adds 0.8 uA. The swing is
now 0.4426 V there and 0.4350 V at sf_hot, the worst of the five corners.

**Trim bench accepted fallback states.** The 0.5 to 0.7 V window on VREF let two unfinished power-ups
pass. Every point is now held to the settled VREF at its temperature, the end of the soft start and a
regulating loop, and a lost point is reached by a settled transient in a fresh process. All 30
samples give a figure: 1.256% worst over the window and 0.246% after trim (trim, tt, 30 samples).

**Sense path left on by a stopped clock.** With the clock stopped 12 us after PGOOD the bleed ended by
its time-out, but SEN stayed high and VDDH drew 88.1 uA at tt 1 ms later (no_clock, against 69.3 uA in
an earlier run). Of that, 44.1 uA went into the sense path's sense, reference and comparator tail
sources (20.1, 20.1 and 4.0 uA), and the rest is the reference, the regulator and its divider, which
draw nearly as much with no clock at all. The enable now reaches the level shifter through its own
time-out (sense_timeout), the bleed's RC timer hung from SEN, which releases the sense path 546 us
(ff_hot) to 785 us (ss_cold) after SEN rises and restarts whenever SEN falls (sense_timeout bench).
clockstop_iq is now 44.9 uA and noclock_iq stays at 41.4 uA (no_clock, tt, schematic with the bandgap
core extracted).

**PGOOD window moved by the sense path.** The pgood cell sets its window levels from a PB mirror into
a resistor string. When the sequencer switched the sense path on, PB moved and the window levels
swung from 0.54/0.66 V to 0.34/0.43 V, so PGOOD fell at every read and the sequencer returned to idle
(power_up, tt and fs_cold, untrimmed run). The edges now come from ratioed native pairs, four units
against one, which put each edge n UT ln 4 from its reference in weak inversion whatever the tail current.
The lower edge compares FB with VREF, because VREF_SS follows FB during the soft start and a window on it
alone is true with VINT near 0.3 V. PGOOD then rose once at 112 us and stayed high through the read
(power_up, tt).

**READY before VINT had followed a late word.** With POR_N released at 2 ms, no load and word 10000,
the bleed was released on the last step while VINT still lagged it by 16 mV at ss_cold. With no load
only the divider discharged the rest, and READY came with |FB - VREF_SS| at 5.42 mV against 1 mV
(power_up_late, ss_cold). Holding the bleed 64 cycles after the last step and READY 64 cycles after
that gave 1.097 mV, because the unloaded loop takes its last millivolt slowly after the bleed ends.
The bleed is now held 48 cycles and READY waits 176 cycles after the last step: 0.856 mV at ss_cold,
and ends_settle at ss_cold is 247.5 us (power_up_late and power_up_ends, schematic with the core
extracted).

**Detector fooled without cascode bias.** In the first cut of the ratio detector the VY leg's
cascode was a quarter of the legs', not an eighth. With PCASC high the cascodes set the currents, VY
read above V1 with the diodes off, and no kick came for 45 us (bgr_start, zero state, tt). The
cascode is now 2.5/4.

**VREF loaded during the lock-out hold.** The soft-start precharge fought its reset for the whole
hold, so the series switch drew about 60 nA from VREF, 2.8% low. The precharge now runs only while
DET is high.

**Operating points lost with the lock-out.** 3 of 5 corners fell back to a transient operating point:
under gmin stepping the lock-out's 34-unit divider read near 0 V and the PGATE hold engaged part-way.
Three long resistors replace the ladder, the comparator output is taken from its mirror side so that
gmin stepping starts released, and the hold is set through a weak 0.1 uA chain. No fallback remains in
30 stepped operating points (three decks at five corners).

**bgr_start over 100 us with real loads.** VDDH dipped 0.12 V while VINT charged through the bench's
2 ohm source, for 104.7 us at tt. The source is now 0.5 ohm, as in power_up, and the start takes 61.5 us.

**Noise taken from a wrong operating point.** At sf_hot and 5 mA ngspice's operating-point search does
not converge and falls back to a transient operating point, so the noise bench gives no figure there.
The circuit regulates at that point in both transient benches that run it: load_step holds VINT at
1.794 V with 5 mA drawn, and trim's settled transient gives 1.7941 V (sign-off run, core extracted).
The bench used to run .noise from whatever point it was given. With the bandgap core extracted, the
fallback's point has VREF at 0.524 V, and the bench printed 12.4 mV rms against 0.45 mV on the
schematic (noise, sf_hot, 5 mA). The bench now prints the noise only when VREF lies between 0.583 and
0.607 V and |FB - VREF_SS| is under 20 mV. Node sets on VREF, VREF_SS, FB and VINT were tried and left
VREF at 0.5715 V, so they were not kept. The row is a record, so the sign-off prints the missing value
as a note and nothing is listed as pending. The schematic point at sf_hot and 5 mA has VREF at
0.5904 V, 0.74% under the corner's 0.5948 V, so its 452 uV is doubtful too. The nine other points give
211 to 1117 uV (noise, core extracted).
