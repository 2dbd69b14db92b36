* sense enable time-out

* power the timer, the buffer and the shifter from their own sources
vh vddh 0 {vdd}
vtime vint_time 0 {vlogic}
vbuf vint_buf 0 {vlogic}
vshift vint_shift 0 {vlogic}

* raise SEN_D at 5 us, drop it for 2 us at 1 ms and again at 2 ms
vsen sen_src 0 pwl(0 0 5u 0 5.01u {vlogic} 1m {vlogic} 1.00001m 0 1.002m 0 1.00201m {vlogic}
+ 2m {vlogic} 2.00001m 0)
rsen sen_src sen_d 1k

* buffer, time-out and shifter as placed in fuse_read, with their wire loads
xbuf vint_buf 0 sen_d sen dig_buf
cw_sen sen 0 15f
xtime vint_time 0 sen sent sense_timeout
cw_sent sent 0 2f
xshift vddh vint_shift 0 sent senh senhb lvl_up
cw_senh senh 0 10f
cw_senhb senhb 0 2f

.control
set num_threads=1
save v(sen_d) v(senh) i(vtime) i(vbuf)
tran 100n 2.2m

* time the shifted enable from each rise of SEN_D
let sen_half = vecmax(v(sen_d)) / 2
let senh_half = vecmax(v(senh)) / 2
meas tran sen_rise1 when v(sen_d)=sen_half rise=1
meas tran sen_rise2 when v(sen_d)=sen_half rise=2
meas tran senh_fall1 when v(senh)=senh_half fall=1
meas tran senh_fall2 when v(senh)=senh_half fall=2
let timeout_us = (senh_fall1 - sen_rise1) * 1e6
let restart_us = (senh_fall2 - sen_rise2) * 1e6
echo "timeout_us = $&timeout_us"
echo "restart_us = $&restart_us"

* take the current held by a SEN stuck high after the time-out, and the timer's own with SEN low
let supply = -(i(vtime) + i(vbuf))
meas tran held avg supply from=0.9m to=0.99m
meas tran off avg i(vtime) from=2.1m to=2.2m
let held_ua = held * 1e6
let off_na = -off * 1e9
echo "held_ua = $&held_ua"
echo "off_na = $&off_na"
.endc
.end
