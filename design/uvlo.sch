v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=NB}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=VOK}
T {divider, 6.7 Mohm} 0 -1060 0 0 0.2 0.2 {}
T {TAP equals VREF at 2.80 V rising and at 2.65 V falling, once RH is no longer shorted.} 0 -1060 0 0 0.2 0.2 {}
T {Three long resistors are used, because a ladder of units reads near zero under gmin stepping.} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=RT W=0.35 L=5200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l2 lab=TAP}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 -1000 0 0 {name=RB W=0.35 L=1400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -1030 0 0 {name=l4 lab=TAP}
C {devices/lab_pin.sym} 140 -970 0 0 {name=l5 lab=HYS}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 280 -1000 0 0 {name=RH W=0.35 L=102 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -1030 0 0 {name=l7 lab=HYS}
C {devices/lab_pin.sym} 280 -970 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -1000 0 0 {name=MHY W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1030 0 0 {name=l10 lab=HYS}
C {devices/lab_pin.sym} 400 -1000 0 0 {name=l11 lab=CUB}
C {devices/lab_pin.sym} 440 -970 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l13 lab=VSS}
T {comparator, about 0.25 uA tail} 0 -920 0 0 0.2 0.2 {}
T {CO is the PMOS mirror's output, so gmin stepping starts with the lock-out released.} 0 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -860 0 0 {name=MT W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -890 0 0 {name=l14 lab=CS}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 -860 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 -860 0 0 {name=MA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -890 0 0 {name=l18 lab=CD}
C {devices/lab_pin.sym} 120 -860 0 0 {name=l19 lab=TAP}
C {devices/lab_pin.sym} 160 -830 0 0 {name=l20 lab=CS}
C {devices/lab_pin.sym} 160 -860 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 280 -860 0 0 {name=MB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -890 0 0 {name=l22 lab=CO}
C {devices/lab_pin.sym} 260 -860 0 0 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 300 -830 0 0 {name=l24 lab=CS}
C {devices/lab_pin.sym} 300 -860 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -860 0 0 {name=ML1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -890 0 0 {name=l26 lab=VDDH}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l27 lab=CD}
C {devices/lab_pin.sym} 440 -830 0 0 {name=l28 lab=CD}
C {devices/lab_pin.sym} 440 -860 0 0 {name=l29 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -860 0 0 {name=ML2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -890 0 0 {name=l30 lab=VDDH}
C {devices/lab_pin.sym} 540 -860 0 0 {name=l31 lab=CD}
C {devices/lab_pin.sym} 580 -830 0 0 {name=l32 lab=CO}
C {devices/lab_pin.sym} 580 -860 0 0 {name=l33 lab=VDDH}
T {output buffer and hysteresis switch} 0 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -720 0 0 {name=MIP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l34 lab=VDDH}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l35 lab=CO}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l36 lab=CUB}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l37 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -720 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -750 0 0 {name=l38 lab=CUB}
C {devices/lab_pin.sym} 120 -720 0 0 {name=l39 lab=CO}
C {devices/lab_pin.sym} 160 -690 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 160 -720 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -720 0 0 {name=MOP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l42 lab=VDDH}
C {devices/lab_pin.sym} 260 -720 0 0 {name=l43 lab=CUB}
C {devices/lab_pin.sym} 300 -690 0 0 {name=l44 lab=VOK}
C {devices/lab_pin.sym} 300 -720 0 0 {name=l45 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -720 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -750 0 0 {name=l46 lab=VOK}
C {devices/lab_pin.sym} 400 -720 0 0 {name=l47 lab=CUB}
C {devices/lab_pin.sym} 440 -690 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 440 -720 0 0 {name=l49 lab=VSS}
