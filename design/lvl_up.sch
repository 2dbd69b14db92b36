v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VINT}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=OUTB}
T {input complement on VINT} -60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VINT}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {latch, long weak PMOS so a 1.75 V NMOS gate overpowers a 3.6 V PMOS} 240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=Y}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l13 lab=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=IN}
C {devices/lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=INB}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {holds Y low while VINT is absent, so OUT = 0 and OUTB = VDDH} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l25 lab=Y}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 lab=VABS}
C {devices/lab_pin.sym} 920 130 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
T {VINT-absent detector. The stacked PMOS conduct only while VDDH - VINT exceeds two thresholds, more than the 1.85 V it reaches with VINT up. Long and narrow to keep the ff_hot residue at nA} 1100 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MPD1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l30 lab=DROP}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l31 lab=DROP}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l32 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPD2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=DROP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=VINT}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l35 lab=VABS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNZ W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=VABS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=VINT}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=VSS}
T {output drivers, a few hundred fF of tap switch gates} 1440 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -100 0 0 {name=MPO1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l41 lab=VDDH}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l44 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=MNO1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MPO2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l50 lab=Y}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l51 lab=OUTB}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MNO2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l53 lab=OUTB}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l54 lab=Y}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l56 lab=VSS}
