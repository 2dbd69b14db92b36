* vref: bandgap reference, bias lines, start-up and supply lock-out

.subckt vref VDDH VSS VREF VREF_SS NB NC PB PC PGATE VOK
* the amplifier output (DB) drives the mirror gates directly, both on net G
xcore V1 V2 VREF DA G CS VSS bgr_core
xamp VDDH VSS G DA G CS NB PCASC V1 V2 VREF NB NC bgr_amp
xbias VDDH VSS NB NC PB PC bias_gen
xstart VDDH VSS G PCASC V1 NB PB VREF VREF_SS PGATE VOK startup
xuvlo VDDH VSS VREF NB VOK uvlo

* wire loads, estimated at 2 fF a net inside the group and 5 fF on the nets that leave it; the
* core's own nets come from its extracted layout
cw_pcasc PCASC VSS 2f
cw_vref VREF VSS 5f
cw_vref_ss VREF_SS VSS 5f
cw_nb NB VSS 5f
cw_nc NC VSS 5f
cw_pb PB VSS 5f
cw_pc PC VSS 5f
cw_pgate PGATE VSS 5f
cw_vok VOK VSS 5f
.ends vref
