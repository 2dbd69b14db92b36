regulator rejection of VDDH ripple
.param iload=0 cout=1u esr=0.1

.include design/regulator.spice
* bandgap, bias lines and start-up
.include design/vref.spice

* supply, reference and regulator
vddh vddh 0 dc {vdd} ac 1
xref vddh 0 vref vref_ss nb nc pb pc pgate vref
xreg vddh 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator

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
iload vint 0 {iload}
cout vint cesr {cout}
resr cesr 0 {esr}

.control
op
let vref_v = v(vref_ss)
let fb_error_mv = 1000 * abs(v(fb) - v(vref_ss))
echo "vref_v = $&vref_v"
echo "fb_error_mv = $&fb_error_mv"

* ripple on VDDH only, at 1 kHz
ac lin 1 1k 1k
let psrr_1k_db = -db(v(vint))
* Print the rejection only while the reference is valid and the loop regulates.
if op1.vref_v > 0.5 and op1.vref_v < 0.7 and op1.fb_error_mv < 20
  echo "psrr_1k_db = $&psrr_1k_db"
else
  echo "psrr_ac: reference or loop out of regulation, no rejection figure"
end
.endc
.end
