* Deliberate test bug: a behavioural stand-in for cml_latch, for the netlist tests only.
* tests/test_netlist.py swaps it into a copy of the lane's cells; the lane must be refused with it.
.subckt cml_latch vdd vss dp dn ckp ckn qp qn
Bq qp qn v = v(ckp,ckn) > 0 ? 0.3*v(dp,dn)/abs(v(dp,dn)+1e-9) : v(qp,qn)
Rq qp vdd 1k
Rqn qn vdd 1k
.ends
