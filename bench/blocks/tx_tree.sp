* ---------------------------------------------------------------------------
* tx_tree.sp    16:2 tree, retimers and clock replica at 4 Gb/s
* ---------------------------------------------------------------------------
.include build/corners/tt.spice
.include spice/tx_mux2.spice
.include spice/tx_tree16.spice
.include spice/tx_retimer.spice
.include spice/tx_clkrep.spice
.include spice/cmos_div2.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* phase: ck1g edges after the ck2g rise. launch: word change after the ck250
* rise. divider: one divider's delay, used only to place the words.
.param phase=10p
.param launch=1n
.param start=1n
.param divider=0.3n

* ---------------------------------------------------------------------------
* Supplies, one per block group
* ---------------------------------------------------------------------------
Vtree  vdd_tree  0  {vdd}
Vret   vdd_ret   0  {vdd}
Vrep   vdd_rep   0  {vdd}
Vdiv   vdd_div   0  {vdd}

* ---------------------------------------------------------------------------
* Clocks, CMOS behind 50 ohm, 30 ps edges
* ---------------------------------------------------------------------------
Vck2g   sck2g   0  pulse(0 {vdd} {start-15p} 30p 30p 220p 500p)
Vck2gb  sck2gb  0  pulse({vdd} 0 {start-15p} 30p 30p 220p 500p)
Rck2g   sck2g   ck2g   50
Rck2gb  sck2gb  ck2gb  50
Vck1g   sck1g   0  pulse(0 {vdd} {start+phase-15p} 30p 30p 470p 1n)
Vck1gb  sck1gb  0  pulse({vdd} 0 {start+phase-15p} 30p 30p 470p 1n)
Rck1g   sck1g   ck1g   50
Rck1gb  sck1gb  ck1gb  50

* ---------------------------------------------------------------------------
* Dividers with the slice's loads
* ---------------------------------------------------------------------------
* The other seven wires' tree pins (8 fF per tx_mux2 clock pin, txdig_pins bench)
* with their 8 fF spines, and 300 um of route at 0.2 fF/um.
Xdiv500  ck1g   ck1gb   ck500  ck500b  vdd_div  0  cmos_div2
Xdiv250  ck500  ck500b  ck250  ck250b  vdd_div  0  cmos_div2
Xdiv125  ck250  ck250b  ck125  ck125b  vdd_div  0  cmos_div2
Cslice500   ck500   0  340f
Cslice500b  ck500b  0  340f
Cslice250   ck250   0  560f
Cslice250b  ck250b  0  560f
Clogic125   ck125   0  20f
Clogic125b  ck125b  0  20f

* The dividers start in either phase. The bench sets one, so that the words can
* be placed after the ck250 rise: ck500 and ck250 start low and rise first.
.ic v(Xdiv500.slave)=0 v(Xdiv500.slave_b)={vdd} v(Xdiv250.slave)=0 v(Xdiv250.slave_b)={vdd}

* ---------------------------------------------------------------------------
* Words, behind 500 ohm with 50 ps edges
* ---------------------------------------------------------------------------
* 8 PRBS7 words, one every 4 ns, bit i on d[i]. Word k changes launch
* after the ck250 rise k+1.
Vd0  sd0  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+8n-25p} {1*vdd}
+ {start+phase+2*divider+launch+8n+25p} {0*vdd}  {start+phase+2*divider+launch+24n-25p} {0*vdd}  {start+phase+2*divider+launch+24n+25p} {1*vdd}  {start+phase+2*divider+launch+28n-25p} {1*vdd}
+ {start+phase+2*divider+launch+28n+25p} {0*vdd})
Rd0  sd0  d0  500
Vd1  sd1  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+4n-25p} {1*vdd}
+ {start+phase+2*divider+launch+4n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd})
Rd1  sd1  d1  500
Vd2  sd2  0  pwl(
+ 0 0  {start+phase+2*divider+launch+8n-25p} {0*vdd}  {start+phase+2*divider+launch+8n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+24n-25p} {0*vdd}  {start+phase+2*divider+launch+24n+25p} {1*vdd}  {start+phase+2*divider+launch+28n-25p} {1*vdd}
+ {start+phase+2*divider+launch+28n+25p} {0*vdd})
Rd2  sd2  d2  500
Vd3  sd3  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+8n-25p} {1*vdd}
+ {start+phase+2*divider+launch+8n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd}  {start+phase+2*divider+launch+28n-25p} {1*vdd}
+ {start+phase+2*divider+launch+28n+25p} {0*vdd})
Rd3  sd3  d3  500
Vd4  sd4  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+4n-25p} {1*vdd}
+ {start+phase+2*divider+launch+4n+25p} {0*vdd}  {start+phase+2*divider+launch+8n-25p} {0*vdd}  {start+phase+2*divider+launch+8n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+20n-25p} {0*vdd}  {start+phase+2*divider+launch+20n+25p} {1*vdd})
Rd4  sd4  d4  500
Vd5  sd5  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+8n-25p} {1*vdd}
+ {start+phase+2*divider+launch+8n+25p} {0*vdd}  {start+phase+2*divider+launch+12n-25p} {0*vdd}  {start+phase+2*divider+launch+12n+25p} {1*vdd}  {start+phase+2*divider+launch+16n-25p} {1*vdd}
+ {start+phase+2*divider+launch+16n+25p} {0*vdd})
Rd5  sd5  d5  500
Vd6  sd6  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+24n-25p} {0*vdd}  {start+phase+2*divider+launch+24n+25p} {1*vdd}  {start+phase+2*divider+launch+28n-25p} {1*vdd}
+ {start+phase+2*divider+launch+28n+25p} {0*vdd})
Rd6  sd6  d6  500
Vd7  sd7  0  pwl(
+ 0 0  {start+phase+2*divider+launch+4n-25p} {0*vdd}  {start+phase+2*divider+launch+4n+25p} {1*vdd}  {start+phase+2*divider+launch+8n-25p} {1*vdd}
+ {start+phase+2*divider+launch+8n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd}  {start+phase+2*divider+launch+24n-25p} {1*vdd}
+ {start+phase+2*divider+launch+24n+25p} {0*vdd}  {start+phase+2*divider+launch+28n-25p} {0*vdd}  {start+phase+2*divider+launch+28n+25p} {1*vdd})
Rd7  sd7  d7  500
Vd8  sd8  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+4n-25p} {1*vdd}
+ {start+phase+2*divider+launch+4n+25p} {0*vdd}  {start+phase+2*divider+launch+8n-25p} {0*vdd}  {start+phase+2*divider+launch+8n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd}  {start+phase+2*divider+launch+24n-25p} {1*vdd}
+ {start+phase+2*divider+launch+24n+25p} {0*vdd}  {start+phase+2*divider+launch+28n-25p} {0*vdd}  {start+phase+2*divider+launch+28n+25p} {1*vdd})
Rd8  sd8  d8  500
Vd9  sd9  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd}  {start+phase+2*divider+launch+24n-25p} {1*vdd}
+ {start+phase+2*divider+launch+24n+25p} {0*vdd})
Rd9  sd9  d9  500
Vd10  sd10  0  pwl(
+ 0 0  {start+phase+2*divider+launch+4n-25p} {0*vdd}  {start+phase+2*divider+launch+4n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd}  {start+phase+2*divider+launch+20n-25p} {1*vdd}
+ {start+phase+2*divider+launch+20n+25p} {0*vdd}  {start+phase+2*divider+launch+28n-25p} {0*vdd}  {start+phase+2*divider+launch+28n+25p} {1*vdd})
Rd10  sd10  d10  500
Vd11  sd11  0  pwl(
+ 0 0  {start+phase+2*divider+launch+4n-25p} {0*vdd}  {start+phase+2*divider+launch+4n+25p} {1*vdd}  {start+phase+2*divider+launch+16n-25p} {1*vdd}
+ {start+phase+2*divider+launch+16n+25p} {0*vdd}  {start+phase+2*divider+launch+20n-25p} {0*vdd}  {start+phase+2*divider+launch+20n+25p} {1*vdd})
Rd11  sd11  d11  500
Vd12  sd12  0  pwl(
+ 0 0  {start+phase+2*divider+launch+8n-25p} {0*vdd}  {start+phase+2*divider+launch+8n+25p} {1*vdd}  {start+phase+2*divider+launch+16n-25p} {1*vdd}
+ {start+phase+2*divider+launch+16n+25p} {0*vdd}  {start+phase+2*divider+launch+24n-25p} {0*vdd}  {start+phase+2*divider+launch+24n+25p} {1*vdd}  {start+phase+2*divider+launch+28n-25p} {1*vdd}
+ {start+phase+2*divider+launch+28n+25p} {0*vdd})
Rd12  sd12  d12  500
Vd13  sd13  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+4n-25p} {1*vdd}
+ {start+phase+2*divider+launch+4n+25p} {0*vdd}  {start+phase+2*divider+launch+8n-25p} {0*vdd}  {start+phase+2*divider+launch+8n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd}  {start+phase+2*divider+launch+16n-25p} {0*vdd}  {start+phase+2*divider+launch+16n+25p} {1*vdd})
Rd13  sd13  d13  500
Vd14  sd14  0  pwl(
+ 0 0  {start+phase+2*divider+launch+0n-25p} {0*vdd}  {start+phase+2*divider+launch+0n+25p} {1*vdd}  {start+phase+2*divider+launch+12n-25p} {1*vdd}
+ {start+phase+2*divider+launch+12n+25p} {0*vdd})
Rd14  sd14  d14  500
Vd15  sd15  0  pwl(
+ 0 0  {start+phase+2*divider+launch+4n-25p} {0*vdd}  {start+phase+2*divider+launch+4n+25p} {1*vdd}  {start+phase+2*divider+launch+8n-25p} {1*vdd}
+ {start+phase+2*divider+launch+8n+25p} {0*vdd}  {start+phase+2*divider+launch+28n-25p} {0*vdd}  {start+phase+2*divider+launch+28n+25p} {1*vdd})
Rd15  sd15  d15  500

* ---------------------------------------------------------------------------
* Tree, retimers and replica
* ---------------------------------------------------------------------------
Xtree  d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+      ck1g ck1gb ck500 ck500b ck250 ck250b tree0 tree1 vdd_tree 0 tx_tree16
Xret0  tree0  ck2gb  ck2g   q0  q0b  vdd_ret  0  tx_retimer
Xret1  tree1  ck2g   ck2gb  q1  q1b  vdd_ret  0  tx_retimer
Xrep   ck2g   ck2gb  outp   outn     vdd_rep  0  tx_clkrep

* pre-driver inputs, about 20 fF of gate charge each, with margin
Cq0    q0    0  30f
Cq0b   q0b   0  30f
Cq1    q1    0  30f
Cq1b   q1b   0  30f
Coutp  outp  0  30f
Coutn  outn  0  30f

.tran 5p 45n

.control
set num_threads=1
run
let vh = v(vdd_tree)[0] / 2

* serial bits: q0's retimer launches at each ck2g fall and q1's at each rise.
* Bit m is read 400 ps after its launch, from q0 for even m and q1 for odd m.
let dq0 = v(q0) - v(q0b)
let dq1 = v(q1) - v(q1b)
meas tran fall0 when v(ck2g)=$&vh fall=2
let reads = 164
let got = vector(reads) * 0
let m = 0
while m < reads
  let at = fall0 + 400p + 250p * m
  let half = floor(m / 2)
  if m - 2 * half > 0.5
    meas tran level find dq1 at=$&at
  else
    meas tran level find dq0 at=$&at
  end
  let bit = (level + abs(level)) / (2 * abs(level) + 1e-12)
  let got[m] = bit
  let m = m + 1
end
compose expect values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
+ 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
+ 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
+ 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
+ 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
+ 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1
let bits = length(expect)

* the words appear in order at one latency: find it, then count
let fewest = bits
let latency = -1
let offset = 0
while offset < reads - bits
  let last = offset + bits - 1
  let wrong = bits * mean(abs(got[offset,last] - expect))
  if wrong < fewest
    let fewest = wrong
    let latency = offset
  end
  let offset = offset + 1
end
let bit_errors = floor(fewest + 0.5)
let bits_right = bits - bit_errors
print bits bits_right bit_errors latency

* word launch against the ck250 rise that precedes it
meas tran rise250 when v(ck250)=$&vh rise=1
meas tran change when v(d0)=$&vh rise=1
let launch_ps = (change - rise250) * 1e12
print launch_ps

* tree outputs against the ck2g rise before them (changes only)
let earliest_ps = 1000
let latest_ps = -1000
let n = 8
while n < 86
  let edge = 1n + 500p * n
  let before = edge - 150p
  let after = edge + 350p
  foreach node tree0 tree1
    meas tran va find v($node) at=$&before
    meas tran vb find v($node) at=$&after
    if (va - vh) * (vb - vh) < 0
      meas tran moved when v($node)=$&vh cross=1 from=$&before to=$&after
      let delay = (moved - edge) * 1e12
      if delay < earliest_ps
        let earliest_ps = delay
      end
      if delay > latest_ps
        let latest_ps = delay
      end
    end
  end
  let n = n + 1
end
print earliest_ps latest_ps

* supply current over four word periods, mA
meas tran itree avg i(Vtree) from=20n to=36n
meas tran iret avg i(Vret) from=20n to=36n
meas tran irep avg i(Vrep) from=20n to=36n
meas tran idiv avg i(Vdiv) from=20n to=36n
let tree_ma = -itree * 1e3
let retimers_ma = -iret * 1e3
let replica_ma = -irep * 1e3
let dividers_ma = -idiv * 1e3
print tree_ma retimers_ma replica_ma dividers_ma
.endc

.end
