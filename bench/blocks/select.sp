* ---------------------------------------------------------------------------
* select.sp    drawn select's PRBS7 pad edges and mode switch
* ---------------------------------------------------------------------------
.include spice/bias.spice
.include spice/tx_predrv.spice
.include spice/tx_gate_term.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vvdd   vdd   0     {vdd}
Vvss   vss   0     0
Iref   vdd   iref  100u

* The pre-drivers take ib4 to ib6 and the select ib7, as in the lane.
* Every other output sinks into a diode so its cascode stays in saturation.
Xbias  iref  ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15  vdd  vss  bias
XMsink0   ib0   ib0   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink1   ib1   ib1   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink2   ib2   ib2   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink3   ib3   ib3   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink8   ib8   ib8   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink9   ib9   ib9   vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink10  ib10  ib10  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink11  ib11  ib11  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink12  ib12  ib12  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink13  ib13  ib13  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink14  ib14  ib14  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35
XMsink15  ib15  ib15  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35

* ---------------------------------------------------------------------------
* CMOS sources behind 100 ohm, 40 ps edges
* ---------------------------------------------------------------------------
* 2 GHz clock from t = 0, rising at every 500 ps. PRBS7 (b[n] = b[n-7] xor
* b[n-6], the serial order of prbs7() in bench/measure.py) runs for 153 bits
* from 1 ns, bit k in the clock half from 1 ns + k * 250 ps. Even bits go on
* d0 and odd bits on d1, each changing 30 ps after the clock edge that ends
* its turn. bench/edge.py fails the run unless the pads carry this sequence.
Vckp  sckp  0  pulse(0 {vdd} 0 40p 40p 210p 500p)
Vckn  sckn  0  pulse({vdd} 0 0 40p 40p 210p 500p)
Vd0p  sd0p  0  pwl(
+ 0p 0  2280p 0  2320p {vdd}  2780p {vdd}  2820p 0  3780p 0
+ 3820p {vdd}  4280p {vdd}  4320p 0  5280p 0  5320p {vdd}  6280p {vdd}
+ 6320p 0  6780p 0  6820p {vdd}  7780p {vdd}  7820p 0  8280p 0
+ 8320p {vdd}  8780p {vdd}  8820p 0  9280p 0  9320p {vdd}  10280p {vdd}
+ 10320p 0  10780p 0  10820p {vdd}  12780p {vdd}  12820p 0  13280p 0
+ 13320p {vdd}  14280p {vdd}  14320p 0  15780p 0  15820p {vdd}  16780p {vdd}
+ 16820p 0  17280p 0  17320p {vdd}  17780p {vdd}  17820p 0  18780p 0
+ 18820p {vdd}  19280p {vdd}  19320p 0  19780p 0  19820p {vdd}  21280p {vdd}
+ 21320p 0  21780p 0  21820p {vdd}  23280p {vdd}  23320p 0  24280p 0
+ 24320p {vdd}  25280p {vdd}  25320p 0  26280p 0  26320p {vdd}  26780p {vdd}
+ 26820p 0  27280p 0  27320p {vdd}  27780p {vdd}  27820p 0  28280p 0
+ 28320p {vdd}  28780p {vdd}  28820p 0  29280p 0  29320p {vdd}  32780p {vdd}
+ 32820p 0  35780p 0  35820p {vdd}  36280p {vdd}  36320p 0  38780p 0
+ 38820p {vdd})
Vd0n  sd0n  0  pwl(
+ 0p {vdd}  2280p {vdd}  2320p 0  2780p 0  2820p {vdd}  3780p {vdd}
+ 3820p 0  4280p 0  4320p {vdd}  5280p {vdd}  5320p 0  6280p 0
+ 6320p {vdd}  6780p {vdd}  6820p 0  7780p 0  7820p {vdd}  8280p {vdd}
+ 8320p 0  8780p 0  8820p {vdd}  9280p {vdd}  9320p 0  10280p 0
+ 10320p {vdd}  10780p {vdd}  10820p 0  12780p 0  12820p {vdd}  13280p {vdd}
+ 13320p 0  14280p 0  14320p {vdd}  15780p {vdd}  15820p 0  16780p 0
+ 16820p {vdd}  17280p {vdd}  17320p 0  17780p 0  17820p {vdd}  18780p {vdd}
+ 18820p 0  19280p 0  19320p {vdd}  19780p {vdd}  19820p 0  21280p 0
+ 21320p {vdd}  21780p {vdd}  21820p 0  23280p 0  23320p {vdd}  24280p {vdd}
+ 24320p 0  25280p 0  25320p {vdd}  26280p {vdd}  26320p 0  26780p 0
+ 26820p {vdd}  27280p {vdd}  27320p 0  27780p 0  27820p {vdd}  28280p {vdd}
+ 28320p 0  28780p 0  28820p {vdd}  29280p {vdd}  29320p 0  32780p 0
+ 32820p {vdd}  35780p {vdd}  35820p 0  36280p 0  36320p {vdd}  38780p {vdd}
+ 38820p 0)
Vd1p  sd1p  0  pwl(
+ 0p 0  4030p 0  4070p {vdd}  4530p {vdd}  4570p 0  7030p 0
+ 7070p {vdd}  8030p {vdd}  8070p 0  10030p 0  10070p {vdd}  10530p {vdd}
+ 10570p 0  11030p 0  11070p {vdd}  11530p {vdd}  11570p 0  13030p 0
+ 13070p {vdd}  15030p {vdd}  15070p 0  16030p 0  16070p {vdd}  16530p {vdd}
+ 16570p 0  18030p 0  18070p {vdd}  18530p {vdd}  18570p 0  19030p 0
+ 19070p {vdd}  20030p {vdd}  20070p 0  21030p 0  21070p {vdd}  22530p {vdd}
+ 22570p 0  23030p 0  23070p {vdd}  23530p {vdd}  23570p 0  24030p 0
+ 24070p {vdd}  24530p {vdd}  24570p 0  25530p 0  25570p {vdd}  28030p {vdd}
+ 28070p 0  28530p 0  28570p {vdd}  29030p {vdd}  29070p 0  31030p 0
+ 31070p {vdd}  32530p {vdd}  32570p 0  34030p 0  34070p {vdd}  34530p {vdd}
+ 34570p 0  35530p 0  35570p {vdd}  36030p {vdd}  36070p 0  37030p 0
+ 37070p {vdd}  38030p {vdd}  38070p 0  38530p 0  38570p {vdd})
Vd1n  sd1n  0  pwl(
+ 0p {vdd}  4030p {vdd}  4070p 0  4530p 0  4570p {vdd}  7030p {vdd}
+ 7070p 0  8030p 0  8070p {vdd}  10030p {vdd}  10070p 0  10530p 0
+ 10570p {vdd}  11030p {vdd}  11070p 0  11530p 0  11570p {vdd}  13030p {vdd}
+ 13070p 0  15030p 0  15070p {vdd}  16030p {vdd}  16070p 0  16530p 0
+ 16570p {vdd}  18030p {vdd}  18070p 0  18530p 0  18570p {vdd}  19030p {vdd}
+ 19070p 0  20030p 0  20070p {vdd}  21030p {vdd}  21070p 0  22530p 0
+ 22570p {vdd}  23030p {vdd}  23070p 0  23530p 0  23570p {vdd}  24030p {vdd}
+ 24070p 0  24530p 0  24570p {vdd}  25530p {vdd}  25570p 0  28030p 0
+ 28070p {vdd}  28530p {vdd}  28570p 0  29030p 0  29070p {vdd}  31030p {vdd}
+ 31070p 0  32530p 0  32570p {vdd}  34030p {vdd}  34070p 0  34530p 0
+ 34570p {vdd}  35530p {vdd}  35570p 0  36030p 0  36070p {vdd}  37030p {vdd}
+ 37070p 0  38030p 0  38070p {vdd}  38530p {vdd}  38570p 0)

Rckp  sckp  ickp  100
Rckn  sckn  ickn  100
Rd0p  sd0p  id0p  100
Rd0n  sd0n  id0n  100
Rd1p  sd1p  id1p  100
Rd1n  sd1n  id1n  100

* ---------------------------------------------------------------------------
* Pre-drivers, gate terminations and select
* ---------------------------------------------------------------------------
Xpd0   id0p  id0n  vdd  d0p  d0n  ib4  vdd  vss  tx_predrv
Xpd1   id1p  id1n  vdd  d1p  d1n  ib5  vdd  vss  tx_predrv
Xpck   ickp  ickn  vdd  ckp  ckn  ib6  vdd  vss  tx_predrv
Xterm  d0p  d0n  d1p  d1n  ckp  ckn  vdd  vss  tx_gate_term
Xsel   d0p  d0n  d1p  d1n  ckp  ckn  padp  padn  ib7  mode  vdd  selvss  tx_select
Vselvss  selvss  vss  0
* bias route to the select, as tx_wire carries it
Cwiresel  ib7  vss  30f

* ---------------------------------------------------------------------------
* Mode pin
* ---------------------------------------------------------------------------
* High (8 mA) through the pattern, low from 40 ns, once the pattern has ended
* and only the clock runs. The 4 mA run takes the opposite levels. modes=0
* leaves out both mode changes and the 4 mA run, for the 8 mA edge alone.
.param modes=1
.csparam modes={modes}
.csparam supply={vdd}
Vmode  mode  0  pwl(0 {vdd}  40n {vdd}  40.05n 0)

* ---------------------------------------------------------------------------
* Pad loads
* ---------------------------------------------------------------------------
* The row's own load, fixed at every corner, in place of the route and the
* receiver's poly termination.
Cpadp  padp  vss  200f
Cpadn  padn  vss  200f
Rpadp  vdd   padp  50
Rpadn  vdd   padn  50

.control
set num_threads=1
save v(padp) v(padn) i(vselvss) v(mode)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* 8 mA: pattern, then the mode falls
* ---------------------------------------------------------------------------
* The run starts from the DC operating point, which converges at tt, ss and
* ff without the transient fallback and matches the transient operating point.
* A 1 ps step limit moved the worst edge by 0.1 ps at tt for three times the CPU.
* The edge window of bench/edge.py opens at 5 ns, after 16 bits of the pattern.
* The 8 ns after the mode edge hold the tail's settling (2 ns at most) and a
* quiet stretch for its final value.
if modes > 0
  tran 1p 48n 0 5p
else
  tran 1p 39250p 0 5p
end
wrdata select_pads.txt v(padp) v(padn)
wrdata select_supply.txt i(vselvss) v(mode)

* ---------------------------------------------------------------------------
* 4 mA: pattern, then the mode rises
* ---------------------------------------------------------------------------
* The reference's 100 uA recharges the switched half's gate after the mode
* rises, which takes 7.5 ns at ss, so this run goes on for 30 ns.
if modes > 0
  alter @vmode[pwl] = [ 0 0 40n 0 40.05n $&supply ]
  tran 1p 70n 0 5p
  wrdata select_pads_4ma.txt v(padp) v(padn)
  wrdata select_supply_4ma.txt i(vselvss) v(mode)
end
.endc
.end
