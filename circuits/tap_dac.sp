.subckt tap_dac vdd vss vbref c5 c4 c3 c2 c1 c0 postp postn txp txn

* UNIT REFERENCE
Nref pref vbref vss vss nmos_lvt l=21n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=0.984u pdej=0.984u ; 0.2 mA from vbref, four times the old reference for a halved mismatch
Npdiode pref pref vdd vdd pmos_lvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; 48 fins lower its Vsg, so Nref and the mirror see nearly the drain voltages of their partners
Npmirror unit pref vdd vdd pmos_lvt l=21n nfin=37 asej=3.397e-14 adej=3.397e-14 psej=3.034u pdej=3.034u ; 37:48 holds the tap step under 0.5 mV at ff
Nudiode unit unit vss vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; 5 uA a fin puts its Vgs near the 0.2 to 0.34 V that the tails keep under the pads

* SIGN
Nsigninvp c5b c5 vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size
Nsigninvn c5b c5 vss vss nmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=0.082u pdej=0.082u ; static control, minimum size

* BITS
Nswitch0 sum c0 bit0 vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail0 bit0 unit vss vss nmos_slvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=0.328u pdej=0.328u ; binary weight 1 of the unit, four fins a unit like the diode's density
Nswitch1 sum c1 bit1 vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail1 bit1 unit vss vss nmos_slvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u ; binary weight 2 of the unit, four fins a unit like the diode's density
Nswitch2 sum c2 bit2 vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail2 bit2 unit vss vss nmos_slvt l=21n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=1.312u pdej=1.312u ; binary weight 4 of the unit, four fins a unit like the diode's density
Nswitch3 sum c3 bit3 vss nmos_slvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail3 bit3 unit vss vss nmos_slvt l=21n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=2.624u pdej=2.624u ; binary weight 8 of the unit, four fins a unit like the diode's density
Nswitch4 sum c4 bit4 vss nmos_slvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; twice its tail, so the stack under the pads keeps the tail out of triode
Ntail4 bit4 unit vss vss nmos_slvt l=21n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=5.248u pdej=5.248u ; binary weight 16 of the unit, four fins a unit like the diode's density

* SIGN STEERING
Nsame samesource c5b sum vss nmos_slvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; 128 fins drop about 50 mV at full scale and leave the tails 0.2 V at ss
Ncross crosssource c5 sum vss nmos_slvt l=21n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=10.5u pdej=10.5u ; 128 fins drop about 50 mV at full scale and leave the tails 0.2 V at ss

* OUTPUT PAIRS
* The same pair subtracts like a post slice (c5 low adds to the post current), the cross pair removes from it.
Nsamep txp postp samesource vss nmos_slvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; steers 0.55 mA fully on the post swing with its source near 0.3 V
Nsamen txn postn samesource vss nmos_slvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; steers 0.55 mA fully on the post swing with its source near 0.3 V
Ncrossp txn postp crosssource vss nmos_slvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; steers 0.55 mA fully on the post swing with its source near 0.3 V
Ncrossn txp postn crosssource vss nmos_slvt l=21n nfin=48 asej=4.406e-14 adej=4.406e-14 psej=3.936u pdej=3.936u ; steers 0.55 mA fully on the post swing with its source near 0.3 V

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
