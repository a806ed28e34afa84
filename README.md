# amplitudeslicer

amplitudeslicer is the PAM4 receiver slice of a DC-coupled host port: 2 GBd (4 Gb/s) from two pads
to a 32-bit word at 125 MHz, in IHP SG13G2 1.2 V CMOS with sg13_lv devices. A passive CTLE equalises
the channel, and three slicers decide each symbol at half rate. Each slicer is a rail-to-rail preamp
(an NMOS folded-cascode pair and a PMOS pair summed through a gain-boosting stage with a
positive-feedback load) followed by two StrongARM latches with their own offset trims, and a
threshold DAC steers current into the preamp's summing nodes. A Gray decoder, a transistor 1:4
demultiplexer and a divider bring the decisions down to sixteen outputs at 250 Mb/s. The input
common mode may sit anywhere from 0.2 to 1.0 V.

```
            pads        termination   CTLE         3 slicers (preamp, 2 StrongARM + SR, trims)
 TX ─ channel ─ rx_pad ─ rx_term ─── ctle ──┬── slicer hi  ─┐       therm2gray   demux14 x4
   (RLGC, 7 dB)  (200 fF)  (100 ohm)  (Rs||Cs, ├── slicer mid ─┼─ t[2:0] x2 ─ msb/lsb x2 ─ 1:4 ─ data[15:0]
                                      Rp)     └── slicer lo  ─┘                            @250 Mb/s
                                                  thr_dac x3   clk_buf (0/180 deg, 1 GHz)  divider (/2 /4 /8)
```

The SystemVerilog logic (the last 2:1 stage, PRBS7 checker, calibration and threshold search), the
real-number model and the slicer's layout are not built yet; `signoff/pending` lists them.

## Results

Every figure below is from ngspice on the schematic (no layout is drawn yet, so nothing is
extracted and no figure comes from a model). Each names the run that made it; `sim lane typical`
stands for `signoff sim signoff/pam4rx.toml lane --corner typical`, and so on.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 symbol errors, typical | 0 in 127 symbols (254 bits) | 0 | sim lane typical |
| PRBS7 symbol errors, slow | 0 in 127 symbols (254 bits) | 0 | sim lane slow |
| PRBS7 symbol errors, fast | 16 in 127 symbols, open in `signoff/pending` | 0 | sim lane fast |
| Smallest eye at the preamp inputs, slow | 65.6 mV, 0.564 UI | at least 50 mV, 0.3 UI | sim lane slow |
| Smallest eye at the preamp inputs, typical | 67.5 mV, 0.622 UI | (judged at slow) | sim lane typical |
| Energy per bit, typical (clocks, divider and DACs in, termination out) | 1.15 pJ/bit | at most 6 pJ/bit | sim lane typical |
| Residual latch offset under the trims used, typical (no mismatch) | -1.8 to -1.5 mV | (offset_residual is judged on the mismatch bench, not built yet) | sim lane typical |
| Threshold DAC reach, each way | 206 mV slow, 222 mV typical, 240 mV fast | at least 170 mV (design review R3) | sim lane at each corner |
| CTLE boost at 1 GHz | 6.56 dB fast, 6.90 dB typical, 7.17 dB slow | at least 6 dB at every corner | sim ctle at each corner |
| Preamp gain spread over 0.2 to 1.0 V | 1.65 dB slow, 2.34 dB typical, 2.28 dB fast | at most 3 dB at slow and fast | sim preamp at each corner |
| Preamp gain spread at crossed corners | 1.75 to 2.95 dB (largest at ss, 1.14 V, -40 C) | at most 3 dB | `signoff sim signoff/pam4rx_crossed.toml preamp` |
| Preamp gain at 1 GHz over 0.2 to 1.0 V | 2.2 to 3.8 dB slow, 3.2 to 5.5 dB typical, 3.4 to 5.7 dB fast | (architecture: 6 to 12 dB) | sim preamp at each corner |
| Latch resolve time, +-20 mV, slow | 399 ps at 0.2 V, 410 ps at 1.0 V | at most 500 ps | sim latch slow |
| Lane simulation cost, typical | 2.05 CPU s per simulated bit, 1530 CPU s for the whole bench | | sim lane typical |

The bench's sampling phase is fixed at typical. The typical eye at the preamp inputs, folded over
every symbol after the transmitter's 20-symbol fill (sim lane typical):

![Typical eye at the preamp inputs](doc/plots/eye_typical.png)

## Getting started

On a fresh machine of this kind (Debian with the IHP SG13G2 kit in `$PDK_ROOT`, ngspice and
`signoff` on the path), these two commands do all set-up:

```
make lane     # installs the Python packages, then runs the transistor lane at typical
make test     # installs the Python packages, then runs the tests
```

`make lane` runs `signoff sim signoff/pam4rx.toml lane --corner typical` and prints the lane's
figures; its decks, logs and the eye plot land in `build/signoff/pam4rx.sim.lane/spec/lane/typical`.
`make bench BENCH=preamp CORNER=slow` runs one block bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. `make signoff` (or
`signoff run signoff/pam4rx.toml`) runs every bench at every corner of the specification and judges
each figure against its limit. The last line of its output is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the open-items list,
`signoff/pending`. CI (`.ci/run`) builds everything, runs the tests and runs `signoff run` on each
configuration in `signoff/`.

| Configuration | What it judges |
|---|---|
| `signoff/pam4rx.toml` | the specification's locked rows (`signoff/pam4rx.limits.toml`, a copy of the lock) |
| `signoff/pam4rx_crossed.toml` | the preamp's common-mode flatness at crossings of process, supply and temperature outside the locked corners |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each leaf block, and the parents `slicer`, `demux14`, `pam4rx_front` and `pam4rx_afe` |
| `bench/` | ngspice decks of the block benches, the generated channel ladder and the generated back-end stimulus |
| `scripts/` | the channel generator, bench transmitter, budget, lane bench, back-end stimulus and count, and measurements |
| `tests/` | tests of the measurements, back-end count, channel and transmitter; own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations and the open-items list |
| `doc/` | datasheet, design review, design failures, channel and budget notes, plots |
