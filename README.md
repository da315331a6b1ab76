# Halsum

Halsum is the controller-side DQ slice of a simultaneous bidirectional DRAM interface in SKY130 at 1.8 V. One pin carries 1 Gb/s out and 1 Gb/s in at the same time, and the write and read strobes are forwarded on pins of their own. The slice terminates the line with the input resistance of an inverter-based shunt-feedback transimpedance stage, and removes its own transmitted wave after that stage with a quarter-scale replica driver and a quarter-scale copy of the stage, weighted by a 6-bit DAC. The echo cancels inside the single-to-differential converter, so the followers and slicers carry only the received signal. Each bit delays the forwarded read strobe by a 6-bit deskew code that the logic trains from the read data, so the slicers sample in the middle of that bit's own eye. The byte lane (eight slices sharing both strobes) is built in the logic and the real-number model.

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
 (logic: sequencer, offset search, read centring, echo LMS, PRBS, registers set w, os_e, os_o, deskew and idle)
 DQS_R pad ── frontend copy (zero weight) ── strobe_delay ── clk_shaper ── deskew (6-bit code) ── clkbuf ── cke, cko, ck4ref
 ck_h, ck_hb ──> strobe_mux ──> predrv ──> txdrv ── DQS_W pad
 iref ──> bias ──> vbn, vbp
```

## Results

The transistor and model figures come from `signoff run signoff/halsum.toml` in `.ci/run` on a clean clone of commit 3a90d50, and the routed logic's from the flow bench of the same run. The stage, its copy and the converter are simulated from their extracted layout (capacitance only) and every other block from its schematic. Each lane run first measures the blocks, fits the real-number model, trains the real logic on the model from reset to run (read centring included), and then runs the whole transistor lane on the codes and the write stream that the logic produced, the deskew code among them, with both directions active and two neighbouring bits, through the project's own channel model, over 180 ns (142 to 150 bits compared each way). A short run proves no low error rate, and ngspice's devices are silent in transient.

| Specification row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors, both directions (read + write bits compared) | 0 | 0 (142 + 149) | 0 (142 + 149) | 0 (143 + 150) | extracted front end |
| Eye height at the slicer input, both directions active | at least 50 mV at ss | 245 mV | 234 mV | 237 mV | extracted front end |
| Eye width at the slicer input | at least 0.55 UI at ss | 0.90 UI | 0.89 UI | 0.89 UI | extracted front end |
| Residual local echo at the sampling instant, far end silent, at the lane bench's one read phase over 40 sampling instants (less than one PRBS7 period) | at most 12 mV, not met at every read phase (`s3_echo_residual_ui`) | 5.4 mV | 9.4 mV | 3.1 mV | extracted front end |
| Residual local echo over the whole local UI (project row S3) | at most 12 mV | 16.5 mV, not met | 16.0 mV, not met | 22.4 mV, not met | extracted front end |
| Return loss at the pad up to 500 MHz | at least 10 dB | 32.3 dB | 17.7 dB | 17.6 dB | extracted front end |
| Slicer residual offset after trim, 16 mismatch samples | at most 8 mV | 2.6 mV | | | schematic |
| Energy per bit at 2 Gb/s per pin | at most 25 pJ at tt | 17.8 pJ | 13.8 pJ | 24.7 pJ | extracted front end |
| Energy per bit, stretch | at most 14 pJ at tt | 17.8 pJ, not met | | | extracted front end |
| Offset and echo calibration time | at most 1,250 word clocks | 663 | 663 | 663 | model |
| Whole bring-up, reset release to run (project row) | at most 2,000 word clocks | 1,383 | 1,382 | 1,383 | model |
| Model eye height against the transistors' | within 20 % | 1.2 % | 2.0 % | 0.7 % | model and extracted front end |
| Timing margin at an estimated 1e-12, stretch | at least 0.3 UI | 0.77 UI | 0.77 UI | 0.78 UI | model, 1.2 to 1.4 mV rms noise and an assumed 0.01 UI rms jitter |
| Read sampling edges against the middle of the read eye (project row) | within ±0.15 UI | -0.012 UI | +0.041 UI | +0.020 UI | extracted front end, trained deskew code 24, 11 and 15 |
| Logic bench failures | 0 | 0 of 84 runs | | | model |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | RTL |
| Setup and hold slack, slow and fast Liberty corners, 5 % derate | at least 0 | 0.123 and 0.099 ns | | | routed logic, 9,111 cells |
| Routing violations | 0 | 0 | | | routed logic |
| Deskew rise against fall (project row) | at most 10 ps | 14.7 ps, not met | 20.8 ps, not met | 12.8 ps, not met | schematic |
| Byte lane on the model, eight bits trained (project row) | passes | passes | passes | passes | model |
| Byte cases (project row) | 0 failures | 3 of 9 runs fail | | | model |
| Two bits of the byte sharing the strobe paths, bit 1 read 0.125 UI late (`make byte-pair`, commit fbe7b81, outside CI) | 0 errors | 0 (both bits, both directions) | 0 (both bits, both directions) | | extracted front end |

The slice trains its own read sampling phase: the read-centring step steps each bit's deskew code over its 64 codes and takes the middle of the longest run of codes that pass a PRBS7 recurrence check. The residual echo at the sampling instant meets 12 mV at every corner at the lane bench's read phase, and misses it at other read phases. At ss it meets it there since the model takes echo_dac's current at every code from its block deck, so that the logic trains w = 43 on the model. The residual over the whole local UI (S3) stands in `signoff/pending`. The datasheet gives the release run's result, the crossed corners and the read-phase sweep of earlier commits, and what is not met.

`doc/plots/training_tt.png` shows the codes against word clocks during training at tt, `doc/plots/bathtub_tt.png` the model's bathtub, `doc/plots/channel_loss.png` the channel's loss (`make plots`), and `doc/plots/logic_layout.png` the routed logic. `doc/plots/eye_ss.png` is the eye at the slicer input at ss from the run of commit 117735d (`make eye`). `doc/plots/layout_*.png` are the three drawn blocks (`make layout-plots`).

Figures not met yet, and every part of the specification not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Running

You need the tools of the SKY130 analog flow on your PATH (xschem, ngspice, Magic, Netgen, KLayout, make) with the kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

Run the lane at the typical corner (the main job). It draws the stage, its copy and the converter with Magic and extracts them first (`make layout extracted`):

    make lane

Run the tests (the project's measurements, the logic's lint and synthesis check, and its unit benches):

    make test

Build the logic and the real-number model into one Verilator binary, then train the logic on the model at the stated typical parameters:

    make model
    build/model/halsum_tb +params=tests/cases/model/tt.params

`make bench BENCH=model` runs the block decks and the training at one corner, `make bench BENCH=logic` the logic bench with its cases in `tests/cases/logic/` and the reset test, `make bench BENCH=byte` the byte's cases in `tests/cases/byte/` (after `make byte`), and `make bench BENCH=deskew` the deskew cell's bench.

Take the logic through the kit's stock OpenROAD flow at the slow and fast corners (about 20 minutes on 2 to 4 threads, reports in `build/flow`):

    make flow

`make lane CORNER=ss` runs another corner, `make bench BENCH=lane CORNER=ff` names the bench, and `make signoff` runs the whole sign-off (`signoff run signoff/halsum.toml`), as `.ci/run` does after the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | hand-written SPICE levels above the leaves, up to `halsum_dq` |
| bench/ | the channel generator and netlist, the memory-side bench, block decks, the lane deck and the lane script with its measurements |
| rtl/ | the logic in SystemVerilog, `halsum_logic` (the slice) and `halsum_byte_logic` (eight bits) on top |
| flow/ | the stock OpenROAD flow of the slice's logic, its constraints and its report reader |
| model/ | the real-number model, its parameter script, the eye, budget and plot scripts |
| tb/ | the bench tops of the slice and the byte around the model, the logic bench, the reset test and unit benches |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the datasheet, the design review, design notes and plots |
| layout/ | Magic scripts of the drawn blocks (tia, tia_copy, s2d) and the picture script |
| tests/ | pytest tests of the project's scripts, the logic bench's cases, the stated model parameters and the planted faults |

The deck runner `bench/deck.py` runs one deck at one corner outside signoff, for work on a block:

    build/venv/bin/python bench/deck.py bench/blocks/frontend.sp --corner tt --dir build/runs/frontend
