Halsum DQ slice
===============

Halsum is the controller-side DQ slice of a simultaneous bidirectional DRAM interface in SKY130 at 1.8 V. Each DQ pin carries 1 Gb/s out and 1 Gb/s in at the same time, so a memory controller needs half the DQ pins of a conventional bus. The write strobe (DQS_W) and the read strobe (DQS_R) are forwarded on pins of their own.

The slice terminates the line with the input resistance of its receive stage, an inverter with a kit poly resistor R_F from output to input, whose input resistance R_F/(1+|A0|) is about 50 ohm. The pin's current is the sum of both drivers, so the stage sees the memory's wave and the slice's own transmitted current together. The local echo is removed after the stage, never at the pin, where a subtraction would also cancel the wave sent to the memory. A quarter-scale replica of the local driver, weighted by a 6-bit DAC and fed with inverted data, drives a quarter-scale copy of the stage. The stage and its copy drive the two input inverters of the single-to-differential converter, which sum into one node over a shorted inverter, so the echo cancels there and each follower carries only the received signal. At zero weight the copy is the usual shorted-inverter reference of such a converter.

The design follows the inverter-based shunt-feedback stage and the two-inverter single-to-differential converter of "A 500 MHz, 0.5% THD with 400 mVpp Linear Transimpedance Amplifier (TIA) for Analog Optical and In-memory Computing Applications" (its Figs. 4 to 6), moved to SKY130 at 1.8 V. What changed for this process is listed under Front end.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.8 V, 1.71 V to 1.89 V
   * - Temperature
     - -40 °C to 110 °C
   * - Data rate
     - 1 Gb/s each way on one pin, 2 Gb/s counted per pin
   * - Word clock
     - 62.5 MHz, 16-bit words
   * - Reference current
     - 100 µA into iref
   * - Corners simulated
     - tt (1.8 V, 27 °C), ss (1.71 V, 110 °C, res and cap high), ff (1.89 V, -40 °C, res and cap low)

Ports
-----

The SPICE top level is ``halsum_dq`` in ``spice/halsum_dq.spice``. Digital inputs and outputs swing from vss to vdd. Bits are single pins, most significant first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - dq
     - inout
     - DQ pad: write data out, read data in, at once
   * - dqs_r
     - in
     - read strobe pad, 500 MHz, edge-aligned with the read data
   * - dqs_w
     - out
     - write strobe pad, 500 MHz, edges centred on the write bits
   * - d0 to d3
     - in
     - write bits from the serialiser at 250 Mb/s, launched on the rising edge of ck0, d0 sent first
   * - ck0, ck90, ck180, ck270
     - in
     - quarter-rate write clocks, 250 MHz, 90° apart
   * - ck_h, ck_hb
     - in
     - half-rate write-strobe phases, 500 MHz, ck_h rising half a UI after the quarter-rate edges and ck_hb one UI after ck_h
   * - idle
     - in
     - high steers both DQ driver sources to their dummies, so the pad current is zero
   * - w5 to w0
     - in
     - echo weight, unsigned, nominal code 47
   * - os_e5 to os_e0, os_o5 to os_o0
     - in
     - offset trim of the even and odd slicers, two's complement, LSB about 3 mV
   * - rst
     - in
     - resets the demux divider, active high, clocks running
   * - iref
     - in
     - 100 µA reference current
   * - q3 to q0
     - out
     - four read bits, q0 the earliest, changing just after the rising edge of ck4
   * - ck4
     - out
     - read word clock, 250 MHz, divided from the read strobe
   * - vdd, vss
     - supply
     - 1.8 V and ground

Blocks
------

Every leaf is an xschem schematic in ``cells/``, netlisted by ``make netlists`` with the kit's junction areas, and the reason for each size stands beside its device. The levels above them are hand-written SPICE in ``spice/``. Currents and powers below are from the block decks in ``bench/blocks/`` at the typical corner, run by the lane bench on commit 43d7c40, with the three drawn blocks from their extracted layout and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Cell or level
     - Function
     - Power at tt
   * - mux4
     - 4:1 mux of latches and series transmission gates, clocked by ck0 to ck270
     - in tx, 6.89 mW
   * - predrv
     - steering gates crossing near VDD/2, shared by txdrv and echo_dac
     - in tx
   * - txdrv
     - 2 mA NMOS sink and 2 mA PMOS source, each steered between the pad and a dummy of its own; idle puts exactly zero into the pad
     - in tx
   * - echo_dac
     - quarter-scale driver with inverted data, binary-weighted sub-units, w/63 × 1.33 × 0.5 mA; full scale 643, 595 and 693 µA, DNL 0.07, 0.13 and 0.05 LSB, INL 0.84, 1.39 and 0.65 LSB at tt, ss and ff (echo_dac bench, below)
     - in tx
   * - tia
     - 40 low-Vt inverter units with four 2.6 µm res_high_po units as R_F, R_in 48.7 ohm, Z_T 170 ohm, three dummy converter gates (drawn)
     - in frontend, 10.35 mW
   * - tia_copy
     - 10 units with one R_F unit, quarter-scale pad side of 62 ohm and a 10-unit reference at twice the trip point less VDD/2 (drawn)
     - in frontend
   * - s2d
     - five one-unit inverters, the echo removed at the sum node, differential gain 1.56 (drawn)
     - in frontend
   * - fvf
     - low-Vt PMOS flipped voltage follower, one per side, output near 1.33 V
     - in frontend
   * - slicer
     - StrongARM with SR latch and a trim pair set by a 64-unit current-steering DAC, clock to q 285 ps
     - 0.08 mW each
   * - demux
     - 2:4 demux with a divide-by-2, 75 devices
     - 0.07 mW
   * - strobe_delay
     - one RC section per side, 2.5 kohm of res_xhigh_po into a 5.6 × 1.5 µm NMOS capacitor, 30° of lag at 500 MHz
     - in strobe_rx
   * - clk_shaper
     - AC-coupled self-biased inverters to a full-swing clock
     - in strobe_rx, 0.86 mW with strobe_delay and clkbuf
   * - clkbuf
     - cke, cko and ck4ref for both slicers and the demux in two stages, cko rising one UI after cke
     - 0.19 mW
   * - deskew
     - 32-tap inverter chain with a half step and a two-rank selector, 6-bit code registered on the falling output (below)
     - 0.58 mW
   * - bias
     - vbn and vbp from the 100 µA reference, unit devices nfet 4/0.5 and pfet 12/0.5 µm at 100 µA
     - 0.35 mW with the reference
   * - strobe_rx
     - frontend copy at zero weight, strobe_delay, clk_shaper, shared by the byte's bits
     - 11.18 mW with one bit_clock
   * - bit_clock
     - the bit's deskew and clkbuf
     - in strobe_rx
   * - strobe_mux
     - copy of mux4's selection gates and output buffer, sending 1010 from ck_h and ck_hb, with mux4's loads
     - in strobe_tx
   * - strobe_tx
     - strobe_mux, predrv and txdrv, with a copy of echo_dac at code zero loading predrv as DQ's echo_dac does
     - about 6.1 mW

The echo_dac bench (``bench/blocks/echo_dac.sp``, figures from ``bench/echo_dac_post.py``) holds the data at one and at zero through predrv and steps the weight over all 64 codes at the operating point, into the 200 ohm of tia_copy's pad side. The LSB is the endpoint step, the DNL the largest error of one step against it and the INL the largest distance from the endpoint line, each the worse of the two data states. The figures above are from ``bench/deck.py`` runs of the schematic at each corner on commit f128247; the row ``echo_dac_dnl`` holds the DNL to 0.5 LSB at every corner, so that every code adds current and the echo step's sign-sign search meets no dead zone or reversal. The INL is the bend that the model's straight k_dac leaves out (doc/notes/lane-echo-residual.md).

The whole slice draws 35.6 mW at tt in the lane, 17.8 pJ per bit at 2 Gb/s per pin (release run of commit c58ebef, with the deskew). The powers above are from the block decks of the lane run of commit 43d7c40, before the deskew, except the deskew's own (its bench, commit c704d16), and strobe_tx is the remainder of that lane's total.


Deskew
~~~~~~

Each bit delays the squared read strobe by its own 6-bit code before its clock tree, so that the centring step can put that bit's sampling instant in the middle of its own eye. The cell (``cells/deskew.sch``, written by ``cells/generate_deskew.py``) is a chain of 32 taps, one every pair of L = 0.18 µm inverters, with c0 adding a pair of fast inverters in front of the chain. A step is therefore about half a tap (c0 set) or the rest of the tap (c0 cleared and the next tap). Every tap and every odd node carries the same junction load, so that rising and falling edges pass the same mix of pull-ups and pull-downs. Two ranks of transmission gates select one tap of eight and one group of four, and only the selected tap's switch is on.

The code is registered on the falling edge of out and drives the decoders from there. A one-code step then switches one register and decoder delay after out falls, when the old and the new tap are both low, because adjacent taps lie less than 0.1 UI apart, so the next rising edge comes from the new tap after a whole low phase. The half step moves only while both of its paths are high. A jump over many codes is not protected, and can cut one strobe pulse short. The centring step makes one-code steps and then one jump to the code it found, before the loopback-lag step.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - squared read strobe from clk_shaper's out, one minimum inverter of load
   * - c5 to c0
     - input
     - delay code from the logic, static CMOS levels, may change at any time
   * - out
     - output
     - delayed strobe to clkbuf's in
   * - vdd, vss
     - supply
     - 1.8 V

The block bench ``bench/blocks/deskew.sp`` (``signoff sim signoff/halsum.toml deskew --corner tt``) drives two cells from an inverter of clk_shaper's output size, with six more of the byte's deskew inputs and 40 fF of strobe wire on the strobe, and loads each with clkbuf and a 10 fF clock pin on each of clkbuf's outputs. One cell holds code 0 and the other code 1 from power-up. Each code's rising and falling delay is the held cell's own delay from in to out plus its tap's delay along the chain against tap 0, so one 12 ns run gives every code. The first cell then steps to code 1 and code 2 for 6 ns each on the running strobe, and the bench prints the shortest pulse at cke, cko and ck4ref over those steps. The strobe deck (``bench/blocks/strobe.sp``) measures the same table on the bit clocks of its own two strobe paths, which hold code 0 and code 1 behind the real clk_shaper, and the model takes each code's delay against code 0 from there. ``make deskew-sweep`` steps every code from 0 to 63 on a running strobe and jumps between 0 and 63, as a check of the short deck (about 25 CPU minutes a corner). On the cell before the hold latch was removed, at tt, the short deck matched the sweep at codes 0 and 1 and read a constant 17 ps (rising) and 42 ps (falling) more from code 4 up, because tap 0's edge through the half-step switch is slower than the others' (``doc/notes/deskew-design.md``). On the final cell (``make deskew-sweep CORNERS=C`` at commit d97a5fe, schematic) the sweep disagrees with the short deck. At ss its largest step is 0.229 UI, one step is -0.093 UI, rise and fall differ by up to 111.6 ps and the shortest pulse is 14.7 % of the strobe period. At ff the figures are 0.116 UI, -0.046 UI, 46.5 ps and 41.8 %, and at tt the sweep stopped on a missing rising edge at code 22. Over some ranges of codes one edge takes code k's delay and the other code k+1's or k-1's, at codes that the short deck's two held cells never select. The cause is not found yet, and ``deskew_jumps`` in ``signoff/pending`` holds it.

The figures below are from the schematic, run by ``bench/deck.py bench/blocks/deskew.sp`` at commit c704d16.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, rising and falling (ps)
     - ss (ps)
     - ff (ps)
   * - 0
     - 878, 873
     - 1232, 1223
     - 632, 631
   * - 1
     - 939, 935
     - 1316, 1309
     - 677, 676
   * - 8
     - 1287, 1300
     - 1813, 1812
     - 925, 944
   * - 16
     - 1672, 1685
     - 2352, 2350
     - 1205, 1224
   * - 24
     - 2057, 2070
     - 2890, 2888
     - 1486, 1504
   * - 32
     - 2442, 2455
     - 3428, 3426
     - 1766, 1784
   * - 40
     - 2827, 2840
     - 3966, 3965
     - 2046, 2065
   * - 48
     - 3212, 3225
     - 4504, 4503
     - 2326, 2345
   * - 56
     - 3597, 3611
     - 5043, 5041
     - 2607, 2625
   * - 63
     - 3947, 3961
     - 5530, 5531
     - 2862, 2880

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss devices, 1.71 V, -40 °C
   * - Largest step (deskew_step)
     - at most 0.1 UI
     - 0.075 UI
     - 0.097 UI
     - 0.056 UI
     - 0.118 UI, not met
   * - Smallest step (deskew_monotonic)
     - above 0
     - 0.034 UI
     - 0.048 UI
     - 0.024 UI
     - 0.050 UI
   * - Range, code 63 less code 0 (deskew_range)
     - at least 1.9 UI at ff
     - 3.08 UI
     - 4.30 UI
     - 2.24 UI
     - 4.48 UI
   * - Largest rise-fall difference (deskew_rise_fall)
     - at most 10 ps
     - 14.7 ps, not met
     - 8.6 ps
     - 19.0 ps, not met
     - 74.1 ps, not met
   * - Shortest pulse at cke, cko, ck4ref over the steps 0, 1, 2 (deskew_glitch)
     - at least 40 %
     - 43.7 %
     - 47.2 %
     - 48.0 %
     - 48.4 %
   * - Power at code 0 (deskew_power)
     - at most 0.8 mW at tt
     - 0.58 mW
     - 0.53 mW
     - 0.61 mW
     - 0.48 mW

The last column is ss devices at 1.71 V and -40 °C with res and cap high, the slowest crossing, run by ``bench/deck.py --corner ss_cold`` (it is not one of the signoff corners). The deskew bench of the release run (``signoff run signoff/halsum.toml --release``, commit c58ebef, the same cell and deck) gave the same figures at tt but a rise-fall difference of 20.8 ps at ss and 12.8 ps at ff, and largest steps of 0.089 and 0.057 UI there. The cause of that difference between the two runners at ss and ff was not found. The rise-fall difference misses 10 ps at tt and ff (14.7 and 19.0 ps) and at the slowest crossing (74.1 ps), and the largest step misses 0.1 UI at the slowest crossing (0.118 UI). Both stand in ``signoff/pending`` with the attempts in ``doc/notes/deskew-design.md``. The steps alternate between the rest of a tap pair and the half step (61 and 35 ps at tt, 85 and 50 ps at ss).

Logic
-----

The logic is synthesisable SystemVerilog in ``rtl/``, with ``halsum_logic`` on top. It runs on the word clock clk_w, except the serialiser (ck_q) and the deserialiser with the write side of the read FIFO (ck4, divided from the read strobe). Read words cross into clk_w through a four-word FIFO with Gray pointers, because ck4 has an unknown phase to clk_w.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_w_i
     - in
     - word clock, 62.5 MHz
   * - rst_ni
     - in
     - reset, active low, asserted asynchronously and released through a synchroniser
   * - ck_q_i
     - in
     - serial clock, 250 MHz, rising edges aligned with those of clk_w
   * - d_o[3:0]
     - out
     - write bits to mux4, four a ck_q period, d_o[0] sent first
   * - ck4_i, q_i[3:0]
     - in
     - read word clock and read bits from the demux, q_i[0] the earliest, sampled on the rising edge of ck4
   * - idle_o
     - out
     - driver idle, high during the bias wait, the idle offset step, read centring and after a failed training
   * - w_o[5:0]
     - out
     - echo weight, unsigned
   * - os_e_o[5:0], os_o_o[5:0]
     - out
     - trims of the even and odd slicers, two's complement; a positive code moves the decision towards one
   * - deskew_o[5:0]
     - out
     - read deskew code of the bit's deskew cell, unsigned, 0 the shortest delay. It is a register output that changes only on a rising edge of clk_w and is static in between
   * - far_mode_o[1:0]
     - out
     - request to the memory: 0 idle, 1 the known word 0xE516, 2 PRBS7 from seed 0x7F
   * - wdata_i[15:0]
     - in
     - write word, sent in run mode when CONTROL bit 1 is set, bit 0 first
   * - rdata_o[15:0]
     - out
     - aligned read word, bit 0 the earliest
   * - reg_we_i, reg_addr_i[4:0], reg_wdata_i[15:0]
     - in
     - register write, on clk_w
   * - reg_rdata_o[15:0]
     - out
     - register read of reg_addr_i, combinational

Every register is 16 bits wide and resets to zero, except STATUS. Addresses 0x16 to 0x1F read as zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - CONTROL
     - RW
     - [0] start training again (self-clearing), [1] send wdata_i in run mode instead of inverted PRBS7, [2] to [6] force w, os_e, os_o, lag and rotation from their FORCE registers, [7] clear the error counts (self-clearing), [8] force the deskew code from FORCE_DESKEW
   * - 0x01
     - STATUS
     - RO
     - [0] done (training ended, passed or failed), [1] cal_fail, [2] echo_range, [3] offset_range, [4] skew_range, [5] read strobe stalled during training, [6] read checker started, [7] read FIFO running, [11:8] current step, [15:12] step that failed (0 for none). Resets to 0x0100
   * - 0x02 to 0x04
     - W, OS_E, OS_O
     - RO
     - [5:0] codes in use, frozen after training
   * - 0x05
     - LAG
     - RO
     - [6:0] loopback lag in bits, modulo 127
   * - 0x06
     - ROTATION
     - RO
     - [3:0] read word rotation
   * - 0x07 to 0x0B
     - FORCE_W, FORCE_OS_E, FORCE_OS_O, FORCE_LAG, FORCE_ROTATION
     - RW
     - values used while the matching CONTROL bit is set
   * - 0x0C
     - ERRORS
     - RO
     - read bit errors in run mode, saturating at 0xFFFF
   * - 0x0D
     - CHECKED
     - RO
     - read words checked, saturating at 0xFFFF
   * - 0x0E
     - CAL_WORDS
     - RO
     - word clocks spent in the idle offset, loopback lag, offset, echo and second offset steps of the last training
   * - 0x0F
     - TRAINING_WORDS
     - RO
     - word clocks from reset release or start to run, or to the failure
   * - 0x10
     - DESKEW
     - RO
     - [5:0] deskew code found by read centring, or the code in force while it runs
   * - 0x11
     - FORCE_DESKEW
     - RW
     - [5:0] deskew code used while CONTROL bit 8 is set
   * - 0x12 to 0x15
     - DESKEW_MAP0 to DESKEW_MAP3
     - RO
     - clean codes of the last read centring, bit n of DESKEW_MAPk for code 16k + n

The step field of STATUS, in both places, uses the numbers below.

.. list-table::
   :header-rows: 1

   * - Value
     - Step
   * - 0
     - failed (current step), none (failed step)
   * - 1
     - bias wait
   * - 2
     - idle offset
   * - 3
     - read centring
   * - 4
     - loopback lag
   * - 5
     - offset
   * - 6
     - echo
   * - 7
     - offset again
   * - 8
     - word alignment
   * - 9
     - run

Logic implementation
~~~~~~~~~~~~~~~~~~~~

``make flow`` takes ``halsum_logic`` through the kit's stock OpenROAD flow for sky130hd (``flow/Makefile``, ``flow/config.mk``), from synthesis to a routed GDS in ``build/flow``. Yosys reads the same RTL as the logic bench through read_slang (``rtl/halsum_pkg.sv`` first, then every other file in ``rtl/``) and maps it at ss_100C_1v60. Placement, clock tree synthesis, timing repair and routing then time the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners together, with a hold margin of 0.1 ns and a setup margin of 0.1 ns. The constraints in ``flow/halsum_logic.sdc`` derate every cell and wire delay by 5 % (0.95 early, 1.05 late) and add 0.2 ns of setup uncertainty and 0.05 ns of hold uncertainty to every clock. The final report times the routed layout on OpenRCX parasitics, and ``flow/figures.py`` reads its reports. The flow uses 4 threads. Synthesis does not use a222oi_1, whose six inputs lie too close on li1 for pin access from met1. Placement keeps one free site beside every cell and places for wire length and timing without the routability loop, global routing leaves met1 to pin access, and the global route's antenna repair inserts diodes only (``doc/notes/flow-route-time.md``).

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Ports timed on it
     - Port delays
   * - ck_q
     - ck_q_i
     - 4 ns
     - d_o[3:0], into mux4
     - output 1.5 ns (max) and -0.08 ns (min), from mux4's 2.5 ns settling and 80 ps hold after ck0
   * - clk_w
     - clk_w_i
     - 16 ns
     - every other port
     - 4.8 ns in and out (max), 0.2 ns in and 0 ns out (min), except rst_ni at 1.0 ns (max) and 0.2 ns (min)
   * - ck4
     - ck4_i
     - 4 ns
     - q_i[3:0], from the demux
     - input 0.6 ns (max) and 0.1 ns (min)

ck_q is created first, because synthesis maps for the first period in the file. clk_w and ck_q come from one source with aligned rising edges, so the paths between them are timed as ordinary synchronous paths, the word toggle and the word into the serialiser among them. ck4 has no known phase to clk_w. Every path between ck4 and clk_w, in either direction, has a maximum delay of 4 ns without clock latency and no hold check (the Gray pointer and the FIFO words into clk_w, reset release into ck4). A clock group is not used, because it would leave these paths unbounded. The port delays count from the clock edge at the port, and the clock trees inside the logic add to them. Inputs are driven by a buf_2 and every output carries 10 fF.

The routed logic gives these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Logic cells (taps, fill and antenna diodes excluded)
     - 9,111
   * - Flip-flops
     - 1,302
   * - Core area
     - 227,937 µm²
   * - Worst setup slack, slow and fast
     - 0.123 ns and 1.601 ns
   * - Worst hold slack, slow and fast
     - 0.289 ns and 0.099 ns
   * - Detailed routing violations, last iteration
     - 0
   * - Power at the slow and fast corners
     - 20.3 mW and 29.2 mW

The figures are from the flow bench of the CI run of commit 3a90d50, on 4 threads, which took 11 min 31 s beside the rest of the run. Without a222oi_1 the logic maps to 9,111 cells against 8,925 (CI run of commit 0a16bd4, 0.168 and 0.088 ns of setup and hold slack, 12.7 and 18.4 mW), and the power estimate rises to 20.3 and 29.2 mW, an increase that already shows in the synthesised netlist. Before the echo step's rounding by every bit's decisions (commit edc73ec) the logic had 8,836 cells and 0.353 and 0.101 ns of setup and hold slack. The first flow, on the logic before read centring (commit 1e72e86, 7,028 cells), gave 0.341 and 0.091 ns and took 22 min 19 s on 2 threads. With the settings above a run takes about 19 CPU minutes on 4 threads against about 70 before (``doc/notes/flow-route-time.md``). The power is OpenSTA's estimate at its default switching activity, with no activity from simulation, so it bounds nothing. The picture shows met1 to met5 of the routed logic of that CI run, drawn by ``layout/plot.py --routing`` (``make -f flow/Makefile plot`` after a run).

.. image:: plots/logic_layout.png

Front end
---------

For SKY130 at 1.8 V every inverter of the front end is one low-Vt unit (nfet_01v8_lvt 1/0.15 µm with pfet_01v8_lvt 3.76/0.42 µm). A mix of standard and low-Vt devices put the input resistance at 70 ohm at the slow corner. The stage is 40 units with R_F of four 1.41 × 2.6 µm units of res_high_po in parallel. The copy is 10 units with one R_F unit. Its pad side is a 62 ohm resistor (res_generic_po, 1 × 1.28 µm) in series with a 10-unit shorted-inverter reference, driven by 11 units from a VDD/2 divider, whose output impedance makes up the rest of 200 ohm, because a small shorted inverter alone is not an AC ground. The copy's input carries no capacitor of its own, because echo_dac's output capacitance and the reference seen through RS already make a quarter of the pad's (``doc/notes/frontend-copy-pad-side.md``). The reference sits at twice the trip point less VDD/2, so that both drivers idle give a slicer input near zero at every corner.

The stage must stay linear with both drivers' currents summed at its input. The front-end deck sweeps a DC current at the pad from -(itx + irx) to +(itx + irx), ±3.26 mA, so that the line takes its share as it does in operation, and prints the stage's output swing and its largest distance from a straight line, in percent of that swing. The settled levels of a DC sweep are the largest the stage sees, because the pad capacitance only takes current away at the edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak current into the stage
     - Output swing
     - Deviation over that swing
     - Deviation over ±350 mV
   * - tt
     - 1.63 mA
     - 552 mV
     - 0.20 %
     - 0.42 %
   * - ss
     - 1.39 mA
     - 524 mV
     - 1.13 %
     - 2.88 %
   * - ff
     - 1.83 mA
     - 538 mV
     - 0.23 %
     - 0.36 %

The figures are from the front-end deck in the lane runs of commit 43d7c40 (extracted stage, copy and converter). The swing stays under the plan's 650 mV at every corner, and the stage is within 3 % of a straight line over ±350 mV at every corner. The slow corner bends most, where the low-Vt PMOS nears the edge of saturation on the high side at 1.71 V, but its output reaches only about ±260 mV in use.

Layout
------

The stage, its copy and the converter are drawn in Magic, one short Tcl script each in ``layout/`` (``make layout`` writes ``build/layout/CELL.gds``), from the kit's device generators with hand-placed wiring. The stage and the copy are built from one slice, ``layout/tia_unit.tcl``: ten low-Vt inverter units as one ten-finger NMOS and one ten-finger PMOS with their guard rings, one R_F unit of res_high_po, and the slice's in and out buses on metal3. The stage is four slices at a pitch of 15.2 µm in the same orientation, three of them carrying one converter-input gate each as the stage's three dummy loads. The copy is one such slice, so that both see the same wiring and load per unit, with its pad side (RS, the reference and its driver, the VDD/2 divider and its two MIM capacitors) placed beside it. The converter is one row D A C B E, with B and E the mirror images of A and D about the shared load C, so that the stage's and the copy's inputs see the same neighbours and wiring.

Each block has a configuration of its own in ``signoff/``, which checks it against the kit's KLayout deck and Magic's full rules, matches it against its schematic with Netgen, and simulates one row on the extracted block alone at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Extracted wiring
     - Row
     - tt
     - ss
     - ff
   * - tia
     - 60.4 × 9.6 µm
     - 119 fF
     - input resistance, 38 to 66 ohm
     - 48.7 ohm
     - 64.1 ohm
     - 38.4 ohm
   * - tia_copy
     - 71.6 × 19.7 µm
     - 118 fF
     - transimpedance from the input pin, at least 233 ohm
     - 342 ohm
     - 397 ohm
     - 288 ohm
   * - s2d
     - 9.6 × 9.6 µm
     - 19 fF
     - differential gain, at least 1.3
     - 1.57
     - 1.60
     - 1.52

The figures are from ``signoff sim signoff/CELL.toml`` on the extracted blocks at commit 5b4411f, whose layouts are those of this release. The stage's R_F unit is 2.6 µm long because the drawn inverters carry no source and drain resistance (the schematic symbol's nrd and nrs), so their gain is about 3 % higher than the schematic's and R_in at ff falls by 1.5 ohm (``doc/notes/layout-stage-input-resistance.md``).

Every bench of ``signoff/halsum.toml`` simulates the three drawn blocks from Magic's capacitance-only extraction, made by ``make extracted`` from each block's own configuration. Magic writes every finger as a device of its own (90 in the stage), so ``bench/reduce_extracted.py`` merges devices that sit in parallel into one instance with their count as m and mult and their mean junction areas, which keeps every capacitor and every junction area. The stage then has 5 devices and the copy 12, as in the schematic. ``layout/plot.py`` draws the pictures below (``make layout-plots``).

.. image:: plots/layout_tia.png
.. image:: plots/layout_tia_copy.png
.. image:: plots/layout_s2d.png

Channel
-------

The channel is the project's own single-ended 50 ohm RLGC model of package and board trace. It stands for 921 mm of stripline, 5 mil wide in 1 oz copper between two planes in FR4 (εr = 4.0, tan δ = 0.02), whose length is set by the loss. It is generated as 77 loss cells joined by lossless line sections. Each cell carries skin loss as parallel R-L branches in its series arm (R rising as the square root of frequency, from 3.6 ohm at DC to 27 ohm at 500 MHz over the whole line, as the copper's surface resistance gives) and dielectric loss as series R-C branches in its shunt arm, with 200 fF at each pad. The delay is 6.15 ns. The insertion loss between 50 ohm ends is 4.00 dB at 500 MHz and 14.9 dB at 3 GHz, and |S11| stays below 0.05 up to 500 MHz. A 1 V pulse of 1 UI arrives with a peak of 0.82 V and a first post-cursor of 8.6 % of that peak. S21 was taken from an ngspice ac run of the channel netlist. The pulse response from an ngspice transient run agrees with the inverse FFT of that S21 within 0.02 % of its peak, and the ladder is within 0.010 dB and 0.017° of the continuous line up to 3 GHz (tests/test_channel.py).

The memory side of the bench is a current-mode driver that swings ±2 mA about zero (4 mA, no DC current), with 50 ohm to VTT at VDD/2 of the slice's supply and about 100 ps edges, on DQ and on DQS_R, edge-aligned like a DRAM read. A memory driver that carries a DC current, such as one switching between 0 and 4 mA, moves the slicer input beyond the trims' range. Write data are taken by an ideal directional tap at the memory pad and compared, on both edges of the received DQS_W, with the forward wave's own mean over the run, as a trained reference would do, because the line's DC level is the stage's trip point and not VTT. Two neighbouring DQ bits are coupled at the DQ pad with -26 dB of near-end crosstalk at 500 MHz, each from its own PRBS7.

Calibration
-----------

Training starts by itself when reset is released, and again when CONTROL bit 0 is written. The trims and the echo weight hold only near the temperature and supply at which training ran. Codes trained at 27 °C and 1.8 V fail the slicer-offset limit at -40 °C, 110 °C and 1.71 V and the residual-echo limit at 110 °C, so write CONTROL bit 0 to train again whenever the die temperature or the supply has moved. The sequencer runs the steps below in order. Every step has a time-out in ``rtl/halsum_pkg.sv``, and the time-outs sum to 1,996 word clocks. The five steps that calibrate offsets and echo (idle offset, loopback lag, offset, echo and offset again) are the specification's calibration time. Their time-outs sum to 1,104 word clocks against its 1,250, and CAL_WORDS counts the word clocks spent in them. TRAINING_WORDS counts the whole bring-up from reset release or start to run. A stuck or out-of-range search, an echo beyond the replica's range, no clean run of deskew codes, a read strobe that stops, or a time-out ends training with cal_fail set, the driver idle, the codes held in their registers and the step named in STATUS.

.. list-table::
   :header-rows: 1

   * - Step
     - Conditions
     - Action
     - Word clocks (time-out)
   * - Bias wait
     - driver idle, memory idle
     - waits 64 word clocks and until the read FIFO's write pointer moves on every word clock
     - 64 (128)
   * - Idle offset
     - driver idle, memory idle
     - 6-bit successive approximation per slicer on every decision, 12 word clocks a step, counting 16 decisions from words read 6 or more word clocks after the trial code changed
     - 75 (80)
   * - Read centring
     - driver idle, memory sends PRBS7, idle trims
     - steps the deskew code over all 64 codes and takes the middle of a clean run (below)
     - 646 (700)
   * - Loopback lag
     - local inverted PRBS7 at w = 0, memory idle, idle trims
     - waits 8 words, captures 127 read bits, and takes the lag from 0 to 126 bits with the most agreements with the sent bits
     - 146 (192)
   * - Offset
     - local PRBS7 at w = 47, memory idle
     - 6-bit successive approximation per slicer, once on decisions whose sent bit is one and once on zeros, storing the rounded mean
     - 147 (160)
   * - Echo
     - local PRBS7 from w = 47, memory idle
     - sign-sign LMS, one update per 8 word clocks on bits equal to both sent neighbours, 6 updates of 4, 4 of 2, then updates of 1 until the last 8 codes span 2 or less. The mean of the last 8 codes is frozen. A fractional mean is rounded down when fewer than half of every bit's decisions in those 8 updates agree with the sent bit, and up when more than half do
     - 148 (512)
   * - Offset again
     - local PRBS7 at the frozen w, memory idle
     - the same search as Offset
     - 147 (160)
   * - Word alignment
     - memory sends the known word 0xE516
     - finds the rotation from 0 to 15 at which 4 read words in a row equal the known word
     - 11 (64)
   * - Run
     - both directions, codes frozen
     - the read checker starts on the first aligned word within 2 bits of the PRBS's first word and compares with PRBS7 from seed 0x7F
     -

The idle offset step trims each slicer with both ends idle, so that the slicer input holds the offset alone. Read centring then scans an eye whose threshold already sits near its middle, which an untrimmed offset of up to 70 mV at ss would otherwise close. The idle trims stay in force through centring and the lag step, and the run-mode offset steps replace them.

The echo step updates only on bits equal to both sent neighbours, so that a strobe sampling the local echo in its transitions cannot move the weight. On those bits the tail of the earlier bits adds to the present bit's echo, so the final dither can sit half a code or more from the code that is best on every bit (in the transistor lane at ss the steady bits balance at w = 43.6 and every bit at 42.9, and only 43 meets 12 mV). The decisions on every bit therefore choose which of the two dither codes is frozen, and they never move the weight beyond them.

Read centring
~~~~~~~~~~~~~

Each bit has its own centring engine (``halsum_centre``). It holds each deskew code for 10 word clocks, starting at code 0. Each read word is tagged with the code that was in force when its decisions were made, which is the deskew code delayed by 4 word clocks. The first 2 words of a tag are discarded and the next 8 words (128 bits, one PRBS7 period) are counted, while the next code is already applied. Counted words are read 6 to 13 word clocks after their code was applied, which holds for a decision pipeline of 3 to 5 word clocks at any ck4 phase. A code is clean when no counted bit breaks the PRBS7 recurrence b[n] = b[n-6] xor b[n-7], taken across word edges. The recurrence needs neither word alignment nor a seed, and the inverted PRBS7 of the write direction breaks it on every bit, so centring can never settle on the local echo.

The engine takes the middle of the longest run of clean codes with failing codes on both sides, where codes -1 and 64 count as failing. Among runs within one code of the longest, it takes the lowest. The middle of a run of even length is its lower middle code. Runs shorter than 4 codes are never taken, and when no run of 4 or more is left, skew_range is raised. DESKEW_MAP0 to DESKEW_MAP3 keep the clean codes.

A deskew range of one UI plus the widest eye always holds a whole eye, so a strobe skew beyond the range only moves the sampling point to a neighbouring bit's eye. The loopback lag and the word rotation absorb that. skew_range therefore means a closed eye or a slicer that gives no usable decisions.

Flags
~~~~~

``offset_range`` is raised when the stored mean trim lies at -32 or +31. An offset beyond the trim range and a stuck slicer drive the idle search to one end and raise it in the idle offset step. A residual echo larger than the trim range drives the search on ones and the search on zeros to opposite ends with a good mean, so training goes on to the echo step, which raises ``echo_range`` when w stays at 0 or 63 for 4 updates. The stall flag is raised when the read FIFO's write pointer stands still for two word clocks after the bias wait, and the read side of the FIFO then restarts behind the write pointer, as it does at every start.

Results on the model
~~~~~~~~~~~~~~~~~~~~

The table below is training on the real-number model with the stated parameters in ``tests/cases/model/`` (``build/model/halsum_tb +params=tests/cases/model/CORNER.params``, commit 9346b7f). Their deskew table is stated from the plan's budget, not measured: 30, 45 and 70 ps a code at ff, tt and ss, with a slight bend. The model's own best codes come from its equations at the trained sampling phase, the echo code on bits equal to both neighbours. The centring offset is the mean sampling instant of both slicers against the middle of the read eye.

.. list-table::
   :header-rows: 1

   * - Corner
     - CAL_WORDS, TRAINING_WORDS
     - deskew, clean codes, centring offset
     - w (model's best)
     - os_e, os_o (model's best)
     - lag, rotation
     - read bits checked on the model, errors
   * - tt
     - 663, 1,383
     - 22, 58, -0.025 UI
     - 45 (45)
     - 4, 4 (4, 4)
     - 72, 1
     - 31,888, 0
   * - ss
     - 663, 1,382
     - 12, 57, -0.027 UI
     - 44 (44)
     - 8, 8 (8, 8)
     - 71, 15
     - 31,904, 0
   * - ff
     - 663, 1,383
     - 37, 59, -0.004 UI
     - 49 (49)
     - 6, 6 (6, 6)
     - 72, 1
     - 31,888, 0

The step lengths are the same at every corner. These figures come from the stated parameters, not from a lane run. The lane bench trains on the parameters that its own block decks measure, with the deskew table of its strobe deck, and runs the transistor lane on the deskew code found there (Results).

``doc/plots/training_tt.png`` shows the codes, the deskew code among them, against word clocks at tt, and ``doc/plots/bathtub_tt.png`` the model's bathtub at tt (``make plots``, from the model binary on ``tests/cases/model/tt.params`` at commit c58ebef).

Timing
------

The memory launches DQ and DQS_R edge-aligned, and both pass the same channel and the same front end, so the read sampling instant is set by the strobe path alone: strobe_delay, clk_shaper, the bit's deskew and clkbuf. Without the deskew that path is mostly gates and moves by about 0.5 UI over the stated range. The read-centring step therefore sets each bit's deskew code from its own read data, and the lane checks the result against the middle of the read eye at every corner (``r7_read_sample_offset``, within ±0.15 UI). The strobe block bench gives the same point from its own cke edges and data crossings at the trained code (``r7_sampling_point``). Both are measured against the middle of the eye's open region, with every phase folded around that middle.

The write strobe passes a copy of mux4's output stage, predrv and txdrv, as the data do, and is launched half a UI after the data, so the memory samples in the middle of the write eye (``write_sample_offset``). Read words cross from the strobe's ck4 to clk_w through a four-word FIFO with Gray pointers, and the routed logic's clocks and crossings are given under Logic implementation.

Energy
------

The slice's energy per bit is the mean power of its whole supply in the lane with both directions active, 100 µA of reference included, divided by 2 Gb/s. The strobe receive path and the write strobe are counted whole for the one bit, and the byte shares them among eight bits. The block powers are given under Blocks, and the energy at every corner under Results.

Model
-----

The real-number model in ``model/`` stands in for the analog path of the slice, so that the logic is closed around it in Verilator with the real pipeline delays. It runs on a grid of 1/32 UI, and the slicers take their input at any instant by linear interpolation, so a strobe phase can be set within a picosecond of a local echo crossing. Its parameters are measured by the block decks and a transient run of the channel at the same corner in the same run (``model/params.py``), and ``model/README.md`` lists each with the deck that gives it. The stated files in ``tests/cases/model/`` were written the same way and are what the logic bench trains on.

The model is linear except for the converter's bend, whose coefficients come from the front-end deck. Its noise is the front end's input-referred noise from an ngspice ``.noise`` run (1.23, 1.44 and 1.06 mV rms at the slicer input at tt, ss and ff), and the slicer's own noise is not modelled. The timing margin at an estimated 1e-12 error rate takes that noise and an assumed random jitter of 0.01 UI rms, which is an assumption and not a measurement. The energy and echo budget is kept by ``model/budget.py`` from the same block figures, and the lane prints it as ``budget_*``.

Logic bench
-----------

``tb/logic_bench.py`` runs the real logic around the model for each case in ``tests/cases/logic/``, prints each run with its result as it goes, and then runs the reset test in Icarus (``make reset-test``), which counts the output bits of ``halsum_logic`` that are still X or Z after reset. A case names its conditions and the checks that must hold. ``make logic-unit`` runs smaller self-checking benches of the serialiser path and the PRBS checker, the FIFO, the rotation, the lag search, the offset search, the LMS, the centring engine and the sequence on simple stand-ins.

The centring engine's bench (``centre_tb``) feeds it maps of clean codes at decision pipelines of 3, 4 and 5 word clocks: runs of 3 and 5 codes (the 5 is taken), a run of 3 alone (skew_range), a run of 4 alone, runs within one code of each other in both orders, runs two codes apart in both orders, three runs of 10, 11 and 12 codes from code 0, a run up to code 63, every code and no code clean, and inverted PRBS7. It also shows that a pipeline of 2 or 6 word clocks gives a different map. The FIFO's bench pauses ck4 for 1 to 16 periods at four phases.

.. list-table::
   :header-rows: 1

   * - Case
     - Conditions
     - Must hold
   * - train_tt, train_ss, train_ff
     - stated parameters of each corner
     - training passes, CAL_WORDS at most 1,250 and TRAINING_WORDS at most 2,000, sampling instant within 0.1 UI of the eye's middle, codes within one of the model's best, no read errors in 2,000 run words
   * - calibration_count
     - stated ss parameters (C3)
     - CAL_WORDS within one of the word clocks that the bench sees in the five calibration steps, and TRAINING_WORDS within one of the bench's own count
   * - strobe_sweep
     - read strobe and data over one UI in 1/32 UI steps against the local transmit clocks (S2, D9)
     - training passes, sampling instant within 0.1 UI of the eye's middle, w within one of the model's best, no read errors in about 600 run words
   * - deskew_ends_ss, deskew_ends_ff
     - strobe skews that put the chosen run at the bottom of the range (a run from code 0 within one code of the full eye above it) and as high as it goes (the full eye above a run from code 0 that is three codes shorter)
     - as strobe_sweep
   * - skew_beyond_range
     - read strobe 3.5 UI early against its data at tt, where the range is 3.0 UI
     - training passes on a neighbouring bit's eye, sampling instant within 0.1 UI of its middle, no read errors
   * - idle_offset_ss
     - 70 mV of offset on the even slicer at ss (C1)
     - training passes, sampling instant within 0.1 UI of the eye's middle, trims within one of the model's best
   * - closed_eye
     - 150 mV rms of extra noise at both slicers (C7)
     - cal_fail and skew_range in read centring, no clean code
   * - offset_range, stuck_slicer
     - 150 mV on the even slicer, and the odd slicer stuck at one (C7)
     - cal_fail and offset_range in the idle offset step
   * - strobe_absent
     - read strobe absent for 3 µs from reset (D11)
     - cal_fail, the bias wait named
   * - strobe_stops
     - read strobe stopped for 64 ns in the middle of each step from idle offset to word alignment (D11)
     - cal_fail and the stall flag, the step named (2 to 8 in turn)
   * - run_offset_high, run_offset_low
     - ±25 mV at the slicer input while the local driver runs (T1)
     - codes within one of the model's best, no read errors
   * - sync_latency
     - ck4 and the read bits delayed over a whole word clock in 2 UI steps, so the FIFO's synchroniser takes both latencies (T2)
     - codes within one of the model's best, no read errors in about 600 run words
   * - echo_range
     - echo 2.5 times the nominal, beyond the replica's range
     - cal_fail and echo_range, w held at 63
   * - weight_zero_run
     - w forced to 0 in run mode (T3)
     - at least 16,000 bits checked and at least a quarter of them in error
   * - echo_crossing
     - even slicer sampling in the local echo's crossing after centring, odd slicer 30 ps later (S2, T4)
     - lag 71 or 72, codes within one of the model's best, no read errors
   * - word_boundary
     - the memory's word framing at each of its 16 positions (S1)
     - training passes, no read errors in about 600 run words
   * - residual_high, residual_low
     - ±11 mV of residual echo following the sent bit (S4)
     - trims within one of the model's best

The whole bench is 23 cases in 84 runs. On commit a48b0db it passed every run with no unknown output after reset, and took 370 CPU seconds (3 minutes 8 seconds on two jobs, ``build/venv/bin/python tb/logic_bench.py --jobs 2``), about 4.4 CPU seconds a run.

Byte lane
---------

The byte's logic is ``halsum_byte_logic`` in ``rtl/``, which is ``halsum_logic`` built for eight bits. ``halsum_logic`` takes the number of bits as its parameter ``Bits`` (1 for the slice), and the slice and the byte share every module. Each bit has its own serialiser, deserialiser, read FIFO with its own ck4, rotation, PRBS checker and error count, and its own copies of the centring, lag, offset, echo and alignment engines. One sequencer runs every step for all eight bits at once, and a step ends when the engine of every bit is done, so the byte trains in the word clocks of one bit plus the byte-alignment step. Each bit sends its own phase of inverted PRBS7 in training, bit n running n words ahead of bit 0, so that a neighbour's crosstalk is never a copy of a bit's own echo.

Ports
~~~~~

The byte's ports are the slice's, with every per-bit port eight times as wide. Bit n's field is ``[4n+3:4n]`` of ``d_o`` and ``q_i``, bit n of ``ck4_i``, ``[6n+5:6n]`` of ``w_o``, ``os_e_o``, ``os_o_o`` and ``deskew_o``, and ``[16n+15:16n]`` of ``wdata_i`` and ``rdata_o``. ``idle_o`` and ``far_mode_o`` are shared, because the byte has one sequencer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - d_o[31:0], q_i[31:0]
     - out, in
     - write bits to each bit's mux4 and read bits from each bit's demux
   * - ck4_i[7:0]
     - in
     - read word clock of each bit, divided from that bit's own deskewed strobe
   * - w_o, os_e_o, os_o_o, deskew_o [47:0]
     - out
     - codes of each bit
   * - wdata_i[127:0], rdata_o[127:0]
     - in, out
     - write and read words of each bit. rdata_o carries each bit after its byte-alignment delay, so every bit of one memory word leaves in the same word clock
   * - far_mode_o[1:0]
     - out
     - as the slice's, and 3 for the byte's mark (below)

Registers
~~~~~~~~~

The byte has the slice's registers and three more. The code, error and count registers (W to ROTATION, ERRORS, CHECKED, DESKEW and the DESKEW_MAP registers) show the bit that BIT_SELECT names. A force register acts on every bit. STATUS holds the byte's step and flags, and its flags are raised when any bit fails. In the slice, addresses 0x16 to 0x18 read as zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x16
     - BIT_SELECT
     - RW
     - [2:0] bit shown in the per-bit registers
   * - 0x17
     - BYTE_STATUS
     - RO
     - [7:0] bits that failed the step named in STATUS, [8] word_range (a skew beyond the byte alignment's range)
   * - 0x18
     - WORD_DELAY
     - RO
     - [2n+1:2n] delay of bit n in words, 0 to 2

Training
~~~~~~~~

The byte runs the slice's steps and then byte alignment, step 10 in the step fields of STATUS, before run. A bit fails a step when its engine raises its range flag, when it is not done at the step's time-out, or when its read words stop flowing. Training then ends with cal_fail, the step named in STATUS and the failed bits in BYTE_STATUS.

Each bit centres on its own eye, and with a deskew range of several UI at the slow corner, or with board skew, two bits can deliver one memory word in different word clocks after word alignment. In byte alignment the memory is asked for its mark (far_mode 3). From the next word boundary it sends the complement of the known word 0xE516 on every bit, and the known word itself in the fifth word of every eight, in the same beat on all bits. Each bit waits for the complement, so that known words left over from word alignment are not taken, and notes the word clock of its first known word. The window of three word clocks that holds the most bits is kept, and on a tie the one that starts at the lowest-numbered bit's arrival. Every bit in it is delayed by whole words up to the latest, by 0 to 2 words, and any bit outside it is named in BYTE_STATUS with word_range and cal_fail. The step has a time-out of 32 word clocks, so the byte's time-outs sum to 2,028 word clocks against the slice's 1,996. It took 15 word clocks in the run at tt.

At the stated ss parameters the byte can centre a bit on two eyes merged into one clean run, where a crossing falls between two deskew codes whose counted bits all pass. The middle of that run is a crossing. A rule that refused such runs was tried and reverted, because it changes the centring step's own rule and made the logic about 40 % larger, and the miss stays listed (``doc/notes/byte-centring-merged-eyes.md``).

Model bench top
~~~~~~~~~~~~~~~

``make byte`` builds ``build/byte/halsum_byte_tb``, the byte's logic around eight slices of the real-number model. The slices share one strobe path: the strobe launch, the strobe delay and the deskew table are the same for every bit, and each bit's deskew cell takes its own code. Each bit has its own channel, memory data stream and slicer noise. The memory keeps one word framing for the byte, and ``+bitN_data_skew_ui`` delays bit N's read data against that framing and against the shared DQS_R, from -0.25 UI up to tens of UI. The near-end crosstalk into each bit comes from its neighbours' own write streams, through the coupling of the model's bench neighbours, and bit 0 and bit 7 keep a bench source on their open side. ``+bitN_noise_mv``, ``+bitN_stuck_e``, ``+bitN_stuck_o``, ``+bitN_offset_e_mv`` and ``+bitN_offset_o_mv`` set one bit's conditions, and the slice's plusargs set all bits.

    build/byte/halsum_byte_tb +params=tests/cases/model/tt.params +bit3_data_skew_ui=0.2

The bench trains from reset, runs 600 words (``+run_words=N``), and prints each bit's codes, read errors and bits checked, its byte-alignment delay, the model's best codes at its trained phase, and the word clock of the run in which it delivered the PRBS's first word (``bitN_first_word_clock``). The byte's figures follow: cal_word_clocks, training_word_clocks, done, cal_fail, fail_step, failed_bits, word_range and the slice's flags, the total read errors and bits checked, first_word_spread (0 when every bit delivers the first word in the same word clock), and the verdict byte_pass, which is 1 only when training passed, every bit checked bits with no error and the spread is 0. With ``+write_dir=DIR`` it also writes the bits that bit N sends in run mode to ``DIR/write_bits_N.txt``, d[0] of each word first.

``tb/logic_bench.py --byte`` runs the cases in ``tests/cases/byte/`` on it and prints each run with its result as it goes. Signoff runs it as the bench ``byte``, whose failures the row ``byte_cases`` holds.

Results on the model
~~~~~~~~~~~~~~~~~~~~

The cases below ran on commit a498aa0 (``build/venv/bin/python tb/logic_bench.py --byte --jobs 2``), in 2 minutes 54 CPU seconds. Three of eight fail and stay as listed misses in ``signoff/pending``, each with a note. pair_skew came later and ran alone on commit fbe7b81 (``tb/logic_bench.py --byte tests/cases/byte/pair_skew.case``) in 33 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Case
     - Conditions
     - Required
     - Result
   * - skew_tt, skew_ss, skew_ff
     - per-bit read skews of 0, +0.25, -0.25, +0.125, -0.125, +0.2, -0.2 and +0.05 UI against DQS_R, at each corner
     - training passes, byte_pass, every bit centred within 0.1 UI and its echo weight within one code of the model's best
     - tt misses on bit 5's weight (44 against 46) and ff on bits 4 and 5 (47 against 49, ``byte-echo-weight-crosstalk.md``). ss ends in cal_fail in word alignment, with bit 0 centred 0.47 UI off on two merged eyes and bit 4 0.23 UI off (``byte-centring-merged-eyes.md``). In the CI run of commit 0a16bd4, with the echo step's new rounding, ff misses on bits 2 and 5 (47 against 49), and ss trains without cal_fail with bit 0 still 0.47 UI off and reads 423 errors in 77,056 bits, a training that reports success on a bit that cannot read
   * - words_apart
     - bit 2 16.1 UI and bit 3 32.2 UI late at tt, one and two words (C4)
     - training passes, byte_pass, bit 3 delayed by 0 words, bit 2 by 1 and the others by 2
     - pass
   * - early_bit
     - every bit 32 UI late but bit 6, at ff
     - training passes, byte_pass, bit 6 alone delayed by 2 words
     - pass
   * - beyond_range
     - bit 3 48.1 UI late at tt, three words
     - cal_fail in byte alignment with word_range, bit 3 alone named
     - pass
   * - closed_eye
     - 150 mV rms of extra noise on bit 5's slicers at tt (C7)
     - cal_fail in read centring with skew_range, bit 5 alone named
     - pass
   * - stuck_slicer
     - bit 2's odd slicer stuck at one at tt (C7)
     - cal_fail in the idle offset step with offset_range, bit 2 alone named
     - pass
   * - pair_skew
     - bit 1 0.125 UI late at tt, the skew of the transistor pair below
     - training passes, byte_pass, bits 0 and 1 centred within 0.1 UI with no read error
     - pass

The model bench (``bench/lane.py --model``, and the lane bench, which runs it first) also trains the byte on the corner's own ``model.params`` for 200 run words, and prints every figure of the byte bench top with the prefix ``byte_`` (``byte_pass``, ``byte_cal_word_clocks``, ``byte_bit3_deskew`` and so on). It needs ``make byte`` first. The rows ``byte_training`` and ``byte_cal_time`` hold it at tt, ss and ff, and the figures are in Results. One byte run takes 21 to 28 CPU seconds, about 8 times the slice's.

Two bits on transistors
~~~~~~~~~~~~~~~~~~~~~~~

The transistor byte is too slow for CI, so ``make byte-pair`` runs two adjacent bits of it outside CI, and no row holds its figures. The SPICE level ``spice/halsum_pair.spice`` holds one bias, one strobe_rx that feeds the bit_clock of each bit, one strobe_tx, and each bit's own transmit and receive paths with its own codes. In the deck ``bench/pair.sp`` each bit has its own channel, memory tap and memory driver, and the channels of DQS_R and DQS_W are shared. Each bit takes near-end crosstalk from the wave that the other bit launches into its own line, taken at that bit's pad by a directional tap and passed through the same -26 dB coupled run as the bench neighbours, and from one bench neighbour on its open side (the lane's first neighbour below bit 0 and its second above bit 1). Bit 1 reads the memory's PRBS7 64 bits on from bit 0, so that a read of the other bit's data shows as errors.

``bench/pair.py`` runs the block decks at the corner, writes the model's parameters from them, and trains the byte's logic on eight model slices with the plusargs of ``tests/cases/byte/pair_skew.case``, in which bit 1's read data arrive 0.125 UI late against the shared DQS_R. The pair then runs 180 ns with both directions and every neighbour active, on the codes that the logic found for bits 0 and 1 and the bits that each of them sent in run mode, with bit 1's read data launched 0.125 UI late in the deck as well. Errors are counted against the bits sent, as in the lane. The eye height at the sampling instants is the lowest one less the highest zero of the slicer input at the rising edges of the bit's own cke and cko. The peak is the lane's eye height at the best phase across the UI, and the sampling offset is the lane's, the mean sampling instant against the middle of the eye's open region. The run writes ``table.txt`` and ``figures.txt`` to ``build/byte_pair/CORNER/``, and it exits with 1 when a bit errs or a step fails.

::

    make byte-pair
    make byte-pair PAIR_CORNER=ss

The figures below are from those two commands at commit fbe7b81, with the stage, its copy and the converter from their reduced extraction and every other block from its schematic. The pair's deck took 29.5 CPU minutes at tt and 26.1 at ss, and the whole command 39.1 and 37.7, on a machine that other runs shared. The model's centring offset is the byte bench top's for the same bit in the same training. As in the lane, 142 and 149 bits prove no low error rate. The pair draws 13.5 pJ per bit at tt and 10.4 pJ at ss over both pins at 2 Gb/s each, with one strobe path and one bias for the two bits. The pair was not run at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, bit 0
     - tt, bit 1
     - ss, bit 0
     - ss, bit 1
   * - Codes found on the model: w, os_e, os_o, deskew
     - 46, 4, 4, 24
     - 45, 4, 4, 27
     - 43, 11, 11, 11
     - 44, 11, 10, 12
   * - Read errors in bits compared
     - 0 in 142
     - 0 in 142
     - 0 in 142
     - 0 in 142
   * - Write errors in bits compared
     - 0 in 149
     - 0 in 149
     - 0 in 149
     - 0 in 149
   * - Eye height at the sampling instants
     - 258 mV
     - 225 mV
     - 215 mV
     - 192 mV
   * - Eye height at the best phase
     - 289 mV
     - 262 mV
     - 229 mV
     - 222 mV
   * - Read sampling offset from the middle of the eye
     - -0.0004 UI
     - +0.030 UI
     - +0.044 UI
     - -0.039 UI
   * - Model's centring offset
     - -0.013 UI
     - +0.020 UI
     - +0.045 UI
     - -0.031 UI
   * - Write eye height at the memory's sampling instants
     - 52.0 mV
     - 50.2 mV
     - 49.0 mV
     - 49.8 mV

Synthesis
~~~~~~~~~

``make rtl-byte`` checks the byte as ``make rtl`` checks the slice: Verilator's lint with ``-Wall`` and Yosys ``synth`` with ``check -assert``. It is not part of ``make test``, because Yosys takes about a minute on it. The counts below are Yosys's generic gates, not the kit's cells, at commit c1d7da3, whose logic is the same as this release's. The byte has not been through the OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Top
     - Cells
     - Flip-flops
   * - halsum_logic (slice)
     - 7,219
     - 1,239
   * - halsum_byte_logic
     - 57,759
     - 9,524

Planted faults
--------------

``signoff run`` applies each patch in ``tests/faults/`` to a copy of the project, rebuilds what it touches, and requires the named row to fail there.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``lag_exact_match.patch``
     - the loopback lag step takes a lag only where all 127 read bits equal the sent bits
     - ``logic_bench``: ``echo_crossing.case`` finds lag 0 where 71 or 72 is right
   * - ``echo_dac_msb.patch``
     - echo_dac's bit-5 sink and source copied from bit 4, 16 sub-units where 32 are needed
     - ``echo_dac_dnl``: the current falls from code 31 to code 32, a step of -20.1 LSB and a DNL of 21.1 LSB at tt against at most 0.5 (``bench/deck.py bench/blocks/echo_dac.sp`` on a patched copy of commit f128247, schematic). Until the echo_dac bench existed this fault was caught by ``cal_time`` through the model bench, whose training ended in echo_range after 2,100 word clocks, which cost a whole model bench at every corner
   * - ``txdrv_pad_wire.patch``
     - txdrv's pad wire estimate typed as 5p in place of 5f
     - ``return_loss``: 8.4, 7.1 and 8.8 dB at tt, ss and ff against at least 10 dB (``signoff sim`` on a patched copy of commit eaf7c08)
   * - ``s2d_drain_on_outn.patch``
     - in the converter's layout, B's drain via placed on the outn track
     - ``lvs`` of ``signoff/s2d.toml``: outp lacks one NMOS and one PMOS drain, outn has them

Results
-------

The figures are from ``signoff run signoff/halsum.toml`` in ``.ci/run`` on a clean clone of commit 3a90d50, with HOME unset. The stage, its copy and the converter are simulated from their extracted layout (Magic, capacitance only, parallel fingers merged) and every other block from its schematic, on the codes that the logic found on the model in the same run. The rows marked R, S, L and C are the project's own. The byte row gives CAL_WORDS and TRAINING_WORDS of the byte in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - PRBS7 errors, both directions and neighbours active
     - 0
     - 0
     - 0
     - 0
   * - Read and write bits compared
     - at least 127 each
     - 142 and 149
     - 142 and 149
     - 143 and 150
   * - Eye height at the slicer input
     - at least 50 mV at ss
     - 245 mV
     - 234 mV
     - 237 mV
   * - Eye width at the slicer input
     - at least 0.55 UI at ss
     - 0.90 UI
     - 0.89 UI
     - 0.89 UI
   * - Residual echo at the sampling instant, at the lane bench's one read phase over 40 sampling instants (less than one PRBS7 period)
     - at most 12 mV (not met at every read phase, ``s3_echo_residual_ui``)
     - 5.4 mV
     - 9.4 mV
     - 3.1 mV
   * - Residual echo over the whole local UI (S3)
     - at most 12 mV (project row, not met)
     - 16.5 mV
     - 16.0 mV
     - 22.4 mV
   * - Return loss at the pad up to 500 MHz
     - at least 10 dB
     - 32.3 dB
     - 17.7 dB
     - 17.6 dB
   * - Energy per bit
     - at most 25 pJ at tt (14 pJ stretch)
     - 17.8 pJ
     - 13.8 pJ
     - 24.7 pJ
   * - Calibration time on the model (CAL_WORDS)
     - at most 1,250 word clocks
     - 663
     - 663
     - 663
   * - Whole bring-up on the model (TRAINING_WORDS, C3)
     - at most 2,000 word clocks
     - 1,383
     - 1,382
     - 1,383
   * - Codes found on the model: w, os_e, os_o, deskew
     - 
     - 46, 4, 4, 24
     - 43, 12, 12, 11
     - 50, 5, 4, 15
   * - Model eye height, and its error against the transistors'
     - within 20 %
     - 242.4 mV, 1.2 %
     - 239.0 mV, 2.0 %
     - 238.6 mV, 0.7 %
   * - Timing margin at an estimated 1e-12 (model, stretch)
     - at least 0.3 UI
     - 0.77 UI
     - 0.77 UI
     - 0.78 UI
   * - Stage input resistance (R3)
     - 38 to 66 ohm
     - 48.7 ohm
     - 64.0 ohm
     - 38.2 ohm
   * - Stage transimpedance (R3)
     - at least 135 ohm
     - 170 ohm
     - 192 ohm
     - 147 ohm
   * - Converter differential gain (R3)
     - at least 1.3
     - 1.56
     - 1.60
     - 1.53
   * - Follower swing p and n, both drivers (R4)
     - at most 260 mV
     - 160 and 144 mV
     - 169 and 148 mV
     - 158 and 138 mV
   * - Follower deviation from a straight line (R4)
     - at most 3 %
     - 0.12 %
     - 0.14 %
     - 0.14 %
   * - Echo against replica step, largest difference over one UI (R5)
     - at most 2.8 %
     - 0.50 %
     - 2.65 %
     - 2.28 %
   * - txdrv run-mode mean pad current (R1)
     - within ±100 µA
     - -60.5 µA
     - -44.8 µA
     - -73.2 µA
   * - echo_dac run-mode mean current (R1)
     - within ±25 µA
     - -4.5 µA
     - -3.5 µA
     - -6.8 µA
   * - txdrv and echo_dac current with idle asserted (R1)
     - within ±1 µA
     - 2e-05 µA at most
     - 3e-05 µA at most
     - 3e-05 µA at most
   * - Strobe duty cycle of cke and cko, 30 mV injected (R6)
     - 47.5 to 52.5 %
     - 50.4, 50.9 %
     - 49.7, 51.2 %
     - 52.0, 48.2 %
   * - cke at the trained deskew code against the data eye centre, strobe block bench (R7)
     - within ±0.15 UI
     - +0.026 UI
     - +0.101 UI
     - +0.030 UI
   * - Read sampling edges against the middle of the read eye, lane (R7)
     - within ±0.15 UI
     - -0.012 UI
     - +0.041 UI
     - +0.020 UI
   * - DQS_W at the memory against the middle of the write eye (L1)
     - within ±0.15 UI
     - -0.010 UI
     - -0.015 UI
     - -0.005 UI
   * - Write eye at the memory's sampling instants (L1)
     - at least 13.2 mV
     - 51.9 mV
     - 53.5 mV
     - 38.7 mV
   * - Byte on the model: trained, aligned, no read error
     - passes
     - passes (663, 1,398)
     - passes (679, 1,412)
     - passes (671, 1,406)
   * - Slicer residual offset after trim, worst of 16 mismatch samples
     - at most 8 mV
     - 2.6 mV
     - 
     - 

The residual echo at the sampling instant meets 12 mV at every corner at the lane bench's read phase, and misses it at other read phases (Read phase, below). At ss it meets it there since the model takes echo_dac's current at every code from the echo_dac block deck (commit 0fc6eb4): the logic now trains w = 43 on the model, where the lane gives 9.4 mV, against w = 44 and 12.9 mV with the straight-line DAC (``doc/notes/lane-echo-residual.md``, attempt 3).

The slicer's residual is bisected from one decision taken at the operating point after the trim search. That decision starts with the output latch near metastability, so at ff it can read a few millivolts away from the offset of the running slicer (``doc/notes/slicer-first-decision.md``). The residuals above are from that deck as it stands.

Release run
~~~~~~~~~~~

``signoff run signoff/halsum.toml --release`` ran on a clone of commit 5f7186f, with the drawn blocks extracted and nothing else on the 8 cores after the CI run. It took 1,675 s and ended SIGNOFF FAIL, with the spec check at 43 of 46 items in 1,546 s and the planted faults at 3 of 3 in 128 s. Under the release bars an open item fails, and these stopped it:

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - deskew_rise_fall at tt, ss and ff
     - 14.7, 20.8 and 12.8 ps against 10 ps after four recorded attempts, listed in ``signoff/pending``
   * - byte_cases
     - 3 of 9 runs fail (skew_tt, skew_ff and skew_ss), listed in ``signoff/pending``
   * - s3_echo_residual_ui at tt, ss and ff
     - 16.5, 16.0 and 22.4 mV against 12, out of reach after three recorded attempts (the row's ``out_of_reach``), listed in ``signoff/pending``
   * - energy_stretch at tt
     - a stretch row, missed at 17.8 pJ against 14, which the release reports and does not fail on
   * - the open items of ``signoff/pending`` without a row
     - parts not built yet (the crossed configuration, D8, D13, D14, the byte's logic through the flow and its transistor run beyond two bits), each with its reason

Every locked row of the specification was met at every corner it names, at the lane bench's one read phase. The residual echo at the sampling instant misses 12 mV at other read phases (``s3_echo_residual_ui``). The release run of commit c58ebef (3,083 s, stopped before its planted faults) had failed every row at ff, because the strobe deck found no operating point there, and echo_residual at ss. A release needs every row met or out of reach, so this release is not cut.

Crossed corners
~~~~~~~~~~~~~~~

The three corners above pair slow devices with a hot die, a low supply and high res and cap, and fast devices with a cold die, a high supply and low res and cap. The specification's ranges also allow the crossings below, and no row is signed off at them. ``make crossed`` runs the short benches at each crossing, with the drawn blocks from their reduced extraction and the others from their schematics: the block decks, the channel's step and the logic trained on the model (``bench/lane.py --model``), the return-loss deck, and the slicer-offset deck at its nominal sample, without mismatch. It prints a table of every row whose figure these benches give and writes it to ``build/crossed/table.txt``. ``CROSSED_LANE=NAME`` adds the whole transistor lane at one crossing. The run below took 70 minutes at one simulation at a time (``JOBS=1``, the default is 2), and CI does not run the target.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - res and cap
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.71 V
     - 110 °C
     - low
   * - tt_cold
     - tt
     - 1.8 V
     - -40 °C
     - typical
   * - tt_hot
     - tt
     - 1.8 V
     - 110 °C
     - typical
   * - ss_rc_low
     - ss
     - 1.71 V
     - 110 °C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 °C
     - high

The first run below is from ``make crossed JOBS=1`` at commit 3e9248c, on the schematic netlists of every block, before the repairs D1 to D4 of the design review. The review rows are compared here because their limits are the margins that the plan's budgets assume. A figure outside its row is marked as a miss, and each miss has a note in ``doc/notes/``.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold
     - ff_hot_low_vdd
     - tt_cold
     - tt_hot
     - ss_rc_low
     - ff_rc_high
   * - Return loss (return_loss)
     - at least 10 dB
     - 19.4 dB
     - 28.5 dB
     - 26.9 dB
     - 25.3 dB
     - 19.6 dB
     - 22.1 dB
   * - Slicer residual offset after trim, nominal sample (slicer_offset)
     - at most 8 mV
     - 0.12 mV
     - 0.12 mV
     - 0.12 mV
     - 0.12 mV
     - 0.04 mV
     - 0.12 mV
   * - Calibration time on the model (cal_time)
     - at most 1,250 word clocks
     - 664
     - 664
     - 664
     - 664
     - 664
     - 664
   * - Timing margin at an estimated 1e-12, model (timing_margin, stretch)
     - at least 0.3 UI
     - 0.77 UI
     - 0.73 UI
     - 0.77 UI
     - 0.74 UI
     - 0.75 UI
     - 0.78 UI
   * - txdrv and echo_dac idle current (r1)
     - within ±1 µA
     - below 0.001 µA
     - below 0.001 µA
     - below 0.001 µA
     - below 0.001 µA
     - below 0.001 µA
     - below 0.001 µA
   * - txdrv run-mode mean (r1_txdrv_mean)
     - within ±100 µA
     - -60.4 µA
     - -65.9 µA
     - -67.6 µA
     - -51.9 µA
     - -44.8 µA
     - -73.3 µA
   * - echo_dac run-mode mean (r1_echo_dac_mean)
     - within ±25 µA
     - -3.0 µA
     - **-33.6 µA, miss**
     - -12.4 µA
     - -11.4 µA
     - 1.2 µA
     - **-32.6 µA, miss**
   * - Stage input resistance (r3_input_resistance)
     - 38 to 66 ohm
     - 61.4 ohm
     - 52.3 ohm
     - 45.8 ohm
     - 54.8 ohm
     - 61.0 ohm
     - 42.7 ohm
   * - Stage transimpedance (r3_transimpedance)
     - at least 135 ohm
     - 164 ohm
     - **131 ohm, miss**
     - 155 ohm
     - 158 ohm
     - **120 ohm, miss**
     - 187 ohm
   * - Converter differential gain (r3_converter_gain)
     - at least 1.3
     - 1.65
     - 1.42
     - 1.58
     - 1.50
     - 1.61
     - 1.52
   * - Follower swings, p and n, both drivers active (r4)
     - at most 260 mV
     - 158, 133 mV
     - 87, 73 mV
     - 155, 143 mV
     - 131, 114 mV
     - 110, 99 mV
     - 188, 163 mV
   * - Follower deviation from a straight line (r4_follower_gain_error)
     - at most 3 %
     - 0.32 %
     - **3.04 %, miss**
     - 0.07 %
     - 0.83 %
     - 0.08 %
     - 0.17 %
   * - Echo against replica step over one UI (r5_replica_step)
     - at most 2.8 %
     - **5.86 %, miss**
     - 1.53 %
     - 0.81 %
     - 0.70 %
     - 1.66 %
     - 2.80 %
   * - Strobe duty cycle of cke and cko, 30 mV injected (r6)
     - 47.5 to 52.5 %
     - 51.0, 49.2 %
     - 49.2, 51.2 %
     - 49.8, 50.0 %
     - 48.2, 51.9 %
     - 48.4, 51.7 %
     - 49.4, 50.7 %
   * - cke against the data eye centre, strobe block bench (r7_sampling_point)
     - within ±0.15 UI
     - **+0.41 UI, miss**
     - -0.03 UI
     - +0.02 UI
     - +0.03 UI
     - **+0.16 UI, miss**
     - -0.08 UI

Training on the model passed at every crossing. The misses are explained in ``crossed-echo-dac-mean.md``, ``crossed-transimpedance.md``, ``crossed-follower-linearity.md``, ``crossed-replica-step.md`` and ``crossed-strobe-sampling-point.md``. The echo_dac mean follows the device corner alone, and the locked ff corner misses it too. The transimpedance falls where slow or hot devices lower the stage's gain and low res lowers R_F at once, which the locked corners never combine.

The whole lane was run at ss_cold, because there the block figures moved furthest toward their limits. Measured from tt (the model bench of the tt read-phase sweep at the same commit), the fraction of each review row's margin that a crossing used was largest at ss_cold, 2.97 for the sampling point and 2.14 for the replica step, against at most 1.74 at any other crossing (the transimpedance at ss_rc_low). The lane figures below are from ``make crossed CROSSED_CORNERS=ss_cold CROSSED_LANE=ss_cold JOBS=2`` at commit dcf93ae, schematic netlists, with the codes that the logic found on the model there (w 42, os_e 14, os_o 14).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
   * - PRBS7 errors, both directions and neighbours active
     - 0
     - **15 read, 0 write, miss**
   * - Read and write bits compared
     - at least 127 each
     - 142 and 149
   * - Read sampling edges against the middle of the read eye
     - (open)
     - +0.41 UI
   * - Eye height and width at the slicer input
     - at least 50 mV and 0.55 UI at ss
     - 203 mV, 0.88 UI
   * - Residual echo at the sampling instant
     - at most 12 mV
     - **12.7 mV, miss**
   * - Residual echo over the whole local UI
     - (open)
     - 17.6 mV
   * - Model eye height against the transistors'
     - within 20 %
     - 13.6 %
   * - DQS_W at the memory against the middle of the write eye
     - within ±0.15 UI
     - -0.011 UI
   * - Write eye at the memory's sampling instants
     - at least 13.2 mV
     - 48.4 mV
   * - Energy per bit
     - at most 25 pJ at tt
     - 9.7 pJ

The read eye at ss_cold is open and wide, but the read strobe path is 0.89 UI long there against 0.47 UI at tt, so the slicers sample 0.41 UI late, in the data transitions. The locked ss corner is not the latest strobe, because at 1.71 V the ss devices are slower cold than hot. From ff_rc_high to ss_cold the sampling point spans 0.49 UI, which no fixed delay fits within ±0.15 UI. The lane's misses are explained in ``crossed-strobe-sampling-point.md`` and ``crossed-replica-step.md``. The lane was not run at the other five crossings.

After the repairs of this release (D1 to D4 of the design review) the crossings were run again with the drawn blocks from their reduced extraction: ``make crossed JOBS=2`` at commit d9bc3b9, and ss_cold again with its lane, ``make crossed CROSSED_CORNERS=ss_cold CROSSED_LANE=ss_cold JOBS=2``, at commit 9d522ca, after the slicer deck's window was lengthened (``doc/notes/crossed-slicer-bench-window.md``). Five crossings now train on the model and hold every row that the short benches give, except the stage's transimpedance at ss_rc_low (133.5 ohm against 135) and the follower's deviation at ff_hot_low_vdd (3.41 % against 3 %). At ss_cold the short benches hold every row, but the whole lane makes 26 read errors in 142 bits. The lane puts the read sampling edges 0.42 UI late against the middle of the read eye, though the strobe block bench puts cke 0.15 UI late there, the copy's step differs from the echo's by 6.1 %, and the residual echo is 18.3 mV at the sampling instant. None of these is mended in this release, and each stands in ``signoff/pending`` (``crossed_ss_cold``, ``crossed_transimpedance``, ``crossed_follower_linearity``). The locked corners are unchanged.

The table gives every row that the runs print, with the lane's rows at ss_cold only. The figures are as printed, in the unit of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low_vdd
     - tt_cold
     - tt_hot
     - ss_rc_low
     - ff_rc_high
   * - return_loss
     - >= 10 dB
     - 19.93
     - 28.81
     - 25.58
     - 25.7
     - 20.05
     - 21.66
   * - slicer_offset
     - <= 8 mV
     - 0.1172
     - 0.1172
     - 0.1172
     - 0.1172
     - 0.03906
     - 0.1172
   * - cal_time
     - <= 1250 cycles
     - 664
     - 664
     - 664
     - 664
     - 664
     - 664
   * - timing_margin
     - >= 0.3 UI (stretch)
     - 0.7685
     - 0.7263
     - 0.7645
     - 0.7428
     - 0.7621
     - 0.765
   * - r1_txdrv_idle
     - -1 to 1 uA
     - 7.383e-06
     - -2.108e-05
     - -1.832e-05
     - -2.669e-05
     - -2.721e-05
     - -1.857e-05
   * - r1_echo_dac_idle
     - -1 to 1 uA
     - 4.603e-06
     - -6.884e-06
     - -1.033e-05
     - -1.04e-05
     - -2.657e-06
     - 3.081e-05
   * - r1_txdrv_mean
     - -100 to 100 uA
     - -60.38
     - -65.93
     - -67.6
     - -51.95
     - -44.84
     - -73.25
   * - r1_echo_dac_mean
     - -25 to 25 uA
     - -16.42
     - 1.589
     - -8.756
     - -0.9019
     - -3.467
     - -6.797
   * - r3_input_resistance
     - 38 to 66 ohm
     - 60.46
     - 51.77
     - 45.07
     - 54.36
     - 60.15
     - 42.42
   * - r3_transimpedance
     - >= 135 ohm
     - 181.2
     - 144.8
     - 169.4
     - 173.1
     - 133.5, miss
     - 202.9
   * - r3_converter_gain
     - >= 1.3 V/V
     - 1.643
     - 1.424
     - 1.564
     - 1.496
     - 1.606
     - 1.514
   * - r4_follower_swing_p
     - <= 260 mV
     - 179.7
     - 94.51
     - 171
     - 143.1
     - 124.3
     - 203.1
   * - r4_follower_swing_n
     - <= 260 mV
     - 148.1
     - 79.25
     - 155.4
     - 124.9
     - 111.3
     - 175.6
   * - r4_follower_gain_error
     - <= 3 %
     - 0.343
     - 3.406, miss
     - 0.08333
     - 0.9641
     - 0.08663
     - 0.1869
   * - r5_replica_step
     - <= 2.8 %
     - 6.061, miss
     - 1.026
     - 1.455
     - 0.4987
     - 2.354
     - 2.436
   * - r6_duty_even
     - 47.5 to 52.5 %
     - 49.5
     - 49.54
     - 50.36
     - 49.94
     - 51.48
     - 49.42
   * - r6_duty_odd
     - 47.5 to 52.5 %
     - 52.43
     - 51.91
     - 50.65
     - 51.33
     - 49.8
     - 51.47
   * - r7_sampling_point
     - -0.15 to 0.15 UI
     - 0.1476
     - -0.0445
     - 0.01494
     - -0.00319
     - 0.07333
     - -0.05437


Read phase
~~~~~~~~~~

The lane bench launches the memory's read data and DQS_R 2 ns after the start of the run, against local transmit clocks that never move, so each lane run samples the local echo at one phase of its UI. ``bench/lane.py --read-phase UI`` delays the read data and DQS_R together by a fraction of a UI, from 0 up to 1. The two neighbours stay where they are, because their near-end crosstalk comes from the controller's side. ``make phase-sweep`` trains the logic once on the model at each corner in ``CORNERS`` (tt unless you name others) and runs the lane at each phase in ``PHASES`` (0.25, 0.5 and 0.75 UI unless you name others) on those codes. It prints the table and writes it to ``build/phase/table.txt``. CI does not run it.

The residual echo at the sampling instant is taken at the rising edges of cke and cko, which move with the strobe, with the far end and the neighbours silent. The residual over the whole local UI is the same run folded at every 1/64 UI. Every figure below is from the schematic netlists, on the codes that the logic found on the model at that corner (w 46, os_e 4, os_o 4 at tt and w 44, os_e 8, os_o 8 at ss). The rows at 0 UI are the lanes of the Results table (commit 2dcac35), whose codes were the same. The rows at 0.25, 0.5 and 0.75 UI are from ``make phase-sweep JOBS=1`` at commit 3e9248c (tt) and ``make phase-sweep CORNERS=ss JOBS=1`` at commit ab99b43 (ss). The row at 0.34 UI is from ``make phase-sweep PHASES=0.34 JOBS=2`` at commit 40faf21, and the row at 0.36 UI from ``make phase-sweep CORNERS=ss PHASES=0.36 JOBS=2`` at commit 76230b7.

.. list-table::
   :header-rows: 1

   * - Corner, read phase
     - PRBS7 errors
     - Residual echo at the sampling instant
     - Residual echo over the whole UI
     - Eye height
     - Read sampling edges against the eye middle
   * - tt, 0 UI
     - 0
     - 7.4 mV
     - 16.1 mV
     - 228 mV
     - -0.002 UI
   * - tt, 0.25 UI
     - 0
     - 8.8 mV
     - 17.2 mV
     - 256 mV
     - +0.006 UI
   * - tt, 0.5 UI
     - 0
     - 10.5 mV
     - 16.4 mV
     - 227 mV
     - +0.006 UI
   * - tt, 0.75 UI
     - 0
     - 8.2 mV
     - 16.4 mV
     - 227 mV
     - +0.009 UI
   * - tt, 0.34 UI
     - 0
     - **17.0 mV, miss**
     - 16.7 mV
     - 244 mV
     - +0.007 UI
   * - ss, 0 UI
     - 0
     - 6.9 mV
     - 16.4 mV
     - 219 mV
     - +0.157 UI
   * - ss, 0.25 UI
     - 0
     - **12.6 mV, miss**
     - 18.1 mV
     - 246 mV
     - +0.166 UI
   * - ss, 0.5 UI
     - 0
     - 7.5 mV
     - 17.1 mV
     - 224 mV
     - +0.168 UI
   * - ss, 0.75 UI
     - 0
     - 7.5 mV
     - 17.0 mV
     - 215 mV
     - +0.174 UI
   * - ss, 0.36 UI
     - 0
     - **15.6 mV, miss**
     - 17.0 mV
     - 234 mV
     - +0.167 UI

At tt the residual at the sampling instant stays within the specification's 12 mV at 0.25, 0.5 and 0.75 UI, and at ss it misses at 0.25 UI with 12.6 mV. The residual over the whole UI, 16.1 to 18.1 mV, shows what a phase that puts the local transitions at the sampling instant would see. Folding the runs at 0.25 UI put the worst phase 0.09 UI (tt) and 0.11 UI (ss) after the sampling instants, so the lane was run again at 0.34 and 0.36 UI, where the residual at the sampling instant is 17.0 and 15.6 mV. The residual exceeds 12 mV over about 1/16 UI of the local UI at tt and 1/8 UI at ss (``doc/notes/crossed-read-phase-echo.md``), and the row on it stays in ``signoff/pending`` (``s3_echo_residual_ui``). No run had a bit error. The read sampling offset moves by less than 0.01 UI with the phase, because data and strobe move together.

The sweep was run again after the repairs of this release, at every corner, with ``bench/lane.py --phase-sweep`` at commit 43d7c40 (the run that ``make phase-sweep CORNERS="tt ss ff"`` makes, one corner a process). It took every block from its schematic, because the sweep took the drawn blocks' extraction only from commit d9bc3b9 on, so its residual over the UI differs from the Results table's extracted lanes (20.4 against 16.8 mV at tt). No run had a bit error, and the residual at the sampling instant stays within 12 mV at the three phases of this sweep at every corner. The worst phases that the first sweep found (0.34 and 0.36 UI) were not run again, and the residual over the whole UI, which misses 12 mV at every corner as in the Results table, bounds what they would see.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read phase
     - w
     - Errors
     - Residual at the sampling instant
     - Residual over the UI
     - Eye height
     - Read sampling offset
   * - tt
     - 0.25 UI
     - 45
     - 0
     - 10.2 mV
     - 20.7 mV
     - 265 mV
     - -0.004 UI
   * - tt
     - 0.5 UI
     - 45
     - 0
     - 9.0 mV
     - 20.4 mV
     - 246 mV
     - -0.004 UI
   * - tt
     - 0.75 UI
     - 45
     - 0
     - 5.7 mV
     - 20.4 mV
     - 246 mV
     - -0.009 UI
   * - ss
     - 0.25 UI
     - 43
     - 0
     - 9.3 mV
     - 13.6 mV
     - 248 mV
     - +0.112 UI
   * - ss
     - 0.5 UI
     - 43
     - 0
     - 9.4 mV
     - 13.2 mV
     - 228 mV
     - +0.113 UI
   * - ss
     - 0.75 UI
     - 43
     - 0
     - 9.9 mV
     - 13.3 mV
     - 221 mV
     - +0.119 UI
   * - ff
     - 0.25 UI
     - 49
     - 0
     - 7.0 mV
     - 24.9 mV
     - 251 mV
     - -0.120 UI
   * - ff
     - 0.5 UI
     - 49
     - 0
     - 7.6 mV
     - 24.9 mV
     - 240 mV
     - -0.120 UI
   * - ff
     - 0.75 UI
     - 49
     - 0
     - 4.6 mV
     - 25.1 mV
     - 240 mV
     - -0.106 UI

Benches and runs
----------------

``signoff run signoff/halsum.toml`` runs every bench at every corner that a row asks for. The lane bench (``bench/lane.py``) is one command that first runs the block decks and the channel's step, writes the model's parameters, trains the logic on the model from reset to run, and then runs the far-end-silent lane and the lane with both directions and the neighbours active on the codes and the write stream that the logic produced, with the stage, its copy and the converter from their reduced extraction and every other block from its schematic, with the corner's kit models. The model bench is the same command with ``--model``, which stops after the training. The two benches at one corner run the same block decks, each in its own run folder, because no bench takes another's results. The logic bench (``tb/logic_bench.py``) runs once, with no transistor corner. The lane with both directions runs 180 ns (180 bits each way) with a 20 ps largest step, and the far-end-silent runs 60 ns with a 10 ps largest step, both with ngspice's KLU solver. The far-end-silent run's residual echo is therefore taken over 40 sampling instants after the 20 ns settling time, less than one PRBS7 period. A short run proves no low error rate, and ngspice's devices are silent in transient, so the error counts say only that the bits compared were right. The whole ``.ci/run`` on a clean clone of commit 198fcc6, with HOME unset and nothing else running, took 1,200 s on 8 cores (112 CPU minutes), of which the build and the tests took about 5 minutes, ``signoff run signoff/halsum.toml`` spent 779 s on the rows and 198 s on its three planted faults, and the three drawn blocks' configurations ran beside it. On 2 cores that CPU time would come to about an hour, an estimate, since CI was not run on 2 cores. Before that commit CI took 1,919 s (commit 9d522ca), because the strobe deck simulated a third channel and both the strobe and the front-end decks ran at a 2 ps largest step (doc/notes/ci-block-deck-time.md).

With the deskew, the flow and the byte, CI grew to 3,998 s on a clean clone of commit b63e364 and 3,259 s on commit 0a16bd4. ``.ci/run`` on a clean clone of commit 3a90d50, with HOME unset and nothing else running on the 8 cores, took 1,760 s (29 min 20 s) and ended with exit 0. The build took 1 min 48 s, with the two Verilator builds beside the netlists, layout and extraction, and the tests ran beside the sign-off. The rows took 1,519 s: the lane benches ended 22, 22 and 27 minutes into the run at tt, ss and ff, the model benches, which run at a lower priority, 20 to 22 minutes in, and the flow on 4 threads took 11 min 31 s. The planted faults took 136 s after the rows, the echo_dac fault now being caught by the echo_dac bench. What shortened it: the flow's settings (about 19 CPU minutes against 70), the echo_dac fault's own bench, the model bench's lower priority, and the build and tests beside the rest. Each bench now runs its own block decks, so the model and lane benches at one corner both run the strobe deck, which with its two deskew cells takes about 8 minutes at ff (``doc/notes/ci-run-time.md``). The margin to 30 minutes is small, and a run on 2 cores was not made; by the benches' single-run times the whole run needs about 170 CPU minutes (an estimate), about 85 minutes on 2 cores.

The measurements are in ``bench/measure.py``, with tests in ``tests/test_measure.py``. Sampling offsets are measured from the middle of the eye's open region. The eye height is the lowest one less the highest zero at the best phase of the UI, over every bit after a 20 ns settling time, and the eye width is the part of the UI around that phase where the height stays above zero. The residual echo is the largest distance of the slicer input from its mean at the rising edges of cke and cko, with the far end and the neighbours silent. The energy per bit is the mean power of the slice's supply, 100 µA of reference included, divided by 2 Gb/s.
