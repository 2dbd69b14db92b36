supply lock-out thresholds and the regulator's lowest working supply
.include design/vref.spice
.include design/regulator.spice

* VDDH up to 2.4 V, then a slow sweep up to 3.2 V and down to 1.7 V at 1 mV/us, through 0.5 ohm
vsup sup 0 pwl(0 0 100u 2.4 900u 3.2 1000u 3.2 2500u 1.7)
rsup sup vddh 0.5

* thresholds: the reference with its real loads, trim word 0, 1 mA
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
cout vint vesr 1u
resr vesr 0 0.1
bload vint 0 i=1m*min(1, max(v(vint), 0)/0.2)

* Regulating limit: a second copy whose amplifier takes VREF directly and whose pass gate is not
* held, at 5 mA, so that it keeps regulating below the lock-out until the amplifier runs out of room.
xref_lim vddh 0 vref_lim vref_ss_lim nb_lim nc_lim pb_lim pc_lim hold_lim vok_lim vref
chold_lim hold_lim 0 10p
xreg_lim vddh 0 vref_lim vint_lim fb_lim pgate_lim nb_lim nc_lim pb_lim pc_lim t4l t3l t2l t1l t0l
+ t4bl t3bl t2bl t1bl t0bl regulator
rtrim_low_lim trim_low_lim 0 1k
xup4l vddh vint_lim 0 trim_low_lim t4l t4bl lvl_up
xup3l vddh vint_lim 0 trim_low_lim t3l t3bl lvl_up
xup2l vddh vint_lim 0 trim_low_lim t2l t2bl lvl_up
xup1l vddh vint_lim 0 trim_low_lim t1l t1bl lvl_up
xup0l vddh vint_lim 0 trim_low_lim t0l t0bl lvl_up
cout_lim vint_lim vesr_lim 1u
resr_lim vesr_lim 0 0.1
bload_lim vint_lim 0 i=5m*min(1, max(v(vint_lim), 0)/0.2)

.control
set num_threads=1
save v(vddh) v(vok) v(vint_lim)
tran 0.5u 2500u 0 1u

* VDDH at VOK's rise on the way up and its fall on the way down
let vok_rel = v(vok) - v(vddh) / 2
meas tran t_rise when vok_rel=0 rise=1 td=120u
meas tran t_fall when vok_rel=0 fall=1 td=1000u
meas tran vok_rise_v find v(vddh) at=t_rise
meas tran vok_fall_v find v(vddh) at=t_fall
let hysteresis_mv = 1000 * (vok_rise_v - vok_fall_v)
echo "hysteresis_mv = $&hysteresis_mv"

* lowest VDDH with VINT within 2 % of its value at 3.2 V, 5 mA
meas tran vint_top avg v(vint_lim) from=950u to=1000u
let vint_low = 0.98 * vint_top
meas tran t_limit when v(vint_lim)=vint_low fall=1 td=1000u
meas tran reg_limit_v find v(vddh) at=t_limit
let fall_margin_v = vok_fall_v - reg_limit_v
echo "fall_margin_v = $&fall_margin_v"
.endc
.end
