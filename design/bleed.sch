v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VINT}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=EN}
T {enable complement} 0 -1060 0 0 0.2 0.2 {}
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
T {time-out timer, about 650 us} 0 -920 0 0 0.2 0.2 {}
T {EN charges CT through RT, and the comparator trips at 0.8 EN. The timer hangs from EN, so it draws nothing while EN is low, and VINT cancels out of the threshold.} 0 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -860 0 0 {name=RT1 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -890 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l10 lab=rt1}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 -860 0 0 {name=RT2 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -890 0 0 {name=l12 lab=rt1}
C {devices/lab_pin.sym} 140 -830 0 0 {name=l13 lab=rt2}
C {devices/lab_pin.sym} 120 -860 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -860 0 0 {name=RT3 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -890 0 0 {name=l15 lab=rt2}
C {devices/lab_pin.sym} 280 -830 0 0 {name=l16 lab=rt3}
C {devices/lab_pin.sym} 260 -860 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -860 0 0 {name=RT4 W=0.35 L=4050 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -890 0 0 {name=l18 lab=rt3}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l19 lab=TM}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -860 0 0 {name=CT W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -890 0 0 {name=l21 lab=TM}
C {devices/lab_pin.sym} 560 -830 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -860 0 0 {name=MTR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -890 0 0 {name=l23 lab=TM}
C {devices/lab_pin.sym} 680 -860 0 0 {name=l24 lab=ENB}
C {devices/lab_pin.sym} 720 -830 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 720 -860 0 0 {name=l26 lab=VSS}
T {threshold divider, 0.8 EN} 0 -780 0 0 0.2 0.2 {}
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
T {comparator, TO falls once TM passes TH} 0 -640 0 0 0.2 0.2 {}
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
T {bleed enable, EN and not timed out} 0 -500 0 0 0.2 0.2 {}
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
T {charges the bleed gate at once} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPG W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l77 lab=VINT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l78 lab=ENBT}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l79 lab=GATE}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l80 lab=VINT}
T {release RC of about 40 us, the current reaches zero some 35 us after the bleed is released} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=RG W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l81 lab=GATE}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l82 lab=RD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -160 0 0 {name=MNG W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -190 0 0 {name=l84 lab=RD}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l85 lab=ENBT}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -160 0 0 {name=CG W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l88 lab=GATE}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l89 lab=VSS}
T {sets about 1 mA at full gate drive, so the current tracks poly rather than the NMOS} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=RB W=2.85 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l90 lab=VINT}
C {devices/lab_pin.sym} 0 10 0 0 {name=l91 lab=BD}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l92 lab=VSS}
T {bleed device, wide so its on resistance is small beside RB} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MNB W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l93 lab=BD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l94 lab=GATE}
C {devices/lab_pin.sym} 20 150 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l96 lab=VSS}
