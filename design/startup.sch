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
T {detector: a 0.1 uA copy of the branch current against a 20/1 NMOS on the Q1 emitter} 0 -1100 0 0 0.2 0.2 {}
T {trips 50 to 130 mV below VEB at every corner, so the kick holds until Q1 conducts} 0 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MDC W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=DET}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -900 0 0 {name=MDT W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l5 lab=DET}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l6 lab=V1}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l8 lab=VSS}
T {lifts DET with VDDH at power-up, before any bias exists} 200 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -930 0 0 {name=CUP W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -960 0 0 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 200 -900 0 0 {name=l10 lab=DET}
T {kick: about 4 uA on the mirror gate and its cascode gate while DET is high} 400 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -900 0 0 {name=MK1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l11 lab=G}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l12 lab=DET}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -900 0 0 {name=MK2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -930 0 0 {name=l15 lab=PCASC}
C {devices/lab_pin.sym} 540 -900 0 0 {name=l16 lab=DET}
C {devices/lab_pin.sym} 580 -870 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l18 lab=VSS}
T {DETD: DET held about 20 us longer (40 nA from NB into 0.5 pF) so VREF has settled before the} 0 -820 0 0 0.2 0.2 {}
T {soft start and the pass gate are released} 0 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -720 0 0 {name=MIP0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -750 0 0 {name=l19 lab=VDDH}
C {devices/lab_pin.sym} -320 -720 0 0 {name=l20 lab=DET}
C {devices/lab_pin.sym} -280 -690 0 0 {name=l21 lab=DETB}
C {devices/lab_pin.sym} -280 -720 0 0 {name=l22 lab=VDDH}
T {DETB starts low on any fast rise of VDDH, which sets DETD even when DET never rose} -300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -640 0 0 {name=CDB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -670 0 0 {name=l23 lab=DETB}
C {devices/lab_pin.sym} -150 -610 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -640 0 0 {name=MIN0 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -670 0 0 {name=l25 lab=DETB}
C {devices/lab_pin.sym} -320 -640 0 0 {name=l26 lab=DET}
C {devices/lab_pin.sym} -280 -610 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -280 -640 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -720 0 0 {name=MDP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l29 lab=VDDH}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l30 lab=DETB}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l31 lab=DETD}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l32 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -720 0 0 {name=MDN W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 -750 0 0 {name=l33 lab=DETD}
C {devices/lab_pin.sym} 140 -720 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 180 -690 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 180 -720 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -720 0 0 {name=CD W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l37 lab=DETD}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l38 lab=VSS}
T {pass gate held at VDDH while DETD is high} 450 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -720 0 0 {name=MIP W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -750 0 0 {name=l39 lab=VDDH}
C {devices/lab_pin.sym} 430 -720 0 0 {name=l40 lab=DETD}
C {devices/lab_pin.sym} 470 -690 0 0 {name=l41 lab=HOLDB}
C {devices/lab_pin.sym} 470 -720 0 0 {name=l42 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 -640 0 0 {name=MIN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 470 -670 0 0 {name=l43 lab=HOLDB}
C {devices/lab_pin.sym} 430 -640 0 0 {name=l44 lab=DETD}
C {devices/lab_pin.sym} 470 -610 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 470 -640 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -720 0 0 {name=MHOLD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 670 -750 0 0 {name=l47 lab=VDDH}
C {devices/lab_pin.sym} 630 -720 0 0 {name=l48 lab=HOLDB}
C {devices/lab_pin.sym} 670 -690 0 0 {name=l49 lab=PGATE}
C {devices/lab_pin.sym} 670 -720 0 0 {name=l50 lab=VDDH}
T {soft start: about 35 nA from PB into 5.4 pF ramps SSG at about 6.5 mV/us from a replica Vgs} 0 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 0 {name=MSS W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l51 lab=VDDH}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l52 lab=PB}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l53 lab=SSG}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l54 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -460 0 0 {name=MRB W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l55 lab=VDDH}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l56 lab=PB}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l57 lab=RSS}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l58 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -360 0 0 {name=MR W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l59 lab=RSS}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l60 lab=RSS}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -420 0 0 {name=CSS1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l63 lab=SSG}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l64 lab=RSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -420 0 0 {name=CSS2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l65 lab=SSG}
C {devices/lab_pin.sym} 500 -390 0 0 {name=l66 lab=RSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -320 0 0 {name=CSS3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l67 lab=SSG}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l68 lab=RSS}
T {reset while DETD is high: the ramp starts over after any loss of bias} 600 -540 0 0 0.2 0.2 {}
T {native reset switch, so SSG is held to RSS down to a low DETD} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 -420 0 0 {name=MRST W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l69 lab=SSG}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l70 lab=DETD}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l71 lab=RSS}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -420 0 0 {name=MDIS W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l73 lab=VREF_SS}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l74 lab=DETD}
C {devices/lab_pin.sym} 820 -390 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l76 lab=VSS}
T {series switch: a twentieth of the replica, so VREF_SS waits about 20 us after the reset lets go, then follows SSG} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=MSW W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l77 lab=VREF}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l78 lab=SSG}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l79 lab=VREF_SS}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l80 lab=VSS}
T {VREF_SS hold, 6 x 1.8 pF} 200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -180 0 0 {name=CR1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l81 lab=VREF_SS}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 0 0 {name=CR2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l83 lab=VREF_SS}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -180 0 0 {name=CR3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l85 lab=VREF_SS}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -180 0 0 {name=CR4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l87 lab=VREF_SS}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -180 0 0 {name=CR5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -210 0 0 {name=l89 lab=VREF_SS}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -180 0 0 {name=CR6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -210 0 0 {name=l91 lab=VREF_SS}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l92 lab=VSS}
T {VREF_SS charges from VREF through MSW; a native follower of VREF_SS drives an equal capacitor back} 0 0 0 0 0.2 0.2 {}
T {into VREF, so R4 does not carry the charging current; 8 units against 6 make up the follower gain of about 0.75} 0 20 0 0 0.2 0.2 {}
T {two 100/1 halves keep the follower on from VREF_SS = 0 at ss and -40 C} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 120 0 0 {name=MNF1 W=100 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l93 lab=VDDH}
C {devices/lab_pin.sym} -20 120 0 0 {name=l94 lab=VREF_SS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l95 lab=NF}
C {devices/lab_pin.sym} 20 120 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} -160 120 0 0 {name=MNF2 W=100 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} -140 90 0 0 {name=l97 lab=VDDH}
C {devices/lab_pin.sym} -180 120 0 0 {name=l98 lab=VREF_SS}
C {devices/lab_pin.sym} -140 150 0 0 {name=l99 lab=NF}
C {devices/lab_pin.sym} -140 120 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 120 0 0 {name=MNFS W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l101 lab=NF}
C {devices/lab_pin.sym} 180 120 0 0 {name=l102 lab=NB}
C {devices/lab_pin.sym} 220 150 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 260 0 0 {name=MNR W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l105 lab=NF}
C {devices/lab_pin.sym} 180 260 0 0 {name=l106 lab=DETD}
C {devices/lab_pin.sym} 220 290 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 220 260 0 0 {name=l108 lab=VSS}
T {NF held at VSS with VREF_SS, so the start of VREF does not charge the coupling capacitor through the 40 nA sink} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 120 0 0 {name=CI1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 90 0 0 {name=l109 lab=NF}
C {devices/lab_pin.sym} 400 150 0 0 {name=l110 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 120 0 0 {name=CI2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 90 0 0 {name=l111 lab=NF}
C {devices/lab_pin.sym} 500 150 0 0 {name=l112 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 120 0 0 {name=CI3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 90 0 0 {name=l113 lab=NF}
C {devices/lab_pin.sym} 600 150 0 0 {name=l114 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=CI4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 0 {name=l115 lab=NF}
C {devices/lab_pin.sym} 700 150 0 0 {name=l116 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 120 0 0 {name=CI5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 90 0 0 {name=l117 lab=NF}
C {devices/lab_pin.sym} 800 150 0 0 {name=l118 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 120 0 0 {name=CI6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 0 {name=l119 lab=NF}
C {devices/lab_pin.sym} 900 150 0 0 {name=l120 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 120 0 0 {name=CI7 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l121 lab=NF}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l122 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 120 0 0 {name=CI8 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l123 lab=NF}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l124 lab=VREF}
