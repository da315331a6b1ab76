# Halsum

Halsum is the controller-side DQ slice of a simultaneous bidirectional DRAM interface in SKY130 at 1.8 V. One pin carries 1 Gb/s out and 1 Gb/s in at the same time, and the write and read strobes are forwarded on pins of their own. The slice terminates the line with the input resistance of an inverter-based shunt-feedback transimpedance stage, and removes its own transmitted wave after that stage with a quarter-scale replica driver and a quarter-scale copy of the stage, weighted by a 6-bit DAC. The echo cancels inside the single-to-differential converter, so the followers and slicers carry only the received signal.

```
 d0..d3 ──> mux4 ──> predrv ──┬──> txdrv ─────────────────────┬── DQ pad ── channel ── memory
 ck0..ck270                   │                               │
                              └──> echo_dac (w, inverted) ──> tia_copy      tia
                                                                 │           │
                                         s2d: n = A(tia) + B(tia_copy) over a shorted inverter, p = -n
                                                                 │
                                                          fvf (one per side)
                                                                 │
                                          slicer_e (cke), slicer_o (cko), 6-bit offset DAC each
                                                                 │
 q3..q0, ck4 <── demux (2:4, divide by 2) <─────────────────────┘
 DQS_R pad ── frontend copy (zero weight) ── strobe_delay ── clk_shaper ── clkbuf ── cke, cko, ck4ref
 ck_h ──> predrv ──> txdrv ── DQS_W pad
 iref ──> bias ──> vbn, vbp
```

## Results

Every figure below comes from one run of `signoff run signoff/halsum.toml` on commit 117735d, on the schematic netlists (no block is drawn yet, so nothing is extracted). The lane rows are measured on the whole transistor lane, both directions active with two neighbouring bits, through the project's own channel model, over 180 ns (142 to 149 bits compared each way at each corner). A short run proves no low error rate, and ngspice's devices are silent in transient.

| Specification row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors, both directions (read + write bits compared) | 0 | 0 (142 + 149) | 0 (142 + 149) | 0 (143 + 149) |
| Eye height at the slicer input, both directions active | at least 50 mV at ss | 220 mV | 204 mV | 231 mV |
| Eye width at the slicer input | at least 0.55 UI at ss | 0.89 UI | 0.88 UI | 0.89 UI |
| Residual local echo at the sampling instant, far end silent | at most 12 mV | 6.6 mV | 7.4 mV | 6.2 mV |
| Return loss at the pad up to 500 MHz | at least 10 dB | 33.6 dB | 17.5 dB | 18.1 dB |
| Slicer residual offset after trim, 16 mismatch samples | at most 8 mV | 14.2 mV (one sample, the others 2.9 mV or less), not met | | |
| Energy per bit at 2 Gb/s per pin | at most 25 pJ at tt | 16.6 pJ | 13.0 pJ | 22.8 pJ |
| Energy per bit, stretch | at most 14 pJ at tt | 16.6 pJ, not met | | |
| Calibration time, model agreement, timing margin (model) | | not built | | |
| Logic bench, reset test, slack and routing | | not built | | |

The echo weight in these runs comes from a search in the lane script (codes 45, 44 and 49 at tt, ss and ff), and the offset codes are zero. The residual echo over the whole local UI is 17.2, 17.0 and 12.3 mV, which is why a read phase that puts the local edges at the sampling instant is still listed as open.

`doc/plots/eye_ss.png` is the eye at the slicer input at ss from the same run (`make eye` draws it), and `doc/plots/channel_loss.png` the channel's loss from an ngspice ac run (`make plots`).

Figures not met yet, and every part of the specification not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Running

You need the tools of the SKY130 analog flow on your PATH (xschem, ngspice, make) with the kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

Run the lane at the typical corner (the main job):

    make lane

Run the tests:

    make test

`make lane CORNER=ss` runs another corner, `make bench BENCH=lane CORNER=ff` names the bench, and `make signoff` runs the whole sign-off (`signoff run signoff/halsum.toml`), as `.ci/run` does after the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | hand-written SPICE levels above the leaves, up to `halsum_dq` |
| bench/ | the channel generator and netlist, the memory-side bench, block decks, the lane deck and the lane script with its measurements |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the datasheet, the design review, design notes and plots |
| tests/ | pytest tests of the channel and the measurements |

The deck runner `bench/deck.py` runs one deck at one corner outside signoff, for work on a block:

    build/venv/bin/python bench/deck.py bench/blocks/frontend.sp --corner tt --dir build/runs/frontend
