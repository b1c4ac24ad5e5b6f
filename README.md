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
(transistors, no extracted layout) unless it says otherwise. No layout is drawn
yet. Rows of the specification that are not met or not built stand in
signoff/pending, which CI prints.

The table below gives the figures measured so far. Each names the bench and
run that made it. The lane itself has not yet run to the end: its first run at
every corner stopped in the deskew measurement, because the bias mirrors take
longer to start from zero supplies than the bench waits (design failures,
section 9). Bit errors, eye and energy of the lane are therefore not measured
yet, and the rows that need them stand in signoff/pending.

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
| Sampler trim full scale, + / - (mV) | 96.1 / 94.6 | 91.1 / 90.5 | 106.5 / 104.1 | `tools/sampler_bench.py trim` on bench/blocks/sampler_trim.sp, schematic, no mismatch |
| Sampler raw offset with mismatch, largest of 14 (mV) | 23.3 | 21.3 | 25.8 | `tools/sampler_bench.py mismatch`, two seeds of seven samplers, schematic |
| Sampler current, without its reference (mA) | 1.17 | 1.09 | 1.29 | bench/blocks/sampler.sp, schematic |

The deskew rows need the deskew bench, which is not built yet. The last
clean-clone run of .ci/run ended with SIGNOFF OPEN: the project's own rows for
the select's headroom, gate swing and data margin are met at ss and ff, and
every other row stands in the pending list with its reason.

The lane's CPU time is well above the plan's one second per bit. A 22 ns
stretch of the short route at tt with the logic in d_cosim took 6,313 steps
and about 6 CPU seconds per UI, against 2 CPU seconds per UI for the same deck
driven by PWL sources. A whole route of about 600 UI would then take about an
hour of CPU.

## 3 Commands

The project needs the `signoff` command, which judges every row of the
specification; only its last line SIGNOFF PASS means signed off. It also needs
ngspice 45 with XSPICE and the Icarus `ivlng` co-simulation library, Icarus
Verilog, and the SKY130 kit under `$PDK_ROOT`.

Run the lane at the typical corner. It prints the bit errors, bits compared,
eye and energy per bit, and writes eye plots to build/lane/tt/. In the present
state it stops in its deskew measurement, as section 2 explains:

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
| rtl/ | ser_32to16, des_16to32, rx_fifo with Gray pointers, reset_sync |
| bench/ | the lane bench (lane.py), its measurements, block benches and the bench-side PRBS7 logic |
| channel/ | the short and long routes as RLGC ladders, their fit and tests |
| tools/ | gm/ID and delay tables, model headers per corner, the standalone deck runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | review findings, design failures, the channel plot |
