* ---------------------------------------------------------------------------
* tx_clock.spice    transmit clock path of the slice
* ---------------------------------------------------------------------------
.subckt tx_clock ckinp ckinn ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b
+ ib_buf ib_div ib_c2g ib_c1g vdd vss

* input buffer
xbuf   ckinp ckinn bufp bufn ib_buf vdd vss tx_clkbuf

* 2 GHz CMOS clock
xc2g   bufp bufn ck2g ck2gb ib_c2g vdd vss cml2cmos

* 1 GHz from the CML divider
xdiv   bufp bufn divp divn ib_div vdd vss tx_cml_div2
xc1g   divp divn ck1g ck1gb ib_c1g vdd vss cml2cmos

* CMOS dividers to 500, 250 and 125 MHz
xd500  ck1g ck1gb ck500 ck500b vdd vss cmos_div2
xd250  ck500 ck500b ck250 ck250b vdd vss cmos_div2
xd125  ck250 ck250b ck125 ck125b vdd vss cmos_div2
.ends tx_clock
