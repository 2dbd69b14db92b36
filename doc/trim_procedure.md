# Trim procedure

The trim word is found through the static override pins before any fuse is blown, so the fuses are
programmed once. The override passes through the same sequencer, buffers and level shifters as the
fuse word, and the sequencer applies every word change one step at a time.

## Conditions

| Quantity | Value |
|---|---|
| VDDH | 3.3 V |
| Temperature | 27 C |
| Load on VINT | 1 mA |
| CLK | 1 MHz |
| Target | 1.80 V |

## Steps

1. Hold TRIM_OVR_EN high and TRIM_OVR at 00000, power up, and release POR_N.
2. Wait until READY is high, then measure VINT. This is the untrimmed output.
3. Estimate the word as round((1.80 / VINT - 1) / 0.005), limited to -16 to 15. A step is about
   0.5% of VINT, and positive words raise VINT.
4. Drive the estimate less one, the estimate and the estimate plus one on TRIM_OVR, in turn. After
   each change wait 10 us and then until READY is high again, and measure VINT. READY falls two cycles
   after the change and returns 176 cycles after the last step.
5. Keep the word whose VINT lies nearest 1.80 V. On a tie, keep the word nearer 00000.
6. Blow the fuse of every bit that is 1 in that word (FUSE4 is the sign bit).
7. Power down, set TRIM_OVR_EN low, power up again and check that VINT lies within 0.3% of the value
   measured for the chosen word.

The whole-circuit bench (benches/power_up.py) runs steps 1 to 6 at every corner's process under the
conditions above, with the fuses as kit resistors of 200 ohm or less intact and 10 kohm or more blown.
Its step 4 uses fixed waits instead of READY. It drives the first word from the start of its run and
reads it as the mean of VINT over 10 us ending at 248 us plus 8 us a code, and it reads each later
word over 10 us ending 50 us after its change.
It then powers up at the corner's supply and temperature with TRIM_OVR_EN low, and judges that run's
VINT against the specification's limit rather than against step 4's figure.
