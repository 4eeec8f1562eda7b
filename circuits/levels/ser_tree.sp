.subckt ser_tree vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck168p ck168n ck84p ck84n ck42p ck42n s4_0p s4_0n s4_1p s4_1n

* TRUE BITS FROM QN
* The d inputs carry the QN outputs of the launch flip-flops, so each is its word bit inverted.
Xinv0 vdd vss d0 bit0 cmos_inv
Xinv1 vdd vss d1 bit1 cmos_inv
Xinv2 vdd vss d2 bit2 cmos_inv
Xinv3 vdd vss d3 bit3 cmos_inv
Xinv4 vdd vss d4 bit4 cmos_inv
Xinv5 vdd vss d5 bit5 cmos_inv
Xinv6 vdd vss d6 bit6 cmos_inv
Xinv7 vdd vss d7 bit7 cmos_inv
Xinv8 vdd vss d8 bit8 cmos_inv
Xinv9 vdd vss d9 bit9 cmos_inv
Xinv10 vdd vss d10 bit10 cmos_inv
Xinv11 vdd vss d11 bit11 cmos_inv
Xinv12 vdd vss d12 bit12 cmos_inv
Xinv13 vdd vss d13 bit13 cmos_inv
Xinv14 vdd vss d14 bit14 cmos_inv
Xinv15 vdd vss d15 bit15 cmos_inv

* 16:8 ON CK168
Xser16_0 vdd vss bit0 d0 bit8 d8 ck168p ck168n s16_0p s16_0n ser2_word
Xser16_1 vdd vss bit1 d1 bit9 d9 ck168p ck168n s16_1p s16_1n ser2_word
Xser16_2 vdd vss bit2 d2 bit10 d10 ck168p ck168n s16_2p s16_2n ser2_word
Xser16_3 vdd vss bit3 d3 bit11 d11 ck168p ck168n s16_3p s16_3n ser2_word
Xser16_4 vdd vss bit4 d4 bit12 d12 ck168p ck168n s16_4p s16_4n ser2_word
Xser16_5 vdd vss bit5 d5 bit13 d13 ck168p ck168n s16_5p s16_5n ser2_word
Xser16_6 vdd vss bit6 d6 bit14 d14 ck168p ck168n s16_6p s16_6n ser2_word
Xser16_7 vdd vss bit7 d7 bit15 d15 ck168p ck168n s16_7p s16_7n ser2_word

* 8:4 ON CK84
* Sampled on the falling edge of ck84, midway between the ck168 edges that move the 16:8 outputs.
Xser8_0 vdd vss s16_0p s16_0n s16_4p s16_4n ck84n ck84p s8_0p s8_0n ser2_slow
Xser8_1 vdd vss s16_1p s16_1n s16_5p s16_5n ck84n ck84p s8_1p s8_1n ser2_slow
Xser8_2 vdd vss s16_2p s16_2n s16_6p s16_6n ck84n ck84p s8_2p s8_2n ser2_slow
Xser8_3 vdd vss s16_3p s16_3n s16_7p s16_7n ck84n ck84p s8_3p s8_3n ser2_slow

* 4:2 ON CK42
* Sampled on the falling edge of ck42, midway between the ck84 edges that move the 8:4 outputs.
Xser4_0 vdd vss s8_0p s8_0n s8_2p s8_2n ck42n ck42p s4_0p s4_0n ser2
Xser4_1 vdd vss s8_1p s8_1n s8_3p s8_3n ck42n ck42p s4_1p s4_1n ser2
.ends
