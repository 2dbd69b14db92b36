bandgap start-up from a ramp, a zero state and a partial state
.include design/regulator.spice
.include design/fuse_read.spice

* Each case is the reference with its real loads: the regulator at trim word 0 on VREF_SS and PGATE,
* power-good and the fuse path on the bias lines, logic inputs low through 1 kohm, fuses intact.
* The start-up's mirror and cascode gate pins pass through rkick, so that a second run of the same
* devices (the same mismatch sample) can cut the start-up off and start the core from the bench.
.param rkick=1m ikick=0
.subckt case vddh
xcore v1 v2 vref da g cs 0 bgr_core
xamp vddh 0 g da g cs nb pcasc v1 v2 vref nb nc bgr_amp
xbias vddh 0 nb nc pb pc bias_gen
xstart vddh 0 g_st pcasc_st v1 nb pb vref vref_ss pgate vok startup
xuvlo vddh 0 vref nb vok uvlo
rkick_g g_st g {rkick}
rkick_pcasc pcasc_st pcasc {rkick}
ikick_g g 0 pwl(0 {ikick} 20u {ikick} 120u 0)
ikick_pcasc pcasc 0 pwl(0 {ikick} 20u {ikick} 120u 0)
cw_g g 0 2f
cw_pcasc pcasc 0 2f
cw_v1 v1 0 2f
cw_vref vref 0 25f
cw_vref_ss vref_ss 0 35f
cw_nb nb 0 45f
cw_nc nc 0 45f
cw_pb pb 0 45f
cw_pc pc 0 45f
cw_pgate pgate 0 55f
cw_vok vok 0 25f

xreg vddh 0 vref_ss vint fb pgate nb nc pb pc t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b regulator
rtrim_low trim_low 0 1k
xup4 vddh vint 0 trim_low t4 t4b lvl_up
xup3 vddh vint 0 trim_low t3 t3b lvl_up
xup2 vddh vint 0 trim_low t2 t2b lvl_up
xup1 vddh vint 0 trim_low t1 t1b lvl_up
xup0 vddh vint 0 trim_low t0 t0b lvl_up
cout vint vesr 1u
resr vesr 0 0.1

xpgood vddh 0 fb vref vref_ss vok nb pgoodh pgood
xpgood_shift vint 0 pgoodh pgood lvl_down
cpgood pgood 0 10f

xfuse vddh vint 0 fuse4 fuse3 fuse2 fuse1 fuse0 sel4 sel3 sel2 sel1 sel0 sen comp nb nc pb pc fuse_read
rsen sen 0 1k
rsel4 sel4 0 1k
rsel3 sel3 0 1k
rsel2 sel2 0 1k
rsel1 sel1 0 1k
rsel0 sel0 0 1k
rfuse4 fuse4 0 200
rfuse3 fuse3 0 200
rfuse2 fuse2 0 200
rfuse1 fuse1 0 200
rfuse0 fuse0 0 200
ccomp comp 0 10f
.ends case

* case a: VDDH ramps from 0 in 50 us through 0.5 ohm, the whole-circuit benches' source
vsa ina 0 pwl(0 0 50u {vdd})
rsa ina vddha 0.5
xa vddha case

* case b: VDDH already up, every node starts at 0
vsb inb 0 {vdd}
rsb inb vddhb 0.5
xb vddhb case

* case c: VDDH up, branches forced to about 0.3 uA with the start-up released. The mirror gate sits
* one 0.3 uA unit Vsg below VDDH; vlogic moves with the corner and serves here only to follow that Vsg.
vsc inc 0 {vdd}
rsc inc vddhc 0.5
xc vddhc case
.param vsg_part = {1.17 - 2.5 * (vlogic - 1.8)}
.ic v(xc.v1)=0.2 v(xc.v2)=0.2 v(xc.vref)=0.09 v(xc.g)={vdd - vsg_part} v(xc.g_st)={vdd - vsg_part}
+ v(xc.pcasc)={vdd - 2.1} v(xc.pcasc_st)={vdd - 2.1} v(xc.nb)=0.85 v(xc.nc)=1.1 v(xc.pb)={vdd - 1.05}
+ v(xc.pc)={vdd - 1.45} v(xc.da)={vdd - vsg_part} v(xc.cs)=0.02 v(xc.xstart.cmpo)={vdd}
+ v(xc.xstart.det)=0 v(xc.xstart.started)={vdd} v(xc.xstart.detd)=0 v(xc.xstart.holdb)={vdd}
+ v(vddhc)={vdd} v(vddhb)={vdd} v(xc.pgate)=1.3

* case d: VDDH up, zero current with the mirror gate at VDDH and the start-up's nodes at their
* released levels, so only the detector's DC pull-down on CMPO can start it
vsd ind 0 {vdd}
rsd ind vddhd 0.5
xd vddhd case
.ic v(vddhd)={vdd} v(xd.g)={vdd} v(xd.g_st)={vdd} v(xd.da)={vdd} v(xd.pcasc)={vdd} v(xd.pcasc_st)={vdd}
+ v(xd.pb)={vdd} v(xd.pc)={vdd} v(xd.xstart.cmpo)={vdd} v(xd.xstart.det)=0 v(xd.xstart.started)={vdd}
+ v(xd.xstart.detd)=0 v(xd.xstart.holdb)={vdd} v(xd.xstart.ssg)={vdd} v(xd.xstart.run)=0
+ v(xd.xstart.byp)={vdd}

.option method=gear
.save v(xa.vref) v(xb.vref) v(xc.vref) v(xd.vref)

.control
set num_threads=1
* start every case with its own start-up
tran 0.1u 300u uic
set run_plot = $curplot

* Rerun the same devices with the start-up cut off and the mirror and cascode gates pulled down by
* the bench, released slowly from 20 to 120 us so that the amplifier takes over with the diodes on.
* Each case's final VREF there is its true value.
alterparam rkick=1e12
alterparam ikick=4u
reset
tran 0.1u 300u uic
set ref_plot = $curplot
meas tran vtrue_a avg v(xa.vref) from=280u to=300u
meas tran vtrue_b avg v(xb.vref) from=280u to=300u
meas tran vtrue_c avg v(xc.vref) from=280u to=300u
meas tran vtrue_d avg v(xd.vref) from=280u to=300u
let vref_true_v = vtrue_a
echo "vref_true_v = $&vref_true_v"

* compare each case's final value with its own true value
setplot $run_plot
meas tran vfin_a avg v(xa.vref) from=280u to=300u
meas tran vfin_b avg v(xb.vref) from=280u to=300u
meas tran vfin_c avg v(xc.vref) from=280u to=300u
meas tran vfin_d avg v(xd.vref) from=280u to=300u
let off_a = 100 * (vfin_a / {$ref_plot}.vtrue_a - 1)
let off_b = 100 * (vfin_b / {$ref_plot}.vtrue_b - 1)
let off_c = 100 * (vfin_c / {$ref_plot}.vtrue_c - 1)
let off_d = 100 * (vfin_d / {$ref_plot}.vtrue_d - 1)
echo "final VREF from the true value: a $&off_a %, b $&off_b %, c $&off_c %, d $&off_d %"
let worst_off = max(max(abs(off_a), abs(off_b)), max(abs(off_c), abs(off_d)))

* a case that ends away from its true value reports no start time
if worst_off < 1
  let err_a = abs(v(xa.vref) / {$ref_plot}.vtrue_a - 1)
  let err_b = abs(v(xb.vref) / {$ref_plot}.vtrue_b - 1)
  let err_c = abs(v(xc.vref) / {$ref_plot}.vtrue_c - 1)
  let err_d = abs(v(xd.vref) / {$ref_plot}.vtrue_d - 1)
  meas tran tset_a when err_a=0.01 cross=last
  meas tran tset_b when err_b=0.01 cross=last
  meas tran tset_c when err_c=0.01 cross=last
  meas tran tset_d when err_d=0.01 cross=last
  let start = 1e6 * max(max(tset_a, tset_b), max(tset_c, tset_d))
  echo "start_us = $&start"
else
  echo "a case ends $&worst_off % from its true value: start_us not measured"
end
.endc
.end
