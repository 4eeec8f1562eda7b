.subckt ser2 vdd vss ap an bp bn ckp ckn qp qn
Xhold_a vdd vss ap an ckn ckp heldap heldan cml_latch
Xretime_b vdd vss bp bn ckn ckp retimedbp retimedbn cml_latch
Xhold_b vdd vss retimedbp retimedbn ckp ckn heldbp heldbn cml_latch
Xmux vdd vss heldap heldan heldbp heldbn ckp ckn qp qn cml_mux
.ends

* Same cell on the slow leaf cells for the 8:4 and 16:8 stages
.subckt ser2_slow vdd vss ap an bp bn ckp ckn qp qn
Xhold_a vdd vss ap an ckn ckp heldap heldan cml_latch_slow
Xretime_b vdd vss bp bn ckn ckp retimedbp retimedbn cml_latch_slow
Xhold_b vdd vss retimedbp retimedbn ckp ckn heldbp heldbn cml_latch_slow
Xmux vdd vss heldap heldan heldbp heldbn ckp ckn qp qn cml_mux_slow
.ends
