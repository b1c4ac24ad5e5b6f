* ---------------------------------------------------------------------------
* rx_wire.spice    one receive wire, pads to 2:16 tree
* ---------------------------------------------------------------------------
.subckt rx_wire padp padn ck ckb code0 code1 code2 code3 code4 code5
+ etrim0 etrim1 etrim2 etrim3 etrim4 etrim5 esign
+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 osign
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck250
+ ib_even ib_odd vdd vss

xterm  padp padn vdd vss rx_term

* wire's own deskewed clock
xdsk   ck ckb code0 code1 code2 code3 code4 code5 dck dckb vdd vss rx_deskew

* samplers: even decides on the rising edge of dck, odd on the falling edge
xeven  padp padn dck dckb etrim0 etrim1 etrim2 etrim3 etrim4 etrim5 esign
+      qe qeb ib_even vdd vss rx_sampler
xodd   padp padn dckb dck otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 osign
+      qo qob ib_odd vdd vss rx_sampler

* even stream held until the falling edge
xlat   qe dck dckb qel vdd vss rx_latch

* 2:16 tree and the wire's dividers
xtree  qel qo dck dckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck250
+      vdd vss rx_tree16
.ends rx_wire
