* ferrovdc top level

.subckt ferrovdc VDDH VSS VINT FUSE4 FUSE3 FUSE2 FUSE1 FUSE0
+ SEN_D SEL4_D SEL3_D SEL2_D SEL1_D SEL0_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D BLEED_D COMP PGOOD

* reference, bias and start-up
xref VDDH VSS VREF VREF_SS NB NC PB PC PGATE VOK vref

* regulator loop
xreg VDDH VSS VREF_SS VINT FB PGATE NB NC PB PC T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B regulator

* fuse sense path
xfuse VDDH VINT VSS FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 SEL4 SEL3 SEL2 SEL1 SEL0 SEN COMP NB NC PB PC fuse_read

* buffers from the logic
xbuf_sen VINT VSS SEN_D SEN dig_buf
xbuf_sel4 VINT VSS SEL4_D SEL4 dig_buf
xbuf_sel3 VINT VSS SEL3_D SEL3 dig_buf
xbuf_sel2 VINT VSS SEL2_D SEL2 dig_buf
xbuf_sel1 VINT VSS SEL1_D SEL1 dig_buf
xbuf_sel0 VINT VSS SEL0_D SEL0 dig_buf
xbuf_trim4 VINT VSS TRIM4_D TRIM4 dig_buf
xbuf_trim3 VINT VSS TRIM3_D TRIM3 dig_buf
xbuf_trim2 VINT VSS TRIM2_D TRIM2 dig_buf
xbuf_trim1 VINT VSS TRIM1_D TRIM1 dig_buf
xbuf_trim0 VINT VSS TRIM0_D TRIM0 dig_buf
xbuf_bleed VINT VSS BLEED_D BLEED dig_buf

* trim word to the VDDH domain
xup4 VDDH VINT VSS TRIM4 T4 T4B lvl_up
xup3 VDDH VINT VSS TRIM3 T3 T3B lvl_up
xup2 VDDH VINT VSS TRIM2 T2 T2B lvl_up
xup1 VDDH VINT VSS TRIM1 T1 T1B lvl_up
xup0 VDDH VINT VSS TRIM0 T0 T0B lvl_up

* power-up bleed
xbleed VINT VSS BLEED bleed

* power-good window, shifted to the logic
xpgood VDDH VSS FB VREF VREF_SS VOK NB PGOODH pgood
xpgood_shift VINT VSS PGOODH PGOOD lvl_down

* Estimated wire loads of the nets between blocks
cw_vref VREF VSS 20f
cw_vref_ss VREF_SS VSS 30f
cw_pgate PGATE VSS 50f
cw_nb NB VSS 40f
cw_nc NC VSS 40f
cw_pb PB VSS 40f
cw_pc PC VSS 40f
cw_t4 T4 VSS 30f
cw_t3 T3 VSS 30f
cw_t2 T2 VSS 30f
cw_t1 T1 VSS 30f
cw_t0 T0 VSS 30f
cw_t4b T4B VSS 30f
cw_t3b T3B VSS 30f
cw_t2b T2B VSS 30f
cw_t1b T1B VSS 30f
cw_t0b T0B VSS 30f
cw_sen SEN VSS 10f
cw_sel4 SEL4 VSS 10f
cw_sel3 SEL3 VSS 10f
cw_sel2 SEL2 VSS 10f
cw_sel1 SEL1 VSS 10f
cw_sel0 SEL0 VSS 10f
cw_bleed BLEED VSS 10f
cw_vok VOK VSS 20f
cw_fb FB VSS 20f
cw_pgoodh PGOODH VSS 10f
.ends ferrovdc
