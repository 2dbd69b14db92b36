v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VINT}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=OUT}
T {input inverter on VINT, the gate takes the full VDDH swing and the PMOS is off above VINT} -80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VINT}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {restores polarity, drives the logic bridge} 240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=VINT}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=INB}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
