v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=NB}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=NC}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=PB}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=PC}
T {NB: the 1 uA bias leg enters here, into a cascoded unit whose gate is tied at the top} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MNB2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=NB}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=NC}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=nb1}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -920 0 0 {name=MNB1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -950 0 0 {name=l5 lab=nb1}
C {devices/lab_pin.sym} -20 -920 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 20 -890 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -920 0 0 {name=l8 lab=VSS}
T {NC: the 0.5 uA leg into 0.42/8, one cascode Vgs plus the unit overdrive and 0.1 V} 200 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1000 0 0 {name=MNC W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l9 lab=NC}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l10 lab=NC}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l12 lab=VSS}
T {PB: a cascoded NMOS unit pulls 1 uA through a cascoded PMOS unit tied at the top} 0 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -720 0 0 {name=MPB1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l15 lab=pb1}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -640 0 0 {name=MPB2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l17 lab=pb1}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l18 lab=PC}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l20 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -560 0 0 {name=MPB3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l22 lab=NC}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l23 lab=pb2}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -480 0 0 {name=MPB4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l25 lab=pb2}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l28 lab=VSS}
T {PC: half a unit, 0.5 uA, into a 0.5/6 diode} 300 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -720 0 0 {name=MPC1 W=0.5 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 280 -720 0 0 {name=l30 lab=PC}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l31 lab=PC}
C {devices/lab_pin.sym} 320 -720 0 0 {name=l32 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -560 0 0 {name=MPC2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l33 lab=PC}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l34 lab=NC}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l35 lab=pc2}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -480 0 0 {name=MPC3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l37 lab=pc2}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l40 lab=VSS}
