.subckt final_stage vdd vss evenp evenn oddp oddn ckp ckn mainp mainn postp postn

* MAIN
Xhold_even vdd vss evenp evenn ckn ckp heldevenp heldevenn cml_latch_fast
Xretime_odd vdd vss oddp oddn ckn ckp retimedoddp retimedoddn cml_latch_fast
Xhold_odd vdd vss retimedoddp retimedoddn ckp ckn heldoddp heldoddn cml_latch_fast
Xmain vdd vss heldevenp heldevenn heldoddp heldoddn ckp ckn mainp mainn cml_mux_fast

* POST
Xlast_odd vdd vss heldoddp heldoddn ckn ckp lastoddp lastoddn cml_latch_fast
Xlate_even vdd vss heldevenp heldevenn ckp ckn lateevenp lateevenn cml_latch_fast
Xpost vdd vss lastoddp lastoddn lateevenp lateevenn ckp ckn postp postn cml_mux_fast
.ends
