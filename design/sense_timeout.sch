v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VINT}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=OUT}
T {enable complement, minimum size for the reset switch's gate} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MPE W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VINT}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -1000 0 0 {name=MNE W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -1030 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 160 -970 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 160 -1000 0 0 {name=l8 lab=VSS}
T {time-out timer, the bleed's RC. EN charges CT through RT and the comparator trips at 0.8 EN, 546 to 785 us after EN rises over the corners, about twenty scans. The timer hangs from EN, so it draws nothing while EN is low, and VINT cancels out of the threshold.} 0 -940 0 0 0.2 0.2 {}
T {RT, four 0.35/4050 units of about 4 Mohm, high sheet so the area stays small} 0 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -840 0 0 {name=RT1 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 0 -810 0 0 {name=l10 lab=rt1}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 -840 0 0 {name=RT2 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -870 0 0 {name=l12 lab=rt1}
C {devices/lab_pin.sym} 140 -810 0 0 {name=l13 lab=rt2}
C {devices/lab_pin.sym} 120 -840 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -840 0 0 {name=RT3 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -870 0 0 {name=l15 lab=rt2}
C {devices/lab_pin.sym} 280 -810 0 0 {name=l16 lab=rt3}
C {devices/lab_pin.sym} 260 -840 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -840 0 0 {name=RT4 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l18 lab=rt3}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l19 lab=TM}
C {devices/lab_pin.sym} 400 -840 0 0 {name=l20 lab=VSS}
T {CT, 25 pF, with RT an RC of about 410 us} 560 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -840 0 0 {name=CT W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -870 0 0 {name=l21 lab=TM}
C {devices/lab_pin.sym} 560 -810 0 0 {name=l22 lab=VSS}
T {reset switch, empties CT within 1 us so a read after a short low starts a full time-out} 700 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -840 0 0 {name=MTR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -870 0 0 {name=l23 lab=TM}
C {devices/lab_pin.sym} 680 -840 0 0 {name=l24 lab=ENB}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 720 -840 0 0 {name=l26 lab=VSS}
T {threshold divider, five equal units for 0.8 EN, 0.9 uA while EN is high} 0 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -720 0 0 {name=RTA W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l28 lab=TH}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 -720 0 0 {name=RTB1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -750 0 0 {name=l30 lab=TH}
C {devices/lab_pin.sym} 140 -690 0 0 {name=l31 lab=ta1}
C {devices/lab_pin.sym} 120 -720 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -720 0 0 {name=RTB2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -750 0 0 {name=l33 lab=ta1}
C {devices/lab_pin.sym} 280 -690 0 0 {name=l34 lab=ta2}
C {devices/lab_pin.sym} 260 -720 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -720 0 0 {name=RTB3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l36 lab=ta2}
C {devices/lab_pin.sym} 420 -690 0 0 {name=l37 lab=ta3}
C {devices/lab_pin.sym} 400 -720 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -720 0 0 {name=RTB4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -750 0 0 {name=l39 lab=ta3}
C {devices/lab_pin.sym} 560 -690 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 540 -720 0 0 {name=l41 lab=VSS}
T {comparator, TO falls once TM passes TH. A few mV of pair offset move the time-out by about 1%. RCS sets a tail of about 0.3 uA, and the long mirror load gives gain at that current} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -580 0 0 {name=MCA W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l42 lab=CD}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l43 lab=TH}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l44 lab=CS}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -580 0 0 {name=MCB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -610 0 0 {name=l46 lab=TO}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l47 lab=TM}
C {devices/lab_pin.sym} 160 -550 0 0 {name=l48 lab=CS}
C {devices/lab_pin.sym} 160 -580 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -580 0 0 {name=RCS W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -610 0 0 {name=l50 lab=CS}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 260 -580 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -580 0 0 {name=MCL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -610 0 0 {name=l53 lab=EN}
C {devices/lab_pin.sym} 400 -580 0 0 {name=l54 lab=CD}
C {devices/lab_pin.sym} 440 -550 0 0 {name=l55 lab=CD}
C {devices/lab_pin.sym} 440 -580 0 0 {name=l56 lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -580 0 0 {name=MCL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -610 0 0 {name=l57 lab=EN}
C {devices/lab_pin.sym} 540 -580 0 0 {name=l58 lab=CD}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l59 lab=TO}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l60 lab=EN}
T {enable gate, EN and not timed out, minimum size} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -440 0 0 {name=MAP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l61 lab=VINT}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l63 lab=ENBT}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l64 lab=VINT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -440 0 0 {name=MAP2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -470 0 0 {name=l65 lab=VINT}
C {devices/lab_pin.sym} 120 -440 0 0 {name=l66 lab=TO}
C {devices/lab_pin.sym} 160 -410 0 0 {name=l67 lab=ENBT}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l68 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -440 0 0 {name=MAN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l69 lab=ENBT}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l71 lab=an1}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -440 0 0 {name=MAN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l73 lab=an1}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l74 lab=TO}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l76 lab=VSS}
T {output inverter, sized for the level shifter's input gates. OUT is kept in true polarity so that it is low while VINT is absent, the state that lvl_up holds. Shifting ENBT with the shifter's outputs swapped would turn the sense path on in that state.} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l77 lab=VINT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l78 lab=ENBT}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l80 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -300 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l82 lab=ENBT}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l84 lab=VSS}
