v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=EA_OUT}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=PGATE}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=PB}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=PC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MSRC W=40 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=cascode}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDH}
T {10 bias units, for a PGATE pole of 2 MHz or more on the pass gate's 10 pF} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MCAS W=40 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=cascode}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=PC}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=PGATE}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDDH}
T {cascode of the 10 units
runs in triode near no load, where PGATE is within 0.6 V of VDDH} 80 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MFOL W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=PGATE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=EA_OUT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=PGATE}
T {follower in its own n-well
near weak inversion at 10 uA, so wider buys no gm
its gm on the pass gate is the PGATE pole} 80 -20 0 0 0.2 0.2 {}
