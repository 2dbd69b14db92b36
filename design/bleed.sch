v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VINT}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
T {enable complement} -60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPE W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VINT}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VINT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNE W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {charges the bleed gate at once} 240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MPG W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=VINT}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l11 lab=GATE}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 lab=VINT}
T {release RC of about 40 us, the current reaches zero some 35 us after EN falls} 330 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RG W=0.35 L=4000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l13 lab=GATE}
C {devices/lab_pin.sym} 300 130 0 0 {name=l14 lab=RD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MNG W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l16 lab=RD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 320 330 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CG W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l20 lab=GATE}
C {devices/lab_pin.sym} 600 130 0 0 {name=l21 lab=VSS}
T {sets about 1 mA at full gate drive, so the current tracks poly rather than the NMOS} 930 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=RB W=2.85 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l22 lab=VINT}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l23 lab=BD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l24 lab=VSS}
T {bleed device, wide so its on resistance is small beside RB} 930 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MNB W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l25 lab=BD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 lab=GATE}
C {devices/lab_pin.sym} 920 130 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l28 lab=VSS}
