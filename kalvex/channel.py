"""Coupled RLGC model of the host board trace and module edge connector."""
import argparse
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"
REFERENCE = 50.0
NYQUIST = 6.25e9
TARGET_LOSS_DB = 14.25


@dataclass
class Design:
    sections: int = 28
    section_delay: float = 3.5e-12
    flight_delay: float = 400e-12
    odd_impedance: float = 50.0
    inductive_coupling: float = 0.05
    capacitive_coupling: float = 0.05
    dc_resistance: float = 2.0
    skin_share: float = 0.5
    skin_corners: tuple = (0.3e9, 1e9, 3e9, 10e9, 30e9, 100e9)
    dielectric_corners: tuple = (0.1e9, 0.3e9, 1e9, 3e9, 10e9, 30e9, 100e9)
    fit_band: tuple = (0.1e9, 25e9)
    coupling_capacitor: float = 100e-9
    target_loss_db: float = TARGET_LOSS_DB


@dataclass
class Section:
    """Element values of one section of one side; branches are (R, L) and (R, C) pairs."""
    resistance: float
    inductance: float
    mutual_inductance: float
    capacitance: float
    mutual_capacitance: float
    skin: list = field(default_factory=list)
    dielectric: list = field(default_factory=list)

    def check(self):
        values = [self.resistance, self.inductance, self.capacitance, self.mutual_capacitance]
        values += [value for branch in self.skin + self.dielectric for value in branch]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"channel section has a value that is not positive: {values}")
        if not 0 <= self.mutual_inductance < self.inductance:
            raise ValueError("mutual inductance must lie between 0 and the self inductance")


@dataclass
class Channel:
    section: Section
    sections: int
    flight_delay: float
    flight_impedance: float
    coupling_capacitor: float

    def check(self):
        self.section.check()
        if self.sections < 1 or self.flight_delay < 0 or self.coupling_capacitor <= 0:
            raise ValueError("channel needs at least one section, a delay of 0 or more and a coupling capacitor")


# branch fits

def skin_fit(corners, band, points=200):
    """Series R||L branches whose summed resistance follows sqrt(f / 1 GHz) ohm."""
    frequency = np.geomspace(*band, points)
    ratio = (frequency[:, None] / np.asarray(corners)[None, :]) ** 2
    basis = ratio / (1 + ratio)
    weight = 1 / np.sqrt(frequency / 1e9)
    resistance, _ = nnls(basis * weight[:, None], np.ones_like(frequency))
    return [(r, r / (2 * np.pi * fc)) for r, fc in zip(resistance, corners) if r > 0]


def dielectric_fit(corners, band, points=200):
    """Shunt R-C branches whose summed conductance follows f / 1 GHz siemens."""
    frequency = np.geomspace(*band, points)
    ratio = (frequency[:, None] / np.asarray(corners)[None, :]) ** 2
    basis = ratio / (1 + ratio)
    weight = 1e9 / frequency
    conductance, _ = nnls(basis * weight[:, None], np.ones_like(frequency))
    return [(1 / g, g / (2 * np.pi * fc)) for g, fc in zip(conductance, corners) if g > 0]


def build(design=Design(), loss_scale=1.0):
    """Section values for a line of odd-mode impedance Z0 with loss split into skin and dielectric parts.

    The loss at the Nyquist frequency of a matched line is R/(2 Z0) + G Z0/2 nepers, so each part is
    sized for its share of the target and loss_scale then trims the total.
    """
    nepers = design.target_loss_db / (20 * np.log10(np.e)) * loss_scale
    skin_total = 2 * design.odd_impedance * nepers * design.skin_share
    dielectric_total = 2 / design.odd_impedance * nepers * (1 - design.skin_share)
    skin_unit = skin_total / np.sqrt(NYQUIST / 1e9) / design.sections
    dielectric_unit = dielectric_total / (NYQUIST / 1e9) / design.sections

    # odd mode sees L - M and C + 2 Cm
    odd_inductance = design.odd_impedance * design.section_delay
    odd_capacitance = design.section_delay / design.odd_impedance
    inductance = odd_inductance / (1 - design.inductive_coupling)
    capacitance = odd_capacitance / (1 + 2 * design.capacitive_coupling)

    skin = [(r * skin_unit, l * skin_unit) for r, l in skin_fit(design.skin_corners, design.fit_band)]
    dielectric = [(r / dielectric_unit, c * dielectric_unit)
                  for r, c in dielectric_fit(design.dielectric_corners, design.fit_band)]
    section = Section(
        resistance=design.dc_resistance / design.sections,
        inductance=inductance,
        mutual_inductance=design.inductive_coupling * inductance,
        capacitance=capacitance,
        mutual_capacitance=design.capacitive_coupling * capacitance,
        skin=skin,
        dielectric=dielectric,
    )
    channel = Channel(section, design.sections, design.flight_delay, design.odd_impedance,
                      design.coupling_capacitor)
    channel.check()
    return channel


# two-conductor ABCD blocks

def series(impedance):
    """ABCD of a series impedance matrix, one 4x4 per frequency."""
    count = impedance.shape[0]
    matrix = np.zeros((count, 4, 4), complex)
    matrix[:, :2, :2] = np.eye(2)
    matrix[:, 2:, 2:] = np.eye(2)
    matrix[:, :2, 2:] = impedance
    return matrix


def shunt(admittance):
    count = admittance.shape[0]
    matrix = np.zeros((count, 4, 4), complex)
    matrix[:, :2, :2] = np.eye(2)
    matrix[:, 2:, 2:] = np.eye(2)
    matrix[:, 2:, :2] = admittance
    return matrix


def lossless_line(frequency, impedance, delay):
    """Two uncoupled matched lines of equal impedance and delay."""
    theta = 2 * np.pi * frequency * delay
    matrix = np.zeros((len(frequency), 4, 4), complex)
    eye = np.eye(2)
    matrix[:, :2, :2] = np.cos(theta)[:, None, None] * eye
    matrix[:, 2:, 2:] = np.cos(theta)[:, None, None] * eye
    matrix[:, :2, 2:] = (1j * impedance * np.sin(theta))[:, None, None] * eye
    matrix[:, 2:, :2] = (1j * np.sin(theta) / impedance)[:, None, None] * eye
    return matrix


def pair(self_term, mutual_term):
    matrix = np.empty(self_term.shape + (2, 2), complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = self_term
    matrix[..., 0, 1] = matrix[..., 1, 0] = mutual_term
    return matrix


def abcd(channel, frequency):
    """Cascade of the ladder, the flight line and the coupling capacitors."""
    channel.check()
    frequency = np.asarray(frequency, float)
    s = 2j * np.pi * frequency
    unit = channel.section

    impedance = unit.resistance + s * unit.inductance
    for r, l in unit.skin:
        impedance = impedance + r * s * l / (r + s * l)
    admittance = s * unit.capacitance
    for r, c in unit.dielectric:
        admittance = admittance + s * c / (1 + s * r * c)
    coupling = s * unit.mutual_capacitance
    section = series(pair(impedance, s * unit.mutual_inductance)) @ shunt(
        pair(admittance + coupling, -coupling))

    total = np.linalg.matrix_power(section, channel.sections)
    total = total @ lossless_line(frequency, channel.flight_impedance, channel.flight_delay)
    capacitor = 1 / (s * channel.coupling_capacitor)
    return total @ series(pair(capacitor, np.zeros_like(capacitor)))


def sparameters(matrix, reference=REFERENCE):
    """S11 and S21 blocks (2x2 per frequency) of a 4x4 ABCD, every port terminated in the reference."""
    a, b = matrix[:, :2, :2], matrix[:, :2, 2:]
    c, d = matrix[:, 2:, :2], matrix[:, 2:, 2:]
    inverse = np.linalg.inv(a + b / reference + c * reference + d)
    s21 = 2 * inverse
    s11 = (a + b / reference - c * reference - d) @ inverse
    return s11, s21


DIFFERENTIAL = np.array([1.0, -1.0]) / np.sqrt(2)


def differential(block):
    return np.einsum("i,fij,j->f", DIFFERENTIAL, block, DIFFERENTIAL)


def sdd21(channel, frequency):
    return differential(sparameters(abcd(channel, frequency))[1])


def loss_db(channel, frequency=NYQUIST):
    return -20 * np.log10(np.abs(sdd21(channel, np.atleast_1d(frequency))))


def design_channel(design=Design()):
    """Trim the common loss scale so the Nyquist loss lands on the target."""
    def error(scale):
        return loss_db(build(design, scale))[0] - design.target_loss_db
    scale = brentq(error, 0.5, 1.5, xtol=1e-6)
    return build(design, scale)


def pulse_response(channel, waveform, step):
    """Differential load voltage for a differential source waveform (volts) behind 50 ohm per side."""
    count = len(waveform)
    frequency = np.fft.rfftfreq(count, step)
    response = sdd21(channel, np.concatenate([[frequency[1] / 100], frequency[1:]]))

    # the window is far shorter than the coupling capacitors' 10 us time constant, so
    # the DC bin takes the passband value rather than zero, which would offset the whole window
    response[0] = response[0].real
    return np.fft.irfft(np.fft.rfft(waveform) * response / 2, count)


# netlist writer

def number(value):
    return f"{value:.6g}"


def netlist(channel, command="python -m kalvex.channel"):
    channel.check()
    unit = channel.section
    lines = [
        f"* generated by {command}, do not edit",
        f"* {channel.sections} coupled sections, {number(channel.flight_delay * 1e12)} ps lossless flight line, "
        f"{number(loss_db(channel)[0])} dB differential loss at 6.25 GHz",
        ".subckt channel txp txn rxp rxn",
    ]
    for side in ("p", "n"):
        lines.append(f"* side {side}")
        for k in range(channel.sections):
            start = f"tx{side}" if k == 0 else f"{side}{k}"
            end = f"{side}{k + 1}"
            node = f"{side}{k}"
            lines.append(f"r{node} {start} {node}a {number(unit.resistance)}")
            previous = f"{node}a"
            for j, (r, l) in enumerate(unit.skin):
                following = f"{node}s{j}"
                lines.append(f"rs{node}_{j} {previous} {following} {number(r)}")
                lines.append(f"ls{node}_{j} {previous} {following} {number(l)}")
                previous = following
            lines.append(f"l{node} {previous} {end} {number(unit.inductance)}")
            lines.append(f"c{node} {end} 0 {number(unit.capacitance)}")
            for j, (r, c) in enumerate(unit.dielectric):
                lines.append(f"rd{node}_{j} {end} {node}d{j} {number(r)}")
                lines.append(f"cd{node}_{j} {node}d{j} 0 {number(c)}")
    lines.append("* coupling")
    k_value = unit.mutual_inductance / unit.inductance
    for k in range(channel.sections):
        lines.append(f"kc{k} lp{k} ln{k} {number(k_value)}")
        lines.append(f"cm{k} p{k + 1} n{k + 1} {number(unit.mutual_capacitance)}")
    last = channel.sections
    lines.append("* flight line and module coupling capacitors")
    lines.append(f"tfp p{last} 0 fp 0 z0={number(channel.flight_impedance)} "
                 f"td={number(channel.flight_delay)} rel=10")
    lines.append(f"tfn n{last} 0 fn 0 z0={number(channel.flight_impedance)} "
                 f"td={number(channel.flight_delay)} rel=10")
    lines.append(f"cacp fp rxp {number(channel.coupling_capacitor)}")
    lines.append(f"cacn fn rxn {number(channel.coupling_capacitor)}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the channel subcircuit")
    parser.add_argument("--output", type=Path, default=NETLIST)
    args = parser.parse_args()
    channel = design_channel()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(channel))
    print(f"wrote {args.output}, loss at 6.25 GHz {loss_db(channel)[0]:.3f} dB")


if __name__ == "__main__":
    main()
