regulator undershoot for a 0 to 5 mA load step
.param cout=1u esr=0.1

.include design/regulator.spice
* bandgap, bias lines and start-up
.include design/vref.spice

* supply, reference and regulator
vddh vddh 0 {vdd}
xref vddh 0 vref vref_ss nb nc pb pc pgate vref
xreg vddh 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator

* trim word 0 through the level shifters, inputs held low through 1 kohm
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up

* 0 to 5 mA load in 1 us from the settled no-load state, output capacitor
iload vint 0 pwl(0 0 20u 0 21u 5m)
cout vint cesr {cout}
resr cesr 0 {esr}

.control
save v(vint) v(fb) v(vref_ss)
tran 10n 60u 0 20n

* settled level before the step, lowest point after it
meas tran vref_v find v(vref_ss) at = 19u
meas tran fb_before find v(fb) at = 19u
meas tran vint_before find v(vint) at = 19u
meas tran vint_min min v(vint) from = 20u to = 60u
meas tran vint_end find v(vint) at = 60u
let fb_error_mv = 1000 * abs(fb_before - vref_v)
let undershoot_mv = 1000 * (vint_before - vint_min)
echo "fb_error_mv = $&fb_error_mv"
* Print the undershoot only while the reference is valid and the loop regulates before the step.
if vref_v > 0.5 and vref_v < 0.7 and fb_error_mv < 20
  echo "undershoot_mv = $&undershoot_mv"
else
  echo "load_step: reference or loop out of regulation, no undershoot figure"
end
.endc
.end
