channel insertion loss and DC resistance between 50 ohm terminations
.include channel/channel.sp

* SOURCE AND LOAD
Vp sp 0 dc 1 ac 1
Vn sn 0 dc -1 ac 1 180
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50

.control
op
let dc_r_ohm = (v(inp) - v(outp)) / (v(outp) / 50)
let dc_rn_ohm = (v(inn) - v(outn)) / (v(outn) / 50)
echo "dc_r_ohm = $&dc_r_ohm"
echo "dc_rn_ohm = $&dc_rn_ohm"

* Differential S21 is v(outp,outn) because the sources give 1 V of incident wave in total
ac dec 200 100meg 25g
let s21 = v(outp) - v(outn)
let s21_db = db(s21)
meas ac s21_12g5_db find s21_db at=12.5e9
let il_12g5_db = -s21_12g5_db
echo "il_12g5_db = $&il_12g5_db"
let gd = -deriv(cph(s21)) / (2 * pi)
meas ac delay_12g5 find gd at=12.5e9
let delay_ns = delay_12g5 * 1e9
echo "delay_ns = $&delay_ns"
set wr_singlescale
set wr_vecnames
wrdata ac.txt s21
.endc
.end
