* power-good window
.include design/vref.spice

* reference and bias from the real blocks, FB from a ramp through the divider's resistance
vh vddh 0 pwl(0 0 50u {vdd})
xref vddh 0 vref vref_ss nb nc pb pc pgate vok vref
cw_vref_ss vref_ss 0 30f
vfb fb_src 0 pwl(0 0.4 300u 0.4 1300u 0.8)
rfb fb_src fb 50k
xpgood vddh 0 fb vref vref_ss vok nb pgoodh pgood
vlog vint 0 {vlogic}
xshift vint 0 pgoodh pgood lvl_down
cpgood pgood 0 10f

.control
set num_threads=1
save v(vref) v(vref_ss) v(vok) v(pgood) v(fb)

* ramp FB up through the window at 0.4 mV/us, slow against the comparators
tran 0.5u 1300u
meas tran fb_low find v(fb) when v(pgood)=0.9 rise=1 td=300u
meas tran fb_high find v(fb) when v(pgood)=0.9 fall=1 td=300u
meas tran vref_dc avg v(vref) from=300u to=1300u
meas tran vref_ss_dc avg v(vref_ss) from=300u to=1300u
let low_margin_mv = 1000 * (vref_dc - fb_low)
let high_margin_mv = 1000 * (fb_high - vref_ss_dc)
let low_edge_pct = 100 * (fb_low - vref_dc) / vref_dc
let high_edge_pct = 100 * (fb_high - vref_ss_dc) / vref_ss_dc
echo "low_margin_mv = $&low_margin_mv"
echo "high_margin_mv = $&high_margin_mv"
echo "low_edge_pct = $&low_edge_pct"
echo "high_edge_pct = $&high_edge_pct"
.endc
.end
