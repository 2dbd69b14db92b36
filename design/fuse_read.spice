* fuse read path

.subckt fuse_read VDDH VINT VSS FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 SEL4 SEL3 SEL2 SEL1 SEL0 SEN COMP NB NC PB PC

* time the enable out
* A clock that stops during the scan leaves SEN high, so the enable ends by itself some hundreds of
* us after SEN rises. The time-out restarts whenever SEN falls.
xsentime VINT VSS SEN SENT sense_timeout

* shift the enable to VDDH
xsenshift VDDH VINT VSS SENT SENH SENHB lvl_up

* select, sense and compare
xsense VDDH VINT VSS FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 SEL4 SEL3 SEL2 SEL1 SEL0 SENH COMPH PB PC fuse_sense

* return the result to VINT
xcompshift VINT VSS COMPH COMP lvl_down

* add wire loads, estimated before layout
cw_sent SENT VSS 2f
cw_senh SENH VSS 10f
cw_senhb SENHB VSS 2f
cw_comph COMPH VSS 10f
cw_fuse4 FUSE4 VSS 5f
cw_fuse3 FUSE3 VSS 5f
cw_fuse2 FUSE2 VSS 5f
cw_fuse1 FUSE1 VSS 5f
cw_fuse0 FUSE0 VSS 5f
cw_sel4 SEL4 VSS 5f
cw_sel3 SEL3 VSS 5f
cw_sel2 SEL2 VSS 5f
cw_sel1 SEL1 VSS 5f
cw_sel0 SEL0 VSS 5f
cw_sen SEN VSS 5f
cw_comp COMP VSS 5f
cw_pb PB VSS 5f
cw_pc PC VSS 5f
cw_nb NB VSS 2f
cw_nc NC VSS 2f

.ends fuse_read
