.subckt cml2cmos vdd vss ckp ckn wclk

* INPUT INVERTERS
* DC coupled, so wclk follows ckp even when the clock stops. The lane feeds ck168n to ckp, and the
* divider reset holds ck168n high, so wclk sits high while the dividers are held in reset.
Nampp1 yp ckp vdd vdd pmos_lvt l=21n nfin=3 ; 3:2 against the nFET lifts the trip point to the 0.41 V input centre
Namppn yp ckp vss vss nmos_lvt l=21n nfin=2 ; 2 fins, light load on the divider output
Nampn1 yn ckn vdd vdd pmos_lvt l=21n nfin=3 ; matched to Nampp1
Nampnn yn ckn vss vss nmos_lvt l=21n nfin=2 ; matched to Namppn

* SECOND STAGE WITH CROSS COUPLING
Nsharpp1 zp yp vdd vdd pmos_lvt l=21n nfin=3 ; restores rail swing, 3 fins outweigh the keeper
Nsharppn zp yp vss vss nmos_lvt l=21n nfin=3 ; matched strength to the pFET
Nsharpn1 zn yn vdd vdd pmos_lvt l=21n nfin=3 ; matched to Nsharpp1
Nsharpnn zn yn vss vss nmos_lvt l=21n nfin=3 ; matched to Nsharppn
Nkeepp1 zn zp vdd vdd pmos_lvt l=21n nfin=1 ; weak cross-coupled pair pulls the two edges together
Nkeeppn zn zp vss vss nmos_lvt l=21n nfin=1 ; keeper half
Nkeepn1 zp zn vdd vdd pmos_lvt l=21n nfin=1 ; keeper half
Nkeepnn zp zn vss vss nmos_lvt l=21n nfin=1 ; keeper half

* OUTPUT DRIVER
Ndrive1p wclkb zp vdd vdd pmos_lvt l=21n nfin=8 ; fan-out 3 into the output stage
Ndrive1n wclkb zp vss vss nmos_lvt l=21n nfin=6 ; nFET 3:4 of the pFET for equal edges
Ndrive2p wclk wclkb vdd vdd pmos_lvt l=21n nfin=24 ; 24 fins drive the 36 fF of flip-flops and logic in about 20 ps
Ndrive2n wclk wclkb vss vss nmos_lvt l=21n nfin=18 ; nFET 3:4 of the pFET for equal edges
Cdummyn zn vss {1f*cscale} ; balances the 14-fin driver gate load on zp

* WIRE LOADS
Cw_yp yp vss {0.15f*wirescale}
Cw_yn yn vss {0.15f*wirescale}
Cw_zp zp vss {0.15f*wirescale}
Cw_zn zn vss {0.15f*wirescale}
Cw_wclkb wclkb vss {0.15f*wirescale}
Cw_wclk wclk vss {0.15f*wirescale}
.ends cml2cmos
