* ---------------------------------------------------------------------------
* tx_tree16.spice    16:2 CMOS serializer tree of one wire
* ---------------------------------------------------------------------------
.subckt tx_tree16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck1g ck1gb ck500 ck500b ck250 ck250b q0 q1 vdd vss

* Bit order. Each tx_mux2 sends its d0 before its d1 after every capture. Level 1
* mux k takes d[k] and d[k+8], level 2 mux m takes level 1 muxes m and m+4, and
* level 3 mux a takes level 2 muxes a and a+2. Input d[i] then leaves the select
* at serial position i of its word, the even positions from q0 and the odd from q1.

* ---------------------------------------------------------------------------
* Level 1, 250 MHz
* ---------------------------------------------------------------------------
* captures at the ck250 fall, 2 ns after the ck250 rise that launches the word
xlevel1_0  d0  d8   ck250  ck250b  level1_0  vdd  vss  tx_mux2
xlevel1_1  d1  d9   ck250  ck250b  level1_1  vdd  vss  tx_mux2
xlevel1_2  d2  d10  ck250  ck250b  level1_2  vdd  vss  tx_mux2
xlevel1_3  d3  d11  ck250  ck250b  level1_3  vdd  vss  tx_mux2
xlevel1_4  d4  d12  ck250  ck250b  level1_4  vdd  vss  tx_mux2
xlevel1_5  d5  d13  ck250  ck250b  level1_5  vdd  vss  tx_mux2
xlevel1_6  d6  d14  ck250  ck250b  level1_6  vdd  vss  tx_mux2
xlevel1_7  d7  d15  ck250  ck250b  level1_7  vdd  vss  tx_mux2

* ---------------------------------------------------------------------------
* Level 2, 500 MHz
* ---------------------------------------------------------------------------
* captures at the ck500 fall, 1 ns after the ck500 rise that moves level 1
xlevel2_0  level1_0  level1_4  ck500  ck500b  level2_0  vdd  vss  tx_mux2
xlevel2_1  level1_1  level1_5  ck500  ck500b  level2_1  vdd  vss  tx_mux2
xlevel2_2  level1_2  level1_6  ck500  ck500b  level2_2  vdd  vss  tx_mux2
xlevel2_3  level1_3  level1_7  ck500  ck500b  level2_3  vdd  vss  tx_mux2

* ---------------------------------------------------------------------------
* Level 3, 1 GHz
* ---------------------------------------------------------------------------
* The ck pins take ck1gb, so level 3 captures at the ck1g rise. Level 2 moves a
* divider delay and a mux delay after a ck1g rise, so the next rise leaves more
* margin than the fall with the slice's clock loads. With the slice's clock
* edges q0 and q1 move 28 to 106 ps after a ck1g edge over the corners, and
* tx_clock delays ck2g so that this lands near a ck2g rise: over 200 ps ahead
* of the even retimer's capture at the fall, and later than the odd retimer's
* hold limit of about 40 ps before the rise (tx_tree and tx_retimer benches).
xlevel3_0  level2_0  level2_2  ck1gb  ck1g  q0  vdd  vss  tx_mux2
xlevel3_1  level2_1  level2_3  ck1gb  ck1g  q1  vdd  vss  tx_mux2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* clock spine across the wire's 14 muxes, about 40 um of met2 per net
Cspineck1g    ck1g    vss  8f
Cspineck1gb   ck1gb   vss  8f
Cspineck500   ck500   vss  8f
Cspineck500b  ck500b  vss  8f
Cspineck250   ck250   vss  8f
Cspineck250b  ck250b  vss  8f

.ends tx_tree16
