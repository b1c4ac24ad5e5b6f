# foyer-span

foyer-span is a 4 Gb/s-per-wire die-to-die transmit and receive slice for
chiplets on a silicon interposer, in SKY130 1.8 V devices. A slice carries
eight data wires and a forwarded 2 GHz clock with half-rate clocking. Its last
transmit stage is a series-gated CML 2:1 select that is also the output
driver, fed by open-drain CML pre-drivers terminated at its gates and doubly
terminated at the pads. The receiver samples each wire with two current-mode
track-and-latch samplers on a deskewed copy of the forwarded clock.

## 1 Block diagram

One wire and the shared clock path are shown.

```
 word clock 125 MHz                   2 GHz clock in, 100 uA reference in
 32b -> [ser_32to16 RTL] -16b@250M-> [tx_tree16: 14 x tx_mux2] -> [tx_retimer x2] -> [tx_predrv x2] -+
                                       ^ 1G, 500M, 250M              ^ ck2g                            |
 [tx_clkbuf] -> [tx_cml_div2] -> [cml2cmos] -> [cmos_div2 x3]        |                                 v
      +-> [cml2cmos] -> ck2g -+-> [tx_clkrep] -> [tx_predrv] -> [tx_gate_term] -> [tx_select + 50 ohm] => pad, route, pad
                              +-> [tx_clkrep] -> [tx_predrv] + [tx_predrv x2, data tied] -> [tx_select] => forwarded clock

 pad => [rx_term] -> [rx_sampler even] -> [rx_latch] -+-> [rx_tree16: 14 x rx_demux2] -> [rx_fifo] -> [des_16to32 RTL]
                  -> [rx_sampler odd ] ---------------+        ^ the wire's own cmos_div2 chain
 clock pad => [rx_term] -> [rx_clkrcv] -> [rx_deskew, one per wire] -> sampler and demux clocks
```

## 2 Results

Every figure below comes from ngspice on the hand-written schematic
(transistors, no extracted layout) or from Icarus on the RTL, as its source
says. No layout is drawn yet. Rows of the specification that are not met or
not built stand in signoff/pending, which CI prints.

The lane runs the whole transistor slice of one wire with the forwarded clock,
through pads and route, at one corner. The logic's words cross to and from the
analog run through files at the 250 MHz boundary: the RTL 32:16 stage runs in
Icarus and its halves drive the 16:2 tree as PWL through the kit's standard-cell
buffers, changing between the tree's first-level capture points, and the received 16-bit words
are sampled at the receive word clock's simulated edges and replayed into the
RTL FIFO, 16:32 stage and PRBS7 checker. Each run starts from ngspice's
transient operating point. The deskew code comes from a short phase run of the
same deck and a run of the deskew line alone, and the trims are at mid-scale.
A short run proves no low error rate, so the table gives the count of bits
compared.

The table below gives the lane's figures from the clean-clone run of .ci/run on
this revision (`signoff run signoff/lane.toml`, bench lane), on the schematic.
At ss the checker never locks on either route, so that corner gives no figure:
every even serial position is right and about a third of the odd ones wrong
(design failures, lane bench).

| Figure | tt short | tt long | ff short | ff long |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 313 | 0 / 313 | 0 / 313 | 0 / 313 |
| Eye height at the sampler input (mVppd) | 343.8 | 268.8 | 292.5 | 222.2 |
| Eye width at the sampler input (UI) | 0.990 | 0.990 | 0.992 | 0.988 |
| Energy per bit, one eighth of the clock path, 8 mA (pJ) | 11.97 | 11.97 | 13.15 | 13.14 |
| Deskew code (step 10.4 ps at tt) | 24 | 23 | 46 | 45 |
| CPU seconds of the route, phase run included | 1373 | 1716 | 1601 | 1842 |

At tt the received words had 1,828 ps of setup and 2,119 ps of hold or more at
the receive word clock, every half changed at least 275 ps from a first-level
capture of the tree, and the clock path's supply current was within 2 % per
word clock 4 ns after the operating point, before the receive logic left reset
at 8 ns. The eye is folded over 462 bits of each run. doc/eye_long_tt.png is the
long route's eye at tt from the same run, drawn by bench/lane.py.

The table below gives the block and logic figures.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Route loss at 2 GHz, short / long (dB) | 1.000 / 3.000 | | | channel/short.spice and long.spice, ngspice AC, route model |
| Far-end crosstalk at 2 GHz, each neighbour (dB) | -30.0 | | | the same AC run |
| Gate swing at the select (mV) | | 584 | 423 | `signoff sim signoff/lane.toml tx_headroom`, schematic |
| Select headroom, data / clock / tail pair (mV) | | 453 / 168 / 228 | 545 / 194 / 635 | the same runs |
| Static pad swing, 8 mA (mVppd) | | 451 | 330 | the same runs |
| Data at the select's gates ahead of the selecting edge (ps) | | 115 | 169 | `signoff sim signoff/lane.toml tx_timing`, schematic |
| Hold of the old data after the select lets go (ps) | | 4 | -18 | the same runs |
| ck2g duty-cycle error (ps) | 0.07 | 1.03 | 0.27 | bench/blocks/tx_clock.sp, schematic |
| CML divider latch swing per side (mV) | 525 | 625 | 449 | the same runs |
| 16:2 tree and retimers, bits right of 128 | 128 | 128 | 128 | bench/blocks/tx_tree.sp, schematic, bench clocks |
| 2:16 tree, bits right of 128 | 128 | 128 | 128 | bench/blocks/rx_tree.sp, schematic, bench clocks |
| Bias outputs settled after a 1 ns supply ramp from zero (ns) | 58.0 | 61.5 | 54.7 | the clean-clone run, bench bias_startup, schematic, whole slice as load, block without a start-up path |
| Sampler residual offset after trim, worst of 12 samples (mV) | 0.76 | 1.41 | 0.58 | the clean-clone run, bench sampler, schematic, mismatch |
| Sampler trim range, smaller direction, worst of 12 samples (mV) | 78.8 | 80.0 | 77.4 | the same runs |
| Sampler raw offset, largest of 12 samples (mV) | 24.5 | 23.6 | 26.2 | `signoff sim signoff/lane.toml sampler --samples 12` while the bias block had a start-up path |
| Sampler current, without its reference (mA) | 1.17 | 1.09 | 1.29 | bench/blocks/sampler.sp, schematic |
| Word generator against a serial PRBS7, mismatches / bits | 0 / 4064 | | | `python3 bench/prbs.py`, RTL in Icarus |
| Training of 8 wires on the behavioural PHY, word clocks | 2989 | | | `python3 bench/logic.py`, RTL in Icarus, 11 cases, 0 failures |
| Outputs unknown after reset, of 458 | 0 | | | `python3 bench/reset.py`, RTL in Icarus |

The behavioural PHY of the logic bench states its offsets, steps,
eyes and noise in its case lines. It is not the peak-distortion model, whose
bench does not exist yet, so the model's training rows stay pending.

The lane's CPU time is set by its transient. In the clean-clone run each route
took 23 to 31 CPU minutes with its phase run, on a machine running the three
corners and the other benches at once. The long route first cost 5.6 CPU s per
UI, because its neighbour pairs' PWL corners and its lossless lines set the
time step. The route model now carries the whole delay in its ladder and the
neighbours have raised-cosine edges, and an 8 ns stretch of the long route at tt
took 2.44 CPU s per UI (route model notes in doc/channel.rst).

## 3 Commands

The project needs the `signoff` command, which judges every row of the
specification; only its last line SIGNOFF PASS means signed off. It also needs
ngspice 45, Icarus Verilog 13, Yosys with read_slang, and the SKY130 kit under
`$PDK_ROOT`.

Run the lane at the typical corner on both routes. It prints the bit errors,
bits compared, eye and energy per bit, and writes eye plots to build/lane/tt/:

    make lane

Run the tests and the sign-off, then print the pending list:

    make check

`make lane CORNER=ss` runs another corner. `make tables` writes the gm/ID and
delay tables that the size comments cite.

## 4 Layout of the repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one leaf block per file, and the levels tx_tree16, rx_tree16, tx_clock, tx_wire, tx_fwdclk, rx_clock, rx_wire |
| rtl/ | ser_32to16, des_16to32, rx_fifo with Gray pointers, reset_sync, prbs7_gen, prbs7_chk, regs, train and the top foyer_logic |
| bench/ | the lane bench (lane.py) with its measurements and the logic's replay, block benches, the logic, reset and PRBS benches, and the bench-side RTL |
| model/ | the peak-distortion model: edge superposition, worst case, budgets and bathtub |
| channel/ | the short and long routes as RLGC ladders, their fit and tests |
| tools/ | gm/ID and delay tables, model headers per corner, the standalone deck runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | review findings, design failures, register map, the channel plot |
