# amplitudeslicer

amplitudeslicer is the PAM4 receiver slice of a DC-coupled host port: 2 GBd (4 Gb/s) from two pads
to a 32-bit word at 125 MHz, in IHP SG13G2 1.2 V CMOS with sg13_lv devices. A passive CTLE equalises
the channel, and three slicers decide each symbol at half rate. Each slicer is a rail-to-rail preamp
(an NMOS folded-cascode pair and a PMOS pair summed through a gain-boosting stage into a
resistive load with a degenerated cross-coupled pair, after a published comparator) followed by
two StrongARM latches with their own offset trims, and a threshold DAC steers current into the
preamp's outputs. A Gray decoder, a transistor 1:4 demultiplexer and a divider bring the
decisions down to sixteen outputs at 250 Mb/s. The input common mode may sit anywhere from 0.2 to
1.0 V.

```
            pads        termination   CTLE         3 slicers (preamp, 2 StrongARM + SR, trims)
 TX ─ channel ─ rx_pad ─ rx_term ─── ctle ──┬── slicer hi  ─┐       therm2gray   demux14 x4
   (RLGC, 7 dB)  (200 fF)  (100 ohm)  (Rs||Cs, ├── slicer mid ─┼─ t[2:0] x2 ─ msb/lsb x2 ─ 1:4 ─ data[15:0]
                                      Rp)     └── slicer lo  ─┘                            @250 Mb/s
                                                  thr_dac x3   clk_buf (0/180 deg, 1 GHz)  divider (/2 /4 /8)
```

SystemVerilog logic on the 125 MHz word clock makes the 32-bit word, calibrates every latch's offset
with the far end idle and centres each threshold in its error-free window. It trains on a
real-number model whose parameters come from transistor runs of the blocks at the same corner, and
the transistor lane then runs on exactly the port bits that the logic wrote. One slicer is drawn by
KLayout scripts from the kit's PCells, and every bench that holds the slicer simulates its
extraction, the lane's three slicers included. The logic goes through the kit's stock OpenROAD
flow (`flow/`), and is timed at the slow and fast corners with a 5 % derate.

## Results

Each figure names the run that made it and says where it comes from: ngspice on the schematic,
ngspice on the drawn slicer's extraction (with the rest of the receiver as schematic), or the model.
`sim lane typical` stands for `signoff sim signoff/pam4rx.toml lane --corner typical`, and so on.

| Figure | Value | Limit | From | Run |
|---|---|---|---|---|
| PRBS7 symbol errors (127 symbols, 254 bits) on the trained codes | 0 at typical, slow and fast | 0 | slicers extracted | CI, lane |
| The same at ss, 1.14 V, -40 C and at ff, 1.26 V, 100 C, 0.2 and 1.0 V | 7 and 2 at ss, 0 and 0 at ff | 0 (specification, open) | slicers extracted | CI, crossed lane |
| Smallest eye at the preamp inputs, slow | 65.2 mV, 0.564 UI | at least 50 mV, 0.3 UI | slicers extracted | CI, lane |
| Smallest sampling margin at the latch inputs (hi, mid, lo) | 31.1, 39.2, 37.0 mV slow; 44.8, 57.5, 44.8 mV typical; 45.4, 51.7, 42.9 mV fast | (printed) | slicers extracted | CI, lane |
| Eye height at the latch inputs (hi, mid, lo) | 74.8, 82.0, 81.2 mV slow; 107.5, 115.9, 107.0 mV typical; 97.7, 111.8, 90.1 mV fast | (printed) | slicers extracted | CI, lane |
| Model eye against the transistors | 2.6 % slow, 4.6 % typical, 3.0 % fast | at most 20 % | model and extracted | CI, lane |
| Energy per bit, typical (clocks, divider and DACs in, termination out) | 1.47 pJ/bit (5.9 mW; preamps 0.80 pJ/bit, clock buffer 0.20 pJ/bit) | at most 6 pJ/bit | slicers extracted | CI, lane |
| Preamp gain at 1 GHz, 0.2 to 1.0 V | -1.03 dB at slow (smallest), 0.61 dB typical, 1.65 dB fast; -1.18 dB at ss, 1.14 V, -40 C | at least 3 dB (own row, open); 6 dB stretch | schematic | CI, preamp |
| Preamp cross-coupled pair: loop gain at 10 MHz, hysteresis | 0.078 to 0.122; under 1e-8 mV | under 1 (bench); at most 1 mV (own row) | schematic | CI, preamp and crossed preamp |
| Latch resolve time, +-20 mV at the slicer input, slow, 0.2 and 1.0 V, clocked through clk_buf (62 ps edges at the far end) | 441, 443 ps | at most 500 ps | slicer extracted | CI, latch |
| The same on the slicer alone, every corner | 451 to 453 ps slow, 306 to 307 ps typical, 213 to 214 ps fast | at most 500 ps (open until clk_buf is drawn) | Magic's extraction, schematic clk_buf | CI, `signoff/slicer.toml` |
| Slicer layout: DRC, LVS, planted missing via | clean, match, caught by LVS | | layout | CI, `signoff/slicer.toml` |
| Slicer area, wiring capacitance | 152.7 x 147.1 um (22,465 um2), 1,714 fF | | layout | CI, `signoff/slicer.toml` |
| Training time, reset release to done, 0.2 to 1.0 V | 54.4 to 55.0 us at every corner | at most 200 us | model | CI, model |
| Margin at 1e-12, estimate with 0.81 to 1.30 mV rms noise and 0.15 to 0.32 ps rms jitter | 18.9 to 24.7 mV | at least 0 (stretch) | model on schematic blocks | CI, model |
| Residual offset after trim, 12 mismatch samples at 0.2, 0.6 and 1.0 V | at most 5.48 mV | at most 10 mV (6 mV stretch) | schematic blocks with mismatch | CI, offset |
| Trim searches ending at an end code (-32, +30, +31), 12 mismatch samples at 0.2, 0.6 and 1.0 V | 0 of 216 | 0 (own row) | schematic blocks with mismatch | CI, offset |
| Trim reach less the systematic offset, in sigma of the whole slicer's offset (18.9, 13.8, 16.0 mV at 0.2, 0.6, 1.0 V) | 4.12 at fast (smallest), 4.68 typical, 5.55 slow | at least 4.5 (own row, open) | model | CI, model |
| Offsets of the lane's latches before trim, and residuals under the trained trims | 4.11 to 6.50 mV, -2.26 to -0.81 mV | (printed) | slicers extracted | CI, lane |
| CTLE boost at 1 GHz, loaded by three preamps | 6.54 dB fast, 6.90 dB typical, 7.18 dB slow | at least 6 dB | schematic | CI, ctle |
| Preamp gain spread over 0.2 to 1.0 V | 2.76 dB at fast (largest) | at most 3 dB at slow and fast | schematic | CI, preamp |
| Preamp peaking up to 4 GHz, every common mode | 0 dB at every corner, at most 0.0001 dB at the crossings | at most 1 dB (own row) | schematic | CI, preamp |
| Preamp gain spread at crossed corners | 2.00 to 3.20 dB (3.20 at ff, 1.26 V, 100 C) | at most 3 dB (open) | schematic | CI, crossed preamp |
| Back end, wrong outputs for Gray and each obs setting, decisions at the 500 ps latch limit | 0 at every corner | 0 (own row) | schematic | CI, backend |
| First demultiplexer stage, smallest setup and hold | 101.4 ps (fast), 387.7 ps (slow) | (printed) | schematic | CI, backend |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | model and RTL | CI, logic |
| Logic after the stock OpenROAD flow: router violations, worst setup and hold slack at slow and fast with a 5 % derate | 0; 0.727 ns (slow), 0.096 ns (fast) | 0; at least 0, at least 0 | routed logic, OpenRCX parasitics | CI, flow |
| Logic area | 81,670 um2 of cells at 44 % utilisation, 467 x 467 um die | | routed logic | CI, flow |
| Lane simulation cost, 20 ps largest step | 0.99 to 1.07 CPU s per simulated bit | | slicers extracted | CI, lane |

CI stands for the bench's run in `.ci/run` on a clean clone (`signoff run` on each configuration).
The datasheet (`doc/datasheet.rst`) sets the schematic and extracted figures side by side and lists
the known limits, among them the extracted latches' systematic offset of 4 to 6.5 mV before trim and
the back end's stand-ins for the StrongARM outputs.

The bench's sampling phase is fixed and was centred at typical with the model's margin scan. The
typical eye at the preamp inputs, folded over every symbol after the transmitter's 20-symbol fill,
with the three slicers extracted (CI, lane, typical):

![Typical eye at the preamp inputs](doc/plots/eye_typical.png)

The drawn slicer (`make layout-plot`): preamp at the top centre over the DAC's unit array, and a
StrongARM latch with its trim ladders and SR latch on each side.

![Slicer layout](doc/plots/slicer_layout.png)

## Getting started

On a fresh machine of this kind (Debian with the IHP SG13G2 kit in `$PDK_ROOT`, and ngspice,
KLayout, Verilator, Icarus Verilog and `signoff` on the path), these two commands do all set-up:

```
make lane     # installs the Python packages, builds the logic and model, draws and extracts the slicer, runs the lane at typical
make test     # installs the Python packages, then runs the tests
```

`make lane` runs `signoff sim signoff/pam4rx.toml lane --corner typical` and prints the lane's
figures; its decks, logs and the eye plot land in `build/signoff/pam4rx.sim.lane/spec/lane/typical`.
`make bench BENCH=preamp CORNER=slow` runs one block bench at one corner, `make flow` takes the
logic through place and route into `build/flow` (about 36 CPU minutes on six threads), `make model-cases`
regenerates the model's test cases in `tests/cases/`, and `make margin-scan PARAMS=FILE` draws the
model's margin against sampling phase from a parameter file of a model or lane run.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. `make signoff` (or
`signoff run signoff/pam4rx.toml`) runs every bench at every corner of the specification and judges
each figure against its limit. The last line of its output is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the open-items list,
`signoff/pending`. CI (`.ci/run`) builds everything, runs the tests and runs `signoff run` on each
configuration in `signoff/`.

In CI the receiver's configuration ends in `SIGNOFF OPEN`: its open rows are the preamp's gain at
1 GHz and the trims' reach against the whole slicer's offset, and the three planted faults are
caught. The crossed configuration is open on the preamp's gain and flatness and on the lane at ss,
1.14 V and -40 C. The slicer's is open on its resolve time, which its latch bench measures through
the clock buffer, until clk_buf is drawn. Every open row stands in `signoff/pending` with its best
figure.

| Configuration | What it judges |
|---|---|
| `signoff/pam4rx.toml` | the specification's locked rows (`signoff/pam4rx.limits.toml`, a copy of the lock), and the project's own rows on the preamp's peaking, gain at 1 GHz and hysteresis, on the trims' reach, and on the back end |
| `signoff/pam4rx_crossed.toml` | crossings of process, supply and temperature outside the locked corners: the preamp's gain, flatness, peaking and hysteresis at six, and the lane with its training at ss, 1.14 V, -40 C and ff, 1.26 V, 100 C, at 0.2 and 1.0 V |
| `signoff/slicer.toml` | the drawn slicer alone: DRC, LVS and extraction of `layout/slicer.py`, its resolve time on the extraction, clocked through the schematic clk_buf (`signoff/slicer.limits.toml`, a copy of the lock), and a planted missing via that LVS must refuse |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each leaf block, and the parents `slicer`, `demux14`, `pam4rx_front` and `pam4rx_afe` |
| `bench/` | ngspice decks of the block benches, the generated channel ladder and back-end stimulus, and the logic's testbenches |
| `layout/` | the slicer's KLayout scripts, one for each block and `slicer.py` for the whole, with the kit's PCells and hand-drawn wires; `make slicer-gds` writes `build/gds/slicer.gds` |
| `rtl/` | the control logic, one SystemVerilog module a file, top `pam4rx_ctrl` |
| `flow/` | the logic's configuration and constraints for the kit's stock OpenROAD flow, and `run.py`, which runs the flow and times the result at the slow and fast corners |
| `model/` | the real-number model of the receiver and the training harness |
| `scripts/` | the channel generator, bench transmitter, budgets, block measurements for the model, the model and lane bench, the logic bench, back-end stimulus and count, and measurements |
| `tests/` | tests of the measurements, benches, model, channel and transmitter; own inputs and the model's cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations and the open-items list |
| `doc/` | datasheet, design review, design failures, channel and budget notes, plots |
