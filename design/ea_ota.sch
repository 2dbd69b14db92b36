v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -400 -340 0 0 {name=p5 lab=EA_OUT}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MREP W=60 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=replica}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=replica}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDH}
T {pass replica, 0.1 uA/um like the pass device at 1 mA} -260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MMIR W=61.5 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=VDDH}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=replica}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=mirror}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=VDDH}
T {2.5% wider than MREP, so that at zero input 0.07 uA flows in RLOAD
and the amplifier balances near no load rather than at 1 mA} 380 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MREPF W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l9 lab=replica}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=diode}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l11 lab=diode}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 lab=replica}
T {follower replica, own n-well
six times the follower's density, so its extra Vsg grows with temperature
like the pass gate's rise from 1 mA to no load} -360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=MMIRF W=24 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=diode}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l15 lab=EA_OUT}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=mirror}
T {cascode of MMIR, kept at 24 um for its low drain capacitance on EA_OUT} 380 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -230 0 0 {name=RLOAD W=0.35 L=2217 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -260 0 0 {name=l17 lab=EA_OUT}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l18 lab=diode}
C {devices/lab_pin.sym} 130 -230 0 0 {name=l19 lab=VSS}
T {gain resistor, 2.2 Mohm
the mirror halves it at EA_OUT, so the gain is Gm R / 2
its R / 2 on the follower gate is the EA_OUT pole} 180 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -150 0 0 {name=MFBA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l20 lab=diode}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l21 lab=FB}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l22 lab=fb_src}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -50 0 0 {name=MFBB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l24 lab=diode}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l25 lab=FB}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l26 lab=fb_src}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l27 lab=VSS}
T {native pair, two halves each for a common centroid
near weak inversion at 6 uA for the EA_OUT pole
source 0.25 V at ss_cold} -340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -150 0 0 {name=MREFA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l28 lab=EA_OUT}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l29 lab=VREF}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l30 lab=ref_src}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -50 0 0 {name=MREFB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l32 lab=EA_OUT}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l33 lab=VREF}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l34 lab=ref_src}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 100 0 0 {name=MTAIL W=24 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 70 0 0 {name=l36 lab=tail}
C {devices/lab_pin.sym} 130 100 0 0 {name=l37 lab=NB}
C {devices/lab_pin.sym} 170 130 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 170 100 0 0 {name=l39 lab=VSS}
T {12 bias units, no cascode
the pair's source is too low for one} 230 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=RDEGF W=1 L=3.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 10 0 0 {name=l40 lab=fb_src}
C {devices/lab_pin.sym} 0 70 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} -20 40 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 40 0 0 {name=RDEGR W=1 L=3.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 10 0 0 {name=l43 lab=ref_src}
C {devices/lab_pin.sym} 300 70 0 0 {name=l44 lab=tail}
C {devices/lab_pin.sym} 280 40 0 0 {name=l45 lab=VSS}
T {source degeneration, 1.45 kohm a side
gm R of about 0.3 at cold, so Gm varies less with temperature than gm/I
and the gain stays in 40 +- 2 dB from -40 to 105 C} -340 20 0 0 0.2 0.2 {}
