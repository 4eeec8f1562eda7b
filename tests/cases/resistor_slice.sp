* Deliberate test bug: a slice with its transistors taken out, for the netlist tests only.
* tests/test_netlist.py swaps it into a copy of the lane's cells; the cell check must find no device.
.subckt slice vdd vss vbref mainp mainn postp postn enmain enpost txp txn
Rp txp vss {100*rscale}
Rn txn vss {100*rscale}
.ends
