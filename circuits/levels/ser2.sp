.subckt ser2 vdd vss ap an bp bn ckp ckn qp qn
Xhold_a vdd vss ap an ckn ckp heldap heldan cml_latch
Xretime_b vdd vss bp bn ckn ckp retimedbp retimedbn cml_latch
Xhold_b vdd vss retimedbp retimedbn ckp ckn heldbp heldbn cml_latch
Xmux vdd vss heldap heldan heldbp heldbn ckp ckn qp qn cml_mux
* Two latches put their hold switch on ckp and one on ckn, so ckn gets the difference as a dummy.
Ndummy vss ckn vss vss nmos_sram l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; 24 less 8 fins, 62 a phase
.ends

* Same cell on the slow leaf cells for the 8:4 stage
.subckt ser2_slow vdd vss ap an bp bn ckp ckn qp qn
Xhold_a vdd vss ap an ckn ckp heldap heldan cml_latch_slow
Xretime_b vdd vss bp bn ckn ckp retimedbp retimedbn cml_latch_slow
Xhold_b vdd vss retimedbp retimedbn ckp ckn heldbp heldbn cml_latch_slow
Xmux vdd vss heldap heldan heldbp heldbn ckp ckn qp qn cml_mux_slow
Ndummy vss ckn vss vss nmos_rvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; 4 less 2 latch fins, 12 a phase with the mux
.ends

* Same cell on the word-rate leaf cells for the 16:8 stage
.subckt ser2_word vdd vss ap an bp bn ckp ckn qp qn
Xhold_a vdd vss ap an ckn ckp heldap heldan cml_latch_word
Xretime_b vdd vss bp bn ckn ckp retimedbp retimedbn cml_latch_word
Xhold_b vdd vss retimedbp retimedbn ckp ckn heldbp heldbn cml_latch_word
Xmux vdd vss heldap heldan heldbp heldbn ckp ckn qp qn cml_mux_word
Ndummy vss ckn vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; 2 less 1 latch fin, 6 a phase with the mux
.ends
