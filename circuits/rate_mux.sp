.subckt rate_mux vdd vss vbcs ap an bp bn half ckp ckn

* SELECT INPUT
Nhalfinvp halfb half vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; minimum inverter, the latch gates are its only load
Nhalfinvn halfb half vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=0.164u pdej=0.164u ; matched to Nhalfinvp

* SELECT RETIMING
* Two latches on b make a flip-flop on the falling edge of b, so s1 moves while a is high and b is
* low. The third latch, transparent while a is low, then hands it to the mux before b rises again.
Rs0p vdd s0p {4.8k*rscale} ; 0.1 mA select latches, a third of a divider latch
Rs0n vdd s0n {4.8k*rscale} ; matched to Rs0p
Ns0trackp s0n half s0track vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; a third of the divider pair, CMOS input switches it fully
Ns0trackn s0p halfb s0track vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Ns0trackp
Ns0holdp s0n s0p s0hold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; hold pair equal to the tracking pair
Ns0holdn s0p s0n s0hold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Ns0holdp
Ns0clocktrack s0track bp vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; transparent while b is high, a third of the divider clock device
Ns0clockhold s0hold bn vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; matched to Ns0clocktrack

Rs1p vdd s1p {4.8k*rscale} ; same as the first select latch
Rs1n vdd s1n {4.8k*rscale} ; matched to Rs1p
Ns1trackp s1n s0p s1track vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; same as the first select latch
Ns1trackn s1p s0n s1track vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Ns1trackp
Ns1holdp s1n s1p s1hold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; hold pair equal to the tracking pair
Ns1holdn s1p s1n s1hold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Ns1holdp
Ns1clocktrack s1track bn vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; transparent while b is low
Ns1clockhold s1hold bp vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; matched to Ns1clocktrack

Rselp vdd selp {4.8k*rscale} ; large swing keeps the RVT driver nFET off at the latch low
Rseln vdd seln {4.8k*rscale} ; matched to Rselp
Nseltrackp seln s1p seltrack vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; same as the first select latch
Nseltrackn selp s1n seltrack vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nseltrackp
Nselholdp seln selp selhold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; hold pair equal to the tracking pair
Nselholdn selp seln selhold vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; matched to Nselholdp
Nselclocktrack seltrack an vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; transparent while a is low
Nselclockhold selhold ap vss vss nmos_rvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; matched to Nselclocktrack

* SELECT DRIVERS
* The select devices are driven rail to rail, because at the select latch's 0.2 V low the idle
* device leaks about 10 uA at ss. The idle pair draws it from the output that its high input points
* at, which swaps with every prescaler phase and moves alternate ckf edges.
Naselinvp asel selp vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; rail swing turns the idle select device fully off
Naselinvn asel selp vss vss nmos_rvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; RVT stays off at the 0.2 V latch low
Nbselinvp bsel seln vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Naselinvp
Nbselinvn bsel seln vss vss nmos_rvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Naselinvn

* CLOCK MUX
* The mux current is set by its own select devices, not by vbcs, so its swing follows the
* resistors. 600 ohm left ckf at 219 mV a side at ss with resistors 15 % low.
Rmuxp vdd muxp {850*rscale} ; 0.25 V a side at ss with resistors 15 % low, where the mux carries least
Rmuxn vdd muxn {850*rscale} ; matched to Rmuxp
Napairp muxn ap asource vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; 24 fins pass 12.5 GHz with a 5 ps load pole
Napairn muxp an asource vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; matched to Napairp
Nbpairp muxn bp bsource vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; same as the a pair so both speeds see one delay
Nbpairn muxp bn bsource vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; matched to Nbpairp
Naselect asource asel vss vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; sets the mux current while a is selected
Nbselect bsource bsel vss vss nmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; matched to Naselect

* FINAL-STAGE CLOCK BUFFER ON VBCS
* The mux swings only about 0.2 V a side at ss with the lane's input clock, and a pair as wide as
* the tail then left 7 % of the tail current on its off side, so ckf swung 246 mV. The pair is twice
* the tail and steers at half the density. Its common source sits higher than the replica's, which
* adds about 0.05 mA to the tail current at ss.
Rbufp vdd ckp {25k/84*rscale} ; constant-swing load for the 84-fin tail
Rbufn vdd ckn {25k/84*rscale} ; matched to Rbufp
Nbufpairp ckn muxp bufcommon vss nmos_lvt l=21n nfin=168 asej=1.542e-13 adej=1.542e-13 psej=13.78u pdej=13.78u ; twice the tail, steers fully on the mux swing at ss
Nbufpairn ckp muxn bufcommon vss nmos_lvt l=21n nfin=168 asej=1.542e-13 adej=1.542e-13 psej=13.78u pdej=13.78u ; matched to Nbufpairp
Nbuftail bufcommon vbcs vss vss nmos_lvt l=21n nfin=84 asej=7.711e-14 adej=7.711e-14 psej=6.888u pdej=6.888u ; 1 mA drives seven clock pairs and a divider in about 6.5 ps on the single lane's ckf load

* WIRE LOADS
Cw_halfb halfb vss {0.15f*wirescale}
Cw_s0p s0p vss {0.15f*wirescale}
Cw_s0n s0n vss {0.15f*wirescale}
Cw_s0track s0track vss {0.15f*wirescale}
Cw_s0hold s0hold vss {0.15f*wirescale}
Cw_s1p s1p vss {0.15f*wirescale}
Cw_s1n s1n vss {0.15f*wirescale}
Cw_s1track s1track vss {0.15f*wirescale}
Cw_s1hold s1hold vss {0.15f*wirescale}
Cw_selp selp vss {0.15f*wirescale}
Cw_seln seln vss {0.15f*wirescale}
Cw_asel asel vss {0.15f*wirescale}
Cw_bsel bsel vss {0.15f*wirescale}
Cw_seltrack seltrack vss {0.15f*wirescale}
Cw_selhold selhold vss {0.15f*wirescale}
Cw_muxp muxp vss {0.15f*wirescale}
Cw_muxn muxn vss {0.15f*wirescale}
Cw_asource asource vss {0.15f*wirescale}
Cw_bsource bsource vss {0.15f*wirescale}
Cw_bufcommon bufcommon vss {0.15f*wirescale}
Cw_ckp ckp vss {0.15f*wirescale}
Cw_ckn ckn vss {0.15f*wirescale}
.ends rate_mux
