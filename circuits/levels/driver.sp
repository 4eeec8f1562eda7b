.subckt driver vdd vss vbcs vbslice idle mainp mainn postp postn post3 post2 post1 post0 calmask11 calmask10 calmask9 calmask8 calmask7 calmask6 calmask5 calmask4 calmask3 calmask2 calmask1 calmask0 off5 off4 off3 off2 off1 off0 tap5 tap4 tap3 tap2 tap1 tap0 txp txn

* ENABLES
Xrun vdd vss idle run cmos_inv
Xmask0 vdd vss calmask0 mainon0 cmos_inv
Xmask1 vdd vss calmask1 mainon1 cmos_inv
Xmask2 vdd vss calmask2 mainon2 cmos_inv
Xmask3 vdd vss calmask3 mainon3 cmos_inv
Xmask4 vdd vss calmask4 mainon4 cmos_inv
Xmask5 vdd vss calmask5 mainon5 cmos_inv
Xmask6 vdd vss calmask6 mainon6 cmos_inv
Xmask7 vdd vss calmask7 mainon7 cmos_inv
Xmask8 vdd vss calmask8 mainon8 cmos_inv
Xmask9 vdd vss calmask9 mainon9 cmos_inv
Xmask10 vdd vss calmask10 mainon10 cmos_inv
Xmask11 vdd vss calmask11 mainon11 cmos_inv

* PRE-DRIVERS
Xmainfirst vdd vss vbcs run mainp mainn main1p main1n predriver
Xmainlast vdd vss vbcs run main1p main1n main2p main2n predriver_last
Xpostfirst vdd vss vbcs run postp postn post1p post1n predriver_post
Xpostlast vdd vss vbcs run post1p post1n post2p post2n predriver

* MAIN-ONLY SLICES
Xslice1 vdd vss vbslice main2p main2n mainon0 txp txn slice_main
Xslice2 vdd vss vbslice main2p main2n mainon1 txp txn slice_main
Xslice3 vdd vss vbslice main2p main2n mainon2 txp txn slice_main
Xslice4 vdd vss vbslice main2p main2n mainon3 txp txn slice_main
Xslice5 vdd vss vbslice main2p main2n mainon4 txp txn slice_main
Xslice6 vdd vss vbslice main2p main2n mainon5 txp txn slice_main
Xslice7 vdd vss vbslice main2p main2n mainon6 txp txn slice_main
Xslice8 vdd vss vbslice main2p main2n mainon7 txp txn slice_main

* MAIN OR POST SLICES
Xslice9 vdd vss vbslice main2p main2n post2p post2n mainon8 post0 txp txn slice
Xslice10 vdd vss vbslice main2p main2n post2p post2n mainon9 post1 txp txn slice
Xslice11 vdd vss vbslice main2p main2n post2p post2n mainon10 post2 txp txn slice
Xslice12 vdd vss vbslice main2p main2n post2p post2n mainon11 post3 txp txn slice

* TRIM DACS
Xoffset vdd vss vbslice off5 off4 off3 off2 off1 off0 main2p main2n post2p post2n offset_dac
Xtap vdd vss vbslice tap5 tap4 tap3 tap2 tap1 tap0 post2p post2n txp txn tap_dac

* PAD TERMINATION
Rloadp vdd txp {50*rscale} ; on-chip 50 ohm back termination
Rloadn vdd txn {50*rscale} ; matches Rloadp
.ends driver
