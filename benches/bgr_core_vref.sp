bgr_core VREF with its loop closed by ideal elements
* Only the core is under test, so the amplifier and the mirror around it are ideal: the pair's
* drains are held at fixed levels, and the three equal branch currents follow the difference of
* the pair's drain currents. vref_sch is the corner's VREF from the schematic netlist in this bench.

xcore v1 v2 vref da db cs 0 bgr_core

* pair tail of 1 uA as in bgr_amp, drains held 1.2 V below the supply
itail cs 0 1u
vda da 0 {vdd - 1.2}
vdb db 0 {vdd - 1.2}

* equal branch currents, 1e5 times the pair's current difference about 2.1 uA. The output is
* limited to 15 % either side, because the core also balances with its pnps off (near 0.7 uA)
* and a mismatch sample can settle there.
bq1 0 v1 i = 2.1u * (1 + 0.15 * tanh(1e5 * (i(vda) - i(vdb)) / 0.315u))
bq2 0 v2 i = 2.1u * (1 + 0.15 * tanh(1e5 * (i(vda) - i(vdb)) / 0.315u))
br4 0 vref i = 2.1u * (1 + 0.15 * tanh(1e5 * (i(vda) - i(vdb)) / 0.315u))

* the corner's schematic value, read back after the operating point
vexpect expect 0 {vref_sch}

.nodeset v(v1)=0.6 v(v2)=0.6 v(vref)=0.59

.control
set num_threads=1
op
let branch_ua = 2.1 * (1 + 0.15 * tanh(1e5 * (i(vda) - i(vdb)) / 0.315u))
let vref_v = v(vref)
let vref_err_pct = 100 * (v(vref) - v(expect)) / v(expect)
echo "branch current $&branch_ua uA"
echo "vref_v = $&vref_v"
echo "vref_err_pct = $&vref_err_pct"
.endc
.end
