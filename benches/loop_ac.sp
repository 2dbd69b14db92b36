regulator loop gain by Tian's method
.param iload=0 cout=1u esr=0.1

.include design/regulator.spice
* bandgap, bias lines and start-up
.include design/vref.spice

* supply, reference and regulator
vddh vddh 0 {vdd}
xref vddh 0 vref vref_ss nb nc pb pc pgate vok vref
xreg vddh 0 vref_ss vint sense fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator_loop

* Break the loop between VINT and the divider's input. The probe is closed at DC, so the
* operating point is the regulating one.
vprobe sense vint dc 0 ac 0
iprobe 0 sense dc 0 ac 0

* trim word 0 through the level shifters, inputs held low through 1 kohm
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up

* load and output capacitor
iload vint 0 {iload}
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
op
let vref_v = v(vref)
let vref_true_v = tran1.vref_true
let vref_error_mv = 1000 * abs(v(vref) - tran1.vref_true)
let soft_start_mv = 1000 * abs(v(vref_ss) - v(vref))
let fb_error_mv = 1000 * abs(v(fb) - v(vref_ss))
echo "vref_v = $&vref_v"
echo "vref_true_v = $&vref_true_v"
echo "fb_error_mv = $&fb_error_mv"

* inject a voltage
alter vprobe ac = 1
ac dec 50 1 100meg
let return_v = -v(vint) / v(sense)
let amp = v(xreg.ea_out) / (v(fb) - v(vref_ss))
let follower = v(pgate) / v(xreg.ea_out)
let divider = v(fb) / v(sense)

* inject a current
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 50 1 100meg
let return_i = i(vprobe) / (1 - i(vprobe))

* combine the two (Middlebrook's double injection, as Tian's method does)
let tv = ac1.return_v
let loop = (tv * return_i - 1) / (tv + return_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0 fall = 1
meas ac phase_ugf find loop_deg when loop_db = 0 fall = 1
let pm_deg = 180 + phase_ugf

* amplifier gain and the poles of the amplifier and the follower
let amp_db = db(ac1.amp)
let follower_db = db(ac1.follower)
let divider_deg = 180 / pi * cph(ac1.divider)
meas ac ea_gain_db find amp_db at = 100
let amp_drop = amp_db - amp_db[0]
let follower_drop = follower_db - follower_db[0]
meas ac ea_pole_hz when amp_drop = -3 fall = 1
meas ac pgate_pole_hz when follower_drop = -3 fall = 1
meas ac fb_lead_deg find divider_deg at = ugf_hz

* Print the margin only with VREF at its settled value, the soft start over and the loop regulating
if tran1.vref_drift_mv < 0.1 and op1.vref_error_mv < 0.5 and op1.soft_start_mv < 0.1 and op1.fb_error_mv < 10
  echo "pm_deg = $&pm_deg"
else
  echo "loop_ac: reference off its settled value or loop out of regulation, no margin figure"
end
.endc
.end
