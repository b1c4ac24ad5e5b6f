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
buffers, timed from the transmit divider's phase, and the received 16-bit words
are sampled at the receive word clock's simulated edges and replayed into the
RTL FIFO, 16:32 stage and PRBS7 checker. Each run starts from ngspice's
transient operating point. The deskew code comes from a short phase run of the
same deck and a run of the deskew line alone, and the trims are at mid-scale.
A short run proves no low error rate, so the table gives the count of bits
compared.

The table below gives the lane's figures at the typical corner, from a run of
`make lane` at tt. That run had the long route's earlier model, with a lossless
line behind its ladder and linear neighbour edges, and the halves timed from the
phase run's ck250 rise. A clean-clone run of .ci/run on the previous revision,
whose bias block had a start-up path, ran the lane error-free on the short
route at tt and at ff (313 bits each), never locked its checker at ss on either
route, and stopped in the start-up path's timers on the long route at tt
(design failures, lane bench).

| Figure | Short route | Long route | Source |
|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 279 | 0 / 311 | `make lane` at tt, schematic |
| Eye height at the sampler input (mVppd) | 343.8 | 271.8 | the same runs, 430 and 462 bits folded |
| Eye width at the sampler input (UI) | 0.991 | 0.992 | the same runs |
| Energy per bit, one eighth of the clock path, 8 mA (pJ) | 11.97 | 11.97 | the same runs |
| Deskew code, step (ps) | 24, 10.4 | 24, 10.4 | the same runs |
| Received words, setup / hold at the receive word clock (ps) | 1830 / 2121 | 1826 / 2113 | the same runs |
| Clock path settled after the operating point (ns) | 4.0 | 0.0 | the same runs, supply current of the clock group within 2 % per word clock |
| CPU seconds of the route, phase run included | 1622 | 2380 | the same runs, one thread each |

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
| Bias outputs settled after a 1 ns supply ramp from zero (ns) | 58 | | | bench/blocks/bias_startup.sp through tools/sim.py, schematic, whole slice as load, block without a start-up path |
| Sampler residual offset after trim, worst of 12 samples (mV) | 1.86 | 2.25 | 1.44 | `signoff sim signoff/lane.toml sampler --samples 12`, schematic, mismatch |
| Sampler trim range, smaller direction, worst of 12 samples (mV) | 74.9 | 77.5 | 73.2 | the same runs |
| Sampler raw offset, largest of 12 samples (mV) | 24.5 | 23.6 | 26.2 | the same runs |
| Sampler current, without its reference (mA) | 1.17 | 1.09 | 1.29 | bench/blocks/sampler.sp, schematic |
| Word generator against a serial PRBS7, mismatches / bits | 0 / 4064 | | | `python3 bench/prbs.py`, RTL in Icarus |
| Training of 8 wires on the behavioural PHY, word clocks | 2989 | | | `python3 bench/logic.py`, RTL in Icarus, 11 cases, 0 failures |
| Outputs unknown after reset, of 458 | 0 | | | `python3 bench/reset.py`, RTL in Icarus |

The sampler figures were taken while the bias block carried a start-up path,
since removed. Its devices change the order in which ngspice draws the
mismatch, so the same seeds now give other samples. The behavioural PHY of the logic bench states its offsets, steps,
eyes and noise in its case lines. It is not the peak-distortion model, whose
bench does not exist yet, so the model's training rows stay pending.

The lane's CPU time is set by its transient. On the short route at tt the
lane run of 512 UI took 1,208 CPU seconds of transient analysis (2.4 CPU s per
UI) after a transient operating point of about 175 CPU seconds. The long route
first cost 5.6 CPU s per UI, because its neighbour pairs' PWL corners and its
lossless lines set the time step. With the route model that carries the whole
delay in its ladder and neighbours with raised-cosine edges, an 8 ns stretch of
the long route at tt took 2.44 CPU s per UI (route model notes in
doc/channel.rst). The whole long route at each corner has not yet been timed on
this revision.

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
