"""Model parameter tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import params  # noqa: E402

GRID_PS = 31.25


def echo_step(points=96):
    """Follower step from -0.2 V to +0.25 V, a ramp over grid points 4 to 13."""
    ramp = np.clip((np.arange(points) - 4) / 9, 0, 1)
    return -0.2 + 0.45 * ramp


def channel_step(points=1500, arrival=190):
    """Near-end step of 48 mV arriving at point arrival."""
    ramp = np.clip((np.arange(points) - arrival) / 20, 0, 1)
    return 0.048 * ramp


def figures(**changes):
    """One run's figures by deck, as the decks print them."""
    decks = {
        "txdrv": {"txdrv_one_ma": 1.8, "txdrv_zero_ma": -1.9, "txdrv_mean_ua": -60.0,
                  "echo_dac_w47_ua": 500.0, "echo_dac_mean_ua": -12.0, "tx_power_mw": 6.8,
                  "tx_delay_ps": 574.0, "echo_dac_skew_ps": -2.0},
        "frontend": {"fe_rin_ohm": 50.0, "fe_zt_ohm": 150.0, "s2d_gain": 1.5, "fvf_gain": 0.9,
                     "replica_weight": 1.0, "fe_idle_offset_mv": -0.5, "fe_noise_mv": 1.2,
                     "frontend_power_mw": 9.5, "fe_mix_one_mv": -25.0, "fe_mix_zero_mv": -10.0,
                     "fe_mix_mean_mv": -3.5,
                     "fe_itx_ma": 2.0, "fe_irx_ma": 1.25},
        "slicer": {"slicer_clk_q_ps": 285.0, "slicer_os_lsb_mv": 3.25, "slicer_offset_mv": 1.3,
                   "slicer_aperture_ps": 29.0, "clkbuf_skew_ps": 0.1, "demux_ck4_delay_ps": 203.0,
                   "demux_clk_q_ps": 114.0, "demux_ok": 1, "slicer_power_mw": 0.08,
                   "demux_power_mw": 0.07, "clkbuf_power_mw": 0.34},
        "strobe": {"strobe_delay_ui": 0.474, "strobe_power_mw": 10.5, "bias_power_mw": 0.35},
        "channel": {"mem_norton_ma": 2.0, "channel_grid_ps": GRID_PS, "channel_points": 1500,
                    "near_end_points": 768, "next_points": 128},
    }
    for index, value in enumerate(echo_step()):
        decks["frontend"][f"fe_echo_step_{index}"] = value
        decks["frontend"][f"fe_replica_step_{index}"] = -value
    for index, value in enumerate(channel_step()):
        decks["channel"][f"channel_step_{index}"] = value
    for index in range(768):
        decks["channel"][f"near_end_step_{index}"] = 0.2 if index == 0 else 1.0 + 0.03 * index / 768
    for index in range(128):
        decks["channel"][f"next_step_{index}"] = 5e-5 if 2 <= index < 34 else 0.0
    decks["echo_dac"] = {"echo_dac_points": 64}
    for code in range(64):
        decks["echo_dac"][f"echo_dac_ua_{code}"] = 10.0 * code + 0.002 * code * (63 - code)
    for code in range(64):
        decks["strobe"][f"deskew_rise_{code}"] = 300.0 + 40.0 * code + 4.0
        decks["strobe"][f"deskew_fall_{code}"] = 300.0 + 40.0 * code - 4.0 + (10.0 if code == 20 else 0.0)
    for key, value in changes.items():
        deck, name = key.split("__")
        if value is None:
            del decks[deck][name]
        else:
            decks[deck][name] = value
    return decks


def write_run(folder, decks, layout="lane"):
    """Logs of a run in the lane's folders, or in deck.py's."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* tt\n")
    for name, values in decks.items():
        path, lane_folder = params.DECKS[name]
        stem = lane_folder if layout == "lane" else Path(path).stem
        (folder / stem).mkdir(exist_ok=True)
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{key} = {value:.9g}" for key, value in values.items()]
        (folder / stem / f"{stem}.log").write_text("\n".join(lines) + "\n")
        (folder / stem / f"{stem}.sp").write_text(f"title\n.include {header}\n.include cells.spice\n")
    return folder


def measured(tmp_path, **changes):
    figures_read, run = params.read_figures(write_run(tmp_path / "run", figures(**changes)))
    assert run["corner"] == "tt"
    return params.measure(figures_read)


def test_driver_currents_and_dac(tmp_path):
    print("i_tx is half of one less zero, k_dac the DAC full scale over a quarter of i_tx")
    values, _ = measured(tmp_path)
    assert values["i_tx"] == pytest.approx(1.85e-3)
    assert values["i_tx_mean"] == pytest.approx(-60e-6)
    assert values["k_dac"] == pytest.approx(500e-6 / 47 * 63 / (1.85e-3 / 4))
    assert values["i_rep_mean"] == pytest.approx(-12e-6)
    assert values["t_tx"] == pytest.approx(574e-12)
    assert values["t_rep_skew"] == pytest.approx(-2e-12)


def test_front_end_and_slicer_in_si_units(tmp_path):
    print("ohms and gains pass through, mV become V and ps become s")
    values, _ = measured(tmp_path)
    assert values["r_in"] == 50.0 and values["z_t"] == 150.0
    assert values["a_s2d"] == 1.5 and values["a_fvf"] == 0.9
    assert values["v_idle_offset"] == pytest.approx(-0.5e-3)
    assert values["v_noise"] == pytest.approx(1.2e-3)
    assert values["v_os_lsb"] == pytest.approx(3.25e-3)
    assert values["v_slicer_offset"] == pytest.approx(1.3e-3)
    assert values["t_aperture"] == pytest.approx(29e-12)
    assert values["t_strobe"] == pytest.approx(0.474e-9)
    assert values["i_rx"] == pytest.approx(2e-3)


def test_converter_mix_splits_into_square_and_cube(tmp_path):
    print("the local bit moves ones by 4 k2a E S + 6 k3 E S^2 and zeros by -4 k2a E S + 6 k3 E S^2,"
          " and the mean by k2a (E^2 + S^2) + k2b E^2")
    values, _ = measured(tmp_path)
    gain = 50 / 100 * 150 * 1.5 * 0.9
    echo, signal = 2e-3 * gain, 1.25e-3 * gain
    k2a, k2b, k3 = values["k2a_s2d"], values["k2b_s2d"], values["k3_s2d"]
    assert 4 * k2a * echo * signal + 6 * k3 * echo * signal ** 2 == pytest.approx(-25e-3)
    assert -4 * k2a * echo * signal + 6 * k3 * echo * signal ** 2 == pytest.approx(-10e-3)
    assert k2a * (echo ** 2 + signal ** 2) + k2b * echo ** 2 == pytest.approx(-3e-3)
    assert k2a < 0 and k3 < 0


def test_steps_are_normalised_from_zero_to_one(tmp_path):
    print("the echo step runs 0 to 1 whatever its volts, the replica too despite its sign")
    _, steps = measured(tmp_path)
    echo = np.array([steps[f"echo_step_{i}"] for i in range(96)])
    replica = np.array([steps[f"replica_step_{i}"] for i in range(96)])
    assert echo[0] == pytest.approx(0.0) and echo[-1] == pytest.approx(1.0)
    assert echo[8] == pytest.approx(4 / 9)
    assert np.allclose(replica, echo)


def test_channel_table_starts_before_the_arrival(tmp_path):
    print("the channel table starts 8 points before 1e-3 of the peak, in ohms of the drive")
    values, steps = measured(tmp_path)
    first = 191 - params.CHANNEL_LEAD
    assert values["channel_first"] == pytest.approx(first * GRID_PS * 1e-12)
    assert values["channel_points"] == params.CHANNEL_UI * 32
    assert steps["channel_step_0"] == pytest.approx(0.0)
    assert steps[f"channel_step_{1279}"] == pytest.approx(0.048 / 2e-3)


def test_summary_finds_the_nominal_code(tmp_path):
    print("equal gains put the best code where the replica equals a quarter of i_tx")
    values, steps = measured(tmp_path)
    summary = params.summary(values, steps)
    assert summary["best_code"] == pytest.approx(47 * (1.85e-3 / 4) / 500e-6)
    assert summary["run_offset_v"] < 0


def test_deck_layout_is_read_too(tmp_path):
    print("logs in deck.py's folders give the same parameters")
    read, _ = params.read_figures(write_run(tmp_path / "run", figures(), layout="deck"))
    assert params.measure(read)[0]["i_tx"] == pytest.approx(1.85e-3)


@pytest.mark.parametrize("change", [
    {"txdrv__tx_delay_ps": None},
    {"frontend__fvf_gain": None},
    {"frontend__fe_mix_zero_mv": None},
    {"frontend__fe_mix_mean_mv": None},
    {"slicer__slicer_aperture_ps": None},
    {"strobe__strobe_delay_ui": None},
    {"channel__mem_norton_ma": None},
    {"frontend__fe_echo_step_40": None},
    {"channel__near_end_step_767": None},
])
def test_missing_figure_fails(tmp_path, change):
    print(f"a missing figure fails: {change}")
    with pytest.raises(params.ParamsError):
        measured(tmp_path, **change)


@pytest.mark.parametrize("change", [
    {"txdrv__txdrv_zero_ma": 1.9},
    {"frontend__fe_rin_ohm": -50.0},
    {"channel__channel_grid_ps": 62.5},
    {"slicer__demux_ok": 0},
    {"channel__near_end_points": 700},
])
def test_impossible_figure_fails(tmp_path, change):
    print(f"a figure out of its sense fails: {change}")
    with pytest.raises(params.ParamsError):
        measured(tmp_path, **change)


def test_echo_and_replica_of_one_sign_fail(tmp_path):
    print("a replica step of the echo's own sign means a swapped input and fails")
    decks = figures()
    for index, value in enumerate(echo_step()):
        decks["frontend"][f"fe_replica_step_{index}"] = value
    with pytest.raises(params.ParamsError):
        params.measure(params.read_figures(write_run(tmp_path / "run", decks))[0])


def test_garbled_log_fails(tmp_path):
    print("a garbled figure is no figure, and an error line fails the run")
    folder = write_run(tmp_path / "run", figures())
    log = folder / "block_frontend" / "block_frontend.log"
    log.write_text(log.read_text().replace("fe_zt_ohm = 150", "fe_zt_ohm = 1S0"))
    with pytest.raises(params.ParamsError):
        params.measure(params.read_figures(folder)[0])
    log.write_text(log.read_text() + "Error: measure tq failed!\n")
    with pytest.raises(params.ParamsError):
        params.read_figures(folder)


def test_missing_or_doubled_log_fails(tmp_path):
    print("a deck without a log, or with two, fails")
    folder = write_run(tmp_path / "run", figures())
    (folder / "block_strobe" / "block_strobe.log").unlink()
    with pytest.raises(params.ParamsError):
        params.read_figures(folder)
    folder = write_run(tmp_path / "both", figures())
    write_run(tmp_path / "both", figures(), layout="deck")
    with pytest.raises(params.ParamsError):
        params.read_figures(folder)


def test_written_file_reads_back(tmp_path):
    print("the parameter file has a note, then one name and value a line")
    values, steps = measured(tmp_path)
    path = tmp_path / "tt.params"
    params.write(path, values, steps, ["generated for a test"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated for a test"
    read = dict(line.split() for line in lines[1:])
    assert float(read["i_tx"]) == pytest.approx(1.85e-3)
    assert len(read) == len(values) + len(steps)


def test_deskew_table_against_code_zero(tmp_path):
    print("deskew: delay per code from the mean of rise and fall, less code 0's, in seconds")
    values, steps = measured(tmp_path)
    assert values["deskew_points"] == 64
    assert steps["deskew_delay_0"] == 0.0
    assert steps["deskew_delay_1"] == pytest.approx(40e-12)
    assert steps["deskew_delay_20"] == pytest.approx(805e-12)
    assert steps["deskew_delay_63"] == pytest.approx(2520e-12)


@pytest.mark.parametrize("change", [{"strobe__deskew_rise_17": None}, {"strobe__deskew_fall_63": None}])
def test_deskew_table_missing_code_fails(tmp_path, change):
    print(f"deskew: {list(change)[0]} missing")
    with pytest.raises(params.ParamsError, match="deskew_(rise|fall)"):
        measured(tmp_path, **change)


def test_deskew_not_monotonic_fails(tmp_path):
    print("deskew: a code that delays less than the one below it fails")
    with pytest.raises(params.ParamsError, match="from code 30 to 31"):
        measured(tmp_path, strobe__deskew_rise_31=1400.0, strobe__deskew_fall_31=1400.0)


def test_dac_table_in_amperes_with_its_bend(tmp_path):
    print("the model's echo_dac table is the deck's current at every code, in A")
    values, steps = measured(tmp_path)
    assert values["dac_points"] == 64
    assert steps["dac_current_0"] == pytest.approx(0.0)
    assert steps["dac_current_1"] == pytest.approx((10.0 + 0.002 * 62) * 1e-6)
    assert steps["dac_current_32"] == pytest.approx((320.0 + 0.002 * 32 * 31) * 1e-6)
    assert steps["dac_current_63"] == pytest.approx(630e-6)


@pytest.mark.parametrize("change", [{"echo_dac__echo_dac_ua_17": None},
                                    {"echo_dac__echo_dac_ua_63": 0.0},
                                    {"echo_dac__echo_dac_ua_5": float("nan")}])
def test_dac_table_missing_falling_or_garbled_fails(tmp_path, change):
    with pytest.raises(params.ParamsError):
        measured(tmp_path, **change)
