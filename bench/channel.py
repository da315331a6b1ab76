#!/usr/bin/env python3
"""Channel ladder generator"""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "bench" / "channel.spice"

# line
Z0 = 50.0
NYQUIST = 500e6
LOSS_DB = 4.0
PAD_CAP = 200e-15

# stripline: 5 mil wide, 1 oz smooth copper centred between two planes in FR4
WIDTH = 127e-6
THICKNESS = 35e-6
PERMITTIVITY = 4.0
LOSS_TANGENT = 0.02
CONDUCTIVITY = 5.8e7
MU0 = 4e-7 * math.pi
LIGHT = 299792458.0

# per metre, lossless part
INDUCTANCE = Z0 * math.sqrt(PERMITTIVITY) / LIGHT
CAPACITANCE = math.sqrt(PERMITTIVITY) / (LIGHT * Z0)

# plane spacing for Z0 from the IPC-2141 stripline formula, 381 um (15 mil)
PLANE_SPACING = (0.8 * WIDTH + THICKNESS) / 1.9 * math.exp(Z0 * math.sqrt(PERMITTIVITY) / 60)

# DC resistance of the strip alone
DC_RESISTANCE = 1 / (CONDUCTIVITY * WIDTH * THICKNESS)

# Wheeler's incremental-inductance rule on the same formula gives
# R = Rs / pi * (1 / b + 1.8 / (0.8 w + t)), so Rs / w times a return-path factor of 0.64.
# The strip carries current on both faces and the two planes share the return.
RETURN_FACTOR = WIDTH / math.pi * (1 / PLANE_SPACING + 1.8 / (0.8 * WIDTH + THICKNESS))

# Per metre this gives R_dc 3.88 ohm, and at 500 MHz R_skin 29.3 ohm (Rs 5.83 mohm, skin depth
# 2.96 um), L 333.6 nH, C 133.4 pF and G 8.38 mS, so 2.55 dB/m of conductor and 1.82 dB/m of
# dielectric loss. The solved length for 4.00 dB with the pads is 921.5 mm, 6.15 ns, 77 loss cells.

# ladder: loss cells about 80 ps apart, joined by lossless lines
# The lumping error follows the loss per cell. At 80 ps it is 0.01 dB and 0.02 degrees up to 3 GHz.
# Halving the spacing brings it to 0.002 dB but makes the lane run 30 % longer.
CELL_DELAY = 80e-12

# conductor
SKIN_TOP = 20e9
SKIN_BRANCHES_PER_DECADE = 2

# dielectric
DIELECTRIC_LOW = 10e6
DIELECTRIC_TOP = 20e9
DIELECTRIC_BRANCHES_PER_DECADE = 1

FAILURE = re.compile(r"error|failed|not found|could not|singular|aborted", re.IGNORECASE)


class ChannelError(RuntimeError):
    pass


@dataclass
class Line:
    """Totals over the whole line, shared evenly by the cells."""
    length: float
    cells: int
    r_dc: float
    l_ext: float
    skin: list          # (R_k, L_k): parallel R-L in the series arm
    c_ext: float
    dielectric: list    # (R_k, C_k): series R-C in the shunt arm

    @property
    def delay(self):
        return self.length * math.sqrt(PERMITTIVITY) / LIGHT

    @property
    def line_impedance(self):
        return math.sqrt(self.l_ext / self.c_ext)

    @property
    def line_delay(self):
        return math.sqrt(self.l_ext * self.c_ext)


def surface_resistance(f):
    return np.sqrt(np.pi * np.asarray(f, dtype=float) * MU0 / CONDUCTIVITY)


def skin_resistance(f):
    """Skin resistance per metre of the stripline."""
    return surface_resistance(f) * RETURN_FACTOR / WIDTH


def corners(low, high, per_decade):
    """Branch corners in rad/s at the log centres of equal bands from low to high, and the band ratio."""
    ratio = 10 ** (1 / per_decade)
    count = round(math.log(high / low) / math.log(ratio))
    return 2 * math.pi * low * ratio ** (np.arange(count) + 0.5), ratio


def design(length, cells=None):
    """Line of the stripline geometry and the given length (m)."""
    w_nyquist = 2 * math.pi * NYQUIST
    l_total = INDUCTANCE * length
    c_total = CAPACITANCE * length
    r_dc = DC_RESISTANCE * length

    # skin: Z = K sqrt(jw) = (1/pi) integral of K s/(s + w) dw/sqrt(w), one R || L per band
    k = skin_resistance(NYQUIST) * length / math.sqrt(w_nyquist / 2)

    # start the bands where those below would add up to the DC resistance, (2/pi) K sqrt(w)
    onset = (math.pi * r_dc / (2 * k)) ** 2 / (2 * math.pi)
    w_skin, ratio = corners(onset, SKIN_TOP, SKIN_BRANCHES_PER_DECADE)
    r_skin = k * math.log(ratio) / math.pi * np.sqrt(w_skin)
    l_skin = r_skin / w_skin

    # dielectric: G = w C tan(delta) from C_k = (2/pi) C tan(delta) ln(r) in series with 1/(w_k C_k)
    w_dielectric, ratio = corners(DIELECTRIC_LOW, DIELECTRIC_TOP, DIELECTRIC_BRANCHES_PER_DECADE)
    c_dielectric = np.full(len(w_dielectric), 2 / math.pi * c_total * LOSS_TANGENT * math.log(ratio))
    r_dielectric = 1 / (w_dielectric * c_dielectric)

    # L and C at NYQUIST are the stripline's own with the branches included
    l_ext = l_total - np.sum(l_skin / (1 + (w_nyquist / w_skin) ** 2))
    c_ext = c_total - np.sum(c_dielectric / (1 + (w_nyquist / w_dielectric) ** 2))
    if l_ext <= 0 or c_ext <= 0:
        raise ChannelError("loss branches hold more than the line's own L or C")

    delay = length * math.sqrt(PERMITTIVITY) / LIGHT
    return Line(
        length=length,
        cells=cells or max(1, round(delay / CELL_DELAY)),
        r_dc=r_dc,
        l_ext=l_ext,
        skin=list(zip(r_skin, l_skin)),
        c_ext=c_ext,
        dielectric=list(zip(r_dielectric, c_dielectric)),
    )


def skin_impedance(line, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = line.r_dc + 0 * s
    for r, l in line.skin:
        z = z + r * s * l / (r + s * l)
    return z


def dielectric_admittance(line, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = 0 * s
    for r, c in line.dielectric:
        y = y + s * c / (1 + s * r * c)
    return y


def series_impedance(line, f):
    return skin_impedance(line, f) + 2j * np.pi * np.asarray(f, dtype=float) * line.l_ext


def shunt_admittance(line, f):
    return dielectric_admittance(line, f) + 2j * np.pi * np.asarray(f, dtype=float) * line.c_ext


def cascade(*matrices):
    result = matrices[0]
    for m in matrices[1:]:
        result = np.einsum("...ij,...jk->...ik", result, m)
    return result


def two_port(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(a, b, c, d)
    m = np.empty(a.shape + (2, 2), dtype=complex)
    m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1] = a, b, c, d
    return m


def series(z):
    return two_port(1, z, 0, 1)


def shunt(y):
    return two_port(1, 0, y, 1)


def lossless(z0, delay, f):
    phase = 2 * np.pi * f * delay
    return two_port(np.cos(phase), 1j * z0 * np.sin(phase), 1j * np.sin(phase) / z0, np.cos(phase))


def s21(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def s11(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)


def ladder(line, f):
    """ABCD matrix of the netlist's own circuit, pads included."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    n = line.cells
    z = skin_impedance(line, f) / n
    y = dielectric_admittance(line, f) / n
    step = line.line_delay / n
    cell = cascade(shunt(y / 2), series(z), shunt(y / 2))
    inner = np.linalg.matrix_power(cascade(cell, lossless(line.line_impedance, step, f)), n - 1)
    pad = shunt(2j * np.pi * f * PAD_CAP)
    half = lossless(line.line_impedance, step / 2, f)
    return cascade(pad, half, inner, cell, half, pad)


def distributed(line, f):
    """ABCD matrix of the continuous line with the same totals, pads included."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = series_impedance(line, f)
    y = shunt_admittance(line, f)
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    line_matrix = two_port(np.cosh(gamma), zc * np.sinh(gamma), np.sinh(gamma) / zc, np.cosh(gamma))
    pad = shunt(2j * np.pi * f * PAD_CAP)
    return cascade(pad, line_matrix, pad)


def loss_db(s):
    return -20 * np.log10(np.abs(s))


def channel():
    """Line whose ladder has exactly LOSS_DB at NYQUIST."""
    def excess(length, model, cells=None):
        return loss_db(s21(model(design(length, cells), NYQUIST)))[0] - LOSS_DB

    # size on the continuous line first, so that the cell count does not jump inside the solve
    estimate = brentq(excess, 1e-3, 100.0, args=(distributed,), xtol=1e-9)
    cells = design(estimate).cells
    length = brentq(excess, 0.5 * estimate, 2 * estimate, args=(ladder, cells), xtol=1e-12)
    return design(length, cells)


def characteristic_impedance(line, f):
    """Z0 of the continuous line, pads excluded."""
    return np.sqrt(series_impedance(line, f) / shunt_admittance(line, f))


def value(x):
    return f"{x:.6g}"


def netlist(line):
    n = line.cells
    step = line.line_delay / n
    loss = loss_db(s21(ladder(line, NYQUIST)))[0]
    out = [
        "* Channel ladder generated by bench/channel.py, do not edit",
        f"* {Z0:g} ohm, {line.delay * 1e12:.1f} ps and {loss:.2f} dB at {NYQUIST / 1e6:g} MHz with "
        f"{PAD_CAP * 1e15:g} fF pads, {n} loss cells",
        f"* stripline {WIDTH * 1e6:g} um wide, {THICKNESS * 1e6:g} um copper, planes "
        f"{PLANE_SPACING * 1e6:.0f} um apart, er {PERMITTIVITY:g}, tan delta {LOSS_TANGENT:g}, "
        f"{line.length * 1e3:.1f} mm",
        "",
        ".subckt channel near far",
        "",
        "* pads",
        f"cpad_near near 0 {value(PAD_CAP)}",
        f"cpad_far far 0 {value(PAD_CAP)}",
    ]

    def dielectric(node, tag):
        lines = []
        for j, (r, c) in enumerate(line.dielectric):
            lines.append(f"rd{tag}_{j} {node} d{tag}_{j} {value(2 * r * n)}")
            lines.append(f"cd{tag}_{j} d{tag}_{j} 0 {value(c / n / 2)}")
        return lines

    def skin(i):
        lines = [f"r{i} a{i} s{i}_0 {value(line.r_dc / n)}"]
        for j, (r, l) in enumerate(line.skin):
            end = f"b{i}" if j == len(line.skin) - 1 else f"s{i}_{j + 1}"
            lines.append(f"rs{i}_{j} s{i}_{j} {end} {value(r / n)}")
            lines.append(f"ls{i}_{j} s{i}_{j} {end} {value(l / n)}")
        return lines

    def lossless_line(name, start, end, delay):
        return [f"{name} {start} 0 {end} 0 z0={value(line.line_impedance)} td={value(delay)} rel=10"]

    out += ["", "* line into cell 1"] + lossless_line("t0", "near", "a1", step / 2)
    for i in range(1, n + 1):
        out += ["", f"* cell {i}"]
        out += dielectric(f"a{i}", f"{i}a") + skin(i) + dielectric(f"b{i}", f"{i}b")
        if i < n:
            out += lossless_line(f"t{i}", f"b{i}", f"a{i + 1}", step)
    out += ["", "* line out of the last cell"] + lossless_line(f"t{n}", f"b{n}", "far", step / 2)
    out += ["", ".ends channel", ""]
    return "\n".join(out)


def run_ngspice(deck, workdir, name="deck.cir"):
    """Run a deck in batch mode, failing on any error line."""
    workdir = Path(workdir)
    path = workdir / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise ChannelError(f"ngspice failed on {path}: {bad[:3] or output[-500:]}")
    return output


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"missing output {path}")
    lines = path.read_text().split("\n")
    if len(lines[0].split()) != columns:
        raise ChannelError(f"{path}: expected {columns} columns, header has {len(lines[0].split())}")
    try:
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as err:
        raise ChannelError(f"{path}: {err}") from None
    if not rows or any(len(row) != columns for row in rows):
        raise ChannelError(f"{path}: empty or ragged table")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: value not finite")
    return data


def ac_deck(netlist_path, points, start, stop):
    return f"""* channel S21 between 50 ohm
.include {netlist_path}
vsource source 0 dc 0 ac 2
rsource source near {Z0:g}
xchannel near far channel
rload far 0 {Z0:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {points} {start:g} {stop:g}
wrdata s21.txt v(far)
.endc
.end
"""


def simulated_s21(workdir, points, start, stop, netlist_path=NETLIST):
    """S21 from an ngspice ac run (2 V behind 50 ohm, so v(far) is S21)."""
    run_ngspice(ac_deck(netlist_path, points, start, stop), workdir, "s21.cir")
    data = read_table(Path(workdir) / "s21.txt", 3)
    if len(data) != points:
        raise ChannelError(f"s21.txt has {len(data)} points, expected {points}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def trapezoid_spectrum(f, start, rise, top):
    """Spectrum of a unit PULSE(0 1 start rise rise top): a rect of rise + top convolved with one of rise."""
    f = np.asarray(f, dtype=float)
    centre = start + rise + top / 2
    return (rise + top) * np.sinc(f * (rise + top)) * np.sinc(f * rise) * np.exp(-2j * np.pi * f * centre)


def waveform(f, spectrum):
    """Time samples from a one-sided spectrum on the grid 0, df .. fmax (fmax = last point)."""
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), df, rtol=1e-6):
        raise ChannelError("spectrum must be on a uniform grid starting at 0 Hz")
    n = 2 * (len(f) - 1)
    samples = np.fft.irfft(np.asarray(spectrum) * n * df, n)
    return np.arange(n) / (n * df), samples


def tone(t, v, frequency):
    """Complex amplitude of one frequency in v(t) over the whole periods of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    periods = math.floor((t[-1] - t[0]) * frequency + 1e-9)
    if periods < 1:
        raise ChannelError("record shorter than one period")
    grid = t[0] + np.arange(periods * 256) / (256 * frequency)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as workdir:
        f, s = simulated_s21(workdir, 301, 1e6, 3e9)
        f_nyquist, s_nyquist = simulated_s21(workdir, 1, NYQUIST, NYQUIST)
    loss_nyquist = loss_db(s_nyquist)[0]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(f / 1e9, loss_db(s), color="tab:blue")
    ax.axvline(f_nyquist[0] / 1e9, color="tab:red", linewidth=0.8, linestyle="--")
    ax.plot(f_nyquist / 1e9, [loss_nyquist], "o", color="tab:red")
    ax.annotate(f"{loss_nyquist:.2f} dB at 500 MHz", (f_nyquist[0] / 1e9, loss_nyquist),
                xytext=(10, -4), textcoords="offset points", fontsize=8)
    ax.set_xlim(0, 3)
    ax.set_ylim(0, math.ceil(loss_db(s).max()) + 1)
    ax.invert_yaxis()
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("insertion loss (dB)")
    ax.set_title("channel, ngspice ac of bench/channel.spice, 50 ohm ends", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="write bench/channel.spice")
    parser.add_argument("--plot", metavar="PNG", help="also plot the loss from an ngspice ac run")
    args = parser.parse_args()

    # solve and write the ladder
    line = channel()
    NETLIST.write_text(netlist(line))
    print(f"wrote {NETLIST.relative_to(ROOT)}: {line.cells} loss cells, "
          f"lossless lines of {line.line_impedance:.2f} ohm and {line.line_delay * 1e12:.1f} ps in all")

    # report the geometry and the per-metre values
    omega = 2 * math.pi * NYQUIST
    print(f"stripline {WIDTH * 1e6:g} x {THICKNESS * 1e6:g} um, planes {PLANE_SPACING * 1e6:.1f} um apart, "
          f"return-path factor {RETURN_FACTOR:.3f}")
    print(f"per metre: r_dc {DC_RESISTANCE:.3f} ohm, r at 500 MHz {skin_resistance(NYQUIST):.2f} ohm, "
          f"l {INDUCTANCE * 1e9:.1f} nH, c {CAPACITANCE * 1e12:.1f} pF, "
          f"g at 500 MHz {omega * CAPACITANCE * LOSS_TANGENT * 1e3:.3f} mS")
    print(f"length {line.length * 1e3:.1f} mm, delay {line.delay * 1e12:.1f} ps")

    # report the totals as the netlist holds them
    resistance = skin_impedance(line, NYQUIST).real
    conductance = dielectric_admittance(line, NYQUIST).real
    print(f"r_dc = {line.r_dc:.3f} ohm, r at 500 MHz = {resistance:.3f} ohm, "
          f"g at 500 MHz = {conductance * 1e3:.3f} mS")
    print(f"conductor {8.686 * resistance / (2 * Z0):.2f} dB and dielectric "
          f"{8.686 * conductance * Z0 / 2:.2f} dB at 500 MHz (low-loss estimate)")
    print(f"ladder loss at 500 MHz = {loss_db(s21(ladder(line, NYQUIST)))[0]:.3f} dB")

    # report the impedance away from 500 MHz
    f = np.array([10e6, 50e6, 100e6, 500e6])
    deviation = 100 * (np.abs(characteristic_impedance(line, f)) / Z0 - 1)
    print("|Z0| - 50 ohm at 10, 50, 100, 500 MHz: " + ", ".join(f"{d:+.2f}" for d in deviation) + " %")
    f = np.linspace(1e6, NYQUIST, 500)
    reflection = np.abs(s11(ladder(line, f)))
    print(f"|S11| up to 500 MHz at most {reflection.max():.3f} (at {f[np.argmax(reflection)] / 1e6:.0f} MHz)")

    # plot from ngspice
    if args.plot:
        plot(args.plot)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
