* ---------------------------------------------------------------------------
* rx_term.spice    receiver pad termination, 50 ohm per side
* ---------------------------------------------------------------------------
.subckt rx_term padp padn vdd vss

* ---------------------------------------------------------------------------
* Terminations
* ---------------------------------------------------------------------------
* 12 um wide so that the heads stay small: 35 poly licons of 161 ohm per head
* give 9.2 ohm for both heads, and the body makes up the other 40.8 ohm.
* The value moves with the poly corner, 60.6 ohm at ss and 42.3 ohm at ff,
* until the termination is calibrated.
xtermp  padp  vdd  sky130_fd_pr__res_generic_po  w=12  l=10.11  r=9.2
xtermn  padn  vdd  sky130_fd_pr__res_generic_po  w=12  l=10.11  r=9.2

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwirep  padp  vss  10f    $ 50 um met4, pad to resistor and receiver input
cwiren  padn  vss  10f    $ 50 um met4, pad to resistor and receiver input

.ends rx_term
