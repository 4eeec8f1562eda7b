channel pulse response, one 40 ps UI with 5 ps edges
.include channel/channel.sp

* SOURCE AND LOAD
* 0.8 V open circuit behind 50 ohm launches a 400 mV differential pulse
Vp sp 0 pulse(0 0.4 100p 5p 5p 35p 100n)
Vn sn 0 pulse(0 -0.4 100p 5p 5p 35p 100n)
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50

.tran 0.5p 3n 0 0.5p
.control
run
let vout = v(outp) - v(outn)
meas tran peak_v max vout
meas tran peak_time max_at vout
set wr_singlescale
set wr_vecnames
wrdata pulse.txt vout v(sp,sn)
.endc
.end
