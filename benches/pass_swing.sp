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

* trim word 0 at VDDH level
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vt4b t4b 0 {vdd}
vt3b t3b 0 {vdd}
vt2b t2b 0 {vdd}
vt1b t1b 0 {vdd}
vt0b t0b 0 {vdd}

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
