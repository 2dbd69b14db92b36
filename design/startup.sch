v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=PCASC}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=V1}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=NB}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=PB}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=VREF}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=VREF_SS}
C {devices/opin.sym} -400 -640 0 0 {name=p10 lab=PGATE}
T {detector pull-up: sixteen 0.42/20 in series, gate at VSS, about 0.1 uA at every corner} 0 -1120 0 0 0.2 0.2 {}
T {Always on, so DET is high in the zero-current state without a capacitor or leakage.} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MDU1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=du1}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -1000 0 0 {name=MDU2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l5 lab=du1}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 120 -970 0 0 {name=l7 lab=du2}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l8 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=MDU3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l9 lab=du2}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l11 lab=du3}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1000 0 0 {name=MDU4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 0 {name=l13 lab=du3}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 320 -970 0 0 {name=l15 lab=du4}
C {devices/lab_pin.sym} 320 -1000 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1000 0 0 {name=MDU5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l17 lab=du4}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l19 lab=du5}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l20 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -1000 0 0 {name=MDU6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 0 {name=l21 lab=du5}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 520 -970 0 0 {name=l23 lab=du6}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l24 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1000 0 0 {name=MDU7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 0 {name=l25 lab=du6}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l27 lab=du7}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l28 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -1000 0 0 {name=MDU8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l29 lab=du7}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l31 lab=du8}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l32 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1000 0 0 {name=MDU9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1030 0 0 {name=l33 lab=du8}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 820 -970 0 0 {name=l35 lab=du9}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l36 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1000 0 0 {name=MDU10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l37 lab=du9}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l39 lab=du10}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1000 0 0 {name=MDU11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1030 0 0 {name=l41 lab=du10}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1020 -970 0 0 {name=l43 lab=du11}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l44 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -1000 0 0 {name=MDU12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 0 {name=l45 lab=du11}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1120 -970 0 0 {name=l47 lab=du12}
C {devices/lab_pin.sym} 1120 -1000 0 0 {name=l48 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=MDU13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l49 lab=du12}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l51 lab=du13}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -1000 0 0 {name=MDU14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1030 0 0 {name=l53 lab=du13}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1320 -970 0 0 {name=l55 lab=du14}
C {devices/lab_pin.sym} 1320 -1000 0 0 {name=l56 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1000 0 0 {name=MDU15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1030 0 0 {name=l57 lab=du14}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1420 -970 0 0 {name=l59 lab=du15}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l60 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1000 0 0 {name=MDU16 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 0 {name=l61 lab=du15}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1520 -970 0 0 {name=l63 lab=DET}
C {devices/lab_pin.sym} 1520 -1000 0 0 {name=l64 lab=VDDH}
T {detector: 20/1 on the Q1 emitter, overpowers the pull-up 40 to 110 mV below VEB} 0 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -800 0 0 {name=MDT W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l65 lab=DET}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l66 lab=V1}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l68 lab=VSS}
T {kick: about 4 uA on the mirror gate and its cascode gate while DET is high} 300 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -800 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l69 lab=G}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l70 lab=DET}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -800 0 0 {name=MK2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -830 0 0 {name=l73 lab=PCASC}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l74 lab=DET}
C {devices/lab_pin.sym} 480 -770 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l76 lab=VSS}
T {DETB, then DETD: DETD falls a few us after DET, once NB is up} 0 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -600 0 0 {name=MIP0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l77 lab=VDDH}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l78 lab=DET}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l79 lab=DETB}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l80 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=MIN0 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l81 lab=DETB}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l82 lab=DET}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=MDP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l85 lab=VDDH}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l86 lab=DETB}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l87 lab=DETD}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l88 lab=VDDH}
T {four 0.42/20 at NB in series, about 10 nA} 200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -500 0 0 {name=MDN1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l89 lab=DETD}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l91 lab=dn1}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -400 0 0 {name=MDN2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l131 lab=dn1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l132 lab=NB}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l133 lab=dn2}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -500 0 0 {name=MDN3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l135 lab=dn2}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l136 lab=NB}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l137 lab=dn3}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MDN4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l139 lab=dn3}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l140 lab=NB}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l142 lab=VSS}
T {pass gate held at VDDH while DETD is high} 450 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -600 0 0 {name=MIP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -630 0 0 {name=l93 lab=VDDH}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l94 lab=DETD}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l95 lab=HOLDB}
C {devices/lab_pin.sym} 470 -600 0 0 {name=l96 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -500 0 0 {name=MIN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -530 0 0 {name=l97 lab=HOLDB}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l98 lab=DETD}
C {devices/lab_pin.sym} 470 -470 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 470 -500 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -600 0 0 {name=MHOLD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 670 -630 0 0 {name=l101 lab=VDDH}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l102 lab=HOLDB}
C {devices/lab_pin.sym} 670 -570 0 0 {name=l103 lab=PGATE}
C {devices/lab_pin.sym} 670 -600 0 0 {name=l104 lab=VDDH}
T {soft start: a PB copy charges CSS, so SSG rises about 12 mV/us from the replica level RSS} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MSS W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l105 lab=VDDH}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l106 lab=PB}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l107 lab=SSG}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l108 lab=VDDH}
T {native gate capacitor, about 3 pF: no MIM corner, so the ramp rate varies only with the PB current} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 150 -300 0 0 {name=CSS W=57 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -330 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l110 lab=SSG}
C {devices/lab_pin.sym} 170 -270 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 170 -300 0 0 {name=l180 lab=VSS}
T {precharge while DET is high; MR then pulls SSG down to the replica level before DETD falls} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -200 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 0 {name=l181 lab=VDDH}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l182 lab=DETB}
C {devices/lab_pin.sym} 170 -170 0 0 {name=l183 lab=SSG}
C {devices/lab_pin.sym} 170 -200 0 0 {name=l184 lab=VDDH}
T {reset: SSG held at RSS while DETD is high} 300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=MRST W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l111 lab=SSG}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l112 lab=DETD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l113 lab=RSS}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l114 lab=VSS}
T {replica of MSW: SSG starts just below the level at which MSW carries the ramp current} 450 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MRB W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l127 lab=VDDH}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l128 lab=PB}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l129 lab=RSS}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l130 lab=VDDH}
T {replica bias, a PB copy} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -300 0 0 {name=MR W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -330 0 0 {name=l115 lab=RSS}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l116 lab=RSS}
C {devices/lab_pin.sym} 470 -270 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 470 -300 0 0 {name=l118 lab=VSS}
T {VREF_SS follows SSG from VREF and equals VREF once SSG is high; 0.5/1 at the 12 nA ramp current} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=MSW W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l119 lab=VREF}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l120 lab=SSG}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l121 lab=VREF_SS}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l122 lab=VSS}
T {about 1.35 pF: holds off the amplifier's coupling, and draws 12 nA (0.5 % of VREF) while ramping} 350 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=CVS W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l169 lab=VREF_SS}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l170 lab=VSS}
T {VREF_SS held at VSS while DETD is high} 180 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -120 0 0 {name=MDIS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l123 lab=VREF_SS}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l124 lab=DETD}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l126 lab=VSS}
T {bypass timer: RUN is set while HOLDB is low and crosses the inverter 100 to 300 us later, after the ramp} 0 40 0 0 0.2 0.2 {}
T {The bypass needs only strong nodes to be on, so VREF_SS is defined in DC without the slow ramp node SSG.} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 140 0 0 {name=MRUNP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l143 lab=VDDH}
C {devices/lab_pin.sym} -20 140 0 0 {name=l144 lab=HOLDB}
C {devices/lab_pin.sym} 20 170 0 0 {name=l145 lab=RUN}
C {devices/lab_pin.sym} 20 140 0 0 {name=l146 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MRUN1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l147 lab=RUN}
C {devices/lab_pin.sym} -20 240 0 0 {name=l148 lab=NB}
C {devices/lab_pin.sym} 20 270 0 0 {name=l149 lab=rn1}
C {devices/lab_pin.sym} 20 240 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MRUN2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l151 lab=rn1}
C {devices/lab_pin.sym} -20 340 0 0 {name=l152 lab=NB}
C {devices/lab_pin.sym} 20 370 0 0 {name=l153 lab=rn2}
C {devices/lab_pin.sym} 20 340 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MRUN3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l171 lab=rn2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l172 lab=NB}
C {devices/lab_pin.sym} 20 470 0 0 {name=l173 lab=rn3}
C {devices/lab_pin.sym} 20 440 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 540 0 0 {name=MRUN4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l175 lab=rn3}
C {devices/lab_pin.sym} -20 540 0 0 {name=l176 lab=NB}
C {devices/lab_pin.sym} 20 570 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 20 540 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 240 0 0 {name=CRUN W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 150 210 0 0 {name=l155 lab=RUN}
C {devices/lab_pin.sym} 150 270 0 0 {name=l156 lab=VSS}
T {long-L inverter, about 1 uA while RUN passes its threshold} 300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 140 0 0 {name=MBP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 0 {name=l157 lab=VDDH}
C {devices/lab_pin.sym} 280 140 0 0 {name=l158 lab=RUN}
C {devices/lab_pin.sym} 320 170 0 0 {name=l159 lab=BYP}
C {devices/lab_pin.sym} 320 140 0 0 {name=l160 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=MBN W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l161 lab=BYP}
C {devices/lab_pin.sym} 280 240 0 0 {name=l162 lab=RUN}
C {devices/lab_pin.sym} 320 270 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 320 240 0 0 {name=l164 lab=VSS}
T {bypass, about 5 kohm once BYP is high} 480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 140 0 0 {name=MBY W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 110 0 0 {name=l165 lab=VREF}
C {devices/lab_pin.sym} 480 140 0 0 {name=l166 lab=BYP}
C {devices/lab_pin.sym} 520 170 0 0 {name=l167 lab=VREF_SS}
C {devices/lab_pin.sym} 520 140 0 0 {name=l168 lab=VSS}
