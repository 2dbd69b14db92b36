v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -800 0 0 {name=p1 lab=VINT}
C {devices/iopin.sym} -800 -760 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -800 -720 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -800 -680 0 0 {name=p4 lab=T4}
C {devices/ipin.sym} -800 -640 0 0 {name=p5 lab=T3}
C {devices/ipin.sym} -800 -600 0 0 {name=p6 lab=T2}
C {devices/ipin.sym} -800 -560 0 0 {name=p7 lab=T1}
C {devices/ipin.sym} -800 -520 0 0 {name=p8 lab=T0}
C {devices/ipin.sym} -800 -480 0 0 {name=p9 lab=T4B}
C {devices/ipin.sym} -800 -440 0 0 {name=p10 lab=T3B}
C {devices/ipin.sym} -800 -400 0 0 {name=p11 lab=T2B}
C {devices/ipin.sym} -800 -360 0 0 {name=p12 lab=T1B}
C {devices/ipin.sym} -800 -320 0 0 {name=p13 lab=T0B}
C {sky130_fd_pr/res_high_po.sym} -400 -700 0 0 {name=RTOP W=0.35 L=233.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -730 0 0 {name=l1 lab=VINT}
C {devices/lab_pin.sym} -400 -670 0 0 {name=l2 lab=tap0}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l3 lab=VSS}
T {top of the string, 228 kohm
the whole string is 355 kohm, 5.1 uA at 1.80 V} -370 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -600 0 0 {name=RSEG0 W=2 L=2.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -630 0 0 {name=l4 lab=tap0}
C {devices/lab_pin.sym} -400 -570 0 0 {name=l5 lab=tap1}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -520 0 0 {name=RSEG1 W=2 L=2.91 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -550 0 0 {name=l7 lab=tap1}
C {devices/lab_pin.sym} -400 -490 0 0 {name=l8 lab=tap2}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -440 0 0 {name=RSEG2 W=2 L=2.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -470 0 0 {name=l10 lab=tap2}
C {devices/lab_pin.sym} -400 -410 0 0 {name=l11 lab=tap3}
C {devices/lab_pin.sym} -420 -440 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -360 0 0 {name=RSEG3 W=2 L=2.82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -390 0 0 {name=l13 lab=tap3}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l14 lab=tap4}
C {devices/lab_pin.sym} -420 -360 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -280 0 0 {name=RSEG4 W=2 L=2.78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -310 0 0 {name=l16 lab=tap4}
C {devices/lab_pin.sym} -400 -250 0 0 {name=l17 lab=tap5}
C {devices/lab_pin.sym} -420 -280 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -200 0 0 {name=RSEG5 W=2 L=2.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l19 lab=tap5}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l20 lab=tap6}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -120 0 0 {name=RSEG6 W=2 L=2.69 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -150 0 0 {name=l22 lab=tap6}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l23 lab=tap7}
C {devices/lab_pin.sym} -420 -120 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -40 0 0 {name=RSEG7 W=2 L=2.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l25 lab=tap7}
C {devices/lab_pin.sym} -400 -10 0 0 {name=l26 lab=tap8}
C {devices/lab_pin.sym} -420 -40 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 40 0 0 {name=RSEG8 W=2 L=2.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 10 0 0 {name=l28 lab=tap8}
C {devices/lab_pin.sym} -400 70 0 0 {name=l29 lab=tap9}
C {devices/lab_pin.sym} -420 40 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 120 0 0 {name=RSEG9 W=2 L=2.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 90 0 0 {name=l31 lab=tap9}
C {devices/lab_pin.sym} -400 150 0 0 {name=l32 lab=tap10}
C {devices/lab_pin.sym} -420 120 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 200 0 0 {name=RSEG10 W=2 L=2.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 170 0 0 {name=l34 lab=tap10}
C {devices/lab_pin.sym} -400 230 0 0 {name=l35 lab=tap11}
C {devices/lab_pin.sym} -420 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 280 0 0 {name=RSEG11 W=2 L=2.49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 250 0 0 {name=l37 lab=tap11}
C {devices/lab_pin.sym} -400 310 0 0 {name=l38 lab=tap12}
C {devices/lab_pin.sym} -420 280 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 360 0 0 {name=RSEG12 W=2 L=2.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 330 0 0 {name=l40 lab=tap12}
C {devices/lab_pin.sym} -400 390 0 0 {name=l41 lab=tap13}
C {devices/lab_pin.sym} -420 360 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 440 0 0 {name=RSEG13 W=2 L=2.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 410 0 0 {name=l43 lab=tap13}
C {devices/lab_pin.sym} -400 470 0 0 {name=l44 lab=tap14}
C {devices/lab_pin.sym} -420 440 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 520 0 0 {name=RSEG14 W=2 L=2.38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 490 0 0 {name=l46 lab=tap14}
C {devices/lab_pin.sym} -400 550 0 0 {name=l47 lab=tap15}
C {devices/lab_pin.sym} -420 520 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 600 0 0 {name=RSEG15 W=2 L=2.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 570 0 0 {name=l49 lab=tap15}
C {devices/lab_pin.sym} -400 630 0 0 {name=l50 lab=tap16}
C {devices/lab_pin.sym} -420 600 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 680 0 0 {name=RSEG16 W=2 L=2.31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 650 0 0 {name=l52 lab=tap16}
C {devices/lab_pin.sym} -400 710 0 0 {name=l53 lab=tap17}
C {devices/lab_pin.sym} -420 680 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 760 0 0 {name=RSEG17 W=2 L=2.28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 730 0 0 {name=l55 lab=tap17}
C {devices/lab_pin.sym} -400 790 0 0 {name=l56 lab=tap18}
C {devices/lab_pin.sym} -420 760 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 840 0 0 {name=RSEG18 W=2 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 810 0 0 {name=l58 lab=tap18}
C {devices/lab_pin.sym} -400 870 0 0 {name=l59 lab=tap19}
C {devices/lab_pin.sym} -420 840 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 920 0 0 {name=RSEG19 W=2 L=2.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 890 0 0 {name=l61 lab=tap19}
C {devices/lab_pin.sym} -400 950 0 0 {name=l62 lab=tap20}
C {devices/lab_pin.sym} -420 920 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1000 0 0 {name=RSEG20 W=2 L=2.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 970 0 0 {name=l64 lab=tap20}
C {devices/lab_pin.sym} -400 1030 0 0 {name=l65 lab=tap21}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1080 0 0 {name=RSEG21 W=2 L=2.14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1050 0 0 {name=l67 lab=tap21}
C {devices/lab_pin.sym} -400 1110 0 0 {name=l68 lab=tap22}
C {devices/lab_pin.sym} -420 1080 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1160 0 0 {name=RSEG22 W=2 L=2.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1130 0 0 {name=l70 lab=tap22}
C {devices/lab_pin.sym} -400 1190 0 0 {name=l71 lab=tap23}
C {devices/lab_pin.sym} -420 1160 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1240 0 0 {name=RSEG23 W=2 L=2.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1210 0 0 {name=l73 lab=tap23}
C {devices/lab_pin.sym} -400 1270 0 0 {name=l74 lab=tap24}
C {devices/lab_pin.sym} -420 1240 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1320 0 0 {name=RSEG24 W=2 L=2.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1290 0 0 {name=l76 lab=tap24}
C {devices/lab_pin.sym} -400 1350 0 0 {name=l77 lab=tap25}
C {devices/lab_pin.sym} -420 1320 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1400 0 0 {name=RSEG25 W=2 L=2.01 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1370 0 0 {name=l79 lab=tap25}
C {devices/lab_pin.sym} -400 1430 0 0 {name=l80 lab=tap26}
C {devices/lab_pin.sym} -420 1400 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1480 0 0 {name=RSEG26 W=2 L=1.98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1450 0 0 {name=l82 lab=tap26}
C {devices/lab_pin.sym} -400 1510 0 0 {name=l83 lab=tap27}
C {devices/lab_pin.sym} -420 1480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1560 0 0 {name=RSEG27 W=2 L=1.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1530 0 0 {name=l85 lab=tap27}
C {devices/lab_pin.sym} -400 1590 0 0 {name=l86 lab=tap28}
C {devices/lab_pin.sym} -420 1560 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1640 0 0 {name=RSEG28 W=2 L=1.92 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1610 0 0 {name=l88 lab=tap28}
C {devices/lab_pin.sym} -400 1670 0 0 {name=l89 lab=tap29}
C {devices/lab_pin.sym} -420 1640 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1720 0 0 {name=RSEG29 W=2 L=1.89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1690 0 0 {name=l91 lab=tap29}
C {devices/lab_pin.sym} -400 1750 0 0 {name=l92 lab=tap30}
C {devices/lab_pin.sym} -420 1720 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 1800 0 0 {name=RSEG30 W=2 L=1.86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1770 0 0 {name=l94 lab=tap30}
C {devices/lab_pin.sym} -400 1830 0 0 {name=l95 lab=tap31}
C {devices/lab_pin.sym} -420 1800 0 0 {name=l96 lab=VSS}
T {tap steps of 9 mV at VINT, 0.5% of 1.80 V
2 um wide so that the heads stay a small part of each step} -340 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1920 0 0 {name=RBOT W=0.35 L=110.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1890 0 0 {name=l97 lab=tap31}
C {devices/lab_pin.sym} -400 1950 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} -420 1920 0 0 {name=l99 lab=VSS}
T {bottom of the string, 109 kohm
sets where word 0 lands (1.80 V at tt, 1 mA): 1 um more L lowers VINT by 0.58%} -370 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -700 0 0 {name=CFF W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -730 0 0 {name=l100 lab=FB}
C {devices/lab_pin.sym} -200 -670 0 0 {name=l101 lab=VINT}
T {feed-forward, 0.3 pF
zero near 2 MHz against the tap's pole
bottom plate (c1) on VINT, the low-impedance side} -170 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -500 0 0 {name=RPRE W=0.35 L=2217 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -530 0 0 {name=l350 lab=VINT}
C {devices/lab_pin.sym} -200 -470 0 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l352 lab=VSS}
T {preload, 2.2 Mohm, 0.8 uA at 1.80 V
with the string it keeps the pass device above about 5 uA even at the high-sheet corner,
so the gate swing to 5 mA stays under 0.45 V at ff and 105 C. The taps do not see it} -170 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -600 0 0 {name=MS1_0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l102 lab=tap0}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l103 lab=T0B}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l104 lab=mux1_0}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -520 0 0 {name=MS1_1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l106 lab=tap1}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l107 lab=T0}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l108 lab=mux1_0}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -440 0 0 {name=MS1_2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l110 lab=tap2}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l111 lab=T0B}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l112 lab=mux1_1}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -360 0 0 {name=MS1_3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l114 lab=tap3}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l115 lab=T0}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l116 lab=mux1_1}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -280 0 0 {name=MS1_4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l118 lab=tap4}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l119 lab=T0B}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l120 lab=mux1_2}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MS1_5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l122 lab=tap5}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l123 lab=T0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l124 lab=mux1_2}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -120 0 0 {name=MS1_6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l126 lab=tap6}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l127 lab=T0B}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l128 lab=mux1_3}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -40 0 0 {name=MS1_7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l130 lab=tap7}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l131 lab=T0}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l132 lab=mux1_3}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=MS1_8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l134 lab=tap8}
C {devices/lab_pin.sym} 180 40 0 0 {name=l135 lab=T0B}
C {devices/lab_pin.sym} 220 70 0 0 {name=l136 lab=mux1_4}
C {devices/lab_pin.sym} 220 40 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 120 0 0 {name=MS1_9 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l138 lab=tap9}
C {devices/lab_pin.sym} 180 120 0 0 {name=l139 lab=T0}
C {devices/lab_pin.sym} 220 150 0 0 {name=l140 lab=mux1_4}
C {devices/lab_pin.sym} 220 120 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MS1_10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l142 lab=tap10}
C {devices/lab_pin.sym} 180 200 0 0 {name=l143 lab=T0B}
C {devices/lab_pin.sym} 220 230 0 0 {name=l144 lab=mux1_5}
C {devices/lab_pin.sym} 220 200 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 280 0 0 {name=MS1_11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 0 {name=l146 lab=tap11}
C {devices/lab_pin.sym} 180 280 0 0 {name=l147 lab=T0}
C {devices/lab_pin.sym} 220 310 0 0 {name=l148 lab=mux1_5}
C {devices/lab_pin.sym} 220 280 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=MS1_12 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l150 lab=tap12}
C {devices/lab_pin.sym} 180 360 0 0 {name=l151 lab=T0B}
C {devices/lab_pin.sym} 220 390 0 0 {name=l152 lab=mux1_6}
C {devices/lab_pin.sym} 220 360 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 440 0 0 {name=MS1_13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l154 lab=tap13}
C {devices/lab_pin.sym} 180 440 0 0 {name=l155 lab=T0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l156 lab=mux1_6}
C {devices/lab_pin.sym} 220 440 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 520 0 0 {name=MS1_14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l158 lab=tap14}
C {devices/lab_pin.sym} 180 520 0 0 {name=l159 lab=T0B}
C {devices/lab_pin.sym} 220 550 0 0 {name=l160 lab=mux1_7}
C {devices/lab_pin.sym} 220 520 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=MS1_15 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l162 lab=tap15}
C {devices/lab_pin.sym} 180 600 0 0 {name=l163 lab=T0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l164 lab=mux1_7}
C {devices/lab_pin.sym} 220 600 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 680 0 0 {name=MS1_16 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=l166 lab=tap16}
C {devices/lab_pin.sym} 180 680 0 0 {name=l167 lab=T0B}
C {devices/lab_pin.sym} 220 710 0 0 {name=l168 lab=mux1_8}
C {devices/lab_pin.sym} 220 680 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=MS1_17 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l170 lab=tap17}
C {devices/lab_pin.sym} 180 760 0 0 {name=l171 lab=T0}
C {devices/lab_pin.sym} 220 790 0 0 {name=l172 lab=mux1_8}
C {devices/lab_pin.sym} 220 760 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 840 0 0 {name=MS1_18 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 810 0 0 {name=l174 lab=tap18}
C {devices/lab_pin.sym} 180 840 0 0 {name=l175 lab=T0B}
C {devices/lab_pin.sym} 220 870 0 0 {name=l176 lab=mux1_9}
C {devices/lab_pin.sym} 220 840 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 920 0 0 {name=MS1_19 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l178 lab=tap19}
C {devices/lab_pin.sym} 180 920 0 0 {name=l179 lab=T0}
C {devices/lab_pin.sym} 220 950 0 0 {name=l180 lab=mux1_9}
C {devices/lab_pin.sym} 220 920 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=MS1_20 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l182 lab=tap20}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l183 lab=T0B}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l184 lab=mux1_10}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1080 0 0 {name=MS1_21 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l186 lab=tap21}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l187 lab=T0}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l188 lab=mux1_10}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1160 0 0 {name=MS1_22 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l190 lab=tap22}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l191 lab=T0B}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l192 lab=mux1_11}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1240 0 0 {name=MS1_23 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 0 {name=l194 lab=tap23}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l195 lab=T0}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l196 lab=mux1_11}
C {devices/lab_pin.sym} 220 1240 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1320 0 0 {name=MS1_24 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l198 lab=tap24}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l199 lab=T0B}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l200 lab=mux1_12}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=MS1_25 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l202 lab=tap25}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l203 lab=T0}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l204 lab=mux1_12}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1480 0 0 {name=MS1_26 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l206 lab=tap26}
C {devices/lab_pin.sym} 180 1480 0 0 {name=l207 lab=T0B}
C {devices/lab_pin.sym} 220 1510 0 0 {name=l208 lab=mux1_13}
C {devices/lab_pin.sym} 220 1480 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1560 0 0 {name=MS1_27 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l210 lab=tap27}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l211 lab=T0}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l212 lab=mux1_13}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1640 0 0 {name=MS1_28 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l214 lab=tap28}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l215 lab=T0B}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l216 lab=mux1_14}
C {devices/lab_pin.sym} 220 1640 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1720 0 0 {name=MS1_29 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1690 0 0 {name=l218 lab=tap29}
C {devices/lab_pin.sym} 180 1720 0 0 {name=l219 lab=T0}
C {devices/lab_pin.sym} 220 1750 0 0 {name=l220 lab=mux1_14}
C {devices/lab_pin.sym} 220 1720 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=MS1_30 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l222 lab=tap30}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l223 lab=T0B}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l224 lab=mux1_15}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1880 0 0 {name=MS1_31 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l226 lab=tap31}
C {devices/lab_pin.sym} 180 1880 0 0 {name=l227 lab=T0}
C {devices/lab_pin.sym} 220 1910 0 0 {name=l228 lab=mux1_15}
C {devices/lab_pin.sym} 220 1880 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -600 0 0 {name=MS2_0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l230 lab=mux1_0}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l231 lab=T1B}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l232 lab=mux2_0}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -440 0 0 {name=MS2_1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l234 lab=mux1_1}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l235 lab=T1}
C {devices/lab_pin.sym} 520 -410 0 0 {name=l236 lab=mux2_0}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -280 0 0 {name=MS2_2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l238 lab=mux1_2}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l239 lab=T1B}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l240 lab=mux2_1}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -120 0 0 {name=MS2_3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l242 lab=mux1_3}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l243 lab=T1}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l244 lab=mux2_1}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 40 0 0 {name=MS2_4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 0 {name=l246 lab=mux1_4}
C {devices/lab_pin.sym} 480 40 0 0 {name=l247 lab=T1B}
C {devices/lab_pin.sym} 520 70 0 0 {name=l248 lab=mux2_2}
C {devices/lab_pin.sym} 520 40 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MS2_5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l250 lab=mux1_5}
C {devices/lab_pin.sym} 480 200 0 0 {name=l251 lab=T1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l252 lab=mux2_2}
C {devices/lab_pin.sym} 520 200 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 360 0 0 {name=MS2_6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 0 {name=l254 lab=mux1_6}
C {devices/lab_pin.sym} 480 360 0 0 {name=l255 lab=T1B}
C {devices/lab_pin.sym} 520 390 0 0 {name=l256 lab=mux2_3}
C {devices/lab_pin.sym} 520 360 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 520 0 0 {name=MS2_7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l258 lab=mux1_7}
C {devices/lab_pin.sym} 480 520 0 0 {name=l259 lab=T1}
C {devices/lab_pin.sym} 520 550 0 0 {name=l260 lab=mux2_3}
C {devices/lab_pin.sym} 520 520 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 680 0 0 {name=MS2_8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 650 0 0 {name=l262 lab=mux1_8}
C {devices/lab_pin.sym} 480 680 0 0 {name=l263 lab=T1B}
C {devices/lab_pin.sym} 520 710 0 0 {name=l264 lab=mux2_4}
C {devices/lab_pin.sym} 520 680 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 840 0 0 {name=MS2_9 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 0 {name=l266 lab=mux1_9}
C {devices/lab_pin.sym} 480 840 0 0 {name=l267 lab=T1}
C {devices/lab_pin.sym} 520 870 0 0 {name=l268 lab=mux2_4}
C {devices/lab_pin.sym} 520 840 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1000 0 0 {name=MS2_10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l270 lab=mux1_10}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l271 lab=T1B}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l272 lab=mux2_5}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1160 0 0 {name=MS2_11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l274 lab=mux1_11}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l275 lab=T1}
C {devices/lab_pin.sym} 520 1190 0 0 {name=l276 lab=mux2_5}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1320 0 0 {name=MS2_12 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1290 0 0 {name=l278 lab=mux1_12}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l279 lab=T1B}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l280 lab=mux2_6}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1480 0 0 {name=MS2_13 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1450 0 0 {name=l282 lab=mux1_13}
C {devices/lab_pin.sym} 480 1480 0 0 {name=l283 lab=T1}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l284 lab=mux2_6}
C {devices/lab_pin.sym} 520 1480 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1640 0 0 {name=MS2_14 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l286 lab=mux1_14}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l287 lab=T1B}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l288 lab=mux2_7}
C {devices/lab_pin.sym} 520 1640 0 0 {name=l289 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1800 0 0 {name=MS2_15 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l290 lab=mux1_15}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l291 lab=T1}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l292 lab=mux2_7}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l293 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -600 0 0 {name=MS3_0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l294 lab=mux2_0}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l295 lab=T2B}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l296 lab=mux3_0}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -280 0 0 {name=MS3_1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l298 lab=mux2_1}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l299 lab=T2}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l300 lab=mux3_0}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l301 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 40 0 0 {name=MS3_2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 0 {name=l302 lab=mux2_2}
C {devices/lab_pin.sym} 780 40 0 0 {name=l303 lab=T2B}
C {devices/lab_pin.sym} 820 70 0 0 {name=l304 lab=mux3_1}
C {devices/lab_pin.sym} 820 40 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 360 0 0 {name=MS3_3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l306 lab=mux2_3}
C {devices/lab_pin.sym} 780 360 0 0 {name=l307 lab=T2}
C {devices/lab_pin.sym} 820 390 0 0 {name=l308 lab=mux3_1}
C {devices/lab_pin.sym} 820 360 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 680 0 0 {name=MS3_4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 650 0 0 {name=l310 lab=mux2_4}
C {devices/lab_pin.sym} 780 680 0 0 {name=l311 lab=T2B}
C {devices/lab_pin.sym} 820 710 0 0 {name=l312 lab=mux3_2}
C {devices/lab_pin.sym} 820 680 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=MS3_5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l314 lab=mux2_5}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l315 lab=T2}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l316 lab=mux3_2}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1320 0 0 {name=MS3_6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1290 0 0 {name=l318 lab=mux2_6}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l319 lab=T2B}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l320 lab=mux3_3}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1640 0 0 {name=MS3_7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1610 0 0 {name=l322 lab=mux2_7}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l323 lab=T2}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l324 lab=mux3_3}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -600 0 0 {name=MS4_0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l326 lab=mux3_0}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l327 lab=T3B}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l328 lab=mux4_0}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l329 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 40 0 0 {name=MS4_1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l330 lab=mux3_1}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l331 lab=T3}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l332 lab=mux4_0}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l333 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 680 0 0 {name=MS4_2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l334 lab=mux3_2}
C {devices/lab_pin.sym} 1080 680 0 0 {name=l335 lab=T3B}
C {devices/lab_pin.sym} 1120 710 0 0 {name=l336 lab=mux4_1}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l337 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1320 0 0 {name=MS4_3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1290 0 0 {name=l338 lab=mux3_3}
C {devices/lab_pin.sym} 1080 1320 0 0 {name=l339 lab=T3}
C {devices/lab_pin.sym} 1120 1350 0 0 {name=l340 lab=mux4_1}
C {devices/lab_pin.sym} 1120 1320 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -600 0 0 {name=MS5_0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l342 lab=mux4_0}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l343 lab=T4}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l344 lab=FB}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l345 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 680 0 0 {name=MS5_1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l346 lab=mux4_1}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l347 lab=T4B}
C {devices/lab_pin.sym} 1420 710 0 0 {name=l348 lab=FB}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l349 lab=VSS}
T {tap tree, LSB at the taps
MSB inverted, so the all-zero word picks tap16 (mid-scale)
2/0.5, five in series on 2.4 V of gate drive} 200 -720 0 0 0.2 0.2 {}
