* ---------------------------------------------------------------------------
* rx_timing.sp    receive data changes against first demux captures
* ---------------------------------------------------------------------------
.include spice/rx_term.spice
.include spice/rx_clkrcv.spice
.include spice/rx_clock.spice
.include spice/rx_deskew.spice
.include spice/rx_sampler.spice
.include spice/rx_latch.spice
.include spice/rx_demux2.spice
.include spice/cmos_div2.spice
.include spice/rx_tree16.spice
.include spice/rx_wire.spice

* swing: open-circuit drop of each data side, 150 mV gives the specified
* minimum eye of 150 mVppd at the sampler input
.param swing = 0.15
.param clock = 0.4

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vvdd    vdd   0  {vdd}
Vvss    vss   0  0
Ircv    vdd   ibc   100u
Ieven0  vdd   ibe0  100u
Iodd0   vdd   ibo0  100u
Ieven1  vdd   ibe1  100u
Iodd1   vdd   ibo1  100u
Ieven2  vdd   ibe2  100u
Iodd2   vdd   ibo2  100u

* ---------------------------------------------------------------------------
* Forwarded clock, 2 GHz behind 50 ohm with 30 ps edges
* ---------------------------------------------------------------------------
Vclkp   sckp  0  pulse({vdd} {vdd - clock} 100p 30p 30p 220p 500p)
Vclkn   sckn  0  pulse({vdd - clock} {vdd} 100p 30p 30p 220p 500p)
Rclkp   sckp  ckpadp  50
Rclkn   sckn  ckpadn  50
Cclkp   ckpadp  vss  200f
Cclkn   ckpadn  vss  200f
Xclock  ckpadp ckpadn rck rckb ibc vdd vss rx_clock

* the slice's other five deskew lines, input stages only
.subckt deskew_input a vdd vss
xn1  y  a  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1  y  a  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xn2  z  y  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2  z  y  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends deskew_input

Xloadp1  rck   vdd vss deskew_input
Xloadp2  rck   vdd vss deskew_input
Xloadp3  rck   vdd vss deskew_input
Xloadp4  rck   vdd vss deskew_input
Xloadp5  rck   vdd vss deskew_input
Xloadn1  rckb  vdd vss deskew_input
Xloadn2  rckb  vdd vss deskew_input
Xloadn3  rckb  vdd vss deskew_input
Xloadn4  rckb  vdd vss deskew_input
Xloadn5  rckb  vdd vss deskew_input

* ---------------------------------------------------------------------------
* Data at the pads, PRBS7 at 4 Gb/s behind 50 ohm with 40 ps edges
* ---------------------------------------------------------------------------
* Bits 62 to 95 of PRBS7 from the all-ones state, ten changes on each
* stream. Bit n spans 6.5 ns + n UI + lead, where the control block sets each
* wire's lead so that even bits are centred on its dck rise and odd bits on
* its fall, as training would place them.
.func pattern(t) = pwl(t,
+ 0p, 1, 6730p, 1, 6770p, 0, 7480p, 0, 7520p, 1, 7730p, 1, 7770p, 0, 8230p, 0, 8270p, 1, 8480p, 1,
+ 8520p, 0, 8980p, 0, 9020p, 1, 9480p, 1, 9520p, 0, 9730p, 0, 9770p, 1, 10230p, 1, 10270p, 0,
+ 10480p, 0, 10520p, 1, 10730p, 1, 10770p, 0, 10980p, 0, 11020p, 1, 11480p, 1, 11520p, 0,
+ 11730p, 0, 11770p, 1, 12730p, 1, 12770p, 0, 12980p, 0, 13020p, 1, 13480p, 1, 13520p, 0,
+ 14230p, 0, 14270p, 1, 14730p, 1, 14770p, 0, 15250p, 0)

Vlead0  lead0  0  0
Vlead1  lead1  0  0
Vlead2  lead2  0  0
Bdp0    sdp0   0  v = {vdd - swing} + {swing} * pattern(time - v(lead0))
Bdn0    sdn0   0  v = {vdd} - {swing} * pattern(time - v(lead0))
Bdp1    sdp1   0  v = {vdd - swing} + {swing} * pattern(time - v(lead1))
Bdn1    sdn1   0  v = {vdd} - {swing} * pattern(time - v(lead1))
Bdp2    sdp2   0  v = {vdd - swing} + {swing} * pattern(time - v(lead2))
Bdn2    sdn2   0  v = {vdd} - {swing} * pattern(time - v(lead2))
Rdp0    sdp0  padp0  50
Rdn0    sdn0  padn0  50
Rdp1    sdp1  padp1  50
Rdn1    sdn1  padn1  50
Rdp2    sdp2  padp2  50
Rdn2    sdn2  padn2  50
Cdp0    padp0  vss  200f
Cdn0    padn0  vss  200f
Cdp1    padp1  vss  200f
Cdn1    padn1  vss  200f
Cdp2    padp2  vss  200f
Cdn2    padn2  vss  200f

* ---------------------------------------------------------------------------
* Wires at the lowest, middle and highest deskew code, trims at zero
* ---------------------------------------------------------------------------
Xw0  padp0 padn0 rck rckb vss vss vss vss vss vss
+    vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+    a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 ack250
+    ibe0 ibo0 vdd vss rx_wire
Xw1  padp1 padn1 rck rckb vss vss vss vss vss vdd
+    vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+    b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 bck250
+    ibe1 ibo1 vdd vss rx_wire
Xw2  padp2 padn2 rck rckb vdd vdd vdd vdd vdd vdd
+    vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+    c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cck250
+    ibe2 ibo2 vdd vss rx_wire

.control
set num_threads=1
set deskewed = ".dck"
set divided = ".xtree.ck1g"
* KLU halves the time of a step. The shunts let it factor the trim DACs'
* idle nodes at the operating point.
option klu
option rshunt=1e12
save v(vdd) v(xw0.dck) v(xw1.dck) v(xw2.dck) v(xw0.qel) v(xw1.qel) v(xw2.qel)
+ v(xw0.qo) v(xw1.qo) v(xw2.qo) v(xw0.xtree.ck1g) v(xw1.xtree.ck1g) v(xw2.xtree.ck1g)

* ---------------------------------------------------------------------------
* Each wire's dck phase, data leads
* ---------------------------------------------------------------------------
* The slowest line (code 63 at ss) passes its first edge at about 5.1 ns.
* The run pauses at 6 ns, before the first data change, to set the leads.
stop when time > 6n
tran 1p 16.8n 0 20p
let vh = v(vdd)[0] / 2
let missing = 0
let k = 0
foreach wire xw0 xw1 xw2
  let rise = -1
  meas tran rise when v($wire$deskewed)=$&vh rise=LAST from=4.5n
  let missing = missing + (rise lt 4.5n)
  let offset = rise - 6.625n
  let lead = offset - 500p * floor(offset / 500p)
  alter vlead$&k dc = $&lead
  let k = k + 1
end
set missing = "$&missing"
delete all
resume

* ---------------------------------------------------------------------------
* Data changes at the first demux inputs
* ---------------------------------------------------------------------------
* Every change at the stage 1 inputs (the latched even stream and the odd
* stream) should follow a dck fall. Its capturing edge is the ck1g edge that
* the next dck rise makes, and the edge before is the one that the dck rise
* before that fall made. The change must come after the one and before the
* other. Changes are counted from the first data change to the end of the
* pattern on a 1 ps grid.
linearize
let vh = v(vdd)[0] / 2
let bad = $missing
let from = 6.5n
let to = 16.1n
let first = 6500
let last = 16100
let steps = last - first
let before = steps - 1
let setup_ps = 1000
let hold_ps = 1000
let margins = vector(3) * 0
let changes = 0
let fewest = 1000
let k = 0
foreach wire xw0 xw1 xw2
  let wire_setup = 1000
  foreach stream .qel .qo
    let level = v($wire$stream) gt vh
    let above = level[$&first,$&last]
    let crossings = floor(steps * mean(abs(above[1,$&steps] - above[0,$&before])) + 0.5)
    let fewest = fewest + (crossings - fewest) * (crossings lt fewest)
    let j = 1
    while j le crossings
      let change = -1
      let fall = -1
      let next_rise = -1
      let capture = -1
      let rise = -1
      let previous = -1
      meas tran change when v($wire$stream)=$&vh cross=$&j from=$&from to=$&to
      let window = change - 600p
      meas tran fall when v($wire$deskewed)=$&vh fall=LAST from=$&window to=$&change
      meas tran next_rise when v($wire$deskewed)=$&vh rise=1 from=$&fall
      meas tran capture when v($wire$divided)=$&vh cross=1 from=$&next_rise
      let window = fall - 600p
      meas tran rise when v($wire$deskewed)=$&vh rise=LAST from=$&window to=$&fall
      meas tran previous when v($wire$divided)=$&vh cross=1 from=$&rise
      let bad = bad + (change lt 0) + (fall lt 0) + (next_rise lt 0) + (capture lt 0) + (rise lt 0) + (previous lt 0)
      let early = (capture - change) * 1e12
      let late = (change - previous) * 1e12
      let setup_ps = setup_ps + (early - setup_ps) * (early lt setup_ps)
      let hold_ps = hold_ps + (late - hold_ps) * (late lt hold_ps)
      let wire_setup = wire_setup + (early - wire_setup) * (early lt wire_setup)
      let changes = changes + 1
      let j = j + 1
    end
  end
  let margins[k] = wire_setup
  let k = k + 1
end

* A missing crossing or a stream with too few changes prints no figure
let failed = (bad gt 0) + (fewest lt 10)
if failed gt 0
  echo "Error: a clock or data crossing was not found, or a stream changed fewer than 10 times"
else
  let capture_margin_ps = setup_ps
  let hold_margin_ps = hold_ps
  let capture_margin_code0_ps = margins[0]
  let capture_margin_code32_ps = margins[1]
  let capture_margin_code63_ps = margins[2]
  let changes_measured = changes
  print capture_margin_ps
  print hold_margin_ps
  print capture_margin_code0_ps
  print capture_margin_code32_ps
  print capture_margin_code63_ps
  print changes_measured
end
rusage totiter traniter tranpoints trantime
.endc
.end
