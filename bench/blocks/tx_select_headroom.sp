* ---------------------------------------------------------------------------
* tx_select_headroom.sp    select stack headroom and gate swing
* ---------------------------------------------------------------------------
.include spice/tx_predrv.spice
.include spice/tx_gate_term.spice
.include spice/tx_select.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vvdd   vdd  0  {vdd}
Vvss   vss  0  0
Ibsel  vdd  bsel  100u
Ibd0   vdd  bd0   100u
Ibd1   vdd  bd1   100u
Ibck   vdd  bck   100u

* ---------------------------------------------------------------------------
* Static CMOS levels behind 100 ohm
* ---------------------------------------------------------------------------
Vd0p  sd0p  0  {vdd}
Vd0n  sd0n  0  0
Vd1p  sd1p  0  0
Vd1n  sd1n  0  {vdd}
Vckp  sckp  0  {vdd}
Vckn  sckn  0  0
Rd0p  sd0p  id0p  100
Rd0n  sd0n  id0n  100
Rd1p  sd1p  id1p  100
Rd1n  sd1n  id1n  100
Rckp  sckp  ickp  100
Rckn  sckn  ickn  100
Ven   sen   0  {vdd}
Ren   sen   en    100
Vmode smode 0  {vdd}
Rmode smode mode  100

* ---------------------------------------------------------------------------
* Pre-drivers, gate terminations and select
* ---------------------------------------------------------------------------
Xpd0   id0p  id0n  en   d0p  d0n  bd0  vdd  vss  tx_predrv
Xpd1   id1p  id1n  en   d1p  d1n  bd1  vdd  vss  tx_predrv
Xpck   ickp  ickn  vdd  ckp  ckn  bck  vdd  vss  tx_predrv
Xterm  d0p  d0n  d1p  d1n  ckp  ckn  vdd  vss  tx_gate_term
Xsel   d0p  d0n  d1p  d1n  ckp  ckn  padp  padn  bsel  mode  vdd  vss  tx_select


* ---------------------------------------------------------------------------
* Replicas for the saturation voltages
* ---------------------------------------------------------------------------
* The drawn select is simulated as its extraction, one device per finger under
* new names, so its devices cannot be probed by name. Each replica copies the
* gate, drain and source voltages of one select device through unit
* controlled sources and gives that device's saturation voltage and current.
* The replicas draw nothing from the circuit.
Ed0pd  rd0pd  0  padn  0  1
Ed0pg  rd0pg  0  d0p  0  1
Ed0ps  rd0ps  0  xsel.s0  0  1
Xrd0p  rd0pd  rd0pg  rd0ps  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40
Ed0nd  rd0nd  0  padp  0  1
Ed0ng  rd0ng  0  d0n  0  1
Ed0ns  rd0ns  0  xsel.s0  0  1
Xrd0n  rd0nd  rd0ng  rd0ns  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40
Ed1pd  rd1pd  0  padn  0  1
Ed1pg  rd1pg  0  d1p  0  1
Ed1ps  rd1ps  0  xsel.s1  0  1
Xrd1p  rd1pd  rd1pg  rd1ps  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40
Ed1nd  rd1nd  0  padp  0  1
Ed1ng  rd1ng  0  d1n  0  1
Ed1ns  rd1ns  0  xsel.s1  0  1
Xrd1n  rd1nd  rd1ng  rd1ns  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40
Eckpd  rckpd  0  xsel.s0  0  1
Eckpg  rckpg  0  ckp  0  1
Eckps  rckps  0  xsel.tail  0  1
Xrckp  rckpd  rckpg  rckps  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40
Ecknd  rcknd  0  xsel.s1  0  1
Eckng  rckng  0  ckn  0  1
Eckns  rckns  0  xsel.tail  0  1
Xrckn  rcknd  rckng  rckns  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40
* The tail's two halves: the one on ibias, and the switched one on tailb.
Etaild    rtaild    0  xsel.tail   0  1
Etailg    rtailg    0  bsel        0  1
Etails    rtails    0  vss         0  1
Xrtail    rtaild    rtailg   rtails  vss  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5   nf=79
Eswitch   rswitch   0  xsel.tailb  0  1
Xrswitch  rtaild    rswitch  rtails  vss  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5   nf=79

* ---------------------------------------------------------------------------
* Far end: receiver termination and pad capacitance
* ---------------------------------------------------------------------------
XRfarp  vdd  padp  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
XRfarn  vdd  padn  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
Cpadp   padp  vss  400f
Cpadn   padn  vss  400f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Static states: clock high or low, selected data one or zero, then idle
* ---------------------------------------------------------------------------
* Results are kept in variables because every op opens a new plot. Device
* parameters are saved as well, since an unsaved one reads the device's last
* state instead of the plot's.
save v(vdd) v(vss) v(padp) v(padn) v(d0p) v(d0n) v(d1p) v(d1n) v(ckp) v(ckn)
+    v(xsel.s0) v(xsel.s1) v(xsel.tail)
save @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[id]         @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrswitch.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrd0p.msky130_fd_pr__nfet_01v8_lvt[vdsat]       @m.xrd0n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrd1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]       @m.xrd1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrckp.msky130_fd_pr__nfet_01v8_lvt[vdsat]       @m.xrckn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds]   @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds]   @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds]   @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* clock high, d0 = 1: d0p, ckp and tail conduct
op
unlet value
let value = v(vdd)
set supply = $&value
unlet value
let value = 1000 * (@m.xrtail.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrswitch.msky130_fd_pr__nfet_01v8_lvt[id])
set tail_ma = $&value
unlet value
let value = 1000 * @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set tail_vdsat_mv = $&value
unlet value
let value = 1000 * @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[id]
set predrv_ma = $&value
unlet value
let value = (v(padn) - v(xsel.s0)) - @m.xrd0p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set data1 = $&value
unlet value
let value = (v(xsel.s0) - v(xsel.tail)) - @m.xrckp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set clock1 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set tail1 = $&value
unlet value
let value = abs(v(d0p) - v(d0n))
set dswing1 = $&value
unlet value
let value = abs(v(ckp) - v(ckn))
set cswing1 = $&value
unlet value
let value = v(padp) - v(padn)
set pad1 = $&value
unlet value
let value = @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd01 = $&value
unlet value
let value = @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd11 = $&value
unlet value
let value = @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pck1 = $&value

* clock high, d0 = 0: d0n, ckp and tail conduct
alter vd0p dc = 0
alter vd0n dc = $supply
op
unlet value
let value = (v(padp) - v(xsel.s0)) - @m.xrd0n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set data2 = $&value
unlet value
let value = (v(xsel.s0) - v(xsel.tail)) - @m.xrckp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set clock2 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set tail2 = $&value
unlet value
let value = abs(v(d0p) - v(d0n))
set dswing2 = $&value
unlet value
let value = abs(v(ckp) - v(ckn))
set cswing2 = $&value
unlet value
let value = v(padp) - v(padn)
set pad2 = $&value
unlet value
let value = @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd02 = $&value
unlet value
let value = @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd12 = $&value
unlet value
let value = @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pck2 = $&value

* clock low, d1 = 1: d1p, ckn and tail conduct
alter vckp dc = 0
alter vckn dc = $supply
alter vd1p dc = $supply
alter vd1n dc = 0
op
unlet value
let value = (v(padn) - v(xsel.s1)) - @m.xrd1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set data3 = $&value
unlet value
let value = (v(xsel.s1) - v(xsel.tail)) - @m.xrckn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set clock3 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set tail3 = $&value
unlet value
let value = abs(v(d1p) - v(d1n))
set dswing3 = $&value
unlet value
let value = abs(v(ckp) - v(ckn))
set cswing3 = $&value
unlet value
let value = v(padp) - v(padn)
set pad3 = $&value
unlet value
let value = @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd03 = $&value
unlet value
let value = @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd13 = $&value
unlet value
let value = @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pck3 = $&value

* clock low, d1 = 0: d1n, ckn and tail conduct
alter vd1p dc = 0
alter vd1n dc = $supply
op
unlet value
let value = (v(padp) - v(xsel.s1)) - @m.xrd1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set data4 = $&value
unlet value
let value = (v(xsel.s1) - v(xsel.tail)) - @m.xrckn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set clock4 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set tail4 = $&value
unlet value
let value = abs(v(d1p) - v(d1n))
set dswing4 = $&value
unlet value
let value = abs(v(ckp) - v(ckn))
set cswing4 = $&value
unlet value
let value = v(padp) - v(padn)
set pad4 = $&value
unlet value
let value = @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd0.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd04 = $&value
unlet value
let value = @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpd1.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pd14 = $&value
unlet value
let value = @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpck.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pck4 = $&value

* electrical idle: data pre-driver tails off, both data pairs split the tail
alter ven dc = 0
op
unlet value
let value = 1000 * (v(padp) - v(padn))
set idle_pad_mv = $&value
unlet value
let value = 1000 * (v(d0p) - v(d0n))
set idle_gate_mv = $&value

* ---------------------------------------------------------------------------
* 4 mA mode: the same four states with mode low
* ---------------------------------------------------------------------------
alter ven dc = $supply
alter vmode dc = 0

* clock high, d0 = 1
alter vckp dc = $supply
alter vckn dc = 0
alter vd0p dc = $supply
alter vd0n dc = 0
alter vd1p dc = 0
alter vd1n dc = $supply
op
unlet value
let value = 1000 * (@m.xrtail.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrswitch.msky130_fd_pr__nfet_01v8_lvt[id])
set low_tail_ma = $&value
unlet value
let value = 1e6 * @m.xrswitch.msky130_fd_pr__nfet_01v8_lvt[id]
set low_off_ua = $&value
unlet value
let value = (v(padn) - v(xsel.s0)) - @m.xrd0p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_data1 = $&value
unlet value
let value = (v(xsel.s0) - v(xsel.tail)) - @m.xrckp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_clock1 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_tail1 = $&value
unlet value
let value = v(padp) - v(padn)
set low_pad1 = $&value

* clock high, d0 = 0
alter vd0p dc = 0
alter vd0n dc = $supply
op
unlet value
let value = (v(padp) - v(xsel.s0)) - @m.xrd0n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_data2 = $&value
unlet value
let value = (v(xsel.s0) - v(xsel.tail)) - @m.xrckp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_clock2 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_tail2 = $&value
unlet value
let value = v(padp) - v(padn)
set low_pad2 = $&value

* clock low, d1 = 1
alter vckp dc = 0
alter vckn dc = $supply
alter vd1p dc = $supply
alter vd1n dc = 0
op
unlet value
let value = (v(padn) - v(xsel.s1)) - @m.xrd1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_data3 = $&value
unlet value
let value = (v(xsel.s1) - v(xsel.tail)) - @m.xrckn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_clock3 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_tail3 = $&value
unlet value
let value = v(padp) - v(padn)
set low_pad3 = $&value

* clock low, d1 = 0
alter vd1p dc = 0
alter vd1n dc = $supply
op
unlet value
let value = (v(padp) - v(xsel.s1)) - @m.xrd1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_data4 = $&value
unlet value
let value = (v(xsel.s1) - v(xsel.tail)) - @m.xrckn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_clock4 = $&value
unlet value
let value = (v(xsel.tail) - v(vss)) - @m.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set low_tail4 = $&value
unlet value
let value = v(padp) - v(padn)
set low_pad4 = $&value

* ---------------------------------------------------------------------------
* Worst of the four states
* ---------------------------------------------------------------------------
compose data values ($data1) ($data2) ($data3) ($data4)
compose clock values ($clock1) ($clock2) ($clock3) ($clock4)
compose tail values ($tail1) ($tail2) ($tail3) ($tail4)
compose swing values ($dswing1) ($dswing2) ($dswing3) ($dswing4) ($cswing1) ($cswing2) ($cswing3) ($cswing4)
compose pad values ($pad1) ($pad2) ($pad3) ($pad4)
compose predrv values ($pd01) ($pd11) ($pck1) ($pd02) ($pd12) ($pck2) ($pd03) ($pd13) ($pck3) ($pd04) ($pd14) ($pck4)
let headroom_data_mv   = 1000 * vecmin(data)
let headroom_clock_mv  = 1000 * vecmin(clock)
let headroom_tail_mv   = 1000 * vecmin(tail)
let gate_swing_mv      = 1000 * vecmin(swing)
let pad_swing_mvppd    = 1000 * (vecmax(pad) - vecmin(pad))
let headroom_predrv_mv = 1000 * vecmin(predrv)
let tail_ma            = $tail_ma
let tail_vdsat_mv      = $tail_vdsat_mv
let predrv_ma          = $predrv_ma
let idle_pad_mv        = $idle_pad_mv
let idle_gate_mv       = $idle_gate_mv

compose low_data values ($low_data1) ($low_data2) ($low_data3) ($low_data4)
compose low_clock values ($low_clock1) ($low_clock2) ($low_clock3) ($low_clock4)
compose low_tail values ($low_tail1) ($low_tail2) ($low_tail3) ($low_tail4)
compose low_pad values ($low_pad1) ($low_pad2) ($low_pad3) ($low_pad4)
let headroom_data_4ma_mv  = 1000 * vecmin(low_data)
let headroom_clock_4ma_mv = 1000 * vecmin(low_clock)
let headroom_tail_4ma_mv  = 1000 * vecmin(low_tail)
let pad_swing_4ma_mvppd   = 1000 * (vecmax(low_pad) - vecmin(low_pad))
let tail_4ma_ma           = $low_tail_ma
let tail_off_4ma_ua       = $low_off_ua
let tail_ratio_pct        = 100 * tail_4ma_ma / tail_ma
print headroom_data_mv
print headroom_clock_mv
print headroom_tail_mv
print gate_swing_mv
print pad_swing_mvppd
print headroom_predrv_mv
print tail_ma
print tail_vdsat_mv
print predrv_ma
print idle_pad_mv
print idle_gate_mv
print headroom_data_4ma_mv
print headroom_clock_4ma_mv
print headroom_tail_4ma_mv
print pad_swing_4ma_mvppd
print tail_4ma_ma
print tail_off_4ma_ua
print tail_ratio_pct
.endc
.end
