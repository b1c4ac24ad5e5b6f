* ---------------------------------------------------------------------------
* rx_tree16.spice    2:16 CMOS demux tree and dividers of one wire
* ---------------------------------------------------------------------------
.subckt rx_tree16 e o ck ckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ck250 vdd vss

* Bit order. e carries the earlier bit of each pair and every rx_demux2 puts its
* earlier sample on q0. Each net is named by the serial position of its first
* bit: stage1_k carries positions k, k+4, ..., stage2_k positions k, k+8, and
* q[j] is position j of the 16-bit window. Where the window starts in the
* stream depends on the dividers' start phases and stays fixed once running.
*
* q[15:0] move just after the ck250 fall, so the FIFO writes at the ck250 rise.

* ---------------------------------------------------------------------------
* Dividers
* ---------------------------------------------------------------------------
* Each toggles at the rise of its input, so every stage's clock edges sit one
* divider delay after a rise of the stage before. The first must divide the
* deskewed 2 GHz clock.
xdivide1  ck     ckb     ck1g   ck1gb   vdd  vss  cmos_div2
xdivide2  ck1g   ck1gb   ck500  ck500b  vdd  vss  cmos_div2
xdivide3  ck500  ck500b  ck250  ck250b  vdd  vss  cmos_div2

* ---------------------------------------------------------------------------
* Stage 1, 1 GHz
* ---------------------------------------------------------------------------
* The sampler streams change just after the ck fall and stage 1 captures at
* ck1g edges, one divider delay after a ck rise, about 250 ps later.
xstage1_0  e  ck1g  ck1gb  stage1_0  stage1_2  vdd  vss  rx_demux2
xstage1_1  o  ck1g  ck1gb  stage1_1  stage1_3  vdd  vss  rx_demux2

* ---------------------------------------------------------------------------
* Stage 2, 500 MHz
* ---------------------------------------------------------------------------
* stage 1 moves at the ck1g fall and stage 2 captures after the next ck1g rise
xstage2_0  stage1_0  ck500  ck500b  stage2_0  stage2_4  vdd  vss  rx_demux2
xstage2_1  stage1_1  ck500  ck500b  stage2_1  stage2_5  vdd  vss  rx_demux2
xstage2_2  stage1_2  ck500  ck500b  stage2_2  stage2_6  vdd  vss  rx_demux2
xstage2_3  stage1_3  ck500  ck500b  stage2_3  stage2_7  vdd  vss  rx_demux2

* ---------------------------------------------------------------------------
* Stage 3, 250 MHz
* ---------------------------------------------------------------------------
xstage3_0  stage2_0  ck250  ck250b  q0  q8  vdd  vss  rx_demux2
xstage3_1  stage2_1  ck250  ck250b  q1  q9  vdd  vss  rx_demux2
xstage3_2  stage2_2  ck250  ck250b  q2  q10 vdd  vss  rx_demux2
xstage3_3  stage2_3  ck250  ck250b  q3  q11 vdd  vss  rx_demux2
xstage3_4  stage2_4  ck250  ck250b  q4  q12 vdd  vss  rx_demux2
xstage3_5  stage2_5  ck250  ck250b  q5  q13 vdd  vss  rx_demux2
xstage3_6  stage2_6  ck250  ck250b  q6  q14 vdd  vss  rx_demux2
xstage3_7  stage2_7  ck250  ck250b  q7  q15 vdd  vss  rx_demux2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* clock spines across each stage's demuxes, about 20, 30 and 50 um of met2
Cspineck1g    ck1g    vss  4f
Cspineck1gb   ck1gb   vss  4f
Cspineck500   ck500   vss  6f
Cspineck500b  ck500b  vss  6f
Cspineck250   ck250   vss  10f
Cspineck250b  ck250b  vss  10f

* route to the FIFO, about 30 um of met2 and a flop's D pin for each output,
* and about 100 um to the FIFO's clock root
Cfifo0   q0   vss  8f
Cfifo1   q1   vss  8f
Cfifo2   q2   vss  8f
Cfifo3   q3   vss  8f
Cfifo4   q4   vss  8f
Cfifo5   q5   vss  8f
Cfifo6   q6   vss  8f
Cfifo7   q7   vss  8f
Cfifo8   q8   vss  8f
Cfifo9   q9   vss  8f
Cfifo10  q10  vss  8f
Cfifo11  q11  vss  8f
Cfifo12  q12  vss  8f
Cfifo13  q13  vss  8f
Cfifo14  q14  vss  8f
Cfifo15  q15  vss  8f
Cfifock  ck250  vss  20f

.ends rx_tree16
