* regulator level

* The loop_ac bench breaks the loop between VINT and the divider's input, so the loop is a
* subcircuit of its own with the divider's input as the port SENSE.
.subckt regulator VDDH VSS VREF VINT FB PGATE NB NC PB PC T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B
xloop VDDH VSS VREF VINT VINT FB PGATE NB NC PB PC T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B regulator_loop
.ends regulator

* NC is not used: the pair's common source sits near 0.3 V, too low for a cascoded tail.
.subckt regulator_loop VDDH VSS VREF VINT SENSE FB PGATE NB NC PB PC T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B

* amplifier and follower
xea VDDH VSS FB VREF EA_OUT NB ea_ota
xsf VDDH VSS EA_OUT PGATE PB PC sf_buf

* pass device
xpass VDDH PGATE VINT pass_pmos

* divider and tap tree
xdiv SENSE VSS FB T4 T3 T2 T1 T0 T4B T3B T2B T1B T0B fb_div

* estimated wire loads
cw_ea_out EA_OUT VSS 5f
cw_pgate PGATE VSS 20f
cw_fb FB VSS 10f
cw_sense SENSE VSS 10f
cw_vref VREF VSS 5f
.ends regulator_loop
