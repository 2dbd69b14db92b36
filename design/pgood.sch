v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=VREF_SS}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=VOK}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=NB}
C {devices/opin.sym} -400 -720 0 0 {name=p8 lab=PGOOD}
T {under-voltage edge, FB against VREF} 0 -1100 0 0 0.3 0.3 {}
T {over-voltage edge, FB against VREF_SS} 0 -800 0 0 0.3 0.3 {}
T {PGOOD = VOK and LO and HI} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MLT W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=lcs}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VSS}
T {about 0.1 uA from NB, so the pair runs in weak inversion} 0 -940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 160 -1000 0 0 {name=MLA W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -1030 0 0 {name=l5 lab=lcd}
C {devices/lab_pin.sym} 140 -1000 0 0 {name=l6 lab=FB}
C {devices/lab_pin.sym} 180 -970 0 0 {name=l7 lab=lcs}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l8 lab=VSS}
T {four units against one: the edge sits n UT ln 4 (about 50 mV) below VREF} 160 -920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 320 -1000 0 0 {name=MLB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -1030 0 0 {name=l9 lab=LO}
C {devices/lab_pin.sym} 300 -1000 0 0 {name=l10 lab=VREF}
C {devices/lab_pin.sym} 340 -970 0 0 {name=l11 lab=lcs}
C {devices/lab_pin.sym} 340 -1000 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -1000 0 0 {name=MLP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1030 0 0 {name=l13 lab=VDDH}
C {devices/lab_pin.sym} 460 -1000 0 0 {name=l14 lab=lcd}
C {devices/lab_pin.sym} 500 -970 0 0 {name=l15 lab=lcd}
C {devices/lab_pin.sym} 500 -1000 0 0 {name=l16 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -1000 0 0 {name=MLP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -1030 0 0 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 620 -1000 0 0 {name=l18 lab=lcd}
C {devices/lab_pin.sym} 660 -970 0 0 {name=l19 lab=LO}
C {devices/lab_pin.sym} 660 -1000 0 0 {name=l20 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -700 0 0 {name=MHT W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l21 lab=hcs}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 160 -700 0 0 {name=MHA W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -730 0 0 {name=l25 lab=hcd}
C {devices/lab_pin.sym} 140 -700 0 0 {name=l26 lab=VREF_SS}
C {devices/lab_pin.sym} 180 -670 0 0 {name=l27 lab=hcs}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l28 lab=VSS}
T {four units on the reference side: the edge sits about 50 mV above VREF_SS} 160 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 320 -700 0 0 {name=MHB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -730 0 0 {name=l29 lab=HI}
C {devices/lab_pin.sym} 300 -700 0 0 {name=l30 lab=FB}
C {devices/lab_pin.sym} 340 -670 0 0 {name=l31 lab=hcs}
C {devices/lab_pin.sym} 340 -700 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -700 0 0 {name=MHP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 500 -730 0 0 {name=l33 lab=VDDH}
C {devices/lab_pin.sym} 460 -700 0 0 {name=l34 lab=hcd}
C {devices/lab_pin.sym} 500 -670 0 0 {name=l35 lab=hcd}
C {devices/lab_pin.sym} 500 -700 0 0 {name=l36 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -700 0 0 {name=MHP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -730 0 0 {name=l37 lab=VDDH}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l38 lab=hcd}
C {devices/lab_pin.sym} 660 -670 0 0 {name=l39 lab=HI}
C {devices/lab_pin.sym} 660 -700 0 0 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MGP1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l41 lab=VDDH}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l42 lab=VOK}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l43 lab=PGB}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l44 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -400 0 0 {name=MGP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l45 lab=VDDH}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l46 lab=LO}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l47 lab=PGB}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l48 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -400 0 0 {name=MGP3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l50 lab=HI}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l51 lab=PGB}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l52 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -400 0 0 {name=MGN1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l53 lab=PGB}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l54 lab=VOK}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l55 lab=g1}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l56 lab=VSS}
T {long stack: the comparator outputs move slowly} 480 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -400 0 0 {name=MGN2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 -430 0 0 {name=l57 lab=g1}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l58 lab=LO}
C {devices/lab_pin.sym} 660 -370 0 0 {name=l59 lab=g2}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -400 0 0 {name=MGN3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l61 lab=g2}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l62 lab=HI}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -400 0 0 {name=MOP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l65 lab=VDDH}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l66 lab=PGB}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l67 lab=PGOOD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l68 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -400 0 0 {name=MON W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -430 0 0 {name=l69 lab=PGOOD}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l70 lab=PGB}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l72 lab=VSS}
