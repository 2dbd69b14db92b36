regulator undershoot for a 0 to 5 mA load step and peak after its release
.param cout=1u esr=0.1

.include design/regulator.spice
* bandgap, bias lines and start-up
.include design/vref.spice

* supply, reference and regulator
vddh vddh 0 {vdd}
xref vddh 0 vref vref_ss nb nc pb pc pgate vok vref
xreg vddh 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator

* trim word 0 through the level shifters, inputs held low through 1 kohm
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up

* 0 to 5 mA load in 1 us from the settled no-load state, and back to 0 in 1 us, output capacitor
iload vint 0 pwl(0 0 20u 0 21u 5m 100u 5m 101u 0)
cout vint cesr {cout}
resr cesr 0 {esr}

* A second bandgap, powered up from zero, gives the corner's settled VREF to check the first against
vtrue vddh_true 0 pwl(0 0 50u {vdd})
xtrue vddh_true 0 vref_true vref_ss_true nb_true nc_true pb_true pc_true pgate_true vok_true vref
cpgate_true pgate_true 0 10p

.control
* settle the second bandgap
save v(vref_true)
tran 1u 600u
meas tran vref_true_early avg v(vref_true) from = 480u to = 500u
meas tran vref_true avg v(vref_true) from = 580u to = 600u

* step the load up and release it
save v(vint) v(fb) v(vref) v(vref_ss)
tran 10n 200u 0 20n
meas tran vref_before find v(vref) at = 19u
meas tran vref_ss_before find v(vref_ss) at = 19u
meas tran fb_before find v(fb) at = 19u
meas tran vint_before find v(vint) at = 19u
meas tran vint_min min v(vint) from = 20u to = 100u
meas tran vint_loaded find v(vint) at = 99u
meas tran vint_loaded_early find v(vint) at = 90u
meas tran vint_after_release max v(vint) from = 100u to = 200u

let vref_error_mv = 1000 * abs(vref_before - tran1.vref_true)
let vref_drift_mv = 1000 * abs(tran1.vref_true - tran1.vref_true_early)
let soft_start_mv = 1000 * abs(vref_ss_before - vref_before)
let fb_error_mv = 1000 * abs(fb_before - vref_ss_before)
let loaded_drift_mv = 1000 * abs(vint_loaded - vint_loaded_early)
let undershoot_mv = 1000 * (vint_before - vint_min)
let vref_v = vref_before
let vref_true_v = tran1.vref_true

* VINT creeps back to its no-load level over about 1 ms after the release, so that level, taken
* before the step, counts as a point after the release too
let vint_release_peak_v = vint_after_release
if vint_before > vint_after_release
  let vint_release_peak_v = vint_before
end
echo "vref_v = $&vref_v"
echo "vref_true_v = $&vref_true_v"
echo "fb_error_mv = $&fb_error_mv"

* Print figures only with VREF at its settled value, the soft start over and the loop regulating
if vref_drift_mv < 0.1 and vref_error_mv < 0.5 and soft_start_mv < 0.1 and fb_error_mv < 10
  echo "undershoot_mv = $&undershoot_mv"
  if loaded_drift_mv < 0.5
    echo "vint_release_peak_v = $&vint_release_peak_v"
  else
    echo "load_step: VINT has not settled at 5 mA before the release, no release figure"
  end
else
  echo "load_step: reference off its settled value or loop out of regulation, no figures"
end
.endc
.end
