v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=VOK}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=PC}
C {devices/opin.sym} -400 -720 0 0 {name=p8 lab=PGOOD}
T {window levels, WLO = 0.9 VREF and WHI = 1.1 VREF} 0 -1060 0 0 0.2 0.2 {}
T {A PB unit (I/2) runs into 1.41 um units that track the 2.85 um R4 units, so the levels follow VREF = I R4.} 0 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MWS W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=ws}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -1000 0 0 {name=MWC W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -1030 0 0 {name=l5 lab=ws}
C {devices/lab_pin.sym} 120 -1000 0 0 {name=l6 lab=PC}
C {devices/lab_pin.sym} 160 -970 0 0 {name=l7 lab=WHI}
C {devices/lab_pin.sym} 160 -1000 0 0 {name=l8 lab=VDDH}
C {sky130_fd_pr/res_high_po.sym} 280 -1000 0 0 {name=RW1 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -1030 0 0 {name=l9 lab=WHI}
C {devices/lab_pin.sym} 280 -970 0 0 {name=l10 lab=wh1}
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -1000 0 0 {name=RW2 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l12 lab=wh1}
C {devices/lab_pin.sym} 420 -970 0 0 {name=l13 lab=WLO}
C {devices/lab_pin.sym} 400 -1000 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -1000 0 0 {name=RW3 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -1030 0 0 {name=l15 lab=WLO}
C {devices/lab_pin.sym} 560 -970 0 0 {name=l16 lab=wl1}
C {devices/lab_pin.sym} 540 -1000 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -1000 0 0 {name=RW4 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -1030 0 0 {name=l18 lab=wl1}
C {devices/lab_pin.sym} 700 -970 0 0 {name=l19 lab=wl2}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -1000 0 0 {name=RW5 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -1030 0 0 {name=l21 lab=wl2}
C {devices/lab_pin.sym} 840 -970 0 0 {name=l22 lab=wl3}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 -1000 0 0 {name=RW6 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -1030 0 0 {name=l24 lab=wl3}
C {devices/lab_pin.sym} 980 -970 0 0 {name=l25 lab=wl4}
C {devices/lab_pin.sym} 960 -1000 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 -1000 0 0 {name=RW7 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -1030 0 0 {name=l27 lab=wl4}
C {devices/lab_pin.sym} 1120 -970 0 0 {name=l28 lab=wl5}
C {devices/lab_pin.sym} 1100 -1000 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 -1000 0 0 {name=RW8 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -1030 0 0 {name=l30 lab=wl5}
C {devices/lab_pin.sym} 1260 -970 0 0 {name=l31 lab=wl6}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -1000 0 0 {name=RW9 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l33 lab=wl6}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l34 lab=wl7}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -860 0 0 {name=RW10 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -890 0 0 {name=l36 lab=wl7}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l37 lab=wl8}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 -860 0 0 {name=RW11 W=1.41 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -890 0 0 {name=l39 lab=wl8}
C {devices/lab_pin.sym} 140 -830 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 120 -860 0 0 {name=l41 lab=VSS}
T {low comparator, LO high while FB is above WLO} 0 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -720 0 0 {name=MLT W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l42 lab=lcs}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 -720 0 0 {name=MLA W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -750 0 0 {name=l46 lab=lcd}
C {devices/lab_pin.sym} 120 -720 0 0 {name=l47 lab=FB}
C {devices/lab_pin.sym} 160 -690 0 0 {name=l48 lab=lcs}
C {devices/lab_pin.sym} 160 -720 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 280 -720 0 0 {name=MLB W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l50 lab=LO}
C {devices/lab_pin.sym} 260 -720 0 0 {name=l51 lab=WLO}
C {devices/lab_pin.sym} 300 -690 0 0 {name=l52 lab=lcs}
C {devices/lab_pin.sym} 300 -720 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -720 0 0 {name=MLP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -750 0 0 {name=l54 lab=VDDH}
C {devices/lab_pin.sym} 400 -720 0 0 {name=l55 lab=lcd}
C {devices/lab_pin.sym} 440 -690 0 0 {name=l56 lab=lcd}
C {devices/lab_pin.sym} 440 -720 0 0 {name=l57 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -720 0 0 {name=MLP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l58 lab=VDDH}
C {devices/lab_pin.sym} 540 -720 0 0 {name=l59 lab=lcd}
C {devices/lab_pin.sym} 580 -690 0 0 {name=l60 lab=LO}
C {devices/lab_pin.sym} 580 -720 0 0 {name=l61 lab=VDDH}
T {high comparator, HI high while FB is below WHI} 0 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -580 0 0 {name=MHT W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l62 lab=hcs}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l63 lab=NB}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 140 -580 0 0 {name=MHA W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 160 -610 0 0 {name=l66 lab=hcd}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l67 lab=WHI}
C {devices/lab_pin.sym} 160 -550 0 0 {name=l68 lab=hcs}
C {devices/lab_pin.sym} 160 -580 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 280 -580 0 0 {name=MHB W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -610 0 0 {name=l70 lab=HI}
C {devices/lab_pin.sym} 260 -580 0 0 {name=l71 lab=FB}
C {devices/lab_pin.sym} 300 -550 0 0 {name=l72 lab=hcs}
C {devices/lab_pin.sym} 300 -580 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -580 0 0 {name=MHP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -610 0 0 {name=l74 lab=VDDH}
C {devices/lab_pin.sym} 400 -580 0 0 {name=l75 lab=hcd}
C {devices/lab_pin.sym} 440 -550 0 0 {name=l76 lab=hcd}
C {devices/lab_pin.sym} 440 -580 0 0 {name=l77 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -580 0 0 {name=MHP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -610 0 0 {name=l78 lab=VDDH}
C {devices/lab_pin.sym} 540 -580 0 0 {name=l79 lab=hcd}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l80 lab=HI}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l81 lab=VDDH}
T {PGOOD = VOK and LO and HI} 0 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -440 0 0 {name=MGP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l82 lab=VDDH}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l83 lab=VOK}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l84 lab=PGB}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l85 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -440 0 0 {name=MGP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 160 -470 0 0 {name=l86 lab=VDDH}
C {devices/lab_pin.sym} 120 -440 0 0 {name=l87 lab=LO}
C {devices/lab_pin.sym} 160 -410 0 0 {name=l88 lab=PGB}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l89 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -440 0 0 {name=MGP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l90 lab=VDDH}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l91 lab=HI}
C {devices/lab_pin.sym} 300 -410 0 0 {name=l92 lab=PGB}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l93 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -440 0 0 {name=MGN1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l94 lab=PGB}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l95 lab=VOK}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l96 lab=g1}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -440 0 0 {name=MGN2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -470 0 0 {name=l98 lab=g1}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l99 lab=LO}
C {devices/lab_pin.sym} 580 -410 0 0 {name=l100 lab=g2}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -440 0 0 {name=MGN3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l102 lab=g2}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l103 lab=HI}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -440 0 0 {name=MOP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -470 0 0 {name=l106 lab=VDDH}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l107 lab=PGB}
C {devices/lab_pin.sym} 860 -410 0 0 {name=l108 lab=PGOOD}
C {devices/lab_pin.sym} 860 -440 0 0 {name=l109 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -440 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l110 lab=PGOOD}
C {devices/lab_pin.sym} 960 -440 0 0 {name=l111 lab=PGB}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l113 lab=VSS}
