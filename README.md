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
(transistors, no extracted layout), from the peak-distortion model built from
schematic block runs, or from Icarus on the RTL, as its source says. No layout
is drawn yet. Rows of the specification that are not met or not built stand in
signoff/pending, which CI prints.

### 2.1 Lane

The lane runs the whole transistor slice of one wire with the forwarded clock,
through pads and route, at one corner. At that corner the model bench's block
runs are made first, the peak-distortion model is built for each route, and
the RTL trains eight wires on it in Icarus. Wire 0 is the simulated wire, and
its trained deskew code and both samplers' trim codes set the lane deck. The
logic's words cross to and from the analog run through files at the 250 MHz
boundary: the RTL 32:16 stage with the logic's own PRBS7 generator runs in
Icarus and its halves drive the 16:2 tree as PWL through the kit's
standard-cell buffers, and the received 16-bit words are sampled at the
receive word clock's simulated edges and replayed into the RTL FIFO, 16:32
stage and the logic's PRBS7 checker. Each run starts from ngspice's transient
operating point. The model then predicts the run's eye from the bits and
launch times at the run's own near-end pads, and its error against the
transistor eye is printed. A short run proves no low error rate, so the table
gives the count of bits compared.

The table below gives the lane's figures from the clean-clone run of .ci/run on
this revision (`signoff run signoff/lane.toml`, bench lane), on the schematic.

@@LANE_TABLE@@

@@LANE_TEXT@@

### 2.2 Model and training

The model bench (bench/model_bench.py) measures, at the corner, the select's
rising and falling edge responses at the sampler input through the long route
at an even and an odd serial position, each neighbour's crosstalk edges, the
sampler's offset, sensitivity and trim full scale (nominal devices), the
sampling clock's phase against the data from the lane deck's phase run, and the
deskew delays at nine codes with the other codes taken by bit weight. The
eye rows use worst-case superposition of the edges. Noise of 1 mV rms at tt and
1.5 mV rms at ss and ff, random jitter of 1 ps rms, an idle offset of 7 mV and a
sampler aperture of 0.08 UI are stated, not simulated, so the timing margin at
1e-15 is an estimate. Wires 1 to 7 take stated skews and offsets from a fixed
seed. The table below gives its figures from the same clean-clone run.

@@MODEL_TABLE@@

doc/eye_long_ss.png is the long route's eye at ss, transistors beside the
model's prediction of the same bits, and doc/bathtub_long_ss.png the model's
bathtub there, both from the same run. doc/training_trace.png is a training
trace of wire 0 made by tools/plot_training.py, the RTL on the behavioural PHY
in error-map mode with the logic bench's normal-case figures (seed 101, 8 mA,
104 mV trim full scale, 8 ps deskew step, 0.65 UI eyes), 2989 word clocks in
all. It shows the trim search of both samplers in both offset passes and each
sampler's errors and bits compared at every deskew code.

### 2.3 Blocks and logic

The table below gives the block and logic figures.

@@BLOCK_TABLE@@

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
