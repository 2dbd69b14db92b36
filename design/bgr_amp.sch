v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=DA}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=DB}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=CS}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=NB}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=PCASC}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=V1}
C {devices/opin.sym} -400 -640 0 0 {name=p10 lab=V2}
C {devices/opin.sym} -400 -600 0 0 {name=p11 lab=VREF}
C {devices/opin.sym} -400 -560 0 0 {name=p12 lab=IB}
C {devices/opin.sym} -400 -520 0 0 {name=p13 lab=IC}
T {mirror unit 2.5/20 at 0.5 uA: 0.58 V overdrive keeps leg mismatch near 0.3 %} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MP1a W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=X1}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -1000 0 0 {name=MP1b W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 140 -1030 0 0 {name=l5 lab=VDDH}
C {devices/lab_pin.sym} 100 -1000 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 140 -970 0 0 {name=l7 lab=X1}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l8 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -1000 0 0 {name=MP1c W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 260 -1030 0 0 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 260 -970 0 0 {name=l11 lab=X1}
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -1000 0 0 {name=MP1d W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -1030 0 0 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} 340 -1000 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 380 -970 0 0 {name=l15 lab=X1}
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -860 0 0 {name=MC1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 -890 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 340 -860 0 0 {name=l18 lab=PCASC}
C {devices/lab_pin.sym} 380 -830 0 0 {name=l19 lab=V1}
C {devices/lab_pin.sym} 380 -860 0 0 {name=l20 lab=X1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -1000 0 0 {name=MP2a W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1030 0 0 {name=l21 lab=VDDH}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 560 -970 0 0 {name=l23 lab=X2}
C {devices/lab_pin.sym} 560 -1000 0 0 {name=l24 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -1000 0 0 {name=MP2b W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1030 0 0 {name=l25 lab=VDDH}
C {devices/lab_pin.sym} 640 -1000 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 680 -970 0 0 {name=l27 lab=X2}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l28 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -1000 0 0 {name=MP2c W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1030 0 0 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} 760 -1000 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 800 -970 0 0 {name=l31 lab=X2}
C {devices/lab_pin.sym} 800 -1000 0 0 {name=l32 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1000 0 0 {name=MP2d W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 0 {name=l33 lab=VDDH}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l35 lab=X2}
C {devices/lab_pin.sym} 920 -1000 0 0 {name=l36 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -860 0 0 {name=MC2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -890 0 0 {name=l37 lab=X2}
C {devices/lab_pin.sym} 880 -860 0 0 {name=l38 lab=PCASC}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l39 lab=V2}
C {devices/lab_pin.sym} 920 -860 0 0 {name=l40 lab=X2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -1000 0 0 {name=MP4a W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1030 0 0 {name=l41 lab=VDDH}
C {devices/lab_pin.sym} 1060 -1000 0 0 {name=l42 lab=G}
C {devices/lab_pin.sym} 1100 -970 0 0 {name=l43 lab=X4}
C {devices/lab_pin.sym} 1100 -1000 0 0 {name=l44 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=MP4b W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1030 0 0 {name=l45 lab=VDDH}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l47 lab=X4}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l48 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -1000 0 0 {name=MP4c W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -1030 0 0 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 1300 -1000 0 0 {name=l50 lab=G}
C {devices/lab_pin.sym} 1340 -970 0 0 {name=l51 lab=X4}
C {devices/lab_pin.sym} 1340 -1000 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -1000 0 0 {name=MP4d W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -1030 0 0 {name=l53 lab=VDDH}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l54 lab=G}
C {devices/lab_pin.sym} 1460 -970 0 0 {name=l55 lab=X4}
C {devices/lab_pin.sym} 1460 -1000 0 0 {name=l56 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -860 0 0 {name=MC4 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -890 0 0 {name=l57 lab=X4}
C {devices/lab_pin.sym} 1420 -860 0 0 {name=l58 lab=PCASC}
C {devices/lab_pin.sym} 1460 -830 0 0 {name=l59 lab=VREF}
C {devices/lab_pin.sym} 1460 -860 0 0 {name=l60 lab=X4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -1000 0 0 {name=MPBa W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -1030 0 0 {name=l61 lab=VDDH}
C {devices/lab_pin.sym} 1600 -1000 0 0 {name=l62 lab=G}
C {devices/lab_pin.sym} 1640 -970 0 0 {name=l63 lab=XB}
C {devices/lab_pin.sym} 1640 -1000 0 0 {name=l64 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -1000 0 0 {name=MPBb W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -1030 0 0 {name=l65 lab=VDDH}
C {devices/lab_pin.sym} 1720 -1000 0 0 {name=l66 lab=G}
C {devices/lab_pin.sym} 1760 -970 0 0 {name=l67 lab=XB}
C {devices/lab_pin.sym} 1760 -1000 0 0 {name=l68 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -860 0 0 {name=MCB W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -890 0 0 {name=l69 lab=XB}
C {devices/lab_pin.sym} 1720 -860 0 0 {name=l70 lab=PCASC}
C {devices/lab_pin.sym} 1760 -830 0 0 {name=l71 lab=IB}
C {devices/lab_pin.sym} 1760 -860 0 0 {name=l72 lab=XB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -1000 0 0 {name=MPCa W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -1030 0 0 {name=l73 lab=VDDH}
C {devices/lab_pin.sym} 1900 -1000 0 0 {name=l74 lab=G}
C {devices/lab_pin.sym} 1940 -970 0 0 {name=l75 lab=XC}
C {devices/lab_pin.sym} 1940 -1000 0 0 {name=l76 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -860 0 0 {name=MCC W=2.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -890 0 0 {name=l77 lab=XC}
C {devices/lab_pin.sym} 1900 -860 0 0 {name=l78 lab=PCASC}
C {devices/lab_pin.sym} 1940 -830 0 0 {name=l79 lab=IC}
C {devices/lab_pin.sym} 1940 -860 0 0 {name=l80 lab=XC}
T {legs: Q1 and Q2 branches and R4 at 2 uA, NB leg 1 uA, NC leg 0.5 uA; cascodes at the unit density x10} 0 -780 0 0 0.2 0.2 {}
T {Each cascode sits in its own n-well, body to source, so its impact-ionization current stays in the leg. With the body on VDDH} 0 -760 0 0 0.2 0.2 {}
T {that current (2 % of a leg at ss, -40 C, steep in Vds) bypassed the mirror, and the R4 leg, 0.2 V lower, followed VDDH} 0 -740 0 0 0.2 0.2 {}
T {cascode gate: two 0.42/20 in series at 0.25 uA sit about 2.1 V below VDDH, 0.84 to 1.5 V of drain room for the units} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -620 0 0 {name=MXa W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l81 lab=VDDH}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l82 lab=PCASC}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l83 lab=xm}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l84 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -540 0 0 {name=MXb W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l85 lab=xm}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l86 lab=PCASC}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l87 lab=PCASC}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l88 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -540 0 0 {name=MXN W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l89 lab=PCASC}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 220 -540 0 0 {name=l92 lab=VSS}
T {pair loads: four units a side, two in series twice, so the loads sit at the legs density and} 0 -440 0 0 0.2 0.2 {}
T {DB balances where G must be; large area at low gm/I keeps their share of offset near 0.15 mV} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -340 0 0 {name=MLA1 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l93 lab=VDDH}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l94 lab=DA}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l95 lab=la1}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l96 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=MLA2 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l97 lab=la1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l98 lab=DA}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l99 lab=DA}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l100 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -340 0 0 {name=MLA3 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l101 lab=VDDH}
C {devices/lab_pin.sym} 220 -340 0 0 {name=l102 lab=DA}
C {devices/lab_pin.sym} 260 -310 0 0 {name=l103 lab=la2}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l104 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -240 0 0 {name=MLA4 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l105 lab=la2}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l106 lab=DA}
C {devices/lab_pin.sym} 260 -210 0 0 {name=l107 lab=DA}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l108 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -340 0 0 {name=MLB1 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l109 lab=VDDH}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l110 lab=DA}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l111 lab=lb1}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l112 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 0 {name=MLB2 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l113 lab=lb1}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l114 lab=DA}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l115 lab=DB}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l116 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -340 0 0 {name=MLB3 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l117 lab=VDDH}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l118 lab=DA}
C {devices/lab_pin.sym} 860 -310 0 0 {name=l119 lab=lb2}
C {devices/lab_pin.sym} 860 -340 0 0 {name=l120 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -240 0 0 {name=MLB4 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -270 0 0 {name=l121 lab=lb2}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l122 lab=DA}
C {devices/lab_pin.sym} 860 -210 0 0 {name=l123 lab=DB}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l124 lab=VDDH}
T {tail: one bias unit, 1 uA} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MT W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l125 lab=CS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l126 lab=NB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l128 lab=VSS}
T {dominant pole on the amplifier output, 2 x 1.8 pF to VDDH} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 0 0 {name=CC1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l129 lab=VDDH}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l130 lab=DB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=CC2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l131 lab=VDDH}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l132 lab=DB}
