* ---------------------------------------------------------------------------
* rx_clock.spice    forwarded clock termination and receiver
* ---------------------------------------------------------------------------
.subckt rx_clock padp padn ck ckb ib_rcv vdd vss
xterm  padp padn vdd vss rx_term
xrcv   padp padn ck ckb ib_rcv vdd vss rx_clkrcv
.ends rx_clock
