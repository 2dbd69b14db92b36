fuse pin leakage with the sense path off
.include design/vref.spice
.include design/fuse_read.spice
.param vh={vdd} vl={vlogic}

* power both rails
vh vh 0 {vh}
vl vl 0 {vl}

* reference and bias lines, pass gate load
xref vh 0 vref vref_ss nb nc pb pc pgate vok vref
cpgate pgate 0 7p

* hold enable and selects low through 1 kohm
vlow low 0 0
rsen low sen 1k
rsel4 low sel4 1k
rsel3 low sel3 1k
rsel2 low sel2 1k
rsel1 low sel1 1k
rsel0 low sel0 1k

* load every pin with a blown fuse and its pin capacitance
vm4 fuse4 f4 0
vm3 fuse3 f3 0
vm2 fuse2 f2 0
vm1 fuse1 f1 0
vm0 fuse0 f0 0
rf4 f4 0 10k
rf3 f3 0 10k
rf2 f2 0 10k
rf1 f1 0 10k
rf0 f0 0 10k
cf4 fuse4 0 3p
cf3 fuse3 0 3p
cf2 fuse2 0 3p
cf1 fuse1 0 3p
cf0 fuse0 0 3p

* meter the fuse path's own VDDH current
vmh vh vh_fuse 0
xfr vh_fuse vl 0 fuse4 fuse3 fuse2 fuse1 fuse0 sel4 sel3 sel2 sel1 sel0 sen comp nb nc pb pc fuse_read
ccomp comp 0 20f

.control
save i(vm4) i(vm3) i(vm2) i(vm1) i(vm0) i(vmh)

* settle, then average the current into the fuses and the path's VDDH current
tran 100n 20u
let ileak = i(vm4) + i(vm3) + i(vm2) + i(vm1) + i(vm0)
meas tran leak avg ileak from=10u to=20u
meas tran vddh_current avg i(vmh) from=10u to=20u
let leak_na = leak*1e9
let fuse_vddh_na = vddh_current*1e9
echo "leak_na = $&leak_na"
echo "fuse_vddh_na = $&fuse_vddh_na"
.endc
.end
