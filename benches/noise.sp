* ferrovdc output noise estimate

.include design/vref.spice
.include design/regulator.spice
.include design/fuse_read.spice
.include design/ferrovdc.spice
.param iload=0

* supply, output and load
vsup vddh 0 dc {vdd} ac 1
cout vint vesr 1u
resr vesr 0 0.1
iload vint 0 dc {iload}

* intact fuses, idle sense path, word 0
xfuse4 fuse4 0 sky130_fd_pr__res_generic_po w=1 l=3.6
xfuse3 fuse3 0 sky130_fd_pr__res_generic_po w=1 l=3.6
xfuse2 fuse2 0 sky130_fd_pr__res_generic_po w=1 l=3.6
xfuse1 fuse1 0 sky130_fd_pr__res_generic_po w=1 l=3.6
xfuse0 fuse0 0 sky130_fd_pr__res_generic_po w=1 l=3.6
rsen sen_d 0 1k
rsel4 sel4_d 0 1k
rsel3 sel3_d 0 1k
rsel2 sel2_d 0 1k
rsel1 sel1_d 0 1k
rsel0 sel0_d 0 1k
rtrim4 trim4_d 0 1k
rtrim3 trim3_d 0 1k
rtrim2 trim2_d 0 1k
rtrim1 trim1_d 0 1k
rtrim0 trim0_d 0 1k
rbleed bleed_d 0 1k

* A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, which ngspice reports as nan and
* leaves out of the total. Five tap switches sit in series with FB, so their thermal noise is added
* from the on-resistance of a copy of one switch at the tap's voltage, over the whole band.
vsw_gate sw_gate 0 dc {vdd}
vsw_tap sw_tap 0 dc 0.58
isw_probe sw_tap sw_far dc 1u
xsw_probe sw_far sw_gate sw_tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vddh 0 vint fuse4 fuse3 fuse2 fuse1 fuse0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d comp pgood ferrovdc

.control
op
let vref_v = v(xdut.vref)
let fb_error_mv = 1000 * abs(v(xdut.fb) - v(xdut.vref_ss))
echo "vref_v = $&vref_v"
echo "fb_error_mv = $&fb_error_mv"
let switch_ohm = (v(sw_far) - v(sw_tap)) / 1e-6
let gain = v(vint) / v(xdut.fb)
noise v(vint) vsup dec 20 10 100k
setplot noise2
let switch_v2 = 5 * 4 * 1.380649e-23 * (273.15 + $temp) * op1.switch_ohm * (100e3 - 10) * op1.gain * op1.gain
let vn_uvrms = 1e6 * sqrt(onoise_total * onoise_total + switch_v2)
let switch_uvrms = 1e6 * sqrt(switch_v2)
echo "switch_ohm = $&op1.switch_ohm"
echo "switch_uvrms = $&switch_uvrms"

* Give the figure only from a regulating point with the reference in its band
if op1.fb_error_mv < 20 & op1.vref_v > 0.583 & op1.vref_v < 0.607
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "no noise figure: the operating point does not regulate"
end
.endc
.end
