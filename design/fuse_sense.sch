v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VINT}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=FUSE4}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=FUSE3}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=FUSE2}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=FUSE1}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=FUSE0}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=SEL4}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=SEL3}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=SEL2}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=SEL1}
C {devices/ipin.sym} -400 80 0 0 {name=p13 lab=SEL0}
C {devices/ipin.sym} -400 120 0 0 {name=p14 lab=SEN}
C {devices/opin.sym} -400 160 0 0 {name=p15 lab=COMP}
C {devices/ipin.sym} -400 200 0 0 {name=p16 lab=PB}
C {devices/ipin.sym} -400 240 0 0 {name=p17 lab=PC}
T {enable complement on VDDH} -60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=SEN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=SENB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=SENB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=SEN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {sense source, 20 units. The supply side is switched, not the gates, so the shared PB line is not disturbed. The switch is wide to keep its drop to a few mV} 240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MPE1 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l10 lab=SENB}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l11 lab=TOPS}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MPU1 W=80 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l13 lab=TOPS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l15 lab=CASS}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPC1 W=80 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=CASS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=PC}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=SN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=VDDH}
T {reference source, same 20 units} 540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=MPE2 W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l21 lab=VDDH}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=SENB}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l23 lab=TOPR}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l24 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MPU2 W=80 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l25 lab=TOPR}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l27 lab=CASR}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MPC2 W=80 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 lab=CASR}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=PC}
C {devices/lab_pin.sym} 620 30 0 0 {name=l31 lab=RN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 lab=VDDH}
T {comparator tail, 4 units} 840 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=MPE3 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l33 lab=VDDH}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l34 lab=SENB}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l35 lab=TOPT}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l36 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=MPU3 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l37 lab=TOPT}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l38 lab=PB}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l39 lab=CAST}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MPC3 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l41 lab=CAST}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=PC}
C {devices/lab_pin.sym} 920 30 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 920 0 0 0 {name=l44 lab=VDDH}
T {second stage load, 4 units} 1140 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=MPE4 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l45 lab=VDDH}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l46 lab=SENB}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l47 lab=TOP2}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l48 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -200 0 0 {name=MPU4 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l49 lab=TOP2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l51 lab=CAS2}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPC4 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l53 lab=CAS2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l54 lab=PC}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l55 lab=OUT2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l56 lab=VDDH}
T {select switches, a few hundred ohm so an intact fuse stays near 10 mV} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MSW4 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l57 lab=SN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l58 lab=SEL4}
C {devices/lab_pin.sym} 320 430 0 0 {name=l59 lab=FUSE4}
C {devices/lab_pin.sym} 320 400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MSW3 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l61 lab=SN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l62 lab=SEL3}
C {devices/lab_pin.sym} 620 430 0 0 {name=l63 lab=FUSE3}
C {devices/lab_pin.sym} 620 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=MSW2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l65 lab=SN}
C {devices/lab_pin.sym} 880 400 0 0 {name=l66 lab=SEL2}
C {devices/lab_pin.sym} 920 430 0 0 {name=l67 lab=FUSE2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MSW1 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l69 lab=SN}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=SEL1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l71 lab=FUSE1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=MSW0 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l73 lab=SN}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l74 lab=SEL0}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l75 lab=FUSE0}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l76 lab=VSS}
T {dummy switch, gate at VINT like a selected SEL} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=MSWD W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l77 lab=RN}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l78 lab=VINT}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l79 lab=RS}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l80 lab=VSS}
T {2 kohm reference, 40 mV at 20 uA} 1830 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RREF W=1.41 L=7.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l81 lab=RS}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l83 lab=VSS}
T {PMOS input pair, wells tied to the tail so the inputs near 0 V keep the drains saturated} 240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MPI1 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l84 lab=TAIL}
C {devices/lab_pin.sym} 280 800 0 0 {name=l85 lab=SN}
C {devices/lab_pin.sym} 320 830 0 0 {name=l86 lab=D1}
C {devices/lab_pin.sym} 320 800 0 0 {name=l87 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MPI2 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l88 lab=TAIL}
C {devices/lab_pin.sym} 580 800 0 0 {name=l89 lab=RN}
C {devices/lab_pin.sym} 620 830 0 0 {name=l90 lab=D2}
C {devices/lab_pin.sym} 620 800 0 0 {name=l91 lab=TAIL}
T {mirror load, long for matching, its mismatch reaches the input nearly whole} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=MNL1 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l92 lab=D1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l93 lab=D1}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=MNL2 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l96 lab=D2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l97 lab=D1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l99 lab=VSS}
T {second stage, twice the load device for the 4 uA of its source} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=MN2S W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l100 lab=OUT2}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l101 lab=D2}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l103 lab=VSS}
T {output inverter, COMP high for a blown fuse} 1140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 800 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l104 lab=VDDH}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l105 lab=OUT2}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l106 lab=COMP}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l107 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l108 lab=COMP}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l109 lab=OUT2}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l111 lab=VSS}
T {parking while SEN is low: sense nodes to VSS so the off switches see no drain bias, the second stage off and COMP low} 1440 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 800 0 0 {name=MPCO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l112 lab=VDDH}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l113 lab=SEN}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l114 lab=OUT2}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l115 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1000 0 0 {name=MNCS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l116 lab=SN}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l117 lab=SENB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1000 0 0 {name=MNCR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l120 lab=RN}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l121 lab=SENB}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1000 0 0 {name=MNCD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l124 lab=D2}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l125 lab=SENB}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l127 lab=VSS}
