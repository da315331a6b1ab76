"""Channel and memory bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import channel  # noqa: E402
from channel import ChannelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MEMORY = ROOT / "bench" / "memory.spice"
VDD = 1.8
UI = 1e-9
EDGE = 50e-12

# pulse check: 64 ns period, 32 GHz span
WINDOW = 64e-9
SPAN = 32e9
PULSE_START = 1e-9
PULSE_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def line():
    return channel.channel()


def prbs7(count, seed=0x5A):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl(bits, start=1e-9, edge=EDGE, high=VDD):
    """0..high PWL with one bit per UI from start, edges centred on the bit boundaries."""
    points = [(0.0, 0.0), (start - edge / 2, 0.0)]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            boundary = start + k * UI
            points += [(boundary - edge / 2, level * high), (boundary + edge / 2, bit * high)]
            level = bit
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def run_tran(deck, workdir, name, columns):
    channel.run_ngspice(deck, workdir, f"{name}.cir")
    return channel.read_table(Path(workdir) / f"{name}.txt", columns)


def control(analysis, vectors, name):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {name}.txt {vectors}
.endc
.end
"""


# input checks

def test_missing_output_raises(tmp_path):
    print("reading a wrdata file that does not exist")
    with pytest.raises(ChannelError, match="missing"):
        channel.read_table(tmp_path / "s21.txt", 3)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(far) v(far)\n",
    " frequency v(far) v(far)\n 1.0e+06 9.9e-01\n",
    " frequency v(far) v(far)\n 1.0e+06 9.9e-01 abc\n",
    " frequency v(far) v(far)\n 1.0e+06 nan 0.0\n",
    " frequency v(far)\n 1.0e+06 9.9e-01\n",
])
def test_garbled_output_raises(tmp_path, text):
    print(f"reading a garbled wrdata file: {text[:40]!r}")
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(ChannelError):
        channel.read_table(path, 3)


def test_failed_run_raises(tmp_path):
    print("running an ac deck on a netlist that does not exist")
    with pytest.raises(ChannelError):
        channel.simulated_s21(tmp_path, 3, 0, 1e9, netlist_path=tmp_path / "none.spice")


def test_short_record_and_bad_grid_raise():
    print("tone on a record shorter than a period, waveform on a grid not from 0 Hz")
    with pytest.raises(ChannelError):
        channel.tone(np.linspace(0, 1e-9, 50), np.zeros(50), 500e6)
    with pytest.raises(ChannelError):
        channel.waveform(np.array([1e6, 2e6, 3e6]), np.ones(3))


# measurement helpers on known answers

def test_waveform_of_known_spectra():
    print("inverse FFT of a trapezoid, flat and delayed by 300 ps")
    f = np.arange(2049) * (1 / WINDOW)
    spectrum = channel.trapezoid_spectrum(f, PULSE_START, EDGE, UI - EDGE)
    t, flat = channel.waveform(f, spectrum)
    _, late = channel.waveform(f, spectrum * np.exp(-2j * np.pi * f * 300e-12))
    centre = PULSE_START + UI / 2 + EDGE / 2
    assert np.interp(centre, t, flat) == pytest.approx(1.0, abs=0.01)
    assert np.interp(PULSE_START + EDGE / 2, t, flat) == pytest.approx(0.5, abs=0.02)
    assert np.interp(PULSE_START + UI + EDGE / 2, t, flat) == pytest.approx(0.5, abs=0.02)
    assert abs(flat[t > PULSE_START + UI + 2 * EDGE]).max() < 0.01
    shift = t[np.argmax(np.correlate(late, flat, "full")) - len(t) + 1]
    assert shift == pytest.approx(300e-12, abs=t[1])


def test_tone_of_known_signals():
    print("tone amplitude and phase of two sines, 5 mV and 100 mV")
    t = np.linspace(0, 8e-9, 4001)
    victim = 0.005 * np.sin(2 * np.pi * 500e6 * t + 0.3)
    aggressor = 0.1 * np.sin(2 * np.pi * 500e6 * t) + 0.04 * np.sin(2 * np.pi * 1.5e9 * t)
    ratio = channel.tone(t, victim, 500e6) / channel.tone(t, aggressor, 500e6)
    assert abs(ratio) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(ratio) == pytest.approx(0.3, abs=1e-3)


# channel

def test_netlist_is_current(line):
    print("comparing bench/channel.spice with the generator's output")
    assert channel.NETLIST.read_text() == channel.netlist(line)
    first = channel.NETLIST.read_text().splitlines()[0]
    assert "bench/channel.py" in first and "generated" in first


def test_loss_at_nyquist(tmp_path):
    print("ngspice ac of bench/channel.spice at 500 MHz")
    f, s = channel.simulated_s21(tmp_path, 1, 500e6, 500e6)
    loss = channel.loss_db(s)[0]
    print(f"loss at 500 MHz = {loss:.3f} dB")
    assert loss == pytest.approx(4.0, abs=0.2)


def test_ladder_matches_design_and_continuous_line(tmp_path, line):
    print("ngspice ac to 3 GHz against the ladder's own ABCD and the continuous line")
    f, s = channel.simulated_s21(tmp_path, 61, 0, 3e9)
    designed = channel.s21(channel.ladder(line, f))
    assert np.abs(channel.loss_db(s) - channel.loss_db(designed)).max() < 0.01
    assert np.abs(np.angle(s / designed, deg=True)).max() < 0.1
    continuous = channel.s21(channel.distributed(line, f[1:]))
    error_db = np.abs(channel.loss_db(s[1:]) - channel.loss_db(continuous)).max()
    error_deg = np.abs(np.angle(s[1:] / continuous, deg=True)).max()
    print(f"ladder against continuous line to 3 GHz: {error_db:.3f} dB, {error_deg:.3f} deg")
    assert error_db < 0.05 and error_deg < 1.0
    loss = channel.loss_db(s)
    assert np.all(np.diff(loss) > 0)
    print(f"loss at 1, 2, 3 GHz = {loss[20]:.2f}, {loss[40]:.2f}, {loss[60]:.2f} dB")


def test_pulse_response_matches_s21(tmp_path):
    print("ngspice tran pulse response against the inverse FFT of ngspice ac S21")
    points = int(round(SPAN * WINDOW)) + 1
    f, s = channel.simulated_s21(tmp_path, points, 0, SPAN)
    t, expected = channel.waveform(f, s * channel.trapezoid_spectrum(f, PULSE_START, EDGE, UI - EDGE))

    # 2 V behind 50 ohm, so v(far) is S21 applied to a 1 V pulse
    deck = f"""* channel pulse response
.include {channel.NETLIST}
vsource source 0 pulse(0 2 {PULSE_START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1)
rsource source near 50
xchannel near far channel
rload far 0 50
""" + control("tran 1p 24n 0 2p", "v(far)", "pulse")
    data = run_tran(deck, tmp_path, "pulse", 2)
    keep = t <= data[-1, 0]
    simulated = np.interp(t[keep], data[:, 0], data[:, 1])
    peak = expected.max()
    error = np.abs(simulated - expected[keep]).max() / peak
    print(f"largest difference {100 * error:.2f} % of the {peak * 1e3:.1f} mV peak over 24 ns")
    assert error < PULSE_TOLERANCE

    # cursors one UI apart around the peak, source centre at PULSE_START + UI/2 + EDGE/2
    main = np.argmax(simulated)
    centre = PULSE_START + UI / 2 + EDGE / 2
    cursors = [np.interp(t[main] + k * UI, data[:, 0], data[:, 1]) for k in (-1, 1, 2, 3)]
    print(f"pulse peak {simulated[main] * 1e3:.1f} mV at {(t[main] - centre) * 1e12:.0f} ps after the "
          f"source pulse centre, cursors -1, +1, +2, +3 UI = "
          + ", ".join(f"{c * 1e3:.1f}" for c in cursors) + " mV")
    assert 0.3 < simulated[main] < 0.9


def test_step_response(tmp_path, line):
    print("ngspice tran step response, 1 V launched into 50 ohm")
    deck = f"""* channel step response
.include {channel.NETLIST}
vsource source 0 pulse(0 2 1n {EDGE:g} {EDGE:g} 100n 1)
rsource source near 50
xchannel near far channel
rload far 0 50
""" + control("tran 1p 40n 0 2p", "v(far)", "step")
    data = run_tran(deck, tmp_path, "step", 2)
    t, v = data[:, 0], data[:, 1]
    final = 2 * 50 / (100 + line.r_dc)
    assert v[-1] == pytest.approx(final, rel=0.01)
    launched = 1e-9 + EDGE / 2

    def crossing(fraction):
        return np.interp(fraction * final, np.maximum.accumulate(v), t)

    delay = crossing(0.5) - launched
    rise = crossing(0.8) - crossing(0.2)
    after = [np.interp(launched + delay + k * UI, t, v) / final for k in (1, 3, 10)]
    print(f"step: 50 % at {delay * 1e12:.0f} ps, 20-80 {rise * 1e12:.0f} ps, "
          f"final {v[-1] * 1e3:.1f} mV (dc {final * 1e3:.1f}), "
          f"1, 3, 10 UI after 50 %: " + ", ".join(f"{100 * a:.1f}" for a in after) + " % of final")
    assert delay == pytest.approx(line.delay, rel=0.15)


# memory side

def test_driver_levels_and_edge(tmp_path):
    print("mem_driver current into a pad held at vtt, 50 ps data edges")
    deck = f"""* memory driver edge
.include {MEMORY}
vtt vtt 0 {VDD / 2}
vdata data 0 {pwl([0, 1, 1, 0], start=1e-9)}
xdriver pad data vtt mem_driver
vpad pad vtt 0
""" + control("tran 1p 5n 0 1p", "i(vpad)", "driver")
    data = run_tran(deck, tmp_path, "driver", 2)
    t, current = data[:, 0], data[:, 1]
    high = np.interp(2.9e-9, t, current)
    low = np.interp(0.9e-9, t, current)
    print(f"pad current {high * 1e3:.3f} mA high, {low * 1e3:.3f} mA low")
    assert high == pytest.approx(2e-3, rel=0.01) and low == pytest.approx(-2e-3, rel=0.01)
    rising = (t > 1.5e-9) & (t < 2.8e-9)
    t20 = np.interp(-1.2e-3, current[rising], t[rising])
    t80 = np.interp(1.2e-3, current[rising], t[rising])
    print(f"current edge 20-80 = {(t80 - t20) * 1e12:.0f} ps")
    assert 80e-12 < t80 - t20 < 120e-12


def test_tap_on_matched_line(tmp_path):
    print("mem_tap between a matched 50 ohm source and an active memory driver")
    controller = pwl(prbs7(12, seed=0x11), start=1e-9)
    memory = pwl(prbs7(12, seed=0x6B), start=1.3e-9)
    # incident wave 50 mV either way: a 0..1.8 PWL scaled to +-100 mV open circuit behind 50 ohm
    deck = f"""* tap on a matched source
.include {MEMORY}
vtt vtt 0 {VDD / 2}
vpattern pattern 0 {controller}
eopen open vtt pattern 0 {0.2 / VDD}
vshift shift open -0.1
rsource shift line 50
xtap line pad fwd vtt mem_tap
vmemory mdata 0 {memory}
xdriver pad mdata vtt mem_driver
""" + control("tran 1p 14n 0 2p", "v(fwd) v(pad) v(pattern)", "tap")
    data = run_tran(deck, tmp_path, "tap", 4)
    incident = (data[:, 3] / VDD * 0.2 - 0.1) / 2
    forward = data[:, 1] - VDD / 2
    pad = data[:, 2] - VDD / 2
    error = np.abs(forward - incident).max()
    launched = np.abs(pad - incident).max()
    print(f"fwd - incident: {error * 1e3:.3f} mV largest, memory's own wave at the pad {launched * 1e3:.1f} mV")
    assert error < 0.0005
    assert launched > 0.04


def test_tap_rejects_memory_launch_through_channel(tmp_path):
    print("mem_tap at the channel's far end, memory driver active, controller end silent")
    memory = pwl(prbs7(40, seed=0x6B), start=1e-9)
    deck = f"""* tap rejection through the channel
.include {channel.NETLIST}
.include {MEMORY}
vtt vtt 0 {VDD / 2}
vquiet quiet 0 {VDD / 2}
xcontroller near quiet vtt mem_driver
xchannel near far channel
xtap far pad fwd vtt mem_tap
vmemory mdata 0 {memory}
xdriver pad mdata vtt mem_driver
""" + control("tran 1p 44n 0 2p", "v(fwd) v(pad)", "reject")
    data = run_tran(deck, tmp_path, "reject", 3)
    t = data[:, 0]
    settled = t > 5e-9
    residue = data[settled, 1] - VDD / 2
    launched = np.ptp(data[settled, 2])
    peak = np.abs(residue).max() / launched
    rms = np.sqrt(np.mean(residue ** 2)) / launched
    print(f"memory launch {launched * 1e3:.1f} mV pp at its pad, fwd residue {100 * peak:.1f} % peak, "
          f"{100 * rms:.1f} % rms of it")
    assert 0.08 < launched < 0.12
    assert rms < 0.05 and peak < 0.15


def test_next_at_nyquist_ac(tmp_path):
    print("next_source ac: victim pad wave over the aggressor's launched wave")
    deck = f"""* near-end crosstalk, ac
.include {MEMORY}
vtt vtt 0 {VDD / 2}
vdata data 0 dc {VDD / 2} ac 1
xnext victim data vtt next_source
rline victim vtt 50
rreceiver victim vtt 50
""" + control("ac lin 5 250meg 1.25g", "v(victim) v(xnext.launch)", "next")
    data = run_tran(deck, tmp_path, "next", 5)
    ratio = (data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4])
    next_db = 20 * np.log10(np.abs(ratio))
    for f, x in zip(data[:, 0], next_db):
        print(f"  {f / 1e6:.0f} MHz: {x:.2f} dB")
    assert data[1, 0] == pytest.approx(500e6)
    assert next_db[1] == pytest.approx(-26.0, abs=1.0)
    assert next_db[0] < next_db[1] - 2 and next_db[2] < next_db[1] - 2


def test_next_at_nyquist_tran(tmp_path):
    print("next_source tran: 1010 aggressor, 500 MHz tone of victim over launched wave")
    deck = f"""* near-end crosstalk, tran
.include {MEMORY}
vtt vtt 0 {VDD / 2}
vdata data 0 {pwl([k % 2 for k in range(16)], start=1e-9)}
xnext victim data vtt next_source
rline victim vtt 50
rreceiver victim vtt 50
""" + control("tran 1p 17n 0 2p", "v(victim) v(xnext.launch)", "nexttran")
    data = run_tran(deck, tmp_path, "nexttran", 3)
    t = data[:, 0]
    window = (t >= 5e-9) & (t <= 15e-9)
    victim = channel.tone(t[window], data[window, 1], 500e6)
    launched = channel.tone(t[window], data[window, 2], 500e6)
    next_db = 20 * np.log10(abs(victim / launched))
    print(f"launched {np.ptp(data[window, 2]) * 1e3:.1f} mV pp, victim {np.ptp(data[window, 1]) * 1e3:.2f} mV pp, "
          f"NEXT at 500 MHz = {next_db:.2f} dB")
    assert 0.095 < np.ptp(data[window, 2]) < 0.105
    assert next_db == pytest.approx(-26.0, abs=1.0)
