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
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=VOK}
T {reference current, about 0.1 uA} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MZU1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=zu1}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -1000 0 0 {name=MZU2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -1030 0 0 {name=l5 lab=zu1}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 160 -970 0 0 {name=l7 lab=zu2}
C {devices/lab_pin.sym} 160 -1000 0 0 {name=l8 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1000 0 0 {name=MZU3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1030 0 0 {name=l9 lab=zu2}
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 300 -970 0 0 {name=l11 lab=zu3}
C {devices/lab_pin.sym} 300 -1000 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -1000 0 0 {name=MZU4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1030 0 0 {name=l13 lab=zu3}
C {devices/lab_pin.sym} 400 -1000 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 440 -970 0 0 {name=l15 lab=zu4}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -1000 0 0 {name=MZU5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1030 0 0 {name=l17 lab=zu4}
C {devices/lab_pin.sym} 540 -1000 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 580 -970 0 0 {name=l19 lab=zu5}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l20 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -1000 0 0 {name=MZU6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l21 lab=zu5}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l23 lab=zu6}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l24 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -1000 0 0 {name=MZU7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -1030 0 0 {name=l25 lab=zu6}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 860 -970 0 0 {name=l27 lab=zu7}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l28 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -1000 0 0 {name=MZU8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1030 0 0 {name=l29 lab=zu7}
C {devices/lab_pin.sym} 960 -1000 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1000 -970 0 0 {name=l31 lab=zu8}
C {devices/lab_pin.sym} 1000 -1000 0 0 {name=l32 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -1000 0 0 {name=MZU9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -1030 0 0 {name=l33 lab=zu8}
C {devices/lab_pin.sym} 1100 -1000 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1140 -970 0 0 {name=l35 lab=zu9}
C {devices/lab_pin.sym} 1140 -1000 0 0 {name=l36 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -1000 0 0 {name=MZU10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1030 0 0 {name=l37 lab=zu9}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1280 -970 0 0 {name=l39 lab=zu10}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1000 0 0 {name=MZU11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1030 0 0 {name=l41 lab=zu10}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1420 -970 0 0 {name=l43 lab=zu11}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l44 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -860 0 0 {name=MZU12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -890 0 0 {name=l45 lab=zu11}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l47 lab=zu12}
C {devices/lab_pin.sym} 20 -860 0 0 {name=l48 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -860 0 0 {name=MZU13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -890 0 0 {name=l49 lab=zu12}
C {devices/lab_pin.sym} 120 -860 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 160 -830 0 0 {name=l51 lab=zu13}
C {devices/lab_pin.sym} 160 -860 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -860 0 0 {name=MZU14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -890 0 0 {name=l53 lab=zu13}
C {devices/lab_pin.sym} 260 -860 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 300 -830 0 0 {name=l55 lab=zu14}
C {devices/lab_pin.sym} 300 -860 0 0 {name=l56 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -860 0 0 {name=MZU15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -890 0 0 {name=l57 lab=zu14}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 440 -830 0 0 {name=l59 lab=zu15}
C {devices/lab_pin.sym} 440 -860 0 0 {name=l60 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -860 0 0 {name=MZU16 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -890 0 0 {name=l61 lab=zu15}
C {devices/lab_pin.sym} 540 -860 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 580 -830 0 0 {name=l63 lab=ZD}
C {devices/lab_pin.sym} 580 -860 0 0 {name=l64 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -860 0 0 {name=MZD W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -890 0 0 {name=l65 lab=ZD}
C {devices/lab_pin.sym} 680 -860 0 0 {name=l66 lab=ZD}
C {devices/lab_pin.sym} 720 -830 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 720 -860 0 0 {name=l68 lab=VSS}
T {Half of it pulls CMPO down, so an idle comparator reads as not started.} 0 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -720 0 0 {name=MZ1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l69 lab=CMPO}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l70 lab=ZD}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l71 lab=z1}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -720 0 0 {name=MZ2 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -750 0 0 {name=l73 lab=z1}
C {devices/lab_pin.sym} 120 -720 0 0 {name=l74 lab=ZD}
C {devices/lab_pin.sym} 160 -690 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 160 -720 0 0 {name=l76 lab=VSS}
T {detector leg, I/8 into RY} 0 -640 0 0 0.2 0.2 {}
T {VY is 0.8 I R1, so it passes V1 only once Q1 carries a fifth of the branch current.} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -580 0 0 {name=MY1 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l77 lab=VDDH}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l78 lab=G}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l79 lab=y1}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l80 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -580 0 0 {name=MY2 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -610 0 0 {name=l81 lab=y1}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l82 lab=G}
C {devices/lab_pin.sym} 160 -550 0 0 {name=l83 lab=y2}
C {devices/lab_pin.sym} 160 -580 0 0 {name=l84 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -580 0 0 {name=MYC W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -610 0 0 {name=l85 lab=y2}
C {devices/lab_pin.sym} 260 -580 0 0 {name=l86 lab=PCASC}
C {devices/lab_pin.sym} 300 -550 0 0 {name=l87 lab=VY}
C {devices/lab_pin.sym} 300 -580 0 0 {name=l88 lab=y2}
C {sky130_fd_pr/res_high_po.sym} 420 -580 0 0 {name=RY W=0.35 L=3870 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -610 0 0 {name=l89 lab=VY}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 400 -580 0 0 {name=l91 lab=VSS}
T {comparator, I/8 tail} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -440 0 0 {name=MT1 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l92 lab=VDDH}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l93 lab=G}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l94 lab=t1}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l95 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -440 0 0 {name=MT2 W=2.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -470 0 0 {name=l96 lab=t1}
C {devices/lab_pin.sym} 120 -440 0 0 {name=l97 lab=G}
C {devices/lab_pin.sym} 160 -410 0 0 {name=l98 lab=CSD}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l99 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -440 0 0 {name=MCA W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l100 lab=CSD}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l101 lab=V1}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l102 lab=CMPO}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l103 lab=CSD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -440 0 0 {name=MCB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l104 lab=CSD}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l105 lab=VY}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l106 lab=CMPD}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l107 lab=CSD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -440 0 0 {name=MCD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -470 0 0 {name=l108 lab=CMPD}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l109 lab=CMPD}
C {devices/lab_pin.sym} 580 -410 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -440 0 0 {name=MCM W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l112 lab=CMPO}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l113 lab=CMPD}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l115 lab=VSS}
T {DET high while the core has not started} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MDTP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l116 lab=VDDH}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l117 lab=CMPO}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l118 lab=DET}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l119 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -300 0 0 {name=MDTN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l120 lab=DET}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l121 lab=CMPO}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l123 lab=VSS}
T {kick, about 4 uA on G and PCASC} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -160 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l124 lab=G}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l125 lab=DET}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -160 0 0 {name=MK2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -190 0 0 {name=l128 lab=PCASC}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l129 lab=DET}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -160 0 0 {name=MSTP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l132 lab=VDDH}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l133 lab=DET}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l134 lab=STARTED}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l135 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -160 0 0 {name=MSTN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -190 0 0 {name=l136 lab=STARTED}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l137 lab=DET}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l139 lab=VSS}
T {hold source, about 0.1 uA} 0 -80 0 0 0.2 0.2 {}
T {It is weak on purpose, so that gmin stepping starts with the hold released and the operating point converges.} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -20 0 0 {name=MHU1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l140 lab=VDDH}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 20 10 0 0 {name=l142 lab=hu1}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l143 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -20 0 0 {name=MHU2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -50 0 0 {name=l144 lab=hu1}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 160 10 0 0 {name=l146 lab=hu2}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l147 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -20 0 0 {name=MHU3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l148 lab=hu2}
C {devices/lab_pin.sym} 260 -20 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 300 10 0 0 {name=l150 lab=hu3}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l151 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -20 0 0 {name=MHU4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l152 lab=hu3}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 440 10 0 0 {name=l154 lab=hu4}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l155 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -20 0 0 {name=MHU5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l156 lab=hu4}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 580 10 0 0 {name=l158 lab=hu5}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l159 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -20 0 0 {name=MHU6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l160 lab=hu5}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 720 10 0 0 {name=l162 lab=hu6}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l163 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -20 0 0 {name=MHU7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l164 lab=hu6}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 860 10 0 0 {name=l166 lab=hu7}
C {devices/lab_pin.sym} 860 -20 0 0 {name=l167 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -20 0 0 {name=MHU8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l168 lab=hu7}
C {devices/lab_pin.sym} 960 -20 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l170 lab=hu8}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l171 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -20 0 0 {name=MHU9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l172 lab=hu8}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1140 10 0 0 {name=l174 lab=hu9}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l175 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -20 0 0 {name=MHU10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l176 lab=hu9}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1280 10 0 0 {name=l178 lab=hu10}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l179 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -20 0 0 {name=MHU11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l180 lab=hu10}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l182 lab=hu11}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l183 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=MHU12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l184 lab=hu11}
C {devices/lab_pin.sym} -20 120 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l186 lab=hu12}
C {devices/lab_pin.sym} 20 120 0 0 {name=l187 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 120 0 0 {name=MHU13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 90 0 0 {name=l188 lab=hu12}
C {devices/lab_pin.sym} 120 120 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 160 150 0 0 {name=l190 lab=hu13}
C {devices/lab_pin.sym} 160 120 0 0 {name=l191 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 120 0 0 {name=MHU14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 90 0 0 {name=l192 lab=hu13}
C {devices/lab_pin.sym} 260 120 0 0 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 300 150 0 0 {name=l194 lab=hu14}
C {devices/lab_pin.sym} 300 120 0 0 {name=l195 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 120 0 0 {name=MHU15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 90 0 0 {name=l196 lab=hu14}
C {devices/lab_pin.sym} 400 120 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 440 150 0 0 {name=l198 lab=hu15}
C {devices/lab_pin.sym} 440 120 0 0 {name=l199 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 120 0 0 {name=MHU16 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 90 0 0 {name=l200 lab=hu15}
C {devices/lab_pin.sym} 540 120 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l202 lab=HSRC}
C {devices/lab_pin.sym} 580 120 0 0 {name=l203 lab=VDDH}
T {hold, set by DET high or VOK low} 0 200 0 0 0.2 0.2 {}
T {DETD falls on about 10 nA a few us after both clear.} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MDS W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l204 lab=HSRC}
C {devices/lab_pin.sym} -20 260 0 0 {name=l205 lab=STARTED}
C {devices/lab_pin.sym} 20 290 0 0 {name=l206 lab=DETD}
C {devices/lab_pin.sym} 20 260 0 0 {name=l207 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 260 0 0 {name=MUV W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 230 0 0 {name=l208 lab=HSRC}
C {devices/lab_pin.sym} 120 260 0 0 {name=l209 lab=VOK}
C {devices/lab_pin.sym} 160 290 0 0 {name=l210 lab=DETD}
C {devices/lab_pin.sym} 160 260 0 0 {name=l211 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 260 0 0 {name=MDN1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l212 lab=DETD}
C {devices/lab_pin.sym} 260 260 0 0 {name=l213 lab=NB}
C {devices/lab_pin.sym} 300 290 0 0 {name=l214 lab=dn1}
C {devices/lab_pin.sym} 300 260 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 260 0 0 {name=MDN2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l216 lab=dn1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l217 lab=NB}
C {devices/lab_pin.sym} 440 290 0 0 {name=l218 lab=dn2}
C {devices/lab_pin.sym} 440 260 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 260 0 0 {name=MDN3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l220 lab=dn2}
C {devices/lab_pin.sym} 540 260 0 0 {name=l221 lab=NB}
C {devices/lab_pin.sym} 580 290 0 0 {name=l222 lab=dn3}
C {devices/lab_pin.sym} 580 260 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 260 0 0 {name=MDN4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l224 lab=dn3}
C {devices/lab_pin.sym} 680 260 0 0 {name=l225 lab=NB}
C {devices/lab_pin.sym} 720 290 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 720 260 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 260 0 0 {name=MIP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l228 lab=VDDH}
C {devices/lab_pin.sym} 820 260 0 0 {name=l229 lab=DETD}
C {devices/lab_pin.sym} 860 290 0 0 {name=l230 lab=HOLDB}
C {devices/lab_pin.sym} 860 260 0 0 {name=l231 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 260 0 0 {name=MIN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l232 lab=HOLDB}
C {devices/lab_pin.sym} 960 260 0 0 {name=l233 lab=DETD}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l235 lab=VSS}
T {pass gate hold} 0 340 0 0 0.2 0.2 {}
T {It keeps PGATE within 0.25 V of VDDH against the follower with EA_OUT at VSS.} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MHOLD W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l236 lab=VDDH}
C {devices/lab_pin.sym} -20 400 0 0 {name=l237 lab=HOLDB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l238 lab=PGATE}
C {devices/lab_pin.sym} 20 400 0 0 {name=l239 lab=VDDH}
T {soft start, about 12 mV/us from the replica level RSS} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 540 0 0 {name=MSS W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l240 lab=VDDH}
C {devices/lab_pin.sym} -20 540 0 0 {name=l241 lab=PB}
C {devices/lab_pin.sym} 20 570 0 0 {name=l242 lab=SSG}
C {devices/lab_pin.sym} 20 540 0 0 {name=l243 lab=VDDH}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 540 0 0 {name=CSS W=57 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 160 510 0 0 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 120 540 0 0 {name=l245 lab=SSG}
C {devices/lab_pin.sym} 160 570 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 160 540 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 540 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 0 {name=l248 lab=VDDH}
C {devices/lab_pin.sym} 260 540 0 0 {name=l249 lab=STARTED}
C {devices/lab_pin.sym} 300 570 0 0 {name=l250 lab=SSG}
C {devices/lab_pin.sym} 300 540 0 0 {name=l251 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 540 0 0 {name=MSH W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l252 lab=VDDH}
C {devices/lab_pin.sym} 400 540 0 0 {name=l253 lab=BYPB}
C {devices/lab_pin.sym} 440 570 0 0 {name=l254 lab=SSG}
C {devices/lab_pin.sym} 440 540 0 0 {name=l255 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 540 0 0 {name=MRST W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 510 0 0 {name=l256 lab=SSG}
C {devices/lab_pin.sym} 540 540 0 0 {name=l257 lab=DETD}
C {devices/lab_pin.sym} 580 570 0 0 {name=l258 lab=RSS}
C {devices/lab_pin.sym} 580 540 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 540 0 0 {name=MR W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 0 {name=l260 lab=RSS}
C {devices/lab_pin.sym} 680 540 0 0 {name=l261 lab=RSS}
C {devices/lab_pin.sym} 720 570 0 0 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 720 540 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 540 0 0 {name=MRB W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 0 {name=l264 lab=VDDH}
C {devices/lab_pin.sym} 820 540 0 0 {name=l265 lab=PB}
C {devices/lab_pin.sym} 860 570 0 0 {name=l266 lab=RSS}
C {devices/lab_pin.sym} 860 540 0 0 {name=l267 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 540 0 0 {name=MSW W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l268 lab=VREF}
C {devices/lab_pin.sym} 960 540 0 0 {name=l269 lab=SSG}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l270 lab=VREF_SS}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 540 0 0 {name=CVS W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l272 lab=VREF_SS}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l273 lab=VSS}
T {VREF_SS discharge} 0 620 0 0 0.2 0.2 {}
T {It waits a few us into the hold, so that MSW has let go of VREF and VREF does not dip.} 0 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 680 0 0 {name=MDDP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l274 lab=VDDH}
C {devices/lab_pin.sym} -20 680 0 0 {name=l275 lab=PB}
C {devices/lab_pin.sym} 20 710 0 0 {name=l276 lab=dd1}
C {devices/lab_pin.sym} 20 680 0 0 {name=l277 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 680 0 0 {name=MDDS W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 650 0 0 {name=l278 lab=dd1}
C {devices/lab_pin.sym} 120 680 0 0 {name=l279 lab=HOLDB}
C {devices/lab_pin.sym} 160 710 0 0 {name=l280 lab=DISD}
C {devices/lab_pin.sym} 160 680 0 0 {name=l281 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 680 0 0 {name=MDDN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 650 0 0 {name=l282 lab=DISD}
C {devices/lab_pin.sym} 260 680 0 0 {name=l283 lab=HOLDB}
C {devices/lab_pin.sym} 300 710 0 0 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 300 680 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 680 0 0 {name=CDD W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 650 0 0 {name=l286 lab=DISD}
C {devices/lab_pin.sym} 420 710 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 680 0 0 {name=MDIS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 650 0 0 {name=l288 lab=VREF_SS}
C {devices/lab_pin.sym} 540 680 0 0 {name=l289 lab=DISD}
C {devices/lab_pin.sym} 580 710 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 580 680 0 0 {name=l291 lab=VSS}
T {bypass timer, 100 to 300 us after the release} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 820 0 0 {name=MRUNP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l292 lab=VDDH}
C {devices/lab_pin.sym} -20 820 0 0 {name=l293 lab=HOLDB}
C {devices/lab_pin.sym} 20 850 0 0 {name=l294 lab=RUN}
C {devices/lab_pin.sym} 20 820 0 0 {name=l295 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 820 0 0 {name=MRUN1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 790 0 0 {name=l296 lab=RUN}
C {devices/lab_pin.sym} 120 820 0 0 {name=l297 lab=NB}
C {devices/lab_pin.sym} 160 850 0 0 {name=l298 lab=rn1}
C {devices/lab_pin.sym} 160 820 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 820 0 0 {name=MRUN2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 790 0 0 {name=l300 lab=rn1}
C {devices/lab_pin.sym} 260 820 0 0 {name=l301 lab=NB}
C {devices/lab_pin.sym} 300 850 0 0 {name=l302 lab=rn2}
C {devices/lab_pin.sym} 300 820 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 820 0 0 {name=MRUN3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 790 0 0 {name=l304 lab=rn2}
C {devices/lab_pin.sym} 400 820 0 0 {name=l305 lab=NB}
C {devices/lab_pin.sym} 440 850 0 0 {name=l306 lab=rn3}
C {devices/lab_pin.sym} 440 820 0 0 {name=l307 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 820 0 0 {name=MRUN4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 790 0 0 {name=l308 lab=rn3}
C {devices/lab_pin.sym} 540 820 0 0 {name=l309 lab=NB}
C {devices/lab_pin.sym} 580 850 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 580 820 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 820 0 0 {name=CRUN W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 790 0 0 {name=l312 lab=RUN}
C {devices/lab_pin.sym} 700 850 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 820 0 0 {name=MBP W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 790 0 0 {name=l314 lab=VDDH}
C {devices/lab_pin.sym} 820 820 0 0 {name=l315 lab=RUN}
C {devices/lab_pin.sym} 860 850 0 0 {name=l316 lab=BYP}
C {devices/lab_pin.sym} 860 820 0 0 {name=l317 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 820 0 0 {name=MBN W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 0 {name=l318 lab=BYP}
C {devices/lab_pin.sym} 960 820 0 0 {name=l319 lab=RUN}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l320 lab=VSS}
C {devices/lab_pin.sym} 1000 820 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 820 0 0 {name=MBY W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 790 0 0 {name=l322 lab=VREF}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l323 lab=BYP}
C {devices/lab_pin.sym} 1140 850 0 0 {name=l324 lab=VREF_SS}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 820 0 0 {name=MBBP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 790 0 0 {name=l326 lab=VDDH}
C {devices/lab_pin.sym} 1240 820 0 0 {name=l327 lab=BYP}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l328 lab=BYPB}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l329 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 820 0 0 {name=MBBN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l330 lab=BYPB}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l331 lab=BYP}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l332 lab=VSS}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l333 lab=VSS}
