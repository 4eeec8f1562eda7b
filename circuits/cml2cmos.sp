.subckt cml2cmos vdd vss ckp ckn wclk

* INPUT INVERTERS
* DC coupled, so wclk follows ckp even when the clock stops. The lane feeds ck168n to ckp, and the
* divider reset holds ck168n high, so wclk sits high while the dividers are held in reset.
* The divider's low level rises to 0.28 V at SS, 125 C and low resistors, and it bumps by about
* 0.1 V when the dividing clock switches. An LVT 3:2 inverter tripped at 0.34 V there and made a
* second wclk pulse each word. SLVT 4 fins over one RVT fin put the trip at 0.42 to 0.46 V.
Nampp1 yp ckp vdd vdd pmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; strong pFET lifts the trip point near the input centre
Namppn yp ckp vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; weak nFET, 5 fins in all keep the divider's load
Nampn1 yn ckn vdd vdd pmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; matched to Nampp1
Nampnn yn ckn vss vss nmos_rvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; matched to Namppn

* SECOND STAGE WITH CROSS COUPLING
Nsharpp1 zp yp vdd vdd pmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; restores rail swing, 3 fins outweigh the keeper
Nsharppn zp yp vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; matched strength to the pFET
Nsharpn1 zn yn vdd vdd pmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; matched to Nsharpp1
Nsharpnn zn yn vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=0.246u pdej=0.246u ; matched to Nsharppn
Nkeepp1 zn zp vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; weak cross-coupled pair pulls the two edges together
Nkeeppn zn zp vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; keeper half
Nkeepn1 zp zn vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; keeper half
Nkeepnn zp zn vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; keeper half

* OUTPUT DRIVER
Ndrive1p wclkb zp vdd vdd pmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; fan-out 3 into the output stage
Ndrive1n wclkb zp vss vss nmos_lvt l=21n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=0.492u pdej=0.492u ; nFET 3:4 of the pFET for equal edges
Ndrive2p wclk wclkb vdd vdd pmos_lvt l=21n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.968u pdej=1.968u ; 24 fins drive the 36 fF of flip-flops and logic in about 20 ps
Ndrive2n wclk wclkb vss vss nmos_lvt l=21n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.476u pdej=1.476u ; nFET 3:4 of the pFET for equal edges
Cdummyn zn vss {1f*cscale} ; balances the 14-fin driver gate load on zp

* WIRE LOADS
Cw_yp yp vss {0.15f*wirescale}
Cw_yn yn vss {0.15f*wirescale}
Cw_zp zp vss {0.15f*wirescale}
Cw_zn zn vss {0.15f*wirescale}
Cw_wclkb wclkb vss {0.15f*wirescale}
Cw_wclk wclk vss {0.15f*wirescale}
.ends cml2cmos
