bandgap start-up from a ramp, a zero state and a partial state
.include design/vref.spice

* case a: VDDH ramps from 0 in 50 us through 2 ohm
vsa ina 0 pwl(0 0 50u {vdd})
rsa ina vddha 2
xa vddha 0 vrefa vref_ssa nba nca pba pca pgatea vref

* case b: VDDH already up, every node starts at 0
vsb inb 0 {vdd}
rsb inb vddhb 2
xb vddhb 0 vrefb vref_ssb nbb ncb pbb pcb pgateb vref

* case c: VDDH up, branches forced to about 0.3 uA with the start-up released. The mirror gate sits
* one 0.3 uA unit Vsg below VDDH; vlogic moves with the corner and serves here only to follow that Vsg.
vsc inc 0 {vdd}
rsc inc vddhc 2
xc vddhc 0 vrefc vref_ssc nbc ncc pbc pcc pgatec vref
.param vsg_part = {1.17 - 2.5 * (vlogic - 1.8)}
.ic v(xc.v1)=0.2 v(xc.v2)=0.2 v(vrefc)=0.09 v(xc.g)={vdd - vsg_part} v(xc.pcasc)={vdd - 2.1}
+ v(nbc)=0.85 v(ncc)=1.1 v(pbc)={vdd - 1.05} v(pcc)={vdd - 1.45} v(xc.da)={vdd - vsg_part} v(xc.cs)=0.02
+ v(xc.xstart.det)=0 v(xc.xstart.detb)={vdd} v(xc.xstart.detd)=0 v(xc.xstart.holdb)={vdd}
+ v(vddhc)={vdd} v(vddhb)={vdd} v(pgatec)=1.3

* case d: VDDH up, zero current with the mirror gate at VDDH and the start-up's nodes at their
* released levels, so only the detector's DC pull-up can start it
vsd ind 0 {vdd}
rsd ind vddhd 2
xd vddhd 0 vrefd vref_ssd nbd ncd pbd pcd pgated vref
.ic v(vddhd)={vdd} v(xd.g)={vdd} v(xd.da)={vdd} v(xd.pcasc)={vdd} v(pbd)={vdd} v(pcd)={vdd}
+ v(xd.xstart.det)=0 v(xd.xstart.detb)={vdd} v(xd.xstart.detd)=0 v(xd.xstart.holdb)={vdd}
+ v(xd.xstart.ssg)={vdd} v(xd.xstart.run)=0 v(xd.xstart.byp)={vdd}

* next stages of each copy: amplifier input, pass gate with its follower, 20 NMOS and 26 PMOS bias units
.subckt loads vddh vref_ss pgate nb nc pb pc
xea vddh vref_ss eas 0 sky130_fd_pr__nfet_05v0_nvt L=4 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
iea eas 0 1u
cpg pgate 0 7p
xfol 0 0 pgate pgate sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ipg vddh pgate 6u
xnc vddh nc nu 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 mult=1 m=1
xnb nu nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 mult=1 m=1
xpb pu pb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 L=4 W=104 nf=26 ad=15.1 as=15.1 pd=119 ps=119 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
xpc 0 pc pu vddh sky130_fd_pr__pfet_g5v0d10v5 L=2 W=104 nf=26 ad=15.1 as=15.1 pd=119 ps=119 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
.ends loads
xla ina vref_ssa pgatea nba nca pba pca loads
xlb inb vref_ssb pgateb nbb ncb pbb pcb loads
xlc inc vref_ssc pgatec nbc ncc pbc pcc loads
xld ind vref_ssd pgated nbd ncd pbd pcd loads

.option method=gear
.save v(vrefa) v(vrefb) v(vrefc) v(vrefd)

.control
* simulate all four copies at once from their own initial states
tran 0.1u 400u uic

* take the final value and the last exit from its 1 % band, per copy
let worst = 0
let vlow = 10
foreach case a b c d
  meas tran vfin_$case avg v(vref$case) from=380u to=400u
  let err_$case = abs(v(vref$case) / vfin_$case - 1)
  meas tran tset_$case when err_$case=0.01 cross=last
  let tcase = tset_$case
  let vcase = vfin_$case
  echo "case $case: final $&vcase V, in band after $&tcase s"
  if tcase > worst
    let worst = tcase
  end
  if vcase < vlow
    let vlow = vcase
  end
end

* a run whose VREF never reached about 0.5 V reports no start time
let start = worst * 1e6
echo "vref_v = $&vfin_a"
if vlow > 0.5
  echo "start_us = $&start"
else
  echo "VREF stuck at $&vlow V: start_us not measured"
end
.endc
.end
