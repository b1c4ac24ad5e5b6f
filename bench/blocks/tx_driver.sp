* ---------------------------------------------------------------------------
* tx_driver.sp    pre-drivers, gate terminations and select at 4 Gb/s
* ---------------------------------------------------------------------------
.include build/corners/tt.spice
.include spice/tx_predrv.spice
.include spice/tx_gate_term.spice
.include spice/tx_select.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vvdd       vdd     0       {vdd}
Vvss       vss     0       0

* current sense: select supply pin, gate terminations, select and pre-driver ground pins
Vmselvdd   vdd     vsel    0
Vmtermvdd  vdd     vterm   0
Vmselvss   selvss  0       0
Vmprevss   prevss  0       0

Ibsel      vdd     bsel    100u
Ibd0       vdd     bd0     100u
Ibd1       vdd     bd1     100u
Ibck       vdd     bck     100u
Ibfsel     vdd     bfsel   100u
Ibfd0      vdd     bfd0    100u
Ibfd1      vdd     bfd1    100u
Ibfck      vdd     bfck    100u

* mode=1 for 8 mA, mode=0 for 4 mA, in both selects
.param mode=1
Vmode      mode    0       {vdd * mode}

* ---------------------------------------------------------------------------
* CMOS sources behind 100 ohm, 40 ps edges
* ---------------------------------------------------------------------------
* 2 GHz clock from t = 0. The PRBS7 pattern starts at 1 ns: even bits on d0,
* odd bits on d1, each changing 30 ps after the clock edge that ends its turn.
Vckp  sckp  0  pwl(
+ 0p {0}  20p {vdd}  230p {vdd}  270p {0}  480p {0}  520p {vdd}
+ 730p {vdd}  770p {0}  980p {0}  1020p {vdd}  1230p {vdd}  1270p {0}
+ 1480p {0}  1520p {vdd}  1730p {vdd}  1770p {0}  1980p {0}  2020p {vdd}
+ 2230p {vdd}  2270p {0}  2480p {0}  2520p {vdd}  2730p {vdd}  2770p {0}
+ 2980p {0}  3020p {vdd}  3230p {vdd}  3270p {0}  3480p {0}  3520p {vdd}
+ 3730p {vdd}  3770p {0}  3980p {0}  4020p {vdd}  4230p {vdd}  4270p {0}
+ 4480p {0}  4520p {vdd}  4730p {vdd}  4770p {0}  4980p {0}  5020p {vdd}
+ 5230p {vdd}  5270p {0}  5480p {0}  5520p {vdd}  5730p {vdd}  5770p {0}
+ 5980p {0}  6020p {vdd}  6230p {vdd}  6270p {0}  6480p {0}  6520p {vdd}
+ 6730p {vdd}  6770p {0}  6980p {0}  7020p {vdd}  7230p {vdd}  7270p {0}
+ 7480p {0}  7520p {vdd}  7730p {vdd}  7770p {0}  7980p {0}  8020p {vdd}
+ 8230p {vdd}  8270p {0}  8480p {0}  8520p {vdd}  8730p {vdd}  8770p {0}
+ 8980p {0}  9020p {vdd}  9230p {vdd}  9270p {0}  9480p {0}  9520p {vdd}
+ 9730p {vdd}  9770p {0}  9980p {0}  10020p {vdd}  10230p {vdd}  10270p {0}
+ 10480p {0}  10520p {vdd}  10730p {vdd}  10770p {0}  10980p {0}  11020p {vdd}
+ 11230p {vdd}  11270p {0}  11480p {0}  11520p {vdd}  11730p {vdd}  11770p {0}
+ 11980p {0}  12020p {vdd}  12230p {vdd}  12270p {0}  12480p {0}  12520p {vdd}
+ 12730p {vdd}  12770p {0}  12980p {0}  13020p {vdd}  13230p {vdd}  13270p {0}
+ 13480p {0}  13520p {vdd}  13730p {vdd}  13770p {0}  13980p {0}  14020p {vdd}
+ 14230p {vdd}  14270p {0}  14480p {0}  14520p {vdd}  14730p {vdd}  14770p {0}
+ 14980p {0}  15020p {vdd}  15230p {vdd}  15270p {0}  15480p {0}  15520p {vdd}
+ 15730p {vdd}  15770p {0}  15980p {0}  16020p {vdd}  16230p {vdd}  16270p {0}
+ 16480p {0}  16520p {vdd}  16730p {vdd}  16770p {0}  16980p {0}  17020p {vdd}
+ 17230p {vdd}  17270p {0}  17480p {0}  17520p {vdd}  17730p {vdd}  17770p {0}
+ 17980p {0}  18020p {vdd}  18230p {vdd}  18270p {0}  18480p {0}  18520p {vdd}
+ 18730p {vdd}  18770p {0}  18980p {0}  19020p {vdd}  19230p {vdd}  19270p {0}
+ 19480p {0}  19520p {vdd}  19730p {vdd}  19770p {0}  19980p {0}  20020p {vdd}
+ 20230p {vdd}  20270p {0}  20480p {0}  20520p {vdd}  20730p {vdd}  20770p {0}
+ 20980p {0}  21020p {vdd}  21230p {vdd}  21270p {0}  21480p {0}  21520p {vdd}
+ 21730p {vdd}  21770p {0}  21980p {0}  22020p {vdd}  22230p {vdd}  22270p {0}
+ 22480p {0}  22520p {vdd}  22730p {vdd}  22770p {0}  22980p {0}  23020p {vdd}
+ 23230p {vdd}  23270p {0}  23480p {0}  23520p {vdd}  23730p {vdd}  23770p {0}
+ 23980p {0}  24020p {vdd}  24230p {vdd}  24270p {0}  24480p {0}  24520p {vdd}
+ 24730p {vdd}  24770p {0}  24980p {0}  25020p {vdd}  25230p {vdd}  25270p {0}
+ 25480p {0}  25520p {vdd}  25730p {vdd}  25770p {0}  25980p {0}  26020p {vdd}
+ 26230p {vdd}  26270p {0}  26480p {0}  26520p {vdd}  26730p {vdd}  26770p {0}
+ 26980p {0}  27020p {vdd}  27230p {vdd}  27270p {0}  27480p {0}  27520p {vdd}
+ 27730p {vdd}  27770p {0}  27980p {0}  28020p {vdd}  28230p {vdd}  28270p {0}
+ 28480p {0}  28520p {vdd}  28730p {vdd}  28770p {0}  28980p {0}  29020p {vdd}
+ 29230p {vdd}  29270p {0}  29480p {0}  29520p {vdd}  29730p {vdd}  29770p {0}
+ 29980p {0}  30020p {vdd}  30230p {vdd}  30270p {0}  30480p {0}  30520p {vdd}
+ 30730p {vdd}  30770p {0}  30980p {0}  31020p {vdd}  31230p {vdd}  31270p {0}
+ 31480p {0}  31520p {vdd}  31730p {vdd}  31770p {0}  31980p {0}  32020p {vdd}
+ 32230p {vdd}  32270p {0}  32480p {0}  32520p {vdd}  32730p {vdd}  32770p {0}
+ 32980p {0}  33020p {vdd}  33230p {vdd}  33270p {0}  33480p {0}  33520p {vdd}
+ 33730p {vdd}  33770p {0})
Vckn  sckn  0  pwl(
+ 0p {vdd}  20p {0}  230p {0}  270p {vdd}  480p {vdd}  520p {0}
+ 730p {0}  770p {vdd}  980p {vdd}  1020p {0}  1230p {0}  1270p {vdd}
+ 1480p {vdd}  1520p {0}  1730p {0}  1770p {vdd}  1980p {vdd}  2020p {0}
+ 2230p {0}  2270p {vdd}  2480p {vdd}  2520p {0}  2730p {0}  2770p {vdd}
+ 2980p {vdd}  3020p {0}  3230p {0}  3270p {vdd}  3480p {vdd}  3520p {0}
+ 3730p {0}  3770p {vdd}  3980p {vdd}  4020p {0}  4230p {0}  4270p {vdd}
+ 4480p {vdd}  4520p {0}  4730p {0}  4770p {vdd}  4980p {vdd}  5020p {0}
+ 5230p {0}  5270p {vdd}  5480p {vdd}  5520p {0}  5730p {0}  5770p {vdd}
+ 5980p {vdd}  6020p {0}  6230p {0}  6270p {vdd}  6480p {vdd}  6520p {0}
+ 6730p {0}  6770p {vdd}  6980p {vdd}  7020p {0}  7230p {0}  7270p {vdd}
+ 7480p {vdd}  7520p {0}  7730p {0}  7770p {vdd}  7980p {vdd}  8020p {0}
+ 8230p {0}  8270p {vdd}  8480p {vdd}  8520p {0}  8730p {0}  8770p {vdd}
+ 8980p {vdd}  9020p {0}  9230p {0}  9270p {vdd}  9480p {vdd}  9520p {0}
+ 9730p {0}  9770p {vdd}  9980p {vdd}  10020p {0}  10230p {0}  10270p {vdd}
+ 10480p {vdd}  10520p {0}  10730p {0}  10770p {vdd}  10980p {vdd}  11020p {0}
+ 11230p {0}  11270p {vdd}  11480p {vdd}  11520p {0}  11730p {0}  11770p {vdd}
+ 11980p {vdd}  12020p {0}  12230p {0}  12270p {vdd}  12480p {vdd}  12520p {0}
+ 12730p {0}  12770p {vdd}  12980p {vdd}  13020p {0}  13230p {0}  13270p {vdd}
+ 13480p {vdd}  13520p {0}  13730p {0}  13770p {vdd}  13980p {vdd}  14020p {0}
+ 14230p {0}  14270p {vdd}  14480p {vdd}  14520p {0}  14730p {0}  14770p {vdd}
+ 14980p {vdd}  15020p {0}  15230p {0}  15270p {vdd}  15480p {vdd}  15520p {0}
+ 15730p {0}  15770p {vdd}  15980p {vdd}  16020p {0}  16230p {0}  16270p {vdd}
+ 16480p {vdd}  16520p {0}  16730p {0}  16770p {vdd}  16980p {vdd}  17020p {0}
+ 17230p {0}  17270p {vdd}  17480p {vdd}  17520p {0}  17730p {0}  17770p {vdd}
+ 17980p {vdd}  18020p {0}  18230p {0}  18270p {vdd}  18480p {vdd}  18520p {0}
+ 18730p {0}  18770p {vdd}  18980p {vdd}  19020p {0}  19230p {0}  19270p {vdd}
+ 19480p {vdd}  19520p {0}  19730p {0}  19770p {vdd}  19980p {vdd}  20020p {0}
+ 20230p {0}  20270p {vdd}  20480p {vdd}  20520p {0}  20730p {0}  20770p {vdd}
+ 20980p {vdd}  21020p {0}  21230p {0}  21270p {vdd}  21480p {vdd}  21520p {0}
+ 21730p {0}  21770p {vdd}  21980p {vdd}  22020p {0}  22230p {0}  22270p {vdd}
+ 22480p {vdd}  22520p {0}  22730p {0}  22770p {vdd}  22980p {vdd}  23020p {0}
+ 23230p {0}  23270p {vdd}  23480p {vdd}  23520p {0}  23730p {0}  23770p {vdd}
+ 23980p {vdd}  24020p {0}  24230p {0}  24270p {vdd}  24480p {vdd}  24520p {0}
+ 24730p {0}  24770p {vdd}  24980p {vdd}  25020p {0}  25230p {0}  25270p {vdd}
+ 25480p {vdd}  25520p {0}  25730p {0}  25770p {vdd}  25980p {vdd}  26020p {0}
+ 26230p {0}  26270p {vdd}  26480p {vdd}  26520p {0}  26730p {0}  26770p {vdd}
+ 26980p {vdd}  27020p {0}  27230p {0}  27270p {vdd}  27480p {vdd}  27520p {0}
+ 27730p {0}  27770p {vdd}  27980p {vdd}  28020p {0}  28230p {0}  28270p {vdd}
+ 28480p {vdd}  28520p {0}  28730p {0}  28770p {vdd}  28980p {vdd}  29020p {0}
+ 29230p {0}  29270p {vdd}  29480p {vdd}  29520p {0}  29730p {0}  29770p {vdd}
+ 29980p {vdd}  30020p {0}  30230p {0}  30270p {vdd}  30480p {vdd}  30520p {0}
+ 30730p {0}  30770p {vdd}  30980p {vdd}  31020p {0}  31230p {0}  31270p {vdd}
+ 31480p {vdd}  31520p {0}  31730p {0}  31770p {vdd}  31980p {vdd}  32020p {0}
+ 32230p {0}  32270p {vdd}  32480p {vdd}  32520p {0}  32730p {0}  32770p {vdd}
+ 32980p {vdd}  33020p {0}  33230p {0}  33270p {vdd}  33480p {vdd}  33520p {0}
+ 33730p {0}  33770p {vdd})
Vd0p  sd0p  0  pwl(
+ 0p {0}  760p {0}  800p {vdd}  2760p {vdd}  2800p {0}  5760p {0}
+ 5800p {vdd}  6260p {vdd}  6300p {0}  8760p {0}  8800p {vdd}  9760p {vdd}
+ 9800p {0}  11760p {0}  11800p {vdd}  12260p {vdd}  12300p {0}  12760p {0}
+ 12800p {vdd}  13260p {vdd}  13300p {0}  14760p {0}  14800p {vdd}  16760p {vdd}
+ 16800p {0}  17760p {0}  17800p {vdd}  18260p {vdd}  18300p {0}  19760p {0}
+ 19800p {vdd}  20260p {vdd}  20300p {0}  20760p {0}  20800p {vdd}  21760p {vdd}
+ 21800p {0}  22760p {0}  22800p {vdd}  24260p {vdd}  24300p {0}  24760p {0}
+ 24800p {vdd}  25260p {vdd}  25300p {0}  25760p {0}  25800p {vdd}  26260p {vdd}
+ 26300p {0}  27260p {0}  27300p {vdd}  29760p {vdd}  29800p {0}  30260p {0}
+ 30300p {vdd}  30760p {vdd}  30800p {0})
Vd0n  sd0n  0  pwl(
+ 0p {vdd}  760p {vdd}  800p {0}  2760p {0}  2800p {vdd}  5760p {vdd}
+ 5800p {0}  6260p {0}  6300p {vdd}  8760p {vdd}  8800p {0}  9760p {0}
+ 9800p {vdd}  11760p {vdd}  11800p {0}  12260p {0}  12300p {vdd}  12760p {vdd}
+ 12800p {0}  13260p {0}  13300p {vdd}  14760p {vdd}  14800p {0}  16760p {0}
+ 16800p {vdd}  17760p {vdd}  17800p {0}  18260p {0}  18300p {vdd}  19760p {vdd}
+ 19800p {0}  20260p {0}  20300p {vdd}  20760p {vdd}  20800p {0}  21760p {0}
+ 21800p {vdd}  22760p {vdd}  22800p {0}  24260p {0}  24300p {vdd}  24760p {vdd}
+ 24800p {0}  25260p {0}  25300p {vdd}  25760p {vdd}  25800p {0}  26260p {0}
+ 26300p {vdd}  27260p {vdd}  27300p {0}  29760p {0}  29800p {vdd}  30260p {vdd}
+ 30300p {0}  30760p {0}  30800p {vdd})
Vd1p  sd1p  0  pwl(
+ 0p {0}  1010p {0}  1050p {vdd}  2510p {vdd}  2550p {0}  4010p {0}
+ 4050p {vdd}  4510p {vdd}  4550p {0}  5510p {0}  5550p {vdd}  6010p {vdd}
+ 6050p {0}  7010p {0}  7050p {vdd}  8010p {vdd}  8050p {0}  8510p {0}
+ 8550p {vdd}  9510p {vdd}  9550p {0}  10010p {0}  10050p {vdd}  10510p {vdd}
+ 10550p {0}  11010p {0}  11050p {vdd}  12010p {vdd}  12050p {0}  12510p {0}
+ 12550p {vdd}  14510p {vdd}  14550p {0}  15010p {0}  15050p {vdd}  16010p {vdd}
+ 16050p {0}  17510p {0}  17550p {vdd}  18510p {vdd}  18550p {0}  19010p {0}
+ 19050p {vdd}  19510p {vdd}  19550p {0}  20510p {0}  20550p {vdd}  21010p {vdd}
+ 21050p {0}  21510p {0}  21550p {vdd}  23010p {vdd}  23050p {0}  23510p {0}
+ 23550p {vdd}  25010p {vdd}  25050p {0}  26010p {0}  26050p {vdd}  27010p {vdd}
+ 27050p {0}  28010p {0}  28050p {vdd}  28510p {vdd}  28550p {0}  29010p {0}
+ 29050p {vdd}  29510p {vdd}  29550p {0}  30010p {0}  30050p {vdd}  30510p {vdd}
+ 30550p {0}  31010p {0}  31050p {vdd})
Vd1n  sd1n  0  pwl(
+ 0p {vdd}  1010p {vdd}  1050p {0}  2510p {0}  2550p {vdd}  4010p {vdd}
+ 4050p {0}  4510p {0}  4550p {vdd}  5510p {vdd}  5550p {0}  6010p {0}
+ 6050p {vdd}  7010p {vdd}  7050p {0}  8010p {0}  8050p {vdd}  8510p {vdd}
+ 8550p {0}  9510p {0}  9550p {vdd}  10010p {vdd}  10050p {0}  10510p {0}
+ 10550p {vdd}  11010p {vdd}  11050p {0}  12010p {0}  12050p {vdd}  12510p {vdd}
+ 12550p {0}  14510p {0}  14550p {vdd}  15010p {vdd}  15050p {0}  16010p {0}
+ 16050p {vdd}  17510p {vdd}  17550p {0}  18510p {0}  18550p {vdd}  19010p {vdd}
+ 19050p {0}  19510p {0}  19550p {vdd}  20510p {vdd}  20550p {0}  21010p {0}
+ 21050p {vdd}  21510p {vdd}  21550p {0}  23010p {0}  23050p {vdd}  23510p {vdd}
+ 23550p {0}  25010p {0}  25050p {vdd}  26010p {vdd}  26050p {0}  27010p {0}
+ 27050p {vdd}  28010p {vdd}  28050p {0}  28510p {0}  28550p {vdd}  29010p {vdd}
+ 29050p {0}  29510p {0}  29550p {vdd}  30010p {vdd}  30050p {0}  30510p {0}
+ 30550p {vdd}  31010p {vdd}  31050p {0})

Rckp  sckp  ickp  100
Rckn  sckn  ickn  100
Rd0p  sd0p  id0p  100
Rd0n  sd0n  id0n  100
Rd1p  sd1p  id1p  100
Rd1n  sd1n  id1n  100

* ---------------------------------------------------------------------------
* Data path
* ---------------------------------------------------------------------------
Xpd0   id0p  id0n  vdd  d0p  d0n  bd0  vdd  prevss  tx_predrv
Xpd1   id1p  id1n  vdd  d1p  d1n  bd1  vdd  prevss  tx_predrv
Xpck   ickp  ickn  vdd  ckp  ckn  bck  vdd  prevss  tx_predrv
Xterm  d0p  d0n  d1p  d1n  ckp  ckn  vterm  vss  tx_gate_term
Xsel   d0p  d0n  d1p  d1n  ckp  ckn  padp  padn  bsel  mode  vsel  selvss  tx_select

* ---------------------------------------------------------------------------
* Forwarded clock: same select, d0 held high and d1 low
* ---------------------------------------------------------------------------
Rfckp   sckp  fickp  100
Rfckn   sckn  fickn  100
Rfhigh  vdd   fhigh  100
Rflow   vss   flow   100
Xfd0    fhigh  flow   vdd  fd0p  fd0n  bfd0  vdd  vss  tx_predrv
Xfd1    flow   fhigh  vdd  fd1p  fd1n  bfd1  vdd  vss  tx_predrv
Xfck    fickp  fickn  vdd  fckp  fckn  bfck  vdd  vss  tx_predrv
Xfterm  fd0p  fd0n  fd1p  fd1n  fckp  fckn  vdd  vss  tx_gate_term
Xfsel   fd0p  fd0n  fd1p  fd1n  fckp  fckn  fpadp  fpadn  bfsel  mode  vdd  vss  tx_select

* ---------------------------------------------------------------------------
* Pads, 10 ps of lossless 50 ohm route, far-end termination
* ---------------------------------------------------------------------------
* The lines set no time-step breakpoints of their own (rel=10), as in the
* timing bench. A line repeats each sharp slope change one delay later, and a
* repeated corner that lands a rounding error from another breakpoint stops
* the run on a 1.25e-24 s time step (seen at 10 ps, and at 10.3 ps at tt).
Cpadp    padp   vss  200f
Cpadn    padn   vss  200f
Troutep  padp   0    farp   0  z0=50  td=10.3p  rel=10
Trouten  padn   0    farn   0  z0=50  td=10.3p  rel=10
Cfarp    farp   vss  200f
Cfarn    farn   vss  200f
XRfarp   vdd    farp  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
XRfarn   vdd    farn  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2

Cfpadp   fpadp  vss  200f
Cfpadn   fpadn  vss  200f
Tfroutep fpadp  0    ffarp  0  z0=50  td=10.3p  rel=10
Tfrouten fpadn  0    ffarn  0  z0=50  td=10.3p  rel=10
Cffarp   ffarp  vss  200f
Cffarn   ffarn  vss  200f
XRffarp  vdd    ffarp  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
XRffarn  vdd    ffarn  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2

.control
set num_threads=1
save v(padp) v(padn) v(fpadp) v(fpadn) v(d0p) v(d0n) v(d1p) v(d1n) v(ckp) v(ckn)
+ v(id0p) v(sd0p) v(ickp) v(sckp) i(vmselvss) i(vmprevss) i(vmtermvdd) i(vmselvdd)
tran 1p 33500p
linearize v(padp) v(padn) v(fpadp) v(fpadn) v(d0p) v(d0n) v(d1p) v(d1n) v(ckp) v(ckn)
+ v(id0p) v(sd0p) v(ickp) v(sckp) i(vmselvss) i(vmprevss) i(vmtermvdd) i(vmselvdd)

* ---------------------------------------------------------------------------
* Pattern window, samples every 1 ps
* ---------------------------------------------------------------------------
let first = 1500
let last = 33000

* ---------------------------------------------------------------------------
* Pattern and settled levels at the pads, sampled in each bit
* ---------------------------------------------------------------------------
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0
+ 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0
+ 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
+ 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1
+ 0 1
let diff = v(padp) - v(padn)
let k = 0
let pattern_errors = 0
let ones = 0
let high = 0
let low = 0
let phigh = 0
let plow = 0
let nhigh = 0
let nlow = 0
while k lt length(bits)
  let at = 1000 + k * 250 + 215
  let pattern_errors = pattern_errors + ((diff[at] gt 0) ne bits[k])
  let ones = ones + bits[k]
  let high = high + diff[at] * bits[k]
  let low = low + diff[at] * (1 - bits[k])
  let phigh = phigh + v(padp)[at] * bits[k]
  let plow = plow + v(padp)[at] * (1 - bits[k])
  let nhigh = nhigh + v(padn)[at] * (1 - bits[k])
  let nlow = nlow + v(padn)[at] * bits[k]
  let k = k + 1
end
let zeros = length(bits) - ones
let high = high / ones
let low = low / zeros
let phigh = phigh / ones
let plow = plow / zeros
let nhigh = nhigh / zeros
let nlow = nlow / ones
let pad_swing_mvppd = 1000 * (high - low)
let window = diff[$&first,$&last]
let pad_peak_mvppd = 1000 * (vecmax(window) - vecmin(window))
let d10 = low + 0.1 * (high - low)
let d50 = low + 0.5 * (high - low)
let d90 = low + 0.9 * (high - low)

* ---------------------------------------------------------------------------
* Dips inside runs: clock edges where the bit does not change
* ---------------------------------------------------------------------------
* The select's stack nodes recharge at every clock crossing, which takes the
* current from the pads for a few tens of ps even when the bit repeats.
let k = 1
let run_dip = 0
while k lt length(bits)
  if bits[k] eq bits[k - 1]
    let start = 1000 + k * 250
    let stop = start + 200
    let sense = 2 * bits[k] - 1
    let w = sense * diff[$&start,$&stop]
    let settled = high * bits[k] - low * (1 - bits[k])
    let dip = settled - vecmin(w)
    let run_dip = run_dip + (dip - run_dip) * (dip gt run_dip)
  end
  let k = k + 1
end
let run_dip_mv = 1000 * run_dip

* ---------------------------------------------------------------------------
* Edges: 10-90 % times and 50 % crossings, from the source clock edge
* ---------------------------------------------------------------------------
* Each window holds one edge and ends before the next can start, so the
* count of samples below (or above) a threshold gives its crossing time.
compose edges values 2750p 4250p 4500p 5750p 6250p 7250p 7500p 7750p 8000p 8750p 9750p 10250p 10500p 11250p
+ 11500p 11750p 12250p 12750p 13500p 13750p 14000p 14250p 14500p 15000p 16250p 16500p 16750p 17750p 18500p 19250p
+ 19500p 20000p 20250p 20750p 21250p 21500p 22000p 22250p 22500p 22750p 23250p 23500p 24500p 24750p 25250p 26000p
+ 26500p 26750p 27000p 27500p 27750p 28000p 28750p 29000p 29750p 30250p 30750p 31250p 31500p 31750p 32000p 32250p
+ 32500p
compose sense values (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1)
+ (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1)
+ (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1)
+ (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1) (-1) (1)
+ (-1)
compose clockrise values 0 0 1 0 0 0 1 0 1 0 0 0 1 0
+ 1 0 0 0 1 0 1 0 1 1 0 1 0 0 1 0
+ 1 1 0 0 0 1 1 0 1 0 0 1 1 0 0 1
+ 1 0 1 1 0 1 0 1 0 0 0 0 1 0 1 0
+ 1
let span = 250
let count = length(edges)
let k = 0
let incomplete = 0
let rise_sum = 0
let rise_n = 0
let rise_max = 0
let fall_sum = 0
let fall_n = 0
let fall_max = 0
let serise_sum = 0
let sefall_sum = 0
let cross_rise = 0
let cross_fall = 0
let cross_ckrise = 0
let ckrise_n = 0
let cross_ckfall = 0
while k lt count
  let start = floor(edges[k] / 1p)
  let stop = start + span
  let w = diff[$&start,$&stop]
  let p = v(padp)[$&start,$&stop]
  let q = v(padn)[$&start,$&stop]
  let size = length(w)
  if sense[k] gt 0
    let incomplete = incomplete + (w[0] gt d10) + (w[span] lt d90)
    let t10 = mean(w lt d10) * size
    let t50 = mean(w lt d50) * size
    let t90 = mean(w lt d90) * size
    let edge = t90 - t10
    let rise_sum = rise_sum + edge
    let rise_n = rise_n + 1
    let rise_max = rise_max + (edge - rise_max) * (edge gt rise_max)
    let cross_rise = cross_rise + t50
    let pr = mean(p lt (plow + 0.9 * (phigh - plow))) - mean(p lt (plow + 0.1 * (phigh - plow)))
    let qf = mean(q gt (nlow + 0.1 * (nhigh - nlow))) - mean(q gt (nlow + 0.9 * (nhigh - nlow)))
    let serise_sum = serise_sum + pr * size
    let sefall_sum = sefall_sum + qf * size
  else
    let incomplete = incomplete + (w[0] lt d90) + (w[span] gt d10)
    let t90 = mean(w gt d90) * size
    let t50 = mean(w gt d50) * size
    let t10 = mean(w gt d10) * size
    let edge = t10 - t90
    let fall_sum = fall_sum + edge
    let fall_n = fall_n + 1
    let fall_max = fall_max + (edge - fall_max) * (edge gt fall_max)
    let cross_fall = cross_fall + t50
    let pf = mean(p gt (plow + 0.1 * (phigh - plow))) - mean(p gt (plow + 0.9 * (phigh - plow)))
    let qr = mean(q lt (nlow + 0.9 * (nhigh - nlow))) - mean(q lt (nlow + 0.1 * (nhigh - nlow)))
    let serise_sum = serise_sum + qr * size
    let sefall_sum = sefall_sum + pf * size
  end
  if clockrise[k] gt 0
    let cross_ckrise = cross_ckrise + t50
    let ckrise_n = ckrise_n + 1
  else
    let cross_ckfall = cross_ckfall + t50
  end
  let k = k + 1
end
if incomplete gt 0
  echo "Error: an edge window did not start or end settled"
end
let rise_ps = rise_sum / rise_n
let fall_ps = fall_sum / fall_n
let rise_max_ps = rise_max
let fall_max_ps = fall_max
let edge_asymmetry_ps = rise_ps - fall_ps
let se_rise_ps = serise_sum / count
let se_fall_ps = sefall_sum / count
let se_asymmetry_ps = se_rise_ps - se_fall_ps
let delay_rise_ps = cross_rise / rise_n
let delay_fall_ps = cross_fall / fall_n
let delay_ckrise_ps = cross_ckrise / ckrise_n
let delay_ckfall_ps = cross_ckfall / (count - ckrise_n)

* ---------------------------------------------------------------------------
* Gate swing at the select, in the middle of each selected half cycle
* ---------------------------------------------------------------------------
* Taken where the select uses it, so kicks from the stack at the clock edges
* and any unsettled data are left in.
let k = 0
let data_min = 10
let clock_min = 10
while k lt 64
  let at = 1000 + k * 500 + 200
  let value = abs(v(d0p)[at] - v(d0n)[at])
  let data_min = data_min + (value - data_min) * (value lt data_min)
  let value = abs(v(ckp)[at] - v(ckn)[at])
  let clock_min = clock_min + (value - clock_min) * (value lt clock_min)
  let at = at + 250
  let value = abs(v(d1p)[at] - v(d1n)[at])
  let data_min = data_min + (value - data_min) * (value lt data_min)
  let value = abs(v(ckp)[at] - v(ckn)[at])
  let clock_min = clock_min + (value - clock_min) * (value lt clock_min)
  let k = k + 1
end
let data_gate_swing_mv = 1000 * data_min
let clock_gate_swing_mv = 1000 * clock_min
let gate_swing_mv = data_gate_swing_mv + (clock_gate_swing_mv - data_gate_swing_mv) * (clock_gate_swing_mv lt data_gate_swing_mv)

* ---------------------------------------------------------------------------
* Supply currents, mean over the pattern
* ---------------------------------------------------------------------------
let window = i(vmselvss)[$&first,$&last]
let select_ma = 1000 * mean(window)
let window = i(vmselvdd)[$&first,$&last]
let select_vdd_pin_ma = 1000 * mean(window)
let window = i(vmprevss)[$&first,$&last]
let predrivers_ma = 1000 * mean(window)
let window = i(vmtermvdd)[$&first,$&last]
let gate_term_ma = 1000 * mean(window)

* ---------------------------------------------------------------------------
* Input charge of one data input and one clock input, through 100 ohm
* ---------------------------------------------------------------------------
let start = 5750
let stop = start + 250
let window = (v(sd0p)[$&start,$&stop] - v(id0p)[$&start,$&stop]) / 100
let charge_rise = mean(window) * length(window) * 1p
let step_rise = v(id0p)[stop] - v(id0p)[start]
let start = 6250
let stop = start + 250
let window = (v(sd0p)[$&start,$&stop] - v(id0p)[$&start,$&stop]) / 100
let charge_fall = mean(window) * length(window) * 1p
let step_fall = v(id0p)[stop] - v(id0p)[start]
let cin_data_ff = 1e15 * (charge_rise / step_rise + charge_fall / step_fall) / 2
let start = 970
let stop = start + 240
let window = (v(sckp)[$&start,$&stop] - v(ickp)[$&start,$&stop]) / 100
let charge_rise = mean(window) * length(window) * 1p
let step_rise = v(ickp)[stop] - v(ickp)[start]
let start = 1220
let stop = start + 240
let window = (v(sckp)[$&start,$&stop] - v(ickp)[$&start,$&stop]) / 100
let charge_fall = mean(window) * length(window) * 1p
let step_fall = v(ickp)[stop] - v(ickp)[start]
let cin_clock_ff = 1e15 * (charge_rise / step_rise + charge_fall / step_fall) / 2

* ---------------------------------------------------------------------------
* Forwarded clock at its pads
* ---------------------------------------------------------------------------
let forward = v(fpadp) - v(fpadn)
let k = 0
let forward_high = 0
let forward_low = 0
while k lt 64
  let at = 1000 + k * 500 + 200
  let forward_high = forward_high + forward[at]
  let at = at + 250
  let forward_low = forward_low + forward[at]
  let k = k + 1
end
let forward_swing_mvppd = 1000 * (forward_high - forward_low) / 64
let start = 1000
let stop = start + 29999
let window = forward[$&start,$&stop]
let forward_duty_pct = 100 * mean(window gt 0)
let stop = start + 250
let window = forward[$&start,$&stop]
let forward_delay_ps = mean(window lt 0) * length(window)

print pad_swing_mvppd
print pad_peak_mvppd
print rise_ps
print fall_ps
print rise_max_ps
print fall_max_ps
print edge_asymmetry_ps
print se_rise_ps
print se_fall_ps
print se_asymmetry_ps
print delay_rise_ps
print delay_fall_ps
print delay_ckrise_ps
print delay_ckfall_ps
print pattern_errors
print run_dip_mv
print data_gate_swing_mv
print clock_gate_swing_mv
print gate_swing_mv
print select_ma
print select_vdd_pin_ma
print predrivers_ma
print gate_term_ma
print cin_data_ff
print cin_clock_ff
print forward_swing_mvppd
print forward_duty_pct
print forward_delay_ps
.endc
.end
