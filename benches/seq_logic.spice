* Sequencer in co-simulation

* The logic runs in Icarus through d_cosim. Each output leaves through a bridge with 10 ns edges and
* 1 kohm, and reaches the IP only through its own VINT buffers.
.subckt seq_logic CLK POR_N COMP PGOOD TRIM_OVR_EN OVR4 OVR3 OVR2 OVR1 OVR0
+ SEN_D SEL4_D SEL3_D SEL2_D SEL1_D SEL0_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D BLEED_D READY

* sample the VINT-domain inputs
abridge_in [CLK POR_N COMP PGOOD TRIM_OVR_EN OVR4 OVR3 OVR2 OVR1 OVR0]
+ [dclk dpor dcomp dpgood dovr_en dovr4 dovr3 dovr2 dovr1 dovr0] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n

* sequencer
adut [dclk dpor dcomp dpgood dovr_en dovr4 dovr3 dovr2 dovr1 dovr0]
+ [dsen dsel4 dsel3 dsel2 dsel1 dsel0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dbleed dready] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fuse_seq_cosim"]

* drive the outputs
abridge_out [dsen dsel4 dsel3 dsel2 dsel1 dsel0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dbleed dready]
+ [asen asel4 asel3 asel2 asel1 asel0 atrim4 atrim3 atrim2 atrim1 atrim0 ableed READY] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=10n t_fall=10n

rsen asen SEN_D 1k
rsel4 asel4 SEL4_D 1k
rsel3 asel3 SEL3_D 1k
rsel2 asel2 SEL2_D 1k
rsel1 asel1 SEL1_D 1k
rsel0 asel0 SEL0_D 1k
rtrim4 atrim4 TRIM4_D 1k
rtrim3 atrim3 TRIM3_D 1k
rtrim2 atrim2 TRIM2_D 1k
rtrim1 atrim1 TRIM1_D 1k
rtrim0 atrim0 TRIM0_D 1k
rbleed ableed BLEED_D 1k
.ends seq_logic
