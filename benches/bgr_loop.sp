bandgap amplifier loop gain
* Loop broken at the mirror gate by Tian's method (Middlebrook's double injection): the probe sits
* between the amplifier output DB and the mirror gates G, which vref.spice joins as one net, so the
* leaf cells are instantiated here as vref.spice does, with the same wire loads.

* supply and level
vsup vddh 0 {vdd}
xcore v1 v2 vref da db cs 0 bgr_core
xamp vddh 0 g da db cs nb pcasc v1 v2 vref nb nc bgr_amp
xbias vddh 0 nb nc pb pc bias_gen
xstart vddh 0 g pcasc v1 nb pb vref vref_ss pgate startup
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

* loop probe: voltage in series from DB to G, current into G
vinj g db dc 0 ac 1
iinj 0 g dc 0 ac 0

* next stages: amplifier input on VREF_SS, pass gate, 20 NMOS and 26 PMOS bias units
vload vload 0 {vdd}
xea vload vref_ss eas 0 sky130_fd_pr__nfet_05v0_nvt L=4 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
iea eas 0 1u
cpg pgate 0 7p
xfol 0 0 pgate pgate sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ipg vddh pgate 6u
xnc vload nc nu 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 mult=1 m=1
xnb nu nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=40 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0 mult=1 m=1
xpb pu pb vload vload sky130_fd_pr__pfet_g5v0d10v5 L=4 W=104 nf=26 ad=15.1 as=15.1 pd=119 ps=119 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
xpc 0 pc pu vload sky130_fd_pr__pfet_g5v0d10v5 L=2 W=104 nf=26 ad=15.1 as=15.1 pd=119 ps=119 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1

* steer the operating point away from the zero-current state
.nodeset v(g)={vdd-1.5} v(db)={vdd-1.5} v(v1)=0.65 v(v2)=0.65 v(vref)=0.59 v(nb)=1.0 v(nc)=1.3 v(pb)={vdd-1.25} v(pc)={vdd-1.55} v(pcasc)=1.0 v(vref_ss)=0.59

.control
* run the voltage injection, then the current injection
op
ac dec 40 10 100meg
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 100meg

* combine the two runs into the return ratio
let vref_op = op1.v(vref)
let tv = -ac1.v(db) / ac1.v(g)
let iv = ac2.i(vinj)
let ti = iv / (1 - iv)
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let fr = ac2.frequency
let gain_db = db(tmag[0])
echo "dc loop gain $&gain_db dB, VREF at the operating point $&vref_op V"

* find the crossover and the margin
let fc = 0
let pm = 0
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph at=fcross
let fc = fcross
let pm = 180 + phcross
let vok = 0
if vref_op > 0.5
  if vref_op < 0.7
    let vok = 1
  end
end
if vok * fc > 0
  let fc_khz = fc / 1e3
  echo "crossover $&fc_khz kHz"
  echo "pm_deg = $&pm"
else
  echo "no valid crossover or wrong operating point: pm_deg not measured"
end
.endc
.end
