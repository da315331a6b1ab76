# Halsum real-number model

The model stands in for the slice's analog path so that the calibration logic can be closed around it in Verilator. It runs on a grid of 1/32 UI (31.25 ps) and follows each block with the equations of the datasheet, with every number measured by the block decks and the channel run of one corner. The slicers take their input at any instant by linear interpolation between grid points, so a sampling instant can be set within a picosecond of a local echo crossing.

## Blocks

| File | Block | Model |
|---|---|---|
| halsum_memory.sv | memory driver and two neighbours | 4 mA Norton symbols on the memory's own word framing (`+word_offset`): idle, KnownWord from bit 0, or PRBS7 from seed 7'h7F restarted at the word boundary where far_mode turns to 2. The neighbours send PRBS7 from 7'h5A and 7'h13 while the memory sends. |
| halsum_channel.sv | DQ channel and crosstalk | the memory's step at the near end from `bench/channel_pulse.sp`, as the Norton current 2 v/50 ohm, and the neighbours' near-end crosstalk current from the same run |
| halsum_driver.sv | mux4, predrv, txdrv, echo_dac | d[0] leaves on the ck270 rise 3 UI after the ck_q rise that launched the word, plus t_tx. The pad current is ±i_tx plus the run-mode mean, with the line's slow near-end echo. The replica is echo_dac's settled current at code w (dac_current_w) with inverted data into the copy, or w/63 × k_dac × i_tx/4 where a parameter file has no DAC table. |
| halsum_frontend.sv | tia, tia_copy, s2d, fvf | i_stage = i_pad × r_line/(r_line + r_in), v_tout = -z_t i_stage, v_cout = -4 z_t / replica_weight × i_copy, each through its measured step to the followers, then units A and B of the converter bend as h(x) = x + k2 x² + k3 x³ at the slicer's scale before they sum, with k2 of each unit set by its own bias |
| halsum_strobe.sv | strobe_rx | the memory's 1010 pattern through the same channel and front end crosses its mean d_s after launch, and cke follows t_strobe later. cko follows the falling crossings. |
| halsum_slicer.sv | slicer and trim DAC | decision = v + offset + code × v_os_lsb + noise > 0 at the clock plus t_aperture, ready t_clk_q later |
| halsum_demux.sv | demux | ck4 toggles t_ck4 after each cke rise, and q takes e(n-2), o(n-2), e(n-1), o(n-1) as q[0] to q[3] t_demux_q after the ck4 rise |
| halsum_model.sv | top | bench conditions, the model's own best codes and the eye file |

Note that the model is linear except for the converter. The stage's own bend (0.55 % over ±350 mV at tt) and the follower's are left out, and nothing of the strobe path but its delay is modelled, so duty cycle and strobe offset (review finding R6) are outside it.

## Parameters

`model/params.py` reads the logs of one run folder, in the layout that the lane bench or `params.py --run` leaves, and writes the file that `+params` names. Every line is `name value` in SI units, with `#` comments, and tables run `name_0` to `name_{n-1}` on the 1/32 UI grid. A missing or unreadable line stops the model with `$fatal`.

| Name | Meaning | From |
|---|---|---|
| i_rx | memory Norton current, peak | channel_pulse.sp, driver into a short |
| i_tx | local pad current, half of one less zero | txdrv.sp |
| i_tx_mean, i_rep_mean | run-mode mean of txdrv and of echo_dac at code 47 | txdrv.sp |
| k_dac | echo_dac full scale over a quarter of i_tx (1.33 by design) | txdrv.sp, echo_dac at code 47 |
| dac_current_0 .. dac_current_63 | echo_dac's settled current at every code, mean of both data states (A) | echo_dac.sp |
| t_tx, t_rep_skew | ck270 rise to the pad current crossing, and echo_dac against it | txdrv.sp |
| r_in, z_t, a_s2d, a_fvf | stage input resistance and transimpedance, converter and follower gains | frontend.sp |
| replica_weight | copy current, in quarters of the echo current, that cancels the echo | frontend.sp |
| k2a_s2d, k2b_s2d, k3_s2d | converter bend of units A and B, from the levels of received ones and zeros under a local one and zero, and their mean against the quiet offset | frontend.sp |
| echo_step, replica_step | follower step of the stage and of the copy, 0 to 1, from 125 ps before the edge | frontend.sp |
| v_idle_offset, v_noise | slicer input with both drivers quiet, and its noise from 1 MHz to 30 GHz | frontend.sp |
| t_clk_q, v_os_lsb, v_slicer_offset, t_aperture | slicer clock to q, trim step, offset at code 0, cke crossing to the effective sampling instant | slicer.sp |
| t_eo_skew, t_ck4, t_demux_q | cko against cke, ck4ref to ck4, ck4 to q | slicer.sp |
| t_strobe | strobe follower crossing to cke | strobe.sp |
| channel_step, channel_first | near-end volts per ampere of the memory's drive into 50 ohm, from channel_first after the launch | channel_pulse.sp |
| near_end_step | near-end voltage over 25 ohm after a local current step | channel_pulse.sp |
| next_step | a neighbour's Norton current after a symbol step | channel_pulse.sp |

The stated files in `tests/cases/model/` were written this way at tt, ss and ff (`make model_params`), and say so in their first lines.

## Bench conditions

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | parameter file |
| +strobe_phase_ui | 0 | memory launch (DQ and DQS_R) after the local ck_q grid, in UI |
| +eo_skew_ps | 0 | extra delay of cko |
| +ck4_phase_ui | 0 | extra delay of ck4 and q, in UI |
| +word_offset | 0 | start of the memory's words, 0 to 15 bits |
| +offset_e_mv, +offset_o_mv | 0 | extra offset at each slicer |
| +run_offset_mv | 0 | extra offset at the slicer input while the local driver runs |
| +residual_mv | 0 | extra echo at the slicer input, with the sign of the sent bit |
| +echo_scale | 1 | echo current against the replica |
| +stuck_e, +stuck_o | -1 | 0 or 1 holds that slicer's decision |
| +seed | 1 | noise seed |
| +eye_file=FILE | none | slicer input of every memory bit while the memory sends |

The model launches the memory on its own ck0 grid, and the lane bench launches it 1.5 UI after a ck0 rise, so the lane trains the model with `+strobe_phase_ui` at 0.5 plus its read phase. Both then sample the same point of the local UI.

At the 32nd cke rise the model prints its own best codes: the echo code with the smallest largest residual at its sampling instants with the far end idle and local inverted PRBS7, and the trims that cancel each slicer's mean in run mode. Only bits equal to both neighbours count for the code, as in the updates of the logic's echo step. Near a local edge the residual of a changing bit is set by the sampling phase, and no code cancels it, so over every bit the best code wanders by several codes when cke sits on an echo crossing. Both residuals are printed. It also prints `echo_crossing_strobe_phase_ui`, the strobe phase that puts cke on a local echo crossing. The bench top `tb/halsum_tb.sv` prints these as `w_best`, `os_e_best` and `os_o_best`.

The bench top runs the logic around the model from reset. It waits up to 1,300 word clocks for training to end, then runs 2,000 words, unless `+words=N` sets the whole run. `+force_w_run=N` forces the echo weight once training is done, `+retrain` starts training again, and `+write_file=FILE` records the bits that the logic sends after training, d[0] of each word first, as one line of 0 and 1. At the end it prints one `name = value` line each for cal_word_clocks, waited_word_clocks, done, cal_fail, echo_range, offset_range, timeout_step, w, os_e, os_o, lag, rotation, read_errors, read_bits_checked and the model's best codes.

## Eye and budget

The eye file has a header of `# name value` lines and one row per memory bit: bit index, memory mode, sent symbol, local symbol at the sampling instant, decision, then 32 samples in mV from `first_phase_ui` into the bit's window. The window starts where the strobe crosses, so a sample phase of 0.5 is the middle of the bit.

    build/model/halsum_tb +params=tests/cases/model/tt.params +eye_file=build/model/eye_tt.txt
    build/venv/bin/python model/eye.py build/model/eye_tt.txt --plot build/model/bathtub_tt.png

`eye.py` measures the eye as the lane does (lowest one less highest zero, and the open width around the middle of the open region), on the longest stretch with both directions active after 64 bits of settling. The bathtub adds a Gaussian noise, v_noise of the parameter file unless `--noise-mv` is given, and a random jitter of `--jitter-ui` (0.01 UI unless given) to the eye's own spread, with the threshold mid-eye. `timing_margin_ui` is the width of the bathtub at an estimated error rate of 1e-12, and is printed with the noise and jitter that it assumes.

`model/budget.py RUN_FOLDER` prints the block powers and energy per bit, the echo and replica per code, the best code, the parts of the residual and a worst-case eye from the same figures.
