Design review
=============

The plan was reviewed before design work by reading alone. Each row below is one failing case that
the review showed, its severity, the change it made, and the test or run that covers it with what
that run showed. Figures are from the schematic (xschem netlists with junction areas and estimated
wire loads) and name the bench that made them. A second reading of the plan added the case in the
last row.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1. False bandgap point with the diodes off: at ss_cold a zero-current detector that lets go at
       tens of nA leaves about 0.3 uA, VREF near 0.13 V and VINT near 0.4 V.
     - Critical
     - The start-up kick holds until the Q1 emitter shows VEB, independent of the branch current.
       Every bench that reads VREF fails a run in which it is wrong.
     - bgr_start: ramp, forced zero state and forced 0.3 uA state, worst start time 58.9 us at tt and 63.7 us at ss_cold against 100 us, with a fourth case that starts from zero current with VDDH already up (met).
       The trim bench's operating points check VREF at every point: every operating point right at tt, ss_cold and ff_hot after the detector gained an always-on pull-up. Before that a third of them held a false state.
   * - 2. VINT follows VDDH before the bias is up (tt, 50 us ramp): the unbiased follower lets PGATE
       fall and VINT rises toward 2.6 V.
     - High
     - The start-up holds PGATE at VDDH with a PMOS until bias and VREF are valid.
     - power_up prints the peak of VINT during the ramp (row vint_peak, 1.95 V at most):
       worst 1.812 V at ff_hot with no load, over every corner at no load and 1 mA (met). Slow ramps of 1 and 10 ms are not run yet.
   * - 3. Systematic offset of the error amplifier: EA_OUT sits about 1 V below the mirror's balance,
       a one-sided 10 mV at FB.
     - Medium to high
     - The mirror's diode leg carries replicas of the pass device and the follower, and the divider
       centres the rest at word 0.
     - trim prints the chosen word and the untrimmed error: word 0 and +0.02% at tt, and the untrimmed error of every mismatch sample.
   * - 4. Load error after trim under-counted (ff_hot, no load): the gate swing with W = 5000 um is
       0.46 V and the load term is 0.9%.
     - Medium to high
     - The pass device is W = 10000 um, the amplifier gain is held at 40 ± 2 dB and the budget counts
       0.9% for load.
     - trim covers 0 and 5 mA at every temperature: worst 0.77% at tt and 0.83% at ss_cold over -40 to 105 C, 3.0 and 3.6 V, 0 and 5 mA (met). pass_swing (row pass_gate_swing,
       0.45 V at most): 0.359 V at tt and 0.435 V at ff_hot after the divider was halved to 5.1 uA. It was 0.474 V at ff_hot (met).
   * - 5. Amplifier pole against the crossover spread: at 5 mA, 0.8 uF and 10 mohm the crossover
       reaches 600 kHz while the EA_OUT pole is at 0.6 to 0.7 MHz.
     - High
     - Every non-dominant pole at 2 MHz or more at the worst corner with the gain at 42 dB.
     - loop_ac over 0 to 5 mA, 0.8 and 1.2 uF, 10 and 200 mohm: worst 74.2 degrees at tt and 69.2 at ss_cold, both at 5 mA, 0.8 uF and 10 mohm (met).
   * - 6. Miller pole on VREF: the output-side input's gate-drain capacitance times the gain sits on
       R4 and makes a pole at 0.45 to 0.8 MHz.
     - High
     - A MIM filter capacitor on VREF, and the amplifier's reference input VREF_SS carries more than
       10 pF of its own.
     - loop_ac drives the amplifier from the real bandgap: the figures above use the real bandgap and soft start.
   * - 7. Pole at the feedback tap: 160 to 250 kohm and the tap tree on the native gate make a pole
       at 1.0 to 1.7 MHz at ss_cold.
     - High
     - A feed-forward MIM capacitor from VINT to FB.
     - loop_ac includes the tap tree: worst 74.2 degrees at tt and 69.2 at ss_cold, both at 5 mA, 0.8 uF and 10 mohm (met). Range-end words 10000 and 01111 are run outside
       CI: 65.7 degrees worst (10000 at ss_cold, 5 mA, 0.8 uF).
   * - 8. The power-up run never reads a blown fuse: near word 00000 a comparator stuck at 0 or a
       reversed bit order still scores five bits.
     - High
     - A fuse_read bench reads 10101 and 01010 through the sequencer from fuses of exactly 200 ohm
       and 10 kohm.
     - fuse_read (row fuse_read_word) at every corner: 5 of 5 bits for every word at tt. Both planned words are palindromes, so a reversed bit order reads them correctly. A third word, 11001, was added, and the planted fault reversed_fuse_select shows that it catches that slip. Power-up at words 10000 and
       01111 is not run yet.
   * - 9. Quiescent current taken while the loop is railed: after an overshoot only the divider
       discharges VINT, and READY rises while VINT is still high.
     - Medium
     - A power-up bleed of about 1 mA on VINT, held 48 cycles after the word is applied and released
       over about 15 us, and READY 176 cycles after the word. The figure is taken only while |FB - VREF| < 1 mV.
     - power_up at no load prints fb_error_mv and fails the run when it is larger: 40.1 uA at tt with |FB - VREF| at 0.32 mV (met). The amplifier first balanced at 1 mA and left 3.4 mV at no load, so its mirror is now unbalanced on purpose to move the balance to no load.
   * - 10. Nothing limits the pass device at start-up: at ff_hot and 3.6 V with 0.8 uF the saturated
       loop lets 0.2 to 0.3 A into VINT and an untrimmed part overshoots 1.95 V.
     - High
     - A soft start: the amplifier's reference VREF_SS ramps at 10 mV/us or less. The sequencer
       applies the latched word one step every 8 us.
     - power_up row vint_peak at every corner, at no load and 1 mA: worst 1.812 V at ff_hot with no load, over every corner at no load and 1 mA (met).

Review of the first cut
-----------------------

The first cut was simulated and read against the five corners of the specification. Figures are
from the schematic with the bandgap core extracted (capacitance only), and name their bench.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - At fs the start-up never lets go: VREF 0.627 V at 27 C, 1.206 V at fs_cold.
     - Critical
     - The detector compares two currents from the core's own mirror.
     - bgr_start at fs_cold: VREF 0.5917 V, as its forced-off copy, start 58.4 us (met).
   * - Benches accept a wrong reference (bgr_start, trim, bgr_loop).
     - High
     - VREF is held to a settled copy at the same corner and temperature, the soft start must be
       over and the loop regulating; bgr_loop prints no margin under 20 dB of DC gain.
     - Every regulator bench, trim and bgr_start carry the check. It does not catch a fault that
       both copies share, which only the rows catch.
   * - Ill-conditioned operating points: 3 of 30 samples lost a trim point.
     - High
     - Lost points are continued by a settled transient in a fresh process.
     - trim, tt, 30 samples: every sample measured, 1.256% and 0.246% worst (met). Gmin stepping is
       still needed at every point (high loop gain, not floating nodes).
   * - Pass gate swing 0.4515 V at ff, 3.6 V, 105 C with high sheet resistance.
     - Medium
     - 2.2 Mohm preload on VINT in fb_div.
     - pass_swing at the crossings: 0.4426 V worst (met).
   * - VINT follows a slow VDDH ramp to 2.28 V.
     - High
     - uvlo holds PGATE at VDDH and re-arms the soft start while VDDH is low.
     - slow_ramp at tt: VINT peak 1.808 V on a 10 ms ramp, against 2.28 V before (met). uvlo at tt:
       rising threshold 2.787 V, 2.896 V at 3 sigma over 30 samples, margin over the amplifier's
       regulating limit 0.51 V, 0.29 V at 3 sigma (met). The other corners run in the sign-off.
   * - Fuses read before the supplies are up.
     - High
     - The sequencer reads only while PGOOD is high, and PGOOD needs VOK and FB within about 50 mV
       of VREF.
     - power_up releases POR_N at 10 us, before VDDH is up: PGOOD rises at 112 us with VINT at
       1.664 V, 5 of 5 bits, 0.015% after trim at 1 mA (power_up, tt). The other corners run in
       the sign-off.
   * - The bleed never ends without a clock.
     - High
     - The bleed is off in reset and ends by an analog time-out from its own start. The sense enable
       has its own time-out, which restarts whenever SEN falls.
     - no_clock at tt: 41.4 uA with no clock and 44.9 uA with the clock stopped in the scan (met),
       against 88.1 uA while the sense path stayed on. sense_timeout: 546 us (ff_hot) to 785 us
       (ss_cold) over the five corners (met).
   * - Power-up has applied only word 00000.
     - High
     - power_up_ends blows 10000 and 01111.
     - tt, ss_cold, ff_hot: 5 bits, peak 1.9307 V worst (01111 at tt), settling 217.5 us worst
       (10000 at ss_cold) (met).
   * - Comparator offset on record was half the simulated one.
     - Low
     - The record is corrected.
     - 30 samples at tt: sigma 2.62 mV, 3 sigma 7.9 mV against the 10 mV budget.
   * - bgr_start loaded the reference with ideal sources.
     - Medium
     - It now loads each copy with the real amplifier input and follower path.
     - bgr_start at every corner.
   * - fuse_leak counted only the current into the fuses.
     - Low
     - It also prints the fuse path's VDDH current at 105 C.
     - fuse_leak: 0.44 to 6.58 nA at 105 C (record).
   * - The README's main command failed on a fresh clone.
     - Medium
     - make power_up runs each row at its own loads; .ci/run runs it.
     - make power_up in .ci/run.

Review of the under-voltage and power-good change
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - A PGOOD loss drops the trim word to mid-scale in one jump.
     - High
     - PGOOD clears READY, the scan and the fuse word, and keeps the trim word. Only POR_N clears it.
     - brown_out, word 10000, 0.8 uF, 0 and 1 mA: PGOOD falls 3.7 us into the dip, READY returns
       after a fresh read, peak 1.6671 V, back within 0.0084%, word kept at tt; peak 1.6585 V, back
       within 0.011% at ss_cold (met, sign-off run with the core extracted). seq_tb is not written
       yet.
   * - The lock-out releases a full reference into a railed loop.
     - High
     - VOK low re-arms the soft start like the start-up's own hold.
     - brown_out, dip to 2.3 V with 0.8 uF, and slow_ramp.
   * - The bleed time-out misses a late POR_N.
     - High
     - The bleed rises when the read starts and its time-out counts from that start.
     - power_up_late, word 10000, POR_N at 2 ms, no load. At ss_cold VINT lagged the last step by
       16 mV when the bleed was released, so READY came with |FB - VREF_SS| at 5.42 mV. The bleed
       is now held 48 cycles after the last step and READY waits 176 cycles: 0.856 mV at ss_cold,
       5 bits (met).
   * - The falling threshold and the amplifier's headroom overlap.
     - High
     - uvlo thresholds placed between the amplifier's regulating limit and 3.0 V.
     - uvlo bench at every corner and over 30 samples.
   * - PGOOD from the bypass timer uses up the settling budget.
     - Medium
     - PGOOD from an FB window whose edges are set by 4:1 native pairs against VREF (lower edge) and
       VREF_SS (upper edge), so no bias current sets them.
     - pgood, FB ramped at 0.4 mV/us: the edges lie 39.1 mV below VREF and 41.3 mV above VREF_SS at
       ss_cold, up to 64.6 and 65.8 mV at ff_hot, against 20 mV (met at every corner).
       power_up_ends at ss_cold: settling 247.5 us worst (met).
