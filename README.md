# Halsum

Halsum is the controller-side DQ slice of a simultaneous bidirectional DRAM interface in SKY130 at 1.8 V. One pin carries 1 Gb/s out and 1 Gb/s in at the same time, and the write and read strobes are forwarded on pins of their own. The slice terminates the line with the input resistance of an inverter-based shunt-feedback transimpedance stage, and removes its own transmitted wave after that stage with a quarter-scale replica driver and a quarter-scale copy of the stage, weighted by a 6-bit DAC. The echo cancels inside the single-to-differential converter, so the followers and slicers carry only the received signal.

```
 wdata ──> ser16to4 ──> mux4 ──> predrv ──┬──> txdrv ─────────────────────┬── DQ pad ── channel ── memory
 (logic)    d0..d3    ck0..ck270          │                               │
                                          └──> echo_dac (w, inverted) ──> tia_copy      tia
                                                                             │           │
                                                     s2d: n = A(tia) + B(tia_copy) over a shorted inverter, p = -n
                                                                             │
                                                                      fvf (one per side)
                                                                             │
                                                      slicer_e (cke), slicer_o (cko), 6-bit offset DAC each
                                                                             │
 rdata <── FIFO, rotation <── des4to16 <── q3..q0, ck4 <── demux (2:4, divide by 2) <──┘
 (logic: sequencer, offset search, echo LMS, PRBS, registers set w, os_e, os_o and idle)
 DQS_R pad ── frontend copy (zero weight) ── strobe_delay ── clk_shaper ── clkbuf ── cke, cko, ck4ref
 ck_h, ck_hb ──> strobe_mux ──> predrv ──> txdrv ── DQS_W pad
 iref ──> bias ──> vbn, vbp
```

## Results

The transistor figures below come from `signoff sim signoff/halsum.toml lane` at tt, ss and ff on commit 2dcac35, on the schematic netlists (no block is drawn yet, so nothing is extracted). Each lane run first measures the blocks, fits the real-number model, trains the real logic on the model from reset to run, and then runs the whole transistor lane on the codes and the write stream that the logic produced, both directions active with two neighbouring bits, through the project's own channel model, over 180 ns (142 to 150 bits compared each way). The whole `.ci/run` on a clean clone of commit f544cc0 (1,718 s on 8 cores, `signoff run` ending SIGNOFF OPEN with both planted faults caught) gave the same lane, model, logic and return-loss figures. A short run proves no low error rate, and ngspice's devices are silent in transient. The logic bench and reset test figures come from `tb/logic_bench.py` on the same commit with the echo-crossing case added, and the slicer offset from `signoff sim signoff/halsum.toml slicer_offset` on its 16 mismatch samples at each corner.

| Specification row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors, both directions (read + write bits compared) | 0 | 0 (142 + 149) | 0 (142 + 149) | 0 (143 + 150) | schematic |
| Eye height at the slicer input, both directions active | at least 50 mV at ss | 228 mV | 219 mV | 229 mV | schematic |
| Eye width at the slicer input | at least 0.55 UI at ss | 0.90 UI | 0.88 UI | 0.90 UI | schematic |
| Residual local echo at the sampling instant, far end silent | at most 12 mV | 7.4 mV | 6.9 mV | 5.5 mV | schematic |
| Return loss at the pad up to 500 MHz | at least 10 dB | 33.6 dB | 17.5 dB | 18.1 dB | schematic, CI run of commit f544cc0 |
| Slicer residual offset after trim, 16 mismatch samples | at most 8 mV | 2.6 mV | 3.0 mV | 4.5 mV | schematic, commit 277faee |
| Energy per bit at 2 Gb/s per pin | at most 25 pJ at tt | 16.7 pJ | 13.1 pJ | 22.9 pJ | schematic |
| Energy per bit, stretch | at most 14 pJ at tt | 16.7 pJ, not met | | | schematic |
| Offset and echo calibration time | at most 1,250 word clocks | 664 | 664 | 664 | model |
| Model eye height against the transistors' | within 20 % | 3.7 % | 2.0 % | 5.7 % | model and schematic |
| Timing margin at an estimated 1e-12, stretch | at least 0.3 UI | 0.78 UI | 0.76 UI | 0.79 UI | model, 1.2 to 1.4 mV rms noise and an assumed 0.01 UI rms jitter |
| Logic bench failures | 0 | 0 of 68 runs | | | model |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | RTL |
| Setup and hold slack, routing violations | | not built | | | |

The codes that the logic found on the model were w = 46, 44 and 49 and trims (even, odd) of 4 and 4, 8 and 8, and 7 and 6 at tt, ss and ff, each within one code of the model's own best. The write strobe now passes a copy of mux4's output stage, and the memory samples the write data 0.006, 0.012 and 0.010 UI early against the middle of the write eye, with 51, 49 and 39 mV between the lowest one and the highest zero at its sampling instants.

`doc/plots/training_tt.png` shows the codes against word clocks during training at tt, `doc/plots/bathtub_tt.png` the model's bathtub, and `doc/plots/channel_loss.png` the channel's loss (`make plots`). `doc/plots/eye_ss.png` is the eye at the slicer input at ss from the run of commit 117735d (`make eye`).

Figures not met yet, and every part of the specification not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Running

You need the tools of the SKY130 analog flow on your PATH (xschem, ngspice, make) with the kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

Run the lane at the typical corner (the main job):

    make lane

Run the tests (the project's measurements, the logic's lint and synthesis check, and its unit benches):

    make test

Build the logic and the real-number model into one Verilator binary, then train the logic on the model at the stated typical parameters:

    make model
    build/model/halsum_tb +params=tests/cases/model/tt.params

`make bench BENCH=model` runs the block decks and the training at one corner, and `make bench BENCH=logic` the logic bench with its cases in `tests/cases/logic/` and the reset test.

`make lane CORNER=ss` runs another corner, `make bench BENCH=lane CORNER=ff` names the bench, and `make signoff` runs the whole sign-off (`signoff run signoff/halsum.toml`), as `.ci/run` does after the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | hand-written SPICE levels above the leaves, up to `halsum_dq` |
| bench/ | the channel generator and netlist, the memory-side bench, block decks, the lane deck and the lane script with its measurements |
| rtl/ | the slice's logic in SystemVerilog, `halsum_logic` on top |
| model/ | the real-number model, its parameter script, the eye, budget and plot scripts |
| tb/ | the bench top of the logic around the model, the logic bench, the reset test and unit benches |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the datasheet, the design review, design notes and plots |
| tests/ | pytest tests of the project's scripts, the logic bench's cases, the stated model parameters and the planted faults |

The deck runner `bench/deck.py` runs one deck at one corner outside signoff, for work on a block:

    build/venv/bin/python bench/deck.py bench/blocks/frontend.sp --corner tt --dir build/runs/frontend
