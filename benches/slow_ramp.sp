slow supply ramp with the lock-out and power-good
.include design/vref.spice
.include design/regulator.spice

* VDDH from 0 to the corner's supply in 10 ms through 0.5 ohm, then 1 ms flat
vsup sup 0 pwl(0 0 10m {vdd} 11m {vdd})
rsup sup vddh 0.5

* reference, regulator at trim word 0, power-good, output capacitor and load
.subckt copy vddh vint vok pgood iload=0
xref vddh 0 vref vref_ss nb nc pb pc pgate vok vref
xreg vddh 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up
xpgood vddh 0 fb vref vref_ss vok nb pgoodh pgood
xpgood_shift vint 0 pgoodh pgood lvl_down
cpgood pgood 0 10f
cout vint vesr 1u
resr vesr 0 0.1
bload vint 0 i={iload}*min(1, max(v(vint), 0)/0.2)
.ends copy

* no load, and 1 mA
xa vddh vinta voka pgooda copy iload=0
xb vddh vintb vokb pgoodb copy iload=1m

.control
set num_threads=1
save v(vddh) v(vinta) v(vintb) v(voka) v(vokb) v(pgooda) v(pgoodb)
tran 1u 11m 0 2u

* highest VINT once VDDH has passed 1.8 V, with and without load
meas tran t18 when v(vddh)=1.8 rise=1
meas tran peak_a max v(vinta) from=t18 to=11m
meas tran peak_b max v(vintb) from=t18 to=11m
let vint_peak_v = max(peak_a, peak_b)
echo "vint_peak_v = $&vint_peak_v"

* VDDH at the last rise of VOK and of PGOOD; VOK is undefined while the reference is off
let voka_rel = v(voka) - v(vddh) / 2
let vokb_rel = v(vokb) - v(vddh) / 2
let pgooda_rel = v(pgooda) - v(vinta) / 2
let pgoodb_rel = v(pgoodb) - v(vintb) / 2
meas tran tvok_a when voka_rel=0 rise=last
meas tran tvok_b when vokb_rel=0 rise=last
meas tran tpg_a when pgooda_rel=0 rise=last
meas tran tpg_b when pgoodb_rel=0 rise=last
meas tran vok_vddh_v find v(vddh) at=tvok_a
meas tran vok_vddh_1ma_v find v(vddh) at=tvok_b
meas tran pgood_vddh_v find v(vddh) at=tpg_a
meas tran pgood_vddh_1ma_v find v(vddh) at=tpg_b

* PGOOD must end high in both copies
meas tran pgood_end_a find v(pgooda) at=10.9m
meas tran pgood_end_b find v(pgoodb) at=10.9m
.endc
.end
