bandgap amplifier loop gain
* Loop broken at the mirror gate by Tian's method (Middlebrook's double injection): the probe sits
* between the amplifier output DB and the mirror gates G, which vref.spice joins as one net, so the
* leaf cells are instantiated here as vref.spice does, with the same wire loads.
.include design/regulator.spice

* supply and level
vsup vddh 0 {vdd}
xcore v1 v2 vref da db cs 0 bgr_core
xamp vddh 0 g da db cs nb pcasc v1 v2 vref nb nc bgr_amp
xbias vddh 0 nb nc pb pc bias_gen
xstart vddh 0 g_st pcasc_st v1 nb pb vref vref_ss pgate vok startup
xuvlo vddh 0 vref nb vok uvlo
cw_g g 0 2f
cw_pcasc pcasc 0 2f
cw_v1 v1 0 2f
cw_v2 v2 0 2f
cw_da da 0 2f
cw_cs cs 0 2f
cw_vref vref 0 5f
cw_vref_ss vref_ss 0 5f
cw_nb nb 0 5f
cw_nc nc 0 5f
cw_pb pb 0 5f
cw_pc pc 0 5f
cw_pgate pgate 0 5f
cw_vok vok 0 5f

* The start-up's mirror and cascode gate pins pass through rkick, so that a first run of the same
* devices (the same mismatch sample) can take the true VREF with the start-up cut off. There the
* bench pulls the mirror and cascode gates down and lets go slowly from 20 to 120 us, so that the
* amplifier takes over with the diodes on; an operating point alone can land in the core's 0.27 V
* state (fs_cold).
.param rkick=1e12 ikick=4u
rkick_g g_st g {rkick}
rkick_pcasc pcasc_st pcasc {rkick}
ikick_g g 0 pwl(0 {ikick} 20u {ikick} 120u 0)
ikick_pcasc pcasc 0 pwl(0 {ikick} 20u {ikick} 120u 0)

* loop probe: voltage in series from DB to G, current into G
vinj g db dc 0 ac 1
iinj 0 g dc 0 ac 0

* next stages: the regulator at trim word 0 with no load, and power-good on the bias lines
xreg vddh 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up
cout vint cesr 1u
resr cesr 0 0.1
xpgood vddh 0 fb vref vref_ss vok nb pgoodh pgood
xpgood_shift vint 0 pgoodh pgood lvl_down

* steer the operating point away from the zero-current state
.nodeset v(g)={vdd-1.5} v(db)={vdd-1.5} v(v1)=0.65 v(v2)=0.65 v(vref)=0.59 v(nb)=1.0 v(nc)=1.3 v(pb)={vdd-1.25}
+ v(pc)={vdd-1.55} v(pcasc)=1.0 v(vref_ss)=0.59 v(vint)=1.8 v(fb)=0.59

.control
set num_threads=1
* take the true value with the start-up cut off, then connect it
tran 0.1u 300u uic
meas tran vref_true_v avg v(vref) from=280u to=300u
set ref_plot = $curplot
alterparam rkick=1m
alterparam ikick=0
reset

* run the voltage injection, then the current injection
op
set run_plot = $curplot
let kick_left_na = 1e9 * (abs(@rkick_g[i]) + abs(@rkick_pcasc[i]))
echo "kick_left_na = $&kick_left_na"
ac dec 40 10 100meg
set v_plot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 100meg
set i_plot = $curplot

* combine the two runs into the return ratio
let vref_true_v = {$ref_plot}.vref_true_v
let vref_op = {$run_plot}.v(vref)
let off_pct = 100 * (vref_op / vref_true_v - 1)
let tv = -{$v_plot}.v(db) / {$v_plot}.v(g)
let iv = {$i_plot}.i(vinj)
let ti = iv / (1 - iv)
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let gain_db = db(tmag[0])
echo "dc loop gain $&gain_db dB, VREF $&vref_op V, $&off_pct % from the true value $&vref_true_v V"

* find the crossover and the margin; a failed measure keeps these zeros
let fcross = 0
let phcross = 0
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph at=fcross
let pm = 180 + phcross

* A margin means nothing with a wrong operating point or a loop that has no gain to lose.
if abs(off_pct) < 1 and gain_db > 20 and fcross > 0
  let fc_khz = fcross / 1e3
  echo "crossover $&fc_khz kHz"
  echo "pm_deg = $&pm"
else
  echo "VREF off the true value or DC loop gain under 20 dB: pm_deg not measured"
end
.endc
.end
