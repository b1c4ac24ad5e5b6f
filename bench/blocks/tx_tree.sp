* ---------------------------------------------------------------------------
* tx_tree.sp    16:2 tree and retimers on the slice's clock path
* ---------------------------------------------------------------------------
.include spice/bias.spice
.include spice/tx_clkbuf.spice
.include spice/tx_cml_div2.spice
.include spice/cml2cmos.spice
.include spice/cmos_div2.spice
.include spice/tx_clock.spice
.include spice/tx_mux2.spice
.include spice/tx_tree16.spice
.include spice/tx_retimer.spice
.include spice/tx_clkrep.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* words: first change of the word sources. The launch stages below pass each
* word on at the next ck250 rise, so the words follow the dividers' start
* phase. Rises fall 33 to 366 ps after a 500 ps step of the forwarded clock
* at ff to ss, so the sources change 450 ps after a step, 84 ps clear of both.
.param words=8.45n

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vclk   vdd_clk   0  {vdd}
Vtree  vdd_tree  0  {vdd}
Vret   vdd_ret   0  {vdd}
Vrep   vdd_rep   0  {vdd}
Vbias  vdd_bias  0  {vdd}
Iref   vdd_bias  iref  100u

* the diode of another block's tail mirror
.subckt ibias_input in vss
XMd       in        in        vss       vss       sky130_fd_pr__nfet_01v8  w=1.83  l=0.5   nf=1  ad=0.2562  as=0.3934  pd=2.11  ps=3.175  m=4
Cwire     in        vss       30f
.ends ibias_input

Xbias  iref ibbuf ibdiv ib2g ib1g ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vdd_bias 0 bias
Xib4   ib4   0  ibias_input
Xib5   ib5   0  ibias_input
Xib6   ib6   0  ibias_input
Xib7   ib7   0  ibias_input
Xib8   ib8   0  ibias_input
Xib9   ib9   0  ibias_input
Xib10  ib10  0  ibias_input
Xib11  ib11  0  ibias_input
Xib12  ib12  0  ibias_input
Xib13  ib13  0  ibias_input
Xib14  ib14  0  ibias_input
Xib15  ib15  0  ibias_input

* ---------------------------------------------------------------------------
* Forwarded 2 GHz clock, 50 ohm per side, 30 ps edges, vdd and vdd - 0.4 V
* ---------------------------------------------------------------------------
Vckcm  ckcm  0     {vdd-0.2}
Vckhi  ckhi  ckcm  pulse(0 0.2 0 30p 30p 220p 500p)
Vcklo  cksp  ckhi  pulse(0 -0.2 250p 30p 30p 220p 500p)
Ecken  cksn  ckcm  ckcm  cksp  1
Rckp   cksp  ckinp  50
Rckn   cksn  ckinn  50

* ---------------------------------------------------------------------------
* Clock path as in the slice
* ---------------------------------------------------------------------------
Xclk   ckinp ckinn ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b
+      ibbuf ibdiv ib2g ib1g vdd_clk 0 tx_clock
Clogic125   ck125   0  20f
Clogic125b  ck125b  0  20f

* The CML divider starts from a small imbalance and the CMOS dividers in a set
* phase (ck500 and ck250 low, rising first), so the words can be placed.
.ic v(xclk.xdiv.q1p)={vdd-0.24} v(xclk.xdiv.q1n)={vdd-0.26} v(xclk.xdiv.q2p)={vdd-0.24} v(xclk.xdiv.q2n)={vdd-0.26}
+   v(xclk.xd500.slave)=0 v(xclk.xd500.slave_b)={vdd} v(xclk.xd250.slave)=0 v(xclk.xd250.slave_b)={vdd}

* ---------------------------------------------------------------------------
* The other seven wires and the forwarded-clock replica
* ---------------------------------------------------------------------------
* Gate loads as bench/loads.py counts them in tx_wire for the lane, each behind
* 300 um of route. The clock edges at the tree then match the lane's, which are
* about three times slower than an ideal 30 ps source at ss.
.subckt other_wires ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b vdd vss
Cck2ga         ck2g      vss       30f
Cck2gb         ck2g_far  vss       30f
Xgck2g_0       vss       ck2g_far  vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  m=7
Xgck2g_1       vss       ck2g_far  vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1  m=42
Xgck2g_2       vdd       ck2g_far  vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=7
Xgck2g_3       vdd       ck2g_far  vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  nf=1  m=7
Xgck2g_4       vdd       ck2g_far  vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=35
Cck2gba        ck2gb     vss       30f
Cck2gbb        ck2gb_far vss       30f
Xgck2gb_0      vss       ck2gb_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  nf=1  m=7
Xgck2gb_1      vss       ck2gb_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  nf=1  m=42
Xgck2gb_2      vdd       ck2gb_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=7
Xgck2gb_3      vdd       ck2gb_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  nf=1  m=7
Xgck2gb_4      vdd       ck2gb_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=35
Cck1ga         ck1g      vss       30f
Cck1gb         ck1g_far  vss       30f
Xgck1g_0       vss       ck1g_far  vss       vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  m=42
Xgck1g_1       vss       ck1g_far  vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  nf=1  m=14
Xgck1g_2       vdd       ck1g_far  vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=42
Xgck1g_3       vdd       ck1g_far  vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=28
Cck1gba        ck1gb     vss       30f
Cck1gbb        ck1gb_far vss       30f
Xgck1gb_0      vss       ck1gb_far vss       vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  m=42
Xgck1gb_1      vss       ck1gb_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  nf=1  m=14
Xgck1gb_2      vdd       ck1gb_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=42
Xgck1gb_3      vdd       ck1gb_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=28
Cck500a        ck500     vss       30f
Cck500b        ck500_far vss       30f
Xgck500_0      vss       ck500_far vss       vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  m=84
Xgck500_1      vss       ck500_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  nf=1  m=28
Xgck500_2      vdd       ck500_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=84
Xgck500_3      vdd       ck500_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=56
Cck500ba       ck500b    vss       30f
Cck500bb       ck500b_far vss       30f
Xgck500b_0     vss       ck500b_far vss       vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  m=84
Xgck500b_1     vss       ck500b_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  nf=1  m=28
Xgck500b_2     vdd       ck500b_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=84
Xgck500b_3     vdd       ck500b_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=56
Cck250a        ck250     vss       30f
Cck250b        ck250_far vss       30f
Xgck250_0      vss       ck250_far vss       vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  m=168
Xgck250_1      vss       ck250_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  nf=1  m=56
Xgck250_2      vdd       ck250_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=168
Xgck250_3      vdd       ck250_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=112
Cck250ba       ck250b    vss       30f
Cck250bb       ck250b_far vss       30f
Xgck250b_0     vss       ck250b_far vss       vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  m=168
Xgck250b_1     vss       ck250b_far vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  nf=1  m=56
Xgck250b_2     vdd       ck250b_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  nf=1  m=168
Xgck250b_3     vdd       ck250b_far vdd       vdd       sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  nf=1  m=112
.ends other_wires

Xother  ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b vdd_tree 0 other_wires
Xfwd    ck2g ck2gb fwdp fwdn vdd_rep 0 tx_clkrep
Cfwdp   fwdp  0  30f
Cfwdn   fwdn  0  30f

* ---------------------------------------------------------------------------
* Words, launched at ck250 rises, behind 500 ohm with 50 ps edges
* ---------------------------------------------------------------------------
* The dividers start in one of eight phases, set by the bias block's start-up,
* so a word source on fixed times can land on a first-level capture. A
* master-slave sample and hold takes each source at a ck250 rise, and a 600 ps
* line sets the launch, as the serialiser's flops would.
.subckt launch in ck out
Bckb    ckb    0      v=1.8-v(ck)
Smaster in     held   ckb    0      swon
Cmaster held   0      10f
Eheld   heldb  0      held   0      1
Sslave  heldb  slave  ck     0      swon
Cslave  slave  0      10f
Eslave  start  0      slave  0      1
Tline   start  0      late   0      z0=50 td=600p
Rline   late   0      50
Eout    out    0      late   0      1
.model swon sw vt=0.9 vh=0.1 ron=10 roff=1e12
.ends launch

* 8 PRBS7 words, one every 4 ns, bit i on d[i].
Vd0  wd0  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+8n-25p} {1*vdd}
+ {words+8n+25p} {0*vdd}  {words+24n-25p} {0*vdd}  {words+24n+25p} {1*vdd}  {words+28n-25p} {1*vdd}
+ {words+28n+25p} {0*vdd})
Xl0  wd0  ck250  sd0  launch
Rd0  sd0  d0  500
Vd1  wd1  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+4n-25p} {1*vdd}
+ {words+4n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd})
Xl1  wd1  ck250  sd1  launch
Rd1  sd1  d1  500
Vd2  wd2  0  pwl(
+ 0 0  {words+8n-25p} {0*vdd}  {words+8n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+24n-25p} {0*vdd}  {words+24n+25p} {1*vdd}  {words+28n-25p} {1*vdd}
+ {words+28n+25p} {0*vdd})
Xl2  wd2  ck250  sd2  launch
Rd2  sd2  d2  500
Vd3  wd3  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+8n-25p} {1*vdd}
+ {words+8n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd}  {words+28n-25p} {1*vdd}
+ {words+28n+25p} {0*vdd})
Xl3  wd3  ck250  sd3  launch
Rd3  sd3  d3  500
Vd4  wd4  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+4n-25p} {1*vdd}
+ {words+4n+25p} {0*vdd}  {words+8n-25p} {0*vdd}  {words+8n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+20n-25p} {0*vdd}  {words+20n+25p} {1*vdd})
Xl4  wd4  ck250  sd4  launch
Rd4  sd4  d4  500
Vd5  wd5  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+8n-25p} {1*vdd}
+ {words+8n+25p} {0*vdd}  {words+12n-25p} {0*vdd}  {words+12n+25p} {1*vdd}  {words+16n-25p} {1*vdd}
+ {words+16n+25p} {0*vdd})
Xl5  wd5  ck250  sd5  launch
Rd5  sd5  d5  500
Vd6  wd6  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+24n-25p} {0*vdd}  {words+24n+25p} {1*vdd}  {words+28n-25p} {1*vdd}
+ {words+28n+25p} {0*vdd})
Xl6  wd6  ck250  sd6  launch
Rd6  sd6  d6  500
Vd7  wd7  0  pwl(
+ 0 0  {words+4n-25p} {0*vdd}  {words+4n+25p} {1*vdd}  {words+8n-25p} {1*vdd}
+ {words+8n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd}  {words+24n-25p} {1*vdd}
+ {words+24n+25p} {0*vdd}  {words+28n-25p} {0*vdd}  {words+28n+25p} {1*vdd})
Xl7  wd7  ck250  sd7  launch
Rd7  sd7  d7  500
Vd8  wd8  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+4n-25p} {1*vdd}
+ {words+4n+25p} {0*vdd}  {words+8n-25p} {0*vdd}  {words+8n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd}  {words+24n-25p} {1*vdd}
+ {words+24n+25p} {0*vdd}  {words+28n-25p} {0*vdd}  {words+28n+25p} {1*vdd})
Xl8  wd8  ck250  sd8  launch
Rd8  sd8  d8  500
Vd9  wd9  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd}  {words+24n-25p} {1*vdd}
+ {words+24n+25p} {0*vdd})
Xl9  wd9  ck250  sd9  launch
Rd9  sd9  d9  500
Vd10  wd10  0  pwl(
+ 0 0  {words+4n-25p} {0*vdd}  {words+4n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd}  {words+20n-25p} {1*vdd}
+ {words+20n+25p} {0*vdd}  {words+28n-25p} {0*vdd}  {words+28n+25p} {1*vdd})
Xl10  wd10  ck250  sd10  launch
Rd10  sd10  d10  500
Vd11  wd11  0  pwl(
+ 0 0  {words+4n-25p} {0*vdd}  {words+4n+25p} {1*vdd}  {words+16n-25p} {1*vdd}
+ {words+16n+25p} {0*vdd}  {words+20n-25p} {0*vdd}  {words+20n+25p} {1*vdd})
Xl11  wd11  ck250  sd11  launch
Rd11  sd11  d11  500
Vd12  wd12  0  pwl(
+ 0 0  {words+8n-25p} {0*vdd}  {words+8n+25p} {1*vdd}  {words+16n-25p} {1*vdd}
+ {words+16n+25p} {0*vdd}  {words+24n-25p} {0*vdd}  {words+24n+25p} {1*vdd}  {words+28n-25p} {1*vdd}
+ {words+28n+25p} {0*vdd})
Xl12  wd12  ck250  sd12  launch
Rd12  sd12  d12  500
Vd13  wd13  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+4n-25p} {1*vdd}
+ {words+4n+25p} {0*vdd}  {words+8n-25p} {0*vdd}  {words+8n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd}  {words+16n-25p} {0*vdd}  {words+16n+25p} {1*vdd})
Xl13  wd13  ck250  sd13  launch
Rd13  sd13  d13  500
Vd14  wd14  0  pwl(
+ 0 0  {words+0n-25p} {0*vdd}  {words+0n+25p} {1*vdd}  {words+12n-25p} {1*vdd}
+ {words+12n+25p} {0*vdd})
Xl14  wd14  ck250  sd14  launch
Rd14  sd14  d14  500
Vd15  wd15  0  pwl(
+ 0 0  {words+4n-25p} {0*vdd}  {words+4n+25p} {1*vdd}  {words+8n-25p} {1*vdd}
+ {words+8n+25p} {0*vdd}  {words+28n-25p} {0*vdd}  {words+28n+25p} {1*vdd})
Xl15  wd15  ck250  sd15  launch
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

.tran 2p 50n 0 5p

.control
set num_threads=1
* the converters' biased inverters make the DC operating point singular
optran 0 0 0 50p 100n 0
save v(vdd_tree) v(ck2g) v(ck1g) v(ck250) v(d0) v(tree0) v(tree1) v(q0) v(q0b) v(q1) v(q1b)
+    i(vclk) i(vtree) i(vret) i(vrep)
run
let vh = v(vdd_tree)[0] / 2

* ---------------------------------------------------------------------------
* Serial bits
* ---------------------------------------------------------------------------
* q0's retimer launches at each ck2g fall and q1's at each rise. Bit m is read
* 400 ps after its launch, from q0 for even m and q1 for odd m.
let dq0 = v(q0) - v(q0b)
let dq1 = v(q1) - v(q1b)
* reading starts at 8 ns, once the converters' coupling capacitors have settled
meas tran fall0 when v(ck2g)=$&vh fall=1 td=8n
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

* ---------------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------------
* word launch against the ck250 rise before it, and its distance from the
* nearest first-level capture (ck250 fall)
meas tran change when v(d0)=$&vh rise=1
let back = change - 4n
meas tran rise250 when v(ck250)=$&vh rise=1 td=$&back
let launch_ps = (change - rise250) * 1e12
let back = change - 2n
meas tran fall250 when v(ck250)=$&vh fall=1 td=$&back
let launch_margin_ps = abs(fall250 - change) * 1e12

* ck1g rise against the nearest ck2g rise
meas tran rise1g when v(ck1g)=$&vh rise=1 td=20n
let early = rise1g - 250p
meas tran rise2g when v(ck2g)=$&vh rise=1 td=$&early
let ck1g_after_ck2g_ps = (rise1g - rise2g) * 1e12
print launch_ps launch_margin_ps ck1g_after_ck2g_ps

* The dividers' start phase sets where the words land. A word change within
* 300 ps of a capture makes the bit count meaningless, so it reads as failed.
if launch_margin_ps < 300
  let bits_right = -1
  let bit_errors = bits
end
print bits bits_right bit_errors latency

* ---------------------------------------------------------------------------
* Retimer inputs against their capturing edges
* ---------------------------------------------------------------------------
* The tree outputs move once per ck1g edge, just after a ck2g rise. Each change
* is taken against the rise nearest to it: the time after that rise is tree1's
* hold at its retimer, and the time to the next fall tree0's setup at its own.
* At ss the retimers missed captures with 89 ps of setup and kept every one
* with 120 ps, with the lane's clock edges before the ck2g delay stage.
meas tran rise2g0 when v(ck2g)=$&vh rise=1 td=$&fall0
let earliest_ps = 1000
let latest_ps = -1000
let retimer_setup_ps = 1000
let retimer_hold_ps = 1000
let changes = 0
let garbled = 0
let n = 0
while n < 70
  let edge = rise2g0 + 500p * n
  let falling = fall0 + 500p * (n + 1)
  let before = edge - 250p
  let after = edge + 250p
  foreach side 0 1
    meas tran va find v(tree$side) at=$&before
    meas tran vb find v(tree$side) at=$&after
    if (va - vh) * (vb - vh) < 0
      let moved = 0
      meas tran moved when v(tree$side)=$&vh cross=1 from=$&before to=$&after
      if moved < before
        let garbled = garbled + 1
      end
      if moved > after
        let garbled = garbled + 1
      end
      let delay = (moved - edge) * 1e12
      let setup = (falling - moved) * 1e12
      if delay < earliest_ps
        let earliest_ps = delay
      end
      if delay > latest_ps
        let latest_ps = delay
      end
      if $side < 0.5
        if setup < retimer_setup_ps
          let retimer_setup_ps = setup
        end
      else
        if delay < retimer_hold_ps
          let retimer_hold_ps = delay
        end
      end
      let changes = changes + 1
    end
  end
  let n = n + 1
end

* no change seen, or a crossing outside its window, reads as failed
if changes < 0.5
  let garbled = 1
end
if garbled > 0.5
  let retimer_setup_ps = -1000
  let retimer_hold_ps = -1000
end
print changes garbled earliest_ps latest_ps retimer_setup_ps retimer_hold_ps

* ---------------------------------------------------------------------------
* Supply current over four word periods, mA
* ---------------------------------------------------------------------------
meas tran iclk avg i(Vclk) from=30n to=46n
meas tran itree avg i(Vtree) from=30n to=46n
meas tran iret avg i(Vret) from=30n to=46n
meas tran irep avg i(Vrep) from=30n to=46n
let clock_ma = -iclk * 1e3
let tree_ma = -itree * 1e3
let retimers_ma = -iret * 1e3
let replica_ma = -irep * 1e3
print clock_ma tree_ma retimers_ma replica_ma
.endc

.end
