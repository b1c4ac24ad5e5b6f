* ---------------------------------------------------------------------------
* deskew.sp    deskew delay at every code, step and range
* ---------------------------------------------------------------------------
.include spice/rx_term.spice
.include spice/rx_clkrcv.spice
.include spice/rx_deskew.spice
.include spice/rx_sampler.spice
.include spice/rx_latch.spice
.include spice/cmos_div2.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsupply  vdd      0      {vdd}
iref     vdd      ibrcv  100u
ieven    vdd      ibeven 100u
iodd     vdd      ibodd  100u

* ---------------------------------------------------------------------------
* Forwarded clock at the pads, 400 mVppd with 30 ps edges through 50 ohm
* ---------------------------------------------------------------------------
* The line holds several periods. For the first run tagon is 1, and the
* tag sources hold the clock high from its fourth rise to its fifth fall, so
* the last high pulse longer than a period marks one edge through the line.
.param low = {vdd - 0.4}
vclkp    regp     0      pulse({low} {vdd} 100p 30p 30p 220p 500p)
vclkn    regn     0      pulse({vdd} {low} 100p 30p 30p 220p 500p)
btagp    srcp     regp   v = v(tagon) * pwl(time, 0, 0, 1.85e-9, 0, 1.88e-9, 0.4, 2.1e-9, 0.4, 2.13e-9, 0, 1, 0)
btagn    srcn     regn   v = -v(tagon) * pwl(time, 0, 0, 1.85e-9, 0, 1.88e-9, 0.4, 2.1e-9, 0.4, 2.13e-9, 0, 1, 0)
vtagon   tagon    0      0
rsrcp    srcp     padp   50
rsrcn    srcn     padn   50
cpadp    padp     0      200f
cpadn    padn     0      200f

xterm    padp padn vdd 0 rx_term
xrcv     padp padn ck ckb ibrcv vdd 0 rx_clkrcv

* ---------------------------------------------------------------------------
* Shared clock nets, as the lane loads them
* ---------------------------------------------------------------------------
* About 300 um of met2 across the slice as a pi section, and the input
* stages of the other seven deskew lines at its far end as gate copies.
cckwa    ck       0      30f
rckw     ck       ckfar  75
cckwb    ckfar    0      30f
xckn     0   ckfar  0   0    sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  m=7
xckp     vdd ckfar  vdd vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1  m=7

cckbwa   ckb      0      30f
rckbw    ckb      ckbfar 75
cckbwb   ckbfar   0      30f
xckbn    0   ckbfar 0   0    sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  m=7
xckbp    vdd ckbfar vdd vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1  m=7

* ---------------------------------------------------------------------------
* Deskew line under test
* ---------------------------------------------------------------------------
ecode0   code0    0      vdd 0  0
ecode1   code1    0      vdd 0  0
ecode2   code2    0      vdd 0  0
ecode3   code3    0      vdd 0  0
ecode4   code4    0      vdd 0  0
ecode5   code5    0      vdd 0  0

xdsk     ck ckb code0 code1 code2 code3 code4 code5 dck dckb vdd 0 rx_deskew

* ---------------------------------------------------------------------------
* The wire's clock loads
* ---------------------------------------------------------------------------
* Both samplers, the even stream's latch and the first divider, wired as in
* the receive wire. The samplers hold a steady one at their inputs.
vdatap   datap    0      {vdd}
vdatan   datan    0      {vdd - 0.2}
xeven    datap datan dck dckb 0 0 0 0 0 0 0 qe qeb ibeven vdd 0 rx_sampler
xodd     datap datan dckb dck 0 0 0 0 0 0 0 qo qob ibodd vdd 0 rx_sampler
xlatch   qe dck dckb qel vdd 0 rx_latch
xdivide  dck dckb ck1g ck1gb vdd 0 cmos_div2

* The divider's own load in the 2:16 tree: the first demux stage, the
* second divider and the spine, as gate copies.
cspine   ck1g     0      4f
cspineb  ck1gb    0      4f
xd1n1    0   ck1g   0   0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  m=5
xd1n2    0   ck1g   0   0    sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  m=4
xd1p1    vdd ck1g   vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  m=6
xd1p2    vdd ck1g   vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=1  m=1
xd1bn1   0   ck1gb  0   0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  m=6
xd1bn2   0   ck1gb  0   0    sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  m=2
xd1bp1   vdd ck1gb  vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  m=5
xd1bp2   vdd ck1gb  vdd vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  nf=1  m=1
xd1bp3   vdd ck1gb  vdd vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1  m=6

* ---------------------------------------------------------------------------
* Starting point
* ---------------------------------------------------------------------------
* The receiver's coupled inverters start at their trip point. A hint towards
* the clock's first level shortened a trial start at ss from 12.3 to 9.0 CPU s.
.nodeset v(ck)=0 v(ckb)={vdd} v(xrcv.in3p)={vdd} v(xrcv.in3n)=0 v(xrcv.in2p)=0 v(xrcv.in2n)={vdd}

.control
set num_threads=1
save v(padp) v(padn) v(dck) v(dckb) v(vdd)

* ---------------------------------------------------------------------------
* Settings
* ---------------------------------------------------------------------------
* Against a 4 ps step limit, 8 ps moved single delays by about 1 ps and
* steps by up to 0.5 ps (codes 0 to 3 at ss).
set grid   = 8e-12
set margin = 4e-10
set codes  = 64
set failed = 0

* ---------------------------------------------------------------------------
* Tagged run at code 0
* ---------------------------------------------------------------------------
* The tag's fall at dck gives the line's delay to within the pairing window
* of the sweep below. The ISI of the tag itself does not reach the sweep.
alter vtagon dc = 1
tran $grid 7e-9 0 $grid
let half = 0.5 * v(vdd)
let pad = v(padp) - v(padn)
let pin_tag = -1
meas tran pin_tag when pad=0 fall=1 td=2.2e-9
let tag_down = -1
let after = pin_tag
let more = pin_tag gt 0
while more
  let out_up = -1
  meas tran out_up when v(dck)=half rise=1 td=$&after
  let out_down = -1
  meas tran out_down when v(dck)=half fall=1 td=$&out_up
  if (out_up lt 0) + (out_down lt 0) gt 0
    break
  end
  if out_down - out_up gt 500p
    let tag_down = out_down
  end
  let after = out_down
  let more = out_down + 700p lt 7e-9
end
if (pin_tag lt 0) + (tag_down lt 0) + (out_up lt 0) + (out_down lt 0) gt 0
  echo "error: the tag did not pass the line at code 0"
  set failed = 1
else
  let estimate = (tag_down - pin_tag) * 1e12
  set est0 = $&estimate
  set est1 = $&estimate
  set est2 = $&estimate
  set est3 = $&estimate
  set est4 = $&estimate
  let stop_at = 3.4e-9 + tag_down - pin_tag + $margin
  set stop = $&stop_at
end
destroy all
alter vtagon dc = 0

* ---------------------------------------------------------------------------
* Sweep, one run per code
* ---------------------------------------------------------------------------
* Each run starts from its own operating point and the seventh cycle at the
* pads is taken. At ss and code 63 its rise still lies about 5 ps short of
* the settled delay, so the sixth rise is taken too and the largest change
* between the two cycles is printed (8.5 ps at ss, under 0.5 ps at tt and
* ff). Every output edge is the first one after its pad edge plus the last
* code's delay less 200 ps, and it must land within 250 ps of that delay, so
* a step of more than about 200 ps stops the sweep instead of slipping a
* period.
set code     = 0
set step_ps  = 0
set smallest = 1e3
set settle   = 0
if $failed eq 1
  set codes = 0
end
while $code lt $codes
  let size = $code
  let bit  = floor(size / 1)  - 2 * floor(size / 2)
  alter ecode0 gain = $&bit
  let bit  = floor(size / 2)  - 2 * floor(size / 4)
  alter ecode1 gain = $&bit
  let bit  = floor(size / 4)  - 2 * floor(size / 8)
  alter ecode2 gain = $&bit
  let bit  = floor(size / 8)  - 2 * floor(size / 16)
  alter ecode3 gain = $&bit
  let bit  = floor(size / 16) - 2 * floor(size / 32)
  alter ecode4 gain = $&bit
  let bit  = floor(size / 32) - 2 * floor(size / 64)
  alter ecode5 gain = $&bit
  tran $grid $stop 0 $grid
  let half = 0.5 * v(vdd)
  let pad = v(padp) - v(padn)

  * pad crossings, sixth and seventh cycle
  let pin_up6 = -1
  meas tran pin_up6 when pad=0 rise=1 td=2.5e-9
  let pin_up = -1
  meas tran pin_up when pad=0 rise=1 td=3.0e-9
  let pin_down = -1
  meas tran pin_down when pad=0 fall=1 td=3.25e-9
  let bad = (pin_up6 lt 0) + (pin_up lt 0) + (pin_down lt 0)

  * output edges near their estimates
  let look = pin_up + ($est0 - 200) * 1e-12
  let dck_up = -1
  meas tran dck_up when v(dck)=half rise=1 td=$&look
  let look = pin_down + ($est1 - 200) * 1e-12
  let dck_down = -1
  meas tran dck_down when v(dck)=half fall=1 td=$&look
  let look = pin_down + ($est2 - 200) * 1e-12
  let dckb_up = -1
  meas tran dckb_up when v(dckb)=half rise=1 td=$&look
  let look = pin_up + ($est3 - 200) * 1e-12
  let dckb_down = -1
  meas tran dckb_down when v(dckb)=half fall=1 td=$&look
  let look = pin_up6 + ($est4 - 200) * 1e-12
  let dck_up6 = -1
  meas tran dck_up6 when v(dck)=half rise=1 td=$&look
  let bad = bad + (dck_up lt 0) + (dck_down lt 0) + (dckb_up lt 0) + (dckb_down lt 0) + (dck_up6 lt 0)

  * delays in ps
  let rise_ps      = (dck_up - pin_up) * 1e12
  let fall_ps      = (dck_down - pin_down) * 1e12
  let comp_rise_ps = (dckb_up - pin_down) * 1e12
  let comp_fall_ps = (dckb_down - pin_up) * 1e12
  let rise6_ps     = (dck_up6 - pin_up6) * 1e12
  let bad = bad + (rise_ps - $est0 gt 250) + (fall_ps - $est1 gt 250) + (comp_rise_ps - $est2 gt 250)
  let bad = bad + (comp_fall_ps - $est3 gt 250) + (rise6_ps - $est4 gt 250)
  if bad gt 0
    echo "error: code $code, an edge is missing or outside its pairing window"
    set failed = 1
    break
  end
  echo code $code rise_ps $&rise_ps fall_ps $&fall_ps comp_rise_ps $&comp_rise_ps comp_fall_ps $&comp_fall_ps

  * largest and smallest step, each edge against its own previous code
  if $code gt 0
    let change  = rise_ps - $est0
    let biggest = abs(change)
    let least   = change
    let change  = fall_ps - $est1
    let biggest = biggest + (abs(change) - biggest) * (abs(change) gt biggest)
    let least   = least + (change - least) * (change lt least)
    let change  = comp_rise_ps - $est2
    let biggest = biggest + (abs(change) - biggest) * (abs(change) gt biggest)
    let least   = least + (change - least) * (change lt least)
    let change  = comp_fall_ps - $est3
    let biggest = biggest + (abs(change) - biggest) * (abs(change) gt biggest)
    let least   = least + (change - least) * (change lt least)
    let step_now  = $step_ps
    let step_now  = step_now + (biggest - step_now) * (biggest gt step_now)
    set step_ps   = $&step_now
    let small_now = $smallest
    let small_now = small_now + (least - small_now) * (least lt small_now)
    set smallest  = $&small_now
  else
    set first0 = $&rise_ps
    set first1 = $&fall_ps
    set first2 = $&comp_rise_ps
    set first3 = $&comp_fall_ps
  end
  let moved = abs(rise_ps - rise6_ps)
  let settle_now = $settle
  let settle_now = settle_now + (moved - settle_now) * (moved gt settle_now)
  set settle = $&settle_now
  set est0 = $&rise_ps
  set est1 = $&fall_ps
  set est2 = $&comp_rise_ps
  set est3 = $&comp_fall_ps
  set est4 = $&rise6_ps

  * next run ends 400 ps after this code's last edge left the line
  let latest = fall_ps + (comp_rise_ps - fall_ps) * (comp_rise_ps gt fall_ps)
  let next = pin_down + latest * 1e-12 + $margin
  set stop = $&next
  destroy all
  let code = $code + 1
  set code = $&code
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The range is the smallest of the four edges' spans from code 0 to code 63.
* A failed sweep prints no figure.
if $failed eq 1
  echo "error: the deskew sweep stopped at code $code"
else
  let span     = $est0 - $first0
  let range_ps = span
  let span     = $est1 - $first1
  let range_ps = range_ps + (span - range_ps) * (span lt range_ps)
  let span     = $est2 - $first2
  let range_ps = range_ps + (span - range_ps) * (span lt range_ps)
  let span     = $est3 - $first3
  let range_ps = range_ps + (span - range_ps) * (span lt range_ps)
  let step_ps          = $step_ps
  let smallest_step_ps = $smallest
  let delay_code0_ps   = $first0
  let delay_code63_ps  = $est0
  let settle_ps        = $settle
  let codes_measured   = $code
  print step_ps
  print range_ps
  print smallest_step_ps
  print delay_code0_ps
  print delay_code63_ps
  print settle_ps
  print codes_measured
end
.endc
.end
