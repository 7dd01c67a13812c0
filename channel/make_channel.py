#!/usr/bin/env python3
"""Sawrex line-card channel"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.vectorFitting import VectorFitting

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"
LOSS_PLOT = ROOT / "doc" / "channel_loss.png"
BUILD = ROOT / "build" / "channel"

SPEED_OF_LIGHT = 299792458.0
MU0 = 4e-7 * math.pi
COPPER_RESISTIVITY = 1.724e-8
REFERENCE_IMPEDANCE = 50.0
TARGET_FREQUENCY = 8e9
TARGET_SDD21_DB = -15.0
LOWEST_FREQUENCY = 1e3
UI = 62.5e-12
EDGE = 20e-12


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class Stripline:
    """Edge-coupled stripline pair, figures per line at 1 GHz."""

    odd_impedance: float
    even_impedance: float
    permittivity: float
    loss_tangent: float
    width: float
    thickness: float
    crowding: float

    @property
    def dc_resistance(self):
        return COPPER_RESISTIVITY / (self.width * self.thickness)

    @property
    def skin_resistance(self):
        surface = math.sqrt(math.pi * 1e9 * MU0 * COPPER_RESISTIVITY)
        return self.crowding * surface / (2.0 * self.width)


@dataclass(frozen=True)
class Transition:
    """Bump or ball, a pi of its capacitance around its inductance."""

    inductance: float
    capacitance: float


# Line card in an FR-4 class laminate, 0.1 mm traces in 1/2 oz copper. The crowding
# factor raises the skin resistance of the two faces for the current at the edges.
CARD = Stripline(
    odd_impedance=50.0, even_impedance=60.0, permittivity=3.9, loss_tangent=0.022,
    width=0.10e-3, thickness=17.5e-6, crowding=1.4)

# Package trace in the build-up layers, bump field to ball field
PACKAGE_TRACE = Stripline(
    odd_impedance=50.0, even_impedance=55.0, permittivity=3.4, loss_tangent=0.010,
    width=25e-6, thickness=15e-6, crowding=1.4)
PACKAGE_TRACE_LENGTH = 8e-3
BUMP = Transition(inductance=50e-12, capacitance=20e-15)
BALL = Transition(inductance=0.35e-9, capacitance=0.30e-12)


# Djordjevic-Sarkar dielectric, relaxations from 1e4 to 1e12 rad/s
LOW_EXPONENT, HIGH_EXPONENT = 4.0, 12.0


def relaxation_shape(omega):
    return np.log10((10**HIGH_EXPONENT + 1j * omega) / (10**LOW_EXPONENT + 1j * omega)) \
        / (HIGH_EXPONENT - LOW_EXPONENT)


def dielectric_constants(line):
    """Optical permittivity and relaxation spread that give Dk and Df at 1 GHz."""
    reference = relaxation_shape(2 * math.pi * 1e9)
    spread = -line.permittivity * line.loss_tangent / reference.imag
    return line.permittivity - spread * reference.real, spread


def permittivity(frequency, line):
    """Complex relative permittivity, real part minus j times the loss part."""
    optical, spread = dielectric_constants(line)
    return optical + spread * relaxation_shape(2 * math.pi * np.asarray(frequency, dtype=float))


def internal_impedance(frequency, line):
    """Conductor impedance per metre, DC floor rising into sqrt(f) skin loss."""
    corner = 0.5e9 * (line.dc_resistance / line.skin_resistance) ** 2
    return line.dc_resistance * np.sqrt(1 + 1j * np.asarray(frequency, dtype=float) / corner)


def modal_constants(frequency, line, mode):
    """Series impedance and shunt admittance per metre of the even or odd mode."""
    impedance = line.even_impedance if mode == "even" else line.odd_impedance
    omega = 2 * math.pi * frequency
    root = math.sqrt(line.permittivity)
    inductance = impedance * root / SPEED_OF_LIGHT
    capacitance = root / (impedance * SPEED_OF_LIGHT)
    series = internal_impedance(frequency, line) + 1j * omega * inductance
    shunt = 1j * omega * capacitance * permittivity(frequency, line) / line.permittivity
    return series, shunt


def modal_line(frequency, line, length, mode):
    """Propagation exponent and characteristic impedance of one mode over length."""
    series, shunt = modal_constants(np.maximum(frequency, LOWEST_FREQUENCY), line, mode)
    return np.sqrt(series * shunt) * length, np.sqrt(series / shunt)


def line_abcd(exponent, impedance):
    """ABCD of a uniform line, shape (f, 2, 2)."""
    cosh, sinh = np.cosh(exponent), np.sinh(exponent)
    return np.stack([np.stack([cosh, impedance * sinh], -1),
                     np.stack([sinh / impedance, cosh], -1)], -2)


def transition_abcd(frequency, transition):
    omega = 2j * math.pi * np.asarray(frequency, dtype=float)
    one, zero = np.ones_like(omega), np.zeros_like(omega)
    shunt = np.stack([np.stack([one, zero], -1),
                      np.stack([omega * transition.capacitance / 2, one], -1)], -2)
    series = np.stack([np.stack([one, omega * transition.inductance], -1),
                       np.stack([zero, one], -1)], -2)
    return shunt @ series @ shunt


def package_abcd(frequency, mode):
    exponent, impedance = modal_line(frequency, PACKAGE_TRACE, PACKAGE_TRACE_LENGTH, mode)
    return transition_abcd(frequency, BUMP) @ line_abcd(exponent, impedance) \
        @ transition_abcd(frequency, BALL)


def mirror(abcd):
    """Same two-port seen from its other end."""
    flipped = abcd.copy()
    flipped[..., 0, 0], flipped[..., 1, 1] = abcd[..., 1, 1], abcd[..., 0, 0]
    return flipped


def modal_abcd(frequency, mode, card_length):
    """Whole channel for one mode: package, card and the mirrored package."""
    exponent, impedance = modal_line(frequency, CARD, card_length, mode)
    package = package_abcd(frequency, mode)
    return package @ line_abcd(exponent, impedance) @ mirror(package)


def abcd_to_s(abcd, first=REFERENCE_IMPEDANCE, second=REFERENCE_IMPEDANCE):
    """Power-wave S of a two-port with real port references."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a * second + b + c * first * second + d * first
    root = 2 * math.sqrt(first * second)
    s = np.empty(abcd.shape, dtype=complex)
    s[:, 0, 0] = (a * second + b - c * first * second - d * first) / denominator
    s[:, 0, 1] = root * (a * d - b * c) / denominator
    s[:, 1, 0] = root / denominator
    s[:, 1, 1] = (-a * second + b - c * first * second + d * first) / denominator
    return s


def as_frequency(frequencies):
    if isinstance(frequencies, skrf.Frequency):
        return frequencies
    return skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")


def coupled_network(frequencies, even_abcd, odd_abcd):
    """Four-port (inp, inn, outp, outn) from the two modal two-ports of a symmetric pair."""
    frequency = as_frequency(frequencies)
    even, odd = abcd_to_s(even_abcd), abcd_to_s(odd_abcd)
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for row in range(2):
        for column in range(2):
            common, differential = even[:, row, column], odd[:, row, column]
            s[:, 2 * row, 2 * column] = (common + differential) / 2
            s[:, 2 * row + 1, 2 * column + 1] = (common + differential) / 2
            s[:, 2 * row, 2 * column + 1] = (common - differential) / 2
            s[:, 2 * row + 1, 2 * column] = (common - differential) / 2
    return skrf.Network(frequency=frequency, s=s, z0=REFERENCE_IMPEDANCE, name="channel")


def card_network(frequencies, length):
    f = as_frequency(frequencies).f
    modes = [line_abcd(*modal_line(f, CARD, length, mode)) for mode in ("even", "odd")]
    return coupled_network(frequencies, *modes)


def package_network(frequencies):
    f = as_frequency(frequencies).f
    return coupled_network(frequencies, package_abcd(f, "even"), package_abcd(f, "odd"))


def channel_network(frequencies, card_length=None):
    """Single-ended four-port of the whole channel, ports inp, inn, outp, outn, 50 ohm."""
    length = solved_card_length() if card_length is None else card_length
    package = package_network(frequencies)
    receiver_package = package.copy()
    receiver_package.flip()
    return package ** card_network(frequencies, length) ** receiver_package


def sdd21(frequencies, card_length=None):
    """Differential insertion response, 100 ohm differential reference."""
    network = channel_network(frequencies, card_length)
    network.se2gmm(p=2)
    return network.s[:, 1, 0]


@lru_cache(maxsize=1)
def solved_card_length():
    def miss(length):
        response = sdd21([TARGET_FREQUENCY], length)[0]
        return 20 * math.log10(abs(response)) - TARGET_SDD21_DB

    return brentq(miss, 0.02, 1.0, xtol=1e-7)


def group_delay(frequency=1e9):
    """Delay of SDD21 from its phase slope around one frequency."""
    pair = np.array([0.99, 1.01]) * frequency
    phase = np.unwrap(np.angle(sdd21(pair)))
    return -(phase[1] - phase[0]) / (2 * math.pi * (pair[1] - pair[0]))


# Fitted form

FIT_FREQUENCIES = np.concatenate([np.logspace(6, 9, 60, endpoint=False),
                                  np.linspace(1e9, 40e9, 400)])
FIT_REAL_POLES = 2
FIT_COMPLEX_POLES = 10

# Scale the states to signal level with 1e-10 F state capacitors. Unit capacitors would
# leave the state currents far under ngspice's current tolerance.
STATE_SCALE = 1e10


@dataclass
class HalfFit:
    """Rational two-port for one mode, from a port to the middle of the delay line."""

    mode: str
    line_impedance: float
    line_delay: float
    poles: np.ndarray
    residues: np.ndarray
    constants: np.ndarray
    worst_error: float = 0.0

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        result = np.empty((len(s), 2, 2), dtype=complex)
        for index in range(4):
            value = np.full(len(s), self.constants[index], dtype=complex)
            for pole, residue in zip(self.poles, self.residues[index]):
                value += residue / (s - pole)
                if pole.imag != 0.0:
                    value += np.conj(residue) / (s - np.conj(pole))
            result[:, index // 2, index % 2] = value
        return result


def delay_line(card_length):
    """Impedances of both modes at 10 GHz and the delay to take out of the card."""
    impedances = {mode: float(modal_line(np.array([1e10]), CARD, card_length, mode)[1].real[0])
                  for mode in ("even", "odd")}

    # Keep the delay line short of the card's optical delay so that the rest stays causal.
    front = card_length * math.sqrt(dielectric_constants(CARD)[0]) / SPEED_OF_LIGHT
    return impedances, math.floor(0.99 * front / 1e-12) * 1e-12


def half_abcd(frequency, mode, card_length, impedance, delay):
    exponent, line_impedance = modal_line(frequency, CARD, card_length / 2, mode)
    advance = line_abcd(-1j * math.pi * frequency * delay, np.full(len(frequency), impedance))
    return package_abcd(frequency, mode) @ line_abcd(exponent, line_impedance) @ advance


def fit_half(mode, card_length=None):
    length = solved_card_length() if card_length is None else card_length
    impedances, delay = delay_line(length)
    impedance = impedances[mode]
    s = abcd_to_s(half_abcd(FIT_FREQUENCIES, mode, length, impedance, delay),
                  REFERENCE_IMPEDANCE, impedance)
    network = skrf.Network(frequency=as_frequency(FIT_FREQUENCIES), s=s,
                           z0=[REFERENCE_IMPEDANCE, impedance])
    fit = VectorFitting(network)
    fit.vector_fit(n_poles_real=FIT_REAL_POLES, n_poles_cmplx=FIT_COMPLEX_POLES,
                   init_pole_spacing="lin", parameter_type="s", fit_constant=True,
                   fit_proportional=False)
    if not fit.is_passive():
        fit.passivity_enforce()
    result = HalfFit(mode, impedance, delay, np.array(fit.poles), np.array(fit.residues),
                     np.array(fit.constant_coeff).real)

    # The fit starts at 1 MHz and leaves the DC value free. A DC error of half a percent in
    # the even mode is a 9 kohm shunt to ground that pulls the receiver's common mode down
    # by more than 100 mV, so move the constants to put the DC value on the line's own.
    lowest = np.array([LOWEST_FREQUENCY])
    s_dc = abcd_to_s(half_abcd(lowest, mode, length, impedance, delay),
                     REFERENCE_IMPEDANCE, impedance)[0]
    result.constants = result.constants + (s_dc - result.response([0.0])[0]).real.reshape(-1)
    result.worst_error = float(np.abs(result.response(FIT_FREQUENCIES) - s).max())
    return result


def number(value):
    # The fit itself moves by a few parts in 1e6 from host to host, but the realization's DC
    # balance needs eight digits: seven left 0.18 uA of common-mode current at 1.6 V, six 2.9 uA.
    return f"{value:.8g}"


# Committed netlist against a fresh one

NETLIST_TOLERANCE = 1e-4
# the smallest nonzero value written is near 1e-6, so this only absorbs a zero's sign or dust
NETLIST_FLOOR = 1e-12
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def token_value(token):
    """A netlist token as (text, number): numbers alone or after `key=` compare as numbers."""
    key, equals, value = token.rpartition("=")
    if NUMBER.fullmatch(value):
        return key + equals, float(value)
    return token, None


def netlist_differences(committed, fresh, tolerance=NETLIST_TOLERANCE):
    """Where two netlists part: numbers beyond the relative tolerance, any other token unequal."""
    differences = []
    old_lines = committed.splitlines()
    new_lines = fresh.splitlines()
    if len(old_lines) != len(new_lines):
        differences.append(f"{len(old_lines)} lines committed against {len(new_lines)} written")
    for line_number, (old, new) in enumerate(zip(old_lines, new_lines), start=1):
        old_tokens = old.split()
        new_tokens = new.split()
        if len(old_tokens) != len(new_tokens):
            differences.append(f"line {line_number}: {old!r} against {new!r}")
            continue
        for old_token, new_token in zip(old_tokens, new_tokens):
            old_text, old_value = token_value(old_token)
            new_text, new_value = token_value(new_token)
            if old_value is None or new_value is None:
                same = old_token == new_token
            else:
                scale = max(abs(old_value), abs(new_value))
                same = old_text == new_text and (
                    abs(old_value - new_value) <= max(tolerance * scale, NETLIST_FLOOR))
            if not same:
                differences.append(f"line {line_number}: {old_token} against {new_token}")
    return differences


def half_subcircuit(fit, name):
    """State-space realization of a fitted two-port, ports outer and inner."""
    ports = ["outer", "inner"]
    references = [REFERENCE_IMPEDANCE, fit.line_impedance]
    lines = [f".subckt {name} outer inner", "* Port references"]
    for index, port in enumerate(ports):
        lines.append(f"V{index + 1} {port} s{index + 1} 0")
        lines.append(f"R{index + 1} s{index + 1} 0 {number(references[index])}")

    # Build the states driven by each incident wave
    lines.append("* States")
    for column, port in enumerate(ports):
        reference = references[column]
        for k, pole in enumerate(fit.poles):
            real_node, imaginary_node = f"x{k + 1}r{column + 1}", f"x{k + 1}i{column + 1}"
            nodes = [real_node] if pole.imag == 0.0 else [real_node, imaginary_node]
            for node in nodes:
                lines.append(f"C{node} {node} 0 {number(1 / STATE_SCALE)}")
                lines.append(f"R{node} {node} 0 {number(-STATE_SCALE / pole.real)}")
            if pole.imag != 0.0:
                ratio = pole.imag / STATE_SCALE
                lines.append(f"G{real_node} 0 {real_node} {imaginary_node} 0 {number(-ratio)}")
                lines.append(f"G{imaginary_node} 0 {imaginary_node} {real_node} 0 {number(ratio)}")
            lines.append(f"Gv{real_node} 0 {real_node} {port} 0 "
                         f"{number(1 / (2 * math.sqrt(reference)))}")
            lines.append(f"Fi{real_node} 0 {real_node} V{column + 1} "
                         f"{number(math.sqrt(reference) / 2)}")

    # Sum the reflected waves into their ports
    lines.append("* Reflected waves")
    for row in range(2):
        wave_gain = 2 / math.sqrt(references[row])
        for column, port in enumerate(ports):
            index = 2 * row + column
            constant = fit.constants[index]
            tag = f"{row + 1}{column + 1}"
            lines.append(f"Gd{tag} 0 s{row + 1} {port} 0 "
                         f"{number(constant / math.sqrt(references[row] * references[column]))}")
            lines.append(f"Fd{tag} 0 s{row + 1} V{column + 1} "
                         f"{number(constant * math.sqrt(references[column] / references[row]))}")
            for k, (pole, residue) in enumerate(zip(fit.poles, fit.residues[index])):
                real_node, imaginary_node = f"x{k + 1}r{column + 1}", f"x{k + 1}i{column + 1}"
                if pole.imag == 0.0:
                    gain = wave_gain * residue.real / STATE_SCALE
                    lines.append(f"Go{k + 1}_{tag} 0 s{row + 1} {real_node} 0 {number(gain)}")
                    continue
                real_gain = 2 * wave_gain * residue.real / STATE_SCALE
                imaginary_gain = -2 * wave_gain * residue.imag / STATE_SCALE
                lines.append(f"Gor{k + 1}_{tag} 0 s{row + 1} {real_node} 0 {number(real_gain)}")
                lines.append(f"Goi{k + 1}_{tag} 0 s{row + 1} {imaginary_node} 0 "
                             f"{number(imaginary_gain)}")
    lines.append(f".ends {name}")
    return lines


def mode_split(prefix, positive, negative, even, odd):
    """Ideal transformer from a line pair to its even and odd modes, orthonormal."""
    half = number(math.sqrt(0.5))
    return [
        f"V{prefix}p {positive} {prefix}p1 0",
        f"E{prefix}pe {prefix}p1 {prefix}p2 {even} 0 {half}",
        f"E{prefix}po {prefix}p2 0 {odd} 0 {half}",
        f"V{prefix}n {negative} {prefix}n1 0",
        f"E{prefix}ne {prefix}n1 {prefix}n2 {even} 0 {half}",
        f"E{prefix}no {prefix}n2 0 {odd} 0 -{half}",
        f"F{prefix}ep 0 {even} V{prefix}p {half}",
        f"F{prefix}en 0 {even} V{prefix}n {half}",
        f"F{prefix}op 0 {odd} V{prefix}p {half}",
        f"F{prefix}on 0 {odd} V{prefix}n -{half}",
    ]


def header(form):
    length = solved_card_length()
    return [
        "* Sawrex channel",
        "* Generated by channel/make_channel.py. Do not edit by hand, rerun the script.",
        f"* Line card {length * 1e3:.1f} mm of coupled stripline with a package at each end,",
        f"* SDD21 {TARGET_SDD21_DB:.1f} dB at {TARGET_FREQUENCY / 1e9:g} GHz, "
        f"delay {group_delay() * 1e9:.2f} ns at 1 GHz.",
        f"* {form}",
    ]


def fitted_netlist(fits):
    lines = header("Each mode is a vector fit with its delay in a lossless T line.")
    for fit in fits:
        lines.append("")
        lines.extend(half_subcircuit(fit, f"channel_{fit.mode}_half"))
    lines += ["", ".subckt channel inp inn outp outn"]
    lines += ["* Split both ends into modes"]
    lines += mode_split("a", "inp", "inn", "ae", "ao")
    lines += mode_split("b", "outp", "outn", "be", "bo")
    for fit in fits:
        letter = fit.mode[0]
        lines += [
            f"* {fit.mode.capitalize()} mode",
            f"Xa{letter} a{letter} m{letter}1 channel_{fit.mode}_half",
            f"T{letter} m{letter}1 0 m{letter}2 0 Z0={number(fit.line_impedance)} "
            f"TD={number(fit.line_delay)} rel=10",
            f"Xb{letter} b{letter} m{letter}2 channel_{fit.mode}_half",
        ]
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# RLGC ladder form

LADDER_CELL_DELAY = 2.5e-12
SKIN_STAGES = 5
DIELECTRIC_STAGES = 6


def skin_stages(line, count=SKIN_STAGES):
    """Parallel R-L stages in series with the DC resistance, per metre, and leftover inductance."""
    corner = 0.5e9 * (line.dc_resistance / line.skin_resistance) ** 2
    ratio = np.logspace(6, math.log10(40e9), 300) / corner
    target = np.sqrt(1 + 1j * ratio) - 1
    poles = np.logspace(0.3, 3.5, count)
    basis = np.array([1j * ratio / (1j * ratio + pole) for pole in poles] + [1j * ratio / 1e4]).T
    weight = np.tile(1 / np.abs(1 + target), 2)
    solution, _ = nnls(np.vstack([basis.real, basis.imag]) * weight[:, None],
                       np.concatenate([target.real, target.imag]) * weight)
    stages = []
    for pole, share in zip(poles, solution[:-1]):
        resistance = line.dc_resistance * share
        stages.append((resistance, resistance / (2 * math.pi * corner * pole)))
    extra = line.dc_resistance * solution[-1] / (2 * math.pi * corner * 1e4)
    return stages, extra


def dielectric_stages(line, count=DIELECTRIC_STAGES):
    """Fraction of the 1 GHz capacitance that is instant, and series R-C stages as (fraction, corner)."""
    frequency = np.logspace(7, math.log10(40e9), 400)
    target = permittivity(frequency, line) / line.permittivity
    corners = np.logspace(7, 11, count)
    basis = np.array([np.ones_like(frequency) + 0j]
                     + [1 / (1 + 1j * frequency / corner) for corner in corners]).T

    # Weight the real part harder, because its error moves the delay.
    weight = np.concatenate([30 / target.real, 1 / np.abs(target.imag)])
    solution, _ = nnls(np.vstack([basis.real, basis.imag]) * weight[:, None],
                       np.concatenate([target.real, target.imag]) * weight)
    return solution[0], list(zip(solution[1:], corners))


def ladder_cells(line, length):
    delay = length * math.sqrt(line.permittivity) / SPEED_OF_LIGHT
    return max(1, math.ceil(delay / LADDER_CELL_DELAY))


def ladder_subcircuits(name, line, length):
    cells = ladder_cells(line, length)
    step = length / cells
    root = math.sqrt(line.permittivity)
    inductance = {mode: impedance * root / SPEED_OF_LIGHT * step
                  for mode, impedance in (("even", line.even_impedance), ("odd", line.odd_impedance))}
    capacitance = {mode: root / (impedance * SPEED_OF_LIGHT) * step
                   for mode, impedance in (("even", line.even_impedance), ("odd", line.odd_impedance))}
    stages, extra = skin_stages(line)
    self_inductance = (inductance["even"] + inductance["odd"]) / 2 + extra * step
    mutual = (inductance["even"] - inductance["odd"]) / 2
    lines = [f".subckt {name}_series ap an bp bn"]
    for side in "pn":
        lines.append(f"L{side} a{side} {side}1 {number(self_inductance)}")
        lines.append(f"R{side} {side}1 {side}2 {number(line.dc_resistance * step)}")
        for k, (resistance, stage_inductance) in enumerate(stages):
            far = f"b{side}" if k == len(stages) - 1 else f"{side}{k + 3}"
            lines.append(f"R{side}{k + 1} {side}{k + 2} {far} {number(resistance * step)}")
            lines.append(f"L{side}{k + 1} {side}{k + 2} {far} {number(stage_inductance * step)}")
    lines += [f"K1 Lp Ln {number(mutual / self_inductance)}", f".ends {name}_series"]

    # Shunt cells, the end ones at half weight
    instant, relaxations = dielectric_stages(line)
    ground = capacitance["even"]
    coupling = (capacitance["odd"] - capacitance["even"]) / 2
    for suffix, weight in (("", 1.0), ("_half", 0.5)):
        lines.append(f".subckt {name}_shunt{suffix} p n")
        for tag, first, second, value in (("p", "p", "0", ground), ("n", "n", "0", ground),
                                          ("c", "p", "n", coupling)):
            value *= weight
            lines.append(f"C{tag} {first} {second} {number(value * instant)}")
            for k, (share, corner) in enumerate(relaxations):
                if share <= 0.0:
                    continue
                stage = value * share
                lines.append(f"R{tag}{k + 1} {first} {tag}{k + 1} "
                             f"{number(1 / (2 * math.pi * corner * stage))}")
                lines.append(f"C{tag}{k + 1} {tag}{k + 1} {second} {number(stage)}")
        lines.append(f".ends {name}_shunt{suffix}")
    return lines, cells


def ladder_netlist():
    length = solved_card_length()
    lines = header(f"RLGC ladder with cells of at most {LADDER_CELL_DELAY * 1e12:g} ps.")
    cells = {}
    for name, line, span in (("package", PACKAGE_TRACE, PACKAGE_TRACE_LENGTH),
                             ("card", CARD, length)):
        body, cells[name] = ladder_subcircuits(name, line, span)
        lines += [""] + body

    transitions = {"bump": BUMP, "ball": BALL}
    order = ["bump", "package", "ball", "card", "ball", "package", "bump"]
    total = sum(cells.get(name, 1) for name in order)
    made = 0

    def next_node():
        nonlocal made
        made += 1
        return ("outp", "outn") if made == total else (f"c{made}p", f"c{made}n")

    lines += ["", ".subckt channel inp inn outp outn"]
    node = ("inp", "inn")
    for index, name in enumerate(order):
        if name in transitions:
            transition = transitions[name]
            far = next_node()
            lines.append(f"* {name.capitalize()}")
            for side, letter in enumerate("pn"):
                tag = f"{name}{index}{letter}"
                lines.append(f"Ca{tag} {node[side]} 0 {number(transition.capacitance / 2)}")
                lines.append(f"L{tag} {node[side]} {far[side]} {number(transition.inductance)}")
                lines.append(f"Cb{tag} {far[side]} 0 {number(transition.capacitance / 2)}")
            node = far
            continue
        lines.append(f"* {name.capitalize()} line, {cells[name]} cells")
        lines.append(f"Xh{index}a {node[0]} {node[1]} {name}_shunt_half")
        for cell in range(cells[name]):
            far = next_node()
            suffix = "_half" if cell == cells[name] - 1 else ""
            lines.append(f"Xs{index}_{cell} {node[0]} {node[1]} {far[0]} {far[1]} {name}_series")
            lines.append(f"Xh{index}_{cell} {far[0]} {far[1]} {name}_shunt{suffix}")
            node = far
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# ngspice runs

def run_ngspice(deck, folder, name):
    """Run one batch deck in folder and return its log text."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise ChannelError("ngspice is not on the PATH")
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run([executable, "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ChannelError(f"ngspice failed on {name}.sp (exit {result.returncode}), "
                           f"see {Path(folder) / (name + '.log')}")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise ChannelError(f"ngspice reported on {name}.sp: {line.strip()}")
    return log


def read_table(path, columns):
    """Numbers written by wrdata under a header line, as an array of rows."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"ngspice wrote no {path.name}")
    rows = path.read_text().rstrip().splitlines()
    if len(rows) < 3:
        raise ChannelError(f"{path.name} holds no data")
    table = []
    for line_number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != columns:
            raise ChannelError(f"{path.name} line {line_number} does not have {columns} columns")
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise ChannelError(f"{path.name} line {line_number} cannot be parsed: {row.strip()}") \
                from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path.name} holds a value that is not finite")
    return table


def read_analysis_time(log):
    for line in log.splitlines():
        if line.startswith("Total analysis time"):
            try:
                return float(line.split("=")[1])
            except (IndexError, ValueError):
                break
    raise ChannelError("ngspice printed no analysis time")


def bench(netlist, body, control):
    return "\n".join([
        "* channel check", f".include {netlist}", *body,
        ".control", "set num_threads=1", "set noinit", "set wr_singlescale", "set wr_vecnames",
        *control,
        ".endc", ".end", ""])


def ac_deck(netlist, stop=20e9):
    body = []
    for tag, phase in (("d", 180), ("c", 0)):
        body += [
            f"V{tag}p {tag}sp 0 dc 0 ac 0.5",
            f"V{tag}n {tag}sn 0 dc 0 ac 0.5 {phase}",
            f"R{tag}sp {tag}sp {tag}inp 50",
            f"R{tag}sn {tag}sn {tag}inn 50",
            f"X{tag} {tag}inp {tag}inn {tag}outp {tag}outn channel",
            f"R{tag}lp {tag}outp 0 50",
            f"R{tag}ln {tag}outn 0 50",
        ]
    control = ["save v(doutp) v(doutn) v(coutp) v(coutn)", f"ac dec 20 10meg {number(stop)}",
               "let sdd21 = 2*(v(doutp)-v(doutn))",
               "let scc21 = 2*(v(coutp)+v(coutn))",
               "wrdata ac.txt sdd21 scc21"]
    return bench(netlist, body, control)


DC_LEVEL = 1.6
DC_LEAK_LIMIT = 1e-6


def dc_deck(netlist):
    """Both receiver pads held at a common mode through 50 ohm, the transmitter end open."""
    body = [
        f"Vcm cm 0 {number(DC_LEVEL)}",
        "Rp cm rxp 50",
        "Rn cm rxn 50",
        "X1 txp txn rxp rxn channel",
        "Ctp txp 0 1p",
        "Ctn txn 0 1p",
    ]
    control = ["op", "let leak = -i(vcm)", "let far = (v(txp) + v(txn)) / 2",
               "print leak far"]
    return bench(netlist, body, control)


def dc_figures(log):
    found = {}
    for name in ("leak", "far"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if match is None:
            raise ChannelError(f"the DC run printed no {name}")
        found[name] = float(match.group(1))
    return found


def compare_dc(leak, limit=DC_LEAK_LIMIT):
    """A stripline has no DC path to ground, so the common-mode current must be near zero."""
    return Comparison(f"DC common-mode current at {DC_LEVEL:g} V",
                      f"{leak * 1e6:+.3f} uA (limit {limit * 1e6:g} uA)",
                      abs(leak) <= limit, leak)


SOURCE_DELAY = 100e-12
PULSE_CENTRE = SOURCE_DELAY + EDGE / 2 + UI / 2
PULSE_STOP = 6e-9


def pulse_deck(netlist):
    width = number(UI - EDGE)
    body = [
        f"Vp sp 0 PULSE(0 0.5 {number(SOURCE_DELAY)} {number(EDGE)} {number(EDGE)} {width} 1)",
        f"Vn sn 0 PULSE(0 -0.5 {number(SOURCE_DELAY)} {number(EDGE)} {number(EDGE)} {width} 1)",
        "Rsp sp inp 50", "Rsn sn inn 50",
        "X1 inp inn outp outn channel",
        "Rlp outp 0 50", "Rln outn 0 50",
    ]
    control = ["save v(outp) v(outn)", f"tran 1p {number(PULSE_STOP)} 0 1p",
               "let out = v(outp)-v(outn)", "wrdata pulse.txt out", "rusage time"]
    return bench(netlist, body, control)


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


PRBS_STOP = 15e-9


def prbs_deck(netlist):
    corners = [(0.0, 0.0)]
    for index, bit in enumerate(prbs7(int(PRBS_STOP / UI))):
        start = SOURCE_DELAY + index * UI
        corners += [(start, corners[-1][1]), (start + EDGE, 0.4 if bit else -0.4)]
    positive = " ".join(f"{time * 1e12:.2f}p {value:g}" for time, value in corners)
    negative = " ".join(f"{time * 1e12:.2f}p {-value:g}" for time, value in corners)
    body = [
        f"Vp sp 0 PWL({positive})",
        f"Vn sn 0 PWL({negative})",
        "Rsp sp inp 50", "Rsn sn inn 50",
        "X1 inp inn outp outn channel",
        "Rlp outp 0 50", "Rln outn 0 50",
    ]
    control = ["save v(outp) v(outn)", f"tran 1p {number(PRBS_STOP)} 0 1p", "rusage time"]
    return bench(netlist, body, control)


# Reference responses

def pulse_reference(time_points, card_length=None):
    """Differential output for the pulse deck, from an inverse FFT of SDD21."""
    spacing, top = 10e6, 100e9
    frequency = np.arange(0.0, top + spacing / 2, spacing)
    response = sdd21(np.maximum(frequency, LOWEST_FREQUENCY), card_length)
    source = UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) \
        * np.exp(-2j * math.pi * frequency * PULSE_CENTRE)
    samples = 2 * int(round(500e9 / spacing))
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    spectrum[:len(frequency)] = response * source / 2
    waveform = np.fft.irfft(spectrum, n=samples) * samples * spacing
    step = 1 / (samples * spacing)
    return np.interp(time_points, np.arange(samples) * step, waveform)


@dataclass
class Comparison:
    what: str
    worst: str
    passed: bool
    value: float = 0.0

    def __str__(self):
        return f"{self.what}: {self.worst}, {'pass' if self.passed else 'FAIL'}"


def compare_ac(frequency, reference, candidate, what, tolerance_db=0.5, tolerance_degrees=20.0):
    """Magnitude and phase of a complex response against its reference."""
    ratio = np.asarray(candidate) / np.asarray(reference)
    error_db = 20 * np.log10(np.abs(ratio))
    error_degrees = np.degrees(np.angle(ratio))
    worst = int(np.argmax(np.abs(error_db)))
    turned = int(np.argmax(np.abs(error_degrees)))
    passed = bool(np.all(np.abs(error_db) <= tolerance_db)
                  and np.all(np.abs(error_degrees) <= tolerance_degrees))
    text = (f"worst {error_db[worst]:+.3f} dB at {frequency[worst] / 1e9:.3g} GHz, "
            f"worst {error_degrees[turned]:+.2f} deg at {frequency[turned] / 1e9:.3g} GHz "
            f"(limits {tolerance_db} dB, {tolerance_degrees:g} deg)")
    return Comparison(what, text, passed, float(error_db[worst]))


def compare_pulse(time_points, reference, candidate, what, peak_tolerance=0.03,
                  rms_tolerance=0.02, point_tolerance=0.05):
    """Pulse response against its reference, errors as fractions of the reference peak."""
    time_points = np.asarray(time_points)
    reference, candidate = np.asarray(reference), np.asarray(candidate)
    peak = reference.max()
    if peak <= 0.0:
        raise ChannelError(f"{what}: the reference pulse has no positive peak")
    peak_time = time_points[np.argmax(reference)]
    difference = candidate - reference

    # Take the RMS over the pulse itself, because the quiet record around it would dilute it.
    window = (time_points >= peak_time - 0.5e-9) & (time_points <= peak_time + 1.5e-9)
    peak_error = candidate.max() / peak - 1
    rms_error = math.sqrt(np.mean(difference[window] ** 2)) / peak
    point_error = np.abs(difference).max() / peak
    passed = (abs(peak_error) <= peak_tolerance and rms_error <= rms_tolerance
              and point_error <= point_tolerance)
    text = (f"peak {peak * 1e3:.1f} mV at {peak_time * 1e9:.3f} ns, "
            f"peak error {peak_error * 100:+.2f} %, RMS difference {rms_error * 100:.2f} % "
            f"and worst point {point_error * 100:.2f} % of peak "
            f"(limits {peak_tolerance * 100:g} %, {rms_tolerance * 100:g} %, "
            f"{point_tolerance * 100:g} %)")
    return Comparison(what, text, passed, rms_error)


def draw_loss(frequency, netlist_response, path=LOSS_PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    dense = np.logspace(7, math.log10(20e9), 400)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(dense / 1e9, 20 * np.log10(np.abs(sdd21(dense))), label="scikit-rf network")
    axes.semilogx(frequency / 1e9, 20 * np.log10(np.abs(netlist_response)), ".", markersize=4,
                  label="channel.sp in ngspice")
    axes.plot([TARGET_FREQUENCY / 1e9], [TARGET_SDD21_DB], "kx", markersize=9)
    axes.annotate(f"{TARGET_SDD21_DB:.0f} dB at {TARGET_FREQUENCY / 1e9:g} GHz",
                  (TARGET_FREQUENCY / 1e9, TARGET_SDD21_DB), xytext=(-120, -25),
                  textcoords="offset points")
    axes.set_xlim(0.01, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def check_netlist(netlist, folder):
    """Run the ac and pulse checks on a netlist, return the comparisons."""
    comparisons = []

    # Compare ac responses
    print("running ac of the netlist in ngspice", flush=True)
    run_ngspice(ac_deck(netlist), folder, "ac")
    table = read_table(Path(folder) / "ac.txt", 5)
    frequency = table[:, 0]
    differential = table[:, 1] + 1j * table[:, 2]
    common = table[:, 3] + 1j * table[:, 4]
    network = channel_network(frequency)
    network.se2gmm(p=2)
    band = frequency <= 10e9 * (1 + 1e-9)
    comparisons.append(compare_ac(frequency[band], network.s[band, 1, 0], differential[band],
                                  "ac SDD21, 10 MHz to 10 GHz"))
    comparisons.append(compare_ac(frequency[band], network.s[band, 3, 2], common[band],
                                  "ac SCC21, 10 MHz to 10 GHz"))
    for comparison in comparisons:
        print(f"  {comparison}", flush=True)

    # The line has no shunt path at DC
    print("running the DC common mode in ngspice", flush=True)
    dc = dc_figures(run_ngspice(dc_deck(netlist), folder, "dc"))
    comparisons.append(compare_dc(dc["leak"]))
    print(f"  {comparisons[-1]}", flush=True)

    # Compare pulse responses
    print("running the pulse response in ngspice", flush=True)
    log = run_ngspice(pulse_deck(netlist), folder, "pulse")
    table = read_table(Path(folder) / "pulse.txt", 2)
    reference = pulse_reference(table[:, 0])
    pulse = compare_pulse(table[:, 0], reference, table[:, 1],
                          f"pulse against the IFFT of SDD21, 0 to {PULSE_STOP * 1e9:g} ns")
    comparisons.append(pulse)
    print(f"  {pulse}", flush=True)
    print(f"  pulse run took {read_analysis_time(log):.1f} CPU s", flush=True)
    delay = table[np.argmax(reference), 0] - PULSE_CENTRE
    print(f"  pulse peak arrives {delay * 1e9:.3f} ns after the input pulse centre", flush=True)
    return comparisons, frequency, differential


PRBS_BUDGET = 100.0


def measure_cost(netlist, folder):
    print(f"running {PRBS_STOP * 1e9:g} ns of PRBS7 at 1 ps steps in ngspice", flush=True)
    log = run_ngspice(prbs_deck(netlist), folder, "prbs")
    seconds = read_analysis_time(log)
    comparison = Comparison(f"PRBS7 cost, {PRBS_STOP * 1e9:g} ns",
                            f"{seconds:.1f} CPU s (limit {PRBS_BUDGET:g} s)",
                            seconds <= PRBS_BUDGET, seconds)
    print(f"  {comparison}", flush=True)
    return comparison


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and check the Sawrex channel netlist.")
    parser.add_argument("--ladder", action="store_true",
                        help="check and time the RLGC ladder in build/channel instead of "
                             "writing channel/channel.sp")
    parser.add_argument("--check", action="store_true",
                        help="compare a fresh netlist with channel/channel.sp, number by number "
                             f"within {NETLIST_TOLERANCE:g} relative, and write nothing")
    options = parser.parse_args(argv)
    started = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=BUILD))
    netlist = folder / "channel.sp"
    try:
        # Solve the card
        length = solved_card_length()
        print(f"card length {length * 1e3:.2f} mm for SDD21 {TARGET_SDD21_DB:.1f} dB at "
              f"{TARGET_FREQUENCY / 1e9:g} GHz", flush=True)
        print(f"delay {group_delay() * 1e9:.3f} ns at 1 GHz", flush=True)

        # Write the netlist into the run folder
        if options.ladder:
            print("writing the RLGC ladder", flush=True)
            netlist.write_text(ladder_netlist())
        else:
            fits = []
            for mode in ("even", "odd"):
                print(f"fitting the {mode} mode", flush=True)
                fits.append(fit_half(mode, length))
                print(f"  worst S error of the fit {fits[-1].worst_error:.4f}, delay line "
                      f"{fits[-1].line_delay * 1e9:.3f} ns at {fits[-1].line_impedance:.2f} ohm",
                      flush=True)
            netlist.write_text(fitted_netlist(fits))
        size = netlist.stat().st_size
        print(f"wrote {shown(netlist)} ({size / 1e3:.0f} kB)", flush=True)
        if size > 1e6:
            raise ChannelError(f"{netlist.name} is over 1 MB")

        # Check it in ngspice
        comparisons, frequency, response = check_netlist(netlist, folder)
        comparisons.append(measure_cost(netlist, folder))
    except ChannelError as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        print(f"run kept in {shown(folder)}", file=sys.stderr)
        return 1
    failed = [comparison for comparison in comparisons if not comparison.passed]
    if failed:
        for comparison in failed:
            print(f"channel check failed: {comparison}", file=sys.stderr)
        print(f"run kept in {shown(folder)}", file=sys.stderr)
        return 1

    # Compare with the committed netlist
    if options.check and not options.ladder:
        if not NETLIST.is_file():
            print(f"channel check failed: no {shown(NETLIST)}", file=sys.stderr)
            return 1
        differences = netlist_differences(NETLIST.read_text(), netlist.read_text())
        if differences:
            for difference in differences[:20]:
                print(f"channel check failed: {difference}", file=sys.stderr)
            print(f"channel check failed: {len(differences)} differences from {shown(NETLIST)} "
                  f"beyond {NETLIST_TOLERANCE:g} relative; rerun make channel", file=sys.stderr)
            print(f"run kept in {shown(folder)}", file=sys.stderr)
            return 1
        print(f"{shown(NETLIST)} agrees with a fresh fit within {NETLIST_TOLERANCE:g} relative",
              flush=True)

    # Keep the checked netlist and draw its loss
    if not options.ladder and not options.check:
        shutil.copyfile(netlist, NETLIST)
        print(f"wrote {shown(NETLIST)}", flush=True)
        draw_loss(frequency, response)
        print(f"drew {shown(LOSS_PLOT)}", flush=True)
    shutil.rmtree(folder)
    print(f"channel checks passed in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
