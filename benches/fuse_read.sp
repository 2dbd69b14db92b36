* ferrovdc fuse read with the sequencer acting

.include design/vref.spice
.include design/fuse_read.spice
.include benches/seq_logic.spice

* fuse pattern, one decimal digit a bit (FUSE4 first)
.param fuse_bits=10101
.param b4={floor(fuse_bits/10000)}
.param b3={floor(fuse_bits/1000)-10*floor(fuse_bits/10000)}
.param b2={floor(fuse_bits/100)-10*floor(fuse_bits/1000)}
.param b1={floor(fuse_bits/10)-10*floor(fuse_bits/100)}
.param b0={fuse_bits-10*floor(fuse_bits/10)}

* supplies through their source resistance
vsup sup 0 {vdd}
rsup sup vddh 0.5
vlog log 0 {vlogic}
rlog log vint 0.5
cint vint 0 1u

* fuses of exactly 200 ohm or 10 kohm, with pin capacitance
rfuse4 fuse4 0 {200 + 9800*b4}
rfuse3 fuse3 0 {200 + 9800*b3}
rfuse2 fuse2 0 {200 + 9800*b2}
rfuse1 fuse1 0 {200 + 9800*b1}
rfuse0 fuse0 0 {200 + 9800*b0}
cpin4 fuse4 0 2p
cpin3 fuse3 0 2p
cpin2 fuse2 0 2p
cpin1 fuse1 0 2p
cpin0 fuse0 0 2p

* reference and bias, pass gate load
xref vddh 0 vref vref_ss nb nc pb pc pgate vok vref
cpgate pgate 0 7p

* sense path and its buffers
xfuse vddh vint 0 fuse4 fuse3 fuse2 fuse1 fuse0 sel4 sel3 sel2 sel1 sel0 sen comp nb nc pb pc fuse_read
xbuf_sen vint 0 sen_d sen dig_buf
xbuf_sel4 vint 0 sel4_d sel4 dig_buf
xbuf_sel3 vint 0 sel3_d sel3 dig_buf
xbuf_sel2 vint 0 sel2_d sel2 dig_buf
xbuf_sel1 vint 0 sel1_d sel1 dig_buf
xbuf_sel0 vint 0 sel0_d sel0 dig_buf

* clock, reset and power-good through 1 kohm
vclk clk_src 0 pulse(0 {vlogic} 0.5u 10n 10n 490n 1u)
rclk clk_src clk 1k
vpor por_src 0 pwl(0 0 5u 0 5.1u {vlogic})
rpor por_src por_n 1k
vpgood pgood_src 0 {vlogic}
rpgood pgood_src pgood 1k
rovr ovr_en 0 1k
rovr4 ovr4 0 1k
rovr3 ovr3 0 1k
rovr2 ovr2 0 1k
rovr1 ovr1 0 1k
rovr0 ovr0 0 1k

* sequencer; its trim outputs end at the word it latched
xlogic clk por_n comp pgood ovr_en ovr4 ovr3 ovr2 ovr1 ovr0 sen_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d bleed_d ready seq_logic
ctrim4 trim4_d 0 50f
ctrim3 trim3_d 0 50f
ctrim2 trim2_d 0 50f
ctrim1 trim1_d 0 50f
ctrim0 trim0_d 0 50f
cbleed bleed_d 0 50f

.tran 50n 160u

* latched word against the pattern
.meas tran level4 find v(trim4_d) at=155u
.meas tran level3 find v(trim3_d) at=155u
.meas tran level2 find v(trim2_d) at=155u
.meas tran level1 find v(trim1_d) at=155u
.meas tran level0 find v(trim0_d) at=155u
.meas tran bits_ok param='((level4 > 0.9) == b4) + ((level3 > 0.9) == b3) + ((level2 > 0.9) == b2) + ((level1 > 0.9) == b1) + ((level0 > 0.9) == b0)'
.meas tran vref_v find v(vref) at=155u
.end
