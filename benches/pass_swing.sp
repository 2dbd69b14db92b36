regulator pass gate swing from no load to 5 mA
.param cout=1u esr=0.1

.include design/regulator.spice
* bandgap, bias lines and start-up
.include design/vref.spice

* supply, reference and regulator
vddh vddh 0 {vdd}
xref vddh 0 vref vref_ss nb nc pb pc pgate vref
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

.control
* take the gate with only the divider on VINT
op
let vref_v = v(vref_ss)
let iq_ua = 1e6 * i(vmeter)
let pgate_0 = v(pgate)
let error_0 = abs(v(fb) - v(vref_ss))

* take it again at full load
alter iload dc = 5m
op
let swing_v = op1.pgate_0 - v(pgate)
let fb_error_mv = 1000 * max(op1.error_0, abs(v(fb) - v(vref_ss)))
let vref_v = op1.vref_v
let iq_ua = op1.iq_ua
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
echo "fb_error_mv = $&fb_error_mv"

* Print the swing only while the reference is valid and the loop regulates at both loads.
if vref_v > 0.5 and vref_v < 0.7 and fb_error_mv < 20
  echo "swing_v = $&swing_v"
else
  echo "pass_swing: reference or loop out of regulation, no swing figure"
end
.endc
.end
