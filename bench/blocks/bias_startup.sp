* ---------------------------------------------------------------------------
* bias_startup.sp    bias start-up from zero supplies into the slice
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
.include spice/tx_predrv.spice
.include spice/tx_gate_term.spice
.include spice/tx_select.spice
.include spice/tx_wire.spice
.include spice/tx_fwdclk.spice
.include spice/rx_term.spice
.include spice/rx_clkrcv.spice
.include spice/rx_clock.spice
.include spice/rx_deskew.spice
.include spice/rx_sampler.spice
.include spice/rx_latch.spice
.include spice/rx_demux2.spice
.include spice/rx_tree16.spice
.include spice/rx_wire.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------
* ramp: supply rise from zero. stop: end of the run, where the final values
* are read. It lies well past the point where the start-up path has let go,
* which is before 15 ns at every corner.
* quiet: the stretch before stop over which every current must already hold
* within 0.2 % of its final value.
.param ramp=1n
.param stop=100n
.param quiet=20n
.csparam stop={stop}
.csparam quiet={quiet}

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vvdd   vdd    0      pwl(0 0 {ramp} {vdd})
Iref   vdd    iref   100u

* ---------------------------------------------------------------------------
* Bias and the spare sink
* ---------------------------------------------------------------------------
.subckt bias_sink in vss
Xsink  in  in  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.35  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  m=1
.ends bias_sink

Xbias   iref  ib0  ib1  ib2  ib3  ib4  ib5  ib6  ib7  ib8  ib9  ib10  ib11  ib12  ib13  ib14  ib15
+       vdd   0    bias
Xspare  ib15  0    bias_sink

* ---------------------------------------------------------------------------
* Static inputs behind 50 ohm, ramped with the supply
* ---------------------------------------------------------------------------
* CML clock at its high and low levels, 400 mV apart
Vckp   sckp   0      pwl(0 0 {ramp} {vdd})
Vckn   sckn   0      pwl(0 0 {ramp} {vdd - 0.4})
Rckp   sckp   ckinp  50
Rckn   sckn   ckinn  50

* data words 0101, trims and deskew code held at zero
Vhigh  shigh  0      pwl(0 0 {ramp} {vdd})
Rhigh  shigh  high   50
Rlow   0      low    50

* ---------------------------------------------------------------------------
* Transmit
* ---------------------------------------------------------------------------
Xtxc  ckinp ckinn ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b
+     ib0 ib1 ib2 ib3 vdd 0 tx_clock
Xtxw  low high low high low high low high low high low high low high low high
+     ck2g ck2gb ck1g ck1gb ck500 ck500b ck250 ck250b dtp dtn
+     ib4 ib5 ib6 ib7 vdd vdd vdd 0 tx_wire
Xtxf  ck2g ck2gb ctp ctn ib8 ib9 ib10 ib11 vdd vdd vdd 0 tx_fwdclk

* ---------------------------------------------------------------------------
* Pads, joined without a route
* ---------------------------------------------------------------------------
Cdtp  dtp  0  400f
Cdtn  dtn  0  400f
Cctp  ctp  0  400f
Cctn  ctn  0  400f

* ---------------------------------------------------------------------------
* Receive
* ---------------------------------------------------------------------------
Xrxc  ctp ctn rck rckb ib12 vdd 0 rx_clock
Xrxw  dtp dtn rck rckb low low low low low low
+     low low low low low low low low low low low low low low
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wck250
+     ib13 ib14 vdd 0 rx_wire

* ---------------------------------------------------------------------------
* Replicas of the select tails
* ---------------------------------------------------------------------------
* The drawn select is simulated as its extraction, one device per finger under
* new names, so its tail cannot be probed by name. Each replica copies the
* gate and drain voltages of one half of a tail through unit controlled
* sources and carries that half's current. The switched half's gate is tailb,
* which the mode pin ties to ibias here. The replicas draw nothing from the
* circuit.
Etwd   rtwd   0  xtxw.xsel.tail   0  1
Etwg   rtwg   0  ib7              0  1
Etwb   rtwb   0  xtxw.xsel.tailb  0  1
Xrtw   rtwd   rtwg  0  0  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5  nf=79
Xrtwb  rtwd   rtwb  0  0  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5  nf=79
Etfd   rtfd   0  xtxf.xsel.tail   0  1
Etfg   rtfg   0  ib11             0  1
Etfb   rtfb   0  xtxf.xsel.tailb  0  1
Xrtf   rtfd   rtfg  0  0  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5  nf=79
Xrtfb  rtfd   rtfb  0  0  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5  nf=79

.tran 10p {stop} 0 50p uic

* ---------------------------------------------------------------------------
* Settling
* ---------------------------------------------------------------------------
* settle_ns is the latest time at which any of the sixteen output currents or
* either select tail (data wire and forwarded clock) lay outside 1 % of its
* value at stop. An output current is its output cascode's. The select's tail
* stands for every block's own mirror gate, for the start-up boosts at the
* pre-driver and select pins, and for the second units at pins 7 and 11. It
* is the slowest load but the samplers, which sampler_settle_ns reports on
* their own. No meas is used, so no stale value can be printed. A missing
* vector leaves the figures undefined, and every failed check ends the run
* with an error.
.control
set num_threads=1

* currents
save @m.xbias.xp0c.msky130_fd_pr__pfet_01v8[id]       @m.xbias.xp1c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp2c.msky130_fd_pr__pfet_01v8[id]       @m.xbias.xp3c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp4c.msky130_fd_pr__pfet_01v8[id]       @m.xbias.xp5c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp6c.msky130_fd_pr__pfet_01v8[id]       @m.xbias.xp7c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp8c.msky130_fd_pr__pfet_01v8[id]       @m.xbias.xp9c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp10c.msky130_fd_pr__pfet_01v8[id]      @m.xbias.xp11c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp12c.msky130_fd_pr__pfet_01v8[id]      @m.xbias.xp13c.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xp14c.msky130_fd_pr__pfet_01v8[id]      @m.xbias.xp15c.msky130_fd_pr__pfet_01v8[id]
save @m.xrtw.msky130_fd_pr__nfet_01v8_lvt[id]   @m.xrtwb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrtf.msky130_fd_pr__nfet_01v8_lvt[id]   @m.xrtfb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xrxw.xeven.xmtail.msky130_fd_pr__nfet_01v8[id]
save @m.xrxw.xodd.xmtail.msky130_fd_pr__nfet_01v8[id]
run

* outputs
let out0  = @m.xbias.xp0c.msky130_fd_pr__pfet_01v8[id]
let out1  = @m.xbias.xp1c.msky130_fd_pr__pfet_01v8[id]
let out2  = @m.xbias.xp2c.msky130_fd_pr__pfet_01v8[id]
let out3  = @m.xbias.xp3c.msky130_fd_pr__pfet_01v8[id]
let out4  = @m.xbias.xp4c.msky130_fd_pr__pfet_01v8[id]
let out5  = @m.xbias.xp5c.msky130_fd_pr__pfet_01v8[id]
let out6  = @m.xbias.xp6c.msky130_fd_pr__pfet_01v8[id]
let out7  = @m.xbias.xp7c.msky130_fd_pr__pfet_01v8[id]
let out8  = @m.xbias.xp8c.msky130_fd_pr__pfet_01v8[id]
let out9  = @m.xbias.xp9c.msky130_fd_pr__pfet_01v8[id]
let out10 = @m.xbias.xp10c.msky130_fd_pr__pfet_01v8[id]
let out11 = @m.xbias.xp11c.msky130_fd_pr__pfet_01v8[id]
let out12 = @m.xbias.xp12c.msky130_fd_pr__pfet_01v8[id]
let out13 = @m.xbias.xp13c.msky130_fd_pr__pfet_01v8[id]
let out14 = @m.xbias.xp14c.msky130_fd_pr__pfet_01v8[id]
let out15 = @m.xbias.xp15c.msky130_fd_pr__pfet_01v8[id]

* select and sampler tails
let tailwire   = @m.xrtw.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrtwb.msky130_fd_pr__nfet_01v8_lvt[id]
let tailclock  = @m.xrtf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xrtfb.msky130_fd_pr__nfet_01v8_lvt[id]
let sampleeven = @m.xrxw.xeven.xmtail.msky130_fd_pr__nfet_01v8[id]
let sampleodd  = @m.xrxw.xodd.xmtail.msky130_fd_pr__nfet_01v8[id]

* run length
let last = length(time) - 1
let tail = time ge (stop - quiet)
if time[last] < stop * 0.999
  echo "error: the run ended short of stop"
  quit 1
end

* latest time outside 1 %, each current also held still over the quiet stretch
let failed  = 0
let latest  = 0
let sampler = 0
foreach name out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 tailwire tailclock
  let current = $name
  let final   = current[last]
  let moment  = vecmax((abs(current - final) gt 0.01 * abs(final)) * time)
  let latest  = latest + (moment - latest) * (moment gt latest)
  let drift   = vecmax(abs(current - final) * tail) / abs(final)
  if drift > 0.002
    echo "error: $name still moves by more than 0.2 % before stop"
    let failed = failed + 1
  end
end
foreach name sampleeven sampleodd
  let current = $name
  let final   = current[last]
  let moment  = vecmax((abs(current - final) gt 0.01 * abs(final)) * time)
  let sampler = sampler + (moment - sampler) * (moment gt sampler)
end

* final values in range
foreach name out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
  let current = $name
  let final   = current[last]
  if (final < 80e-6) or (final > 125e-6)
    echo "error: $name ends out of its range, 80 to 125 uA"
    let failed = failed + 1
  end
end
foreach name tailwire tailclock
  let current = $name
  let final   = current[last]
  if (final < 4e-3) or (final > 12e-3)
    echo "error: $name ends out of its range, 4 to 12 mA"
    let failed = failed + 1
  end
end
if failed > 0
  echo "error: $&failed checks failed"
  quit 1
end

* figures, defined only when every current was found
let present = length(out0) + length(out1) + length(out2) + length(out3) + length(out4) + length(out5)
+           + length(out6) + length(out7) + length(out8) + length(out9) + length(out10) + length(out11)
+           + length(out12) + length(out13) + length(out14) + length(out15) + length(tailwire)
+           + length(tailclock) + length(sampleeven) + length(sampleodd)
let settle_ns         = latest * 1e9 + 0 * present
let sampler_settle_ns = sampler * 1e9 + 0 * present
print settle_ns
print sampler_settle_ns
.endc

.end
