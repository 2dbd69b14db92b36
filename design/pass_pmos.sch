v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDDH}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=PGATE}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=VINT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPASS W=10000 L=0.5 nf=500 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PGATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VINT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDH}
T {pass device, 20 um fingers
gate swing from the divider's 5.9 uA to 5 mA: 0.35 V at tt, 0.29 V at ss_cold, 0.43 V at ff_hot,
0.44 V at ff and 105 C with the high-sheet corner
the hot corners are set by the 134 mV/decade subthreshold slope, so more W buys little
and the least current matters more
gate about 10 pF at 5 mA} 80 -40 0 0 0.2 0.2 {}
