# ----------------------------------------------------------------------------
# channel.py : coupled interposer ladder, S-parameters and netlists
# ----------------------------------------------------------------------------
import argparse
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Line parameters, per millimetre
# ----------------------------------------------------------------------------
# The inductance is the part outside the conductor. The skin cells add the
# internal part, about 0.08 nH/mm at 6 GHz, and Z0 and delay are set there.
# Far-end coupling comes mostly from the line resistance, which the mutual
# inductance does not share, so coupling_c is near coupling_l as in a uniform
# oxide.
@dataclass(frozen=True)
class Line:
    length_mm:        float = 4.0        # mm
    inductance:       float = 0.1715e-9  # H/mm, external
    capacitance:      float = 152.5e-15  # F/mm, total of one line
    resistance_dc:    float = 3.0        # ohm/mm
    resistance_skin:  float = 3.76       # ohm/mm at 6 GHz, rising as sqrt(f)
    loss_tangent:     float = 0.01       # G = 2 pi f C tan(delta)
    coupling_l:       float = 0.251      # Lm/L, adjacent lines
    coupling_l_outer: float = 0.08       # Lm/L, neighbour to neighbour
    coupling_c:       float = 0.20       # Cm/C, adjacent lines
    sections:         int   = 24

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"channel parameter {item.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"channel parameter {item.name} is not finite: {value!r}")
        positive = ("length_mm", "inductance", "capacitance", "resistance_dc", "sections")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"channel parameter {name} must be positive, got {getattr(self, name)}")
        for name in ("resistance_skin", "loss_tangent", "coupling_l", "coupling_l_outer", "coupling_c"):
            if getattr(self, name) < 0:
                raise ValueError(f"channel parameter {name} must not be negative, got {getattr(self, name)}")
        if not isinstance(self.sections, int):
            raise ValueError(f"channel parameter sections must be whole, got {self.sections}")
        if self.coupling_c >= 0.5:
            raise ValueError(f"coupling_c {self.coupling_c} leaves the victim no capacitance to ground")
        k, outer = self.coupling_l, self.coupling_l_outer
        if np.linalg.eigvalsh([[1, k, outer], [k, 1, k], [outer, k, 1]]).min() <= 0:
            raise ValueError("inductive couplings give no physical inductance matrix")

    @property
    def section_mm(self):
        return self.length_mm / self.sections


LINE = Line()

# ----------------------------------------------------------------------------
# Ladder realisation
# ----------------------------------------------------------------------------
REFERENCE_OHM       = 50.0
FIT_HZ              = 6e9                  # skin, dielectric and Z0 are set here
SKIN_CORNERS_HZ     = (1e9, 4e9, 16e9)     # one parallel RL cell each
DIELECTRIC_HZ       = 6e9                  # corner of the series RC branch
PORTS3              = ("n_in", "v_in", "p_in", "n_out", "v_out", "p_out")
PORTS1              = ("in", "out")
ROOT                = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Per-unit-length model
# ----------------------------------------------------------------------------
def inductance_shape(line, lines):
    """Inductance matrix over the self inductance, lines ordered n, v, p."""
    if lines == 1:
        return np.ones((1, 1))
    k, outer = line.coupling_l, line.coupling_l_outer
    return np.array([[1.0, k, outer], [k, 1.0, k], [outer, k, 1.0]])


def capacitance_matrix(line, lines):
    """Maxwell capacitance matrix per mm; every line has the same total."""
    if lines == 1:
        return np.array([[line.capacitance]])
    mutual = line.coupling_c * line.capacitance
    return line.capacitance * np.eye(3) - mutual * np.array([[0, 1, 0], [1, 0, 1], [0, 1, 0]])


def skin_cells(line):
    """(R, L) per mm of each parallel RL cell in series with the line.

    A cell passes its R above its corner and shorts it below, so cells with
    R proportional to the square root of their corner, spaced by 4, sum to a
    resistance rising as sqrt(f) from about 4 to 25 GHz.
    """
    corners = np.array(SKIN_CORNERS_HZ)
    shape = np.sqrt(corners / FIT_HZ)
    ratio = FIT_HZ / corners
    scale = line.resistance_skin / np.sum(shape * ratio**2 / (1 + ratio**2))
    resistance = scale * shape
    return [(r, r / (2 * np.pi * f)) for r, f in zip(resistance, corners)]


def dielectric_branch(line):
    """(R in ohm mm, C in F/mm) of the series RC branch to ground.

    The branch conductance rises as f at its corner, where it equals
    2 pi f C tan(delta); it rises as f^2 well below and flattens above.
    """
    if line.loss_tangent == 0:
        return 0.0, 0.0
    omega = 2 * np.pi * DIELECTRIC_HZ
    conductance = omega * line.capacitance * line.loss_tangent
    resistance = 1 / (2 * conductance)
    return resistance, 1 / (omega * resistance)


def series_impedance(line, freq, lines=3):
    """Series impedance matrix per mm, shape (F, lines, lines)."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    skin = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in skin_cells(line))
    own = line.resistance_dc + skin
    mutual = 1j * omega[:, None, None] * line.inductance * inductance_shape(line, lines)
    return mutual + own[:, None, None] * np.eye(lines)


def shunt_admittance(line, freq, lines=3):
    """Shunt admittance matrix per mm, shape (F, lines, lines)."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    resistance, capacitance = dielectric_branch(line)
    loss = 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    mutual = 1j * omega[:, None, None] * capacitance_matrix(line, lines)
    return mutual + loss[:, None, None] * np.eye(lines)


def characteristic(line, freq=FIT_HZ):
    """Z0 in ohm and delay in ps/mm of one line alone."""
    z = series_impedance(line, freq, 1)[0, 0, 0]
    y = shunt_admittance(line, freq, 1)[0, 0, 0]
    gamma = np.sqrt(z * y)
    return abs(np.sqrt(z / y)), gamma.imag / (2 * np.pi * freq) * 1e12


# ----------------------------------------------------------------------------
# Ladder S-parameters
# ----------------------------------------------------------------------------
def s_parameters(freq, line=LINE, lines=3, pad_capacitance=0.0, sections=None):
    """S-matrix of the ladder in the reference impedance, shape (F, 2m, 2m).

    Ports are ordered as the subcircuit's: near ends n, v, p, then far ends.
    Each section is a pi of half shunt, series, half shunt, which is what the
    netlist holds once neighbouring half shunts are merged.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    sections = line.sections if sections is None else sections
    step = line.length_mm / sections
    unit, zero = np.eye(lines), np.zeros((lines, lines))
    count = len(freq)

    def shunt(y):
        chain = np.tile(np.block([[unit, zero], [zero, unit]]), (count, 1, 1)).astype(complex)
        chain[:, lines:, :lines] = y
        return chain

    def series(z):
        chain = np.tile(np.block([[unit, zero], [zero, unit]]), (count, 1, 1)).astype(complex)
        chain[:, :lines, lines:] = z
        return chain

    half = shunt(shunt_admittance(line, freq, lines) * step / 2)
    section = half @ series(series_impedance(line, freq, lines) * step) @ half
    pad = shunt(1j * 2 * np.pi * freq[:, None, None] * pad_capacitance * unit)
    chain = pad @ np.linalg.matrix_power(section, sections) @ pad

    # Near-end source behind R0, far end loaded by R0
    a, b = chain[:, :lines, :lines], chain[:, :lines, lines:]
    c, d = chain[:, lines:, :lines], chain[:, lines:, lines:]
    r0 = REFERENCE_OHM
    through = np.linalg.inv(a + b / r0 + r0 * c + d)
    far = 2 * through
    near = 2 * (a + b / r0) @ through - unit

    # Every line is symmetric end to end, so the far-end block mirrors the near
    s = np.empty((count, 2 * lines, 2 * lines), dtype=complex)
    s[:, :lines, :lines] = near
    s[:, lines:, lines:] = near
    s[:, lines:, :lines] = far
    s[:, :lines, lines:] = far
    return s


def decibel(value):
    return 20 * np.log10(np.abs(value))


def figures(line=LINE, freq=FIT_HZ):
    """Z0, delay, loss and coupling of the ladder at one frequency."""
    s3 = s_parameters(freq, line)[0]
    s1 = s_parameters(freq, line, lines=1)[0]
    z0, delay = characteristic(line, freq)
    return {
        "z0_ohm":          z0,
        "delay_ps_per_mm": delay,
        "delay_ps":        delay * line.length_mm,
        "s21_db":          decibel(s1[1, 0]),
        "s21_coupled_db":  decibel(s3[4, 1]),
        "fext_left_db":    decibel(s3[4, 0]),
        "fext_right_db":   decibel(s3[4, 2]),
        "next_left_db":    decibel(s3[1, 0]),
        "next_right_db":   decibel(s3[1, 2]),
    }


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def trapezoid_spectrum(freq, width, rise, start):
    """Fourier transform of a unit pulse, width at half height, linear edges."""
    centre = start + (width + rise) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * rise) * np.exp(-2j * np.pi * freq * centre)


def pulse_response(line=LINE, width=1 / 12e9, rise=15e-12, start=20e-12, step=0.5e-12,
                   duration=4e-9, pad_capacitance=0.0):
    """Far-end waves for a 1 V open-circuit pulse behind R0 on each near end.

    Returns the time axis and the matrix of waves, shape (T, 3, 3): wave
    [:, i, j] is far end i for a pulse on near end j, ports ordered n, v, p.
    The record must outlast the response, because the inverse FFT wraps.
    """
    points = int(round(duration / step))
    freq = np.fft.rfftfreq(points, step)
    far = s_parameters(freq, line, pad_capacitance=pad_capacitance)[:, 3:, :3] / 2
    spectrum = far * trapezoid_spectrum(freq, width, rise, start)[:, None, None]
    waves = np.fft.irfft(spectrum, n=points, axis=0) / step
    return np.arange(points) * step, waves


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def spice_number(number):
    return f"{number:.6g}"


def ladder_lines(line, names, coupled):
    """Element lines of the ladder; names maps line index to its node prefix."""
    step = line.section_mm
    last = line.sections
    lines = len(names)
    shape = inductance_shape(line, lines)
    maxwell = capacitance_matrix(line, lines)
    cells = skin_cells(line)
    diel_r, diel_c = dielectric_branch(line)
    out = []

    def node(index, k):
        prefix = names[index]
        if k == 0:
            return f"{prefix}_in" if coupled else "in"
        if k == last:
            return f"{prefix}_out" if coupled else "out"
        return f"{prefix}{k}"

    for k in range(1, last + 1):
        out.append(f"* section {k}")
        for index, prefix in enumerate(names):
            a, b = node(index, k - 1), f"{prefix}{k}r"
            out.append(f"R{prefix}{k} {a} {b} {spice_number(line.resistance_dc * step)}")
            a, b = b, f"{prefix}{k}l"
            out.append(f"L{prefix}{k} {a} {b} {spice_number(line.inductance * step)}")
            for cell, (r, l) in enumerate(cells, 1):
                a = b
                b = node(index, k) if cell == len(cells) else f"{prefix}{k}s{cell}"
                out.append(f"Rs{cell}{prefix}{k} {a} {b} {spice_number(r * step)}")
                out.append(f"Ls{cell}{prefix}{k} {a} {b} {spice_number(l * step)}")
        for i in range(lines):
            for j in range(i + 1, lines):
                if shape[i, j] > 0:
                    out.append(f"K{names[i]}{names[j]}{k} L{names[i]}{k} L{names[j]}{k} {spice_number(shape[i, j])}")

    for k in range(last + 1):
        share = 0.5 if k in (0, last) else 1.0
        out.append(f"* shunt {k}")
        for index, prefix in enumerate(names):
            here = node(index, k)
            ground = maxwell[index].sum() * step * share
            out.append(f"C{prefix}{k} {here} 0 {spice_number(ground)}")
            if diel_c > 0:
                out.append(f"Rd{prefix}{k} {here} {prefix}{k}d {spice_number(diel_r / (step * share))}")
                out.append(f"Cd{prefix}{k} {prefix}{k}d 0 {spice_number(diel_c * step * share)}")
        for i in range(lines):
            for j in range(i + 1, lines):
                if maxwell[i, j] < 0:
                    mutual = -maxwell[i, j] * step * share
                    out.append(f"Cm{names[i]}{names[j]}{k} {node(i, k)} {node(j, k)} {spice_number(mutual)}")
    return out


def netlist(line=LINE, coupled=True):
    """Text of spice/channel3.sp (coupled) or spice/channel1.sp."""
    name = "channel3" if coupled else "channel1"
    ports = PORTS3 if coupled else PORTS1
    what = "coupled three-line interposer ladder" if coupled else "single interposer line ladder"
    z0, delay = characteristic(line)
    rule = "* " + "-" * 76
    head = [
        rule,
        f"* {name}.sp : {what}",
        rule,
        "* Generated by nairn/channel.py; do not edit by hand.",
        "* Regenerate with: python3 -m nairn.channel --write spice",
        f"* {spice_number(line.length_mm)} mm in {line.sections} sections, Z0 {z0:.1f} ohm and "
        f"{delay:.2f} ps/mm at {FIT_HZ / 1e9:g} GHz",
    ]
    if coupled:
        head.append("* Lines n (neighbour), v (victim), p (neighbour); ground is node 0")
    body = ladder_lines(line, ("n", "v", "p") if coupled else ("x",), coupled)
    return "\n".join(head + ["", f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}", ""])


def write_spice(directory, line=LINE):
    directory = Path(directory)
    if not directory.is_dir():
        raise FileNotFoundError(f"no folder {directory}")
    written = []
    for coupled, name in ((True, "channel3.sp"), (False, "channel1.sp")):
        path = directory / name
        path.write_text(netlist(line, coupled))
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(path, line=LINE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(0.05e9, 25e9, 500)
    s3 = s_parameters(freq, line)
    s1 = s_parameters(freq, line, lines=1)
    marks = figures(line)
    ghz = freq / 1e9

    fig, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axis.plot(ghz, decibel(s1[:, 1, 0]), color="k", label="|S21| bare line")
    axis.plot(ghz, decibel(s3[:, 4, 0]), color="tab:blue", label="FEXT from left neighbour")
    axis.plot(ghz, decibel(s3[:, 4, 2]), color="tab:orange", linestyle="--", label="FEXT from right neighbour")
    for key, text in (("s21_db", "{:.2f} dB"), ("fext_left_db", "{:.1f} dB")):
        axis.plot([FIT_HZ / 1e9], [marks[key]], "o", color="tab:red")
        axis.annotate(text.format(marks[key]), (FIT_HZ / 1e9, marks[key]), xytext=(6, -12),
                      textcoords="offset points", fontsize=8)
    axis.set_xlim(0, 25)
    axis.set_ylim(-45, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 50 ohm reference")
    axis.set_title(f"Interposer channel, {spice_number(line.length_mm)} mm, no pads", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nairn.channel")
    parser.add_argument("--write", metavar="FOLDER", help="write channel3.sp and channel1.sp")
    parser.add_argument("--plot", metavar="PNG", help="plot |S21| and FEXT to 25 GHz")
    args = parser.parse_args(argv)

    if args.write:
        for path in write_spice(args.write):
            print(f"wrote {path}")
    if args.plot:
        plot(args.plot)
        print(f"wrote {args.plot}")
    for key, number in figures().items():
        print(f"{key:16s} = {number:.4f}")


if __name__ == "__main__":
    main()
