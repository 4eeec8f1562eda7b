.subckt tap_dac vdd vss vbref c5 c4 c3 c2 c1 c0 postp postn txp txn

* UNIT REFERENCE
Nref pref vbref vss vss nmos_lvt l=21n nfin=12 ; 0.2 mA from vbref, four times the old reference for a halved mismatch
Npdiode pref pref vdd vdd pmos_lvt l=21n nfin=48 ; 48 fins lower its Vsg, so Nref and the mirror see nearly the drain voltages of their partners
Npmirror unit pref vdd vdd pmos_lvt l=21n nfin=37 ; 37:48 holds the tap step under 0.5 mV at ff
Nudiode unit unit vss vss nmos_slvt l=21n nfin=32 ; 5 uA a fin puts its Vgs near the 0.2 to 0.34 V that the tails keep under the pads

* SIGN
Nsigninvp c5b c5 vdd vdd pmos_lvt l=21n nfin=1 ; static control, minimum size
Nsigninvn c5b c5 vss vss nmos_lvt l=21n nfin=1 ; static control, minimum size

* BITS
Nswitch0 sum c0 bit0 vss nmos_slvt l=21n nfin=8 ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail0 bit0 unit vss vss nmos_slvt l=21n nfin=4 ; binary weight 1 of the unit, four fins a unit like the diode's density
Nswitch1 sum c1 bit1 vss nmos_slvt l=21n nfin=16 ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail1 bit1 unit vss vss nmos_slvt l=21n nfin=8 ; binary weight 2 of the unit, four fins a unit like the diode's density
Nswitch2 sum c2 bit2 vss nmos_slvt l=21n nfin=32 ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail2 bit2 unit vss vss nmos_slvt l=21n nfin=16 ; binary weight 4 of the unit, four fins a unit like the diode's density
Nswitch3 sum c3 bit3 vss nmos_slvt l=21n nfin=64 ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail3 bit3 unit vss vss nmos_slvt l=21n nfin=32 ; binary weight 8 of the unit, four fins a unit like the diode's density
Nswitch4 sum c4 bit4 vss nmos_slvt l=21n nfin=128 ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail4 bit4 unit vss vss nmos_slvt l=21n nfin=64 ; binary weight 16 of the unit, four fins a unit like the diode's density

* SIGN STEERING
Nsame samesource c5b sum vss nmos_slvt l=21n nfin=128 ; 128 fins drop about 50 mV at full scale and leave the tails 0.2 V at ss
Ncross crosssource c5 sum vss nmos_slvt l=21n nfin=128 ; 128 fins drop about 50 mV at full scale and leave the tails 0.2 V at ss

* OUTPUT PAIRS
* The same pair subtracts like a post slice (c5 low adds to the post current), the cross pair removes from it.
Nsamep txp postp samesource vss nmos_slvt l=21n nfin=48 ; steers 0.55 mA fully on the post swing with its source near 0.3 V
Nsamen txn postn samesource vss nmos_slvt l=21n nfin=48 ; steers 0.55 mA fully on the post swing with its source near 0.3 V
Ncrossp txn postp crosssource vss nmos_slvt l=21n nfin=48 ; steers 0.55 mA fully on the post swing with its source near 0.3 V
Ncrossn txp postn crosssource vss nmos_slvt l=21n nfin=48 ; steers 0.55 mA fully on the post swing with its source near 0.3 V

* WIRE LOADS
Cw_pref pref vss {0.15f*wirescale}
Cw_unit unit vss {0.15f*wirescale}
Cw_c5b c5b vss {0.15f*wirescale}
Cw_sum sum vss {0.15f*wirescale}
Cw_samesource samesource vss {0.15f*wirescale}
Cw_crosssource crosssource vss {0.15f*wirescale}
Cw_bit0 bit0 vss {0.15f*wirescale}
Cw_bit1 bit1 vss {0.15f*wirescale}
Cw_bit2 bit2 vss {0.15f*wirescale}
Cw_bit3 bit3 vss {0.15f*wirescale}
Cw_bit4 bit4 vss {0.15f*wirescale}
.ends tap_dac
