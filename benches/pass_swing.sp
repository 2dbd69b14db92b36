regulator pass gate swing from no load to 5 mA
.param cout=1u esr=0.1

.include design/regulator.spice
* bandgap, bias lines and start-up
.include design/vref.spice

* supply, reference and regulator
vddh vddh 0 {vdd}
xref vddh 0 vref vref_ss nb nc pb pc pgate vok vref
vmeter vddh vddh_reg 0
xreg vddh_reg 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator

* trim word 0 through the level shifters, inputs held low through 1 kohm
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up

* load and output capacitor
iload vint 0 0
cout vint cesr {cout}
resr cesr 0 {esr}

* A second bandgap, powered up from zero, gives the corner's settled VREF to check the first against
vtrue vddh_true 0 pwl(0 0 50u {vdd})
xtrue vddh_true 0 vref_true vref_ss_true nb_true nc_true pb_true pc_true pgate_true vok_true vref
cpgate_true pgate_true 0 10p

.control
* settle the second bandgap, then save everything again for what follows
save v(vref_true)
tran 1u 600u
meas tran vref_true_early avg v(vref_true) from = 480u to = 500u
meas tran vref_true avg v(vref_true) from = 580u to = 600u
let vref_drift_mv = 1000 * abs(vref_true - vref_true_early)
delete all

* take the gate with only the divider on VINT
op
let iq_ua = 1e6 * i(vmeter)
let pgate_0 = v(pgate)
let vref_0 = v(vref)
let soft_start_0 = abs(v(vref_ss) - v(vref))
let error_0 = abs(v(fb) - v(vref_ss))

* take it again at full load
alter iload dc = 5m
op
let swing_v = op1.pgate_0 - v(pgate)
let vref_error_mv = 1000 * max(abs(op1.vref_0 - tran1.vref_true), abs(v(vref) - tran1.vref_true))
let soft_start_mv = 1000 * max(op1.soft_start_0, abs(v(vref_ss) - v(vref)))
let fb_error_mv = 1000 * max(op1.error_0, abs(v(fb) - v(vref_ss)))
let vref_v = op1.vref_0
let vref_true_v = tran1.vref_true
let iq_ua = op1.iq_ua
echo "vref_v = $&vref_v"
echo "vref_true_v = $&vref_true_v"
echo "iq_ua = $&iq_ua"
echo "fb_error_mv = $&fb_error_mv"

* Print the swing only with VREF at its settled value, the soft start over and the loop regulating at both loads
if tran1.vref_drift_mv < 0.1 and vref_error_mv < 0.5 and soft_start_mv < 0.1 and fb_error_mv < 10
  echo "swing_v = $&swing_v"
else
  echo "pass_swing: reference off its settled value or loop out of regulation, no swing figure"
end
.endc
.end
