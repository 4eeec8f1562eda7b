.subckt tx_clock_shared vdd vss ckp ckn iref rst half ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbref vbcs

* BIAS
* The reference and vbref are shared by every lane, and the clock path's vbcs comes from this cell
* alone, so no lane's pre-drivers load it. No slice tail hangs on vbref, because each lane copies
* its slice reference from iref.
Xbias vdd vss iref vbcs vbref bias

* CLOCK PATH
* The 4:2 and 8:4 dividers drive both lanes through their spines, so they are the fanout cell.
Xclkin vdd vss ckp ckn vbcs cinp cinn clk_in
Xprescale vdd vss cinp cinn rst chalfp chalfn div2
Xratemux vdd vss vbcs cinp cinn chalfp chalfn half ckfp ckfn rate_mux
Xdiv42 vdd vss ckfp ckfn rst ck42p ck42n div2_fanout
Xdiv84 vdd vss ck42p ck42n rst ck84p ck84n div2_fanout
Xdiv168 vdd vss ck84p ck84n rst ck168p ck168n div2
Xwclk vdd vss ck168n ck168p wclk cml2cmos
.ends tx_clock_shared
