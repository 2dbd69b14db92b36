v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=V1}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=V2}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=DA}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=DB}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=CS}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=VSS}
T {Q1 one unit, Q2 eight units around it in the array; repeated instances keep one draw each} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -1000 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=V1}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 -1000 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l4 lab=E2}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 320 -1000 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -1030 0 0 {name=l7 lab=E2}
C {devices/lab_pin.sym} 300 -1000 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 340 -970 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 440 -1000 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1030 0 0 {name=l10 lab=E2}
C {devices/lab_pin.sym} 420 -1000 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 460 -970 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 -1000 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1030 0 0 {name=l13 lab=E2}
C {devices/lab_pin.sym} 540 -1000 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 580 -970 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 680 -1000 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1030 0 0 {name=l16 lab=E2}
C {devices/lab_pin.sym} 660 -1000 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 700 -970 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 800 -1000 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1030 0 0 {name=l19 lab=E2}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 820 -970 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 920 -1000 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -1030 0 0 {name=l22 lab=E2}
C {devices/lab_pin.sym} 900 -1000 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 940 -970 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 -1000 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -1030 0 0 {name=l25 lab=E2}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1060 -970 0 0 {name=l27 lab=VSS}
T {unit resistor 2.85 x 250 um (about 31 kohm) shared by R1 to R4: 0.08 % a unit keeps the tap ratio error near 0.2 mV} 0 -880 0 0 0.2 0.2 {}
T {R3 two units: VT ln8 / R3 is the PTAT share of the 2 uA branch} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -780 0 0 {name=R31 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -810 0 0 {name=l28 lab=V2}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l29 lab=r3_1}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -780 0 0 {name=R32 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -810 0 0 {name=l31 lab=r3_1}
C {devices/lab_pin.sym} 120 -750 0 0 {name=l32 lab=E2}
C {devices/lab_pin.sym} 100 -780 0 0 {name=l33 lab=VSS}
T {R1 21 units, tap V3 after 14: R1/R3 = 10.5 for zero TC, R1b/R1 = 1/3 puts V3 near 0.22 V at 27 C} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -620 0 0 {name=R11 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -650 0 0 {name=l34 lab=V1}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l35 lab=r1_1}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -620 0 0 {name=R12 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -650 0 0 {name=l37 lab=r1_1}
C {devices/lab_pin.sym} 120 -590 0 0 {name=l38 lab=r1_2}
C {devices/lab_pin.sym} 100 -620 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -620 0 0 {name=R13 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -650 0 0 {name=l40 lab=r1_2}
C {devices/lab_pin.sym} 240 -590 0 0 {name=l41 lab=r1_3}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -620 0 0 {name=R14 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -650 0 0 {name=l43 lab=r1_3}
C {devices/lab_pin.sym} 360 -590 0 0 {name=l44 lab=r1_4}
C {devices/lab_pin.sym} 340 -620 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -620 0 0 {name=R15 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l46 lab=r1_4}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l47 lab=r1_5}
C {devices/lab_pin.sym} 460 -620 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -620 0 0 {name=R16 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -650 0 0 {name=l49 lab=r1_5}
C {devices/lab_pin.sym} 600 -590 0 0 {name=l50 lab=r1_6}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -620 0 0 {name=R17 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -650 0 0 {name=l52 lab=r1_6}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l53 lab=r1_7}
C {devices/lab_pin.sym} 700 -620 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -620 0 0 {name=R18 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -650 0 0 {name=l55 lab=r1_7}
C {devices/lab_pin.sym} 840 -590 0 0 {name=l56 lab=r1_8}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -620 0 0 {name=R19 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -650 0 0 {name=l58 lab=r1_8}
C {devices/lab_pin.sym} 960 -590 0 0 {name=l59 lab=r1_9}
C {devices/lab_pin.sym} 940 -620 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -620 0 0 {name=R110 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l61 lab=r1_9}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l62 lab=r1_10}
C {devices/lab_pin.sym} 1060 -620 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -620 0 0 {name=R111 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -650 0 0 {name=l64 lab=r1_10}
C {devices/lab_pin.sym} 1200 -590 0 0 {name=l65 lab=r1_11}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -620 0 0 {name=R112 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -650 0 0 {name=l67 lab=r1_11}
C {devices/lab_pin.sym} 1320 -590 0 0 {name=l68 lab=r1_12}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -620 0 0 {name=R113 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -650 0 0 {name=l70 lab=r1_12}
C {devices/lab_pin.sym} 1440 -590 0 0 {name=l71 lab=r1_13}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 -620 0 0 {name=R114 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -650 0 0 {name=l73 lab=r1_13}
C {devices/lab_pin.sym} 1560 -590 0 0 {name=l74 lab=V3}
C {devices/lab_pin.sym} 1540 -620 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -620 0 0 {name=R115 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l76 lab=V3}
C {devices/lab_pin.sym} 1680 -590 0 0 {name=l77 lab=r1_15}
C {devices/lab_pin.sym} 1660 -620 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -620 0 0 {name=R116 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -650 0 0 {name=l79 lab=r1_15}
C {devices/lab_pin.sym} 1800 -590 0 0 {name=l80 lab=r1_16}
C {devices/lab_pin.sym} 1780 -620 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1920 -620 0 0 {name=R117 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -650 0 0 {name=l82 lab=r1_16}
C {devices/lab_pin.sym} 1920 -590 0 0 {name=l83 lab=r1_17}
C {devices/lab_pin.sym} 1900 -620 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 -620 0 0 {name=R118 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 -650 0 0 {name=l85 lab=r1_17}
C {devices/lab_pin.sym} 2040 -590 0 0 {name=l86 lab=r1_18}
C {devices/lab_pin.sym} 2020 -620 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 -620 0 0 {name=R119 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -650 0 0 {name=l88 lab=r1_18}
C {devices/lab_pin.sym} 2160 -590 0 0 {name=l89 lab=r1_19}
C {devices/lab_pin.sym} 2140 -620 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 -620 0 0 {name=R120 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -650 0 0 {name=l91 lab=r1_19}
C {devices/lab_pin.sym} 2280 -590 0 0 {name=l92 lab=r1_20}
C {devices/lab_pin.sym} 2260 -620 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -620 0 0 {name=R121 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -650 0 0 {name=l94 lab=r1_20}
C {devices/lab_pin.sym} 2400 -590 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2380 -620 0 0 {name=l96 lab=VSS}
T {R2 the same as R1, tap V4} 0 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -460 0 0 {name=R21 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l97 lab=V2}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l98 lab=r2_1}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -460 0 0 {name=R22 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -490 0 0 {name=l100 lab=r2_1}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l101 lab=r2_2}
C {devices/lab_pin.sym} 100 -460 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -460 0 0 {name=R23 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -490 0 0 {name=l103 lab=r2_2}
C {devices/lab_pin.sym} 240 -430 0 0 {name=l104 lab=r2_3}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -460 0 0 {name=R24 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -490 0 0 {name=l106 lab=r2_3}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l107 lab=r2_4}
C {devices/lab_pin.sym} 340 -460 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -460 0 0 {name=R25 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -490 0 0 {name=l109 lab=r2_4}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l110 lab=r2_5}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -460 0 0 {name=R26 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -490 0 0 {name=l112 lab=r2_5}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l113 lab=r2_6}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -460 0 0 {name=R27 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -490 0 0 {name=l115 lab=r2_6}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l116 lab=r2_7}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -460 0 0 {name=R28 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -490 0 0 {name=l118 lab=r2_7}
C {devices/lab_pin.sym} 840 -430 0 0 {name=l119 lab=r2_8}
C {devices/lab_pin.sym} 820 -460 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -460 0 0 {name=R29 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -490 0 0 {name=l121 lab=r2_8}
C {devices/lab_pin.sym} 960 -430 0 0 {name=l122 lab=r2_9}
C {devices/lab_pin.sym} 940 -460 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -460 0 0 {name=R210 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -490 0 0 {name=l124 lab=r2_9}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=l125 lab=r2_10}
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -460 0 0 {name=R211 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -490 0 0 {name=l127 lab=r2_10}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l128 lab=r2_11}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -460 0 0 {name=R212 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -490 0 0 {name=l130 lab=r2_11}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l131 lab=r2_12}
C {devices/lab_pin.sym} 1300 -460 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -460 0 0 {name=R213 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -490 0 0 {name=l133 lab=r2_12}
C {devices/lab_pin.sym} 1440 -430 0 0 {name=l134 lab=r2_13}
C {devices/lab_pin.sym} 1420 -460 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 -460 0 0 {name=R214 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -490 0 0 {name=l136 lab=r2_13}
C {devices/lab_pin.sym} 1560 -430 0 0 {name=l137 lab=V4}
C {devices/lab_pin.sym} 1540 -460 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 -460 0 0 {name=R215 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -490 0 0 {name=l139 lab=V4}
C {devices/lab_pin.sym} 1680 -430 0 0 {name=l140 lab=r2_15}
C {devices/lab_pin.sym} 1660 -460 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -460 0 0 {name=R216 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -490 0 0 {name=l142 lab=r2_15}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l143 lab=r2_16}
C {devices/lab_pin.sym} 1780 -460 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1920 -460 0 0 {name=R217 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -490 0 0 {name=l145 lab=r2_16}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l146 lab=r2_17}
C {devices/lab_pin.sym} 1900 -460 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2040 -460 0 0 {name=R218 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 -490 0 0 {name=l148 lab=r2_17}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=l149 lab=r2_18}
C {devices/lab_pin.sym} 2020 -460 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 -460 0 0 {name=R219 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -490 0 0 {name=l151 lab=r2_18}
C {devices/lab_pin.sym} 2160 -430 0 0 {name=l152 lab=r2_19}
C {devices/lab_pin.sym} 2140 -460 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2280 -460 0 0 {name=R220 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -490 0 0 {name=l154 lab=r2_19}
C {devices/lab_pin.sym} 2280 -430 0 0 {name=l155 lab=r2_20}
C {devices/lab_pin.sym} 2260 -460 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -460 0 0 {name=R221 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -490 0 0 {name=l157 lab=r2_20}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2380 -460 0 0 {name=l159 lab=VSS}
T {R4 10 units: VREF = R4 I, near 0.59 V} 0 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R41 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l160 lab=VREF}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l161 lab=r4_1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 -300 0 0 {name=R42 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l163 lab=r4_1}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l164 lab=r4_2}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -300 0 0 {name=R43 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l166 lab=r4_2}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l167 lab=r4_3}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 -300 0 0 {name=R44 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l169 lab=r4_3}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l170 lab=r4_4}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=R45 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l172 lab=r4_4}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l173 lab=r4_5}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R46 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l175 lab=r4_5}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l176 lab=r4_6}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -300 0 0 {name=R47 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l178 lab=r4_6}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l179 lab=r4_7}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -300 0 0 {name=R48 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l181 lab=r4_7}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l182 lab=r4_8}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -300 0 0 {name=R49 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l184 lab=r4_8}
C {devices/lab_pin.sym} 960 -270 0 0 {name=l185 lab=r4_9}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -300 0 0 {name=R410 W=2.85 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l187 lab=r4_9}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l189 lab=VSS}
T {native pair, eight 100/4 parts a side in a common-centroid array: 3200 um2 a side keeps the} 0 -200 0 0 0.2 0.2 {}
T {offset near 0.15 mV (x15 at VREF) and the gates at about -50 mV to 0.08 V at 0.5 uA} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -60 0 0 {name=MA1 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l190 lab=DA}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l191 lab=V4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l192 lab=CS}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1200 -60 0 0 {name=MB1 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l194 lab=DB}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l195 lab=V3}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l196 lab=CS}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 -60 0 0 {name=MA2 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l198 lab=DA}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l199 lab=V4}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l200 lab=CS}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1340 -60 0 0 {name=MB2 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -90 0 0 {name=l202 lab=DB}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l203 lab=V3}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l204 lab=CS}
C {devices/lab_pin.sym} 1360 -60 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 280 -60 0 0 {name=MA3 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l206 lab=DA}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l207 lab=V4}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l208 lab=CS}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1480 -60 0 0 {name=MB3 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l210 lab=DB}
C {devices/lab_pin.sym} 1460 -60 0 0 {name=l211 lab=V3}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l212 lab=CS}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 420 -60 0 0 {name=MA4 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -90 0 0 {name=l214 lab=DA}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l215 lab=V4}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l216 lab=CS}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1620 -60 0 0 {name=MB4 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 -90 0 0 {name=l218 lab=DB}
C {devices/lab_pin.sym} 1600 -60 0 0 {name=l219 lab=V3}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l220 lab=CS}
C {devices/lab_pin.sym} 1640 -60 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 560 -60 0 0 {name=MA5 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l222 lab=DA}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l223 lab=V4}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l224 lab=CS}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1760 -60 0 0 {name=MB5 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -90 0 0 {name=l226 lab=DB}
C {devices/lab_pin.sym} 1740 -60 0 0 {name=l227 lab=V3}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l228 lab=CS}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 -60 0 0 {name=MA6 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l230 lab=DA}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l231 lab=V4}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l232 lab=CS}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1900 -60 0 0 {name=MB6 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -90 0 0 {name=l234 lab=DB}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l235 lab=V3}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l236 lab=CS}
C {devices/lab_pin.sym} 1920 -60 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 840 -60 0 0 {name=MA7 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -90 0 0 {name=l238 lab=DA}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l239 lab=V4}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l240 lab=CS}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2040 -60 0 0 {name=MB7 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 -90 0 0 {name=l242 lab=DB}
C {devices/lab_pin.sym} 2020 -60 0 0 {name=l243 lab=V3}
C {devices/lab_pin.sym} 2060 -30 0 0 {name=l244 lab=CS}
C {devices/lab_pin.sym} 2060 -60 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 980 -60 0 0 {name=MA8 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l246 lab=DA}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l247 lab=V4}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l248 lab=CS}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2180 -60 0 0 {name=MB8 W=100 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2200 -90 0 0 {name=l250 lab=DB}
C {devices/lab_pin.sym} 2160 -60 0 0 {name=l251 lab=V3}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l252 lab=CS}
C {devices/lab_pin.sym} 2200 -60 0 0 {name=l253 lab=VSS}
T {VREF filter, 6 x 1.8 pF} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 140 0 0 {name=CF1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 110 0 0 {name=l254 lab=VREF}
C {devices/lab_pin.sym} 0 170 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 140 0 0 {name=CF2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 110 0 0 {name=l256 lab=VREF}
C {devices/lab_pin.sym} 100 170 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 140 0 0 {name=CF3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 110 0 0 {name=l258 lab=VREF}
C {devices/lab_pin.sym} 200 170 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 140 0 0 {name=CF4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 0 {name=l260 lab=VREF}
C {devices/lab_pin.sym} 300 170 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 140 0 0 {name=CF5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 110 0 0 {name=l262 lab=VREF}
C {devices/lab_pin.sym} 400 170 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 140 0 0 {name=CF6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 110 0 0 {name=l264 lab=VREF}
C {devices/lab_pin.sym} 500 170 0 0 {name=l265 lab=VSS}
