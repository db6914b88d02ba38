# ==============================================================================
# channel.py  package and board channel, equations and ngspice runs
# ==============================================================================

from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from model import spice

ROOT         = Path(__file__).resolve().parents[1]
CHANNEL_DECK = ROOT / "benches" / "channel.sp"

UI              = 40e-12
NYQUIST         = 12.5e9
RISE            = 20e-12
PORT            = 50.0
CELLS_PER_GROUP = 8
AC_STEP         = 10e6
AC_POINTS       = 5000

SECTIONS       = ("package", "board")
SECTION_FIELDS = ("length", "cells", "z_odd", "z_even", "t_odd", "t_even", "rdc", "rs", "tand")


# ------------------------------------------------------------------------------
# Route parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    name: str
    length: float
    cells: int
    z_odd: float
    z_even: float
    t_odd: float
    t_even: float
    rdc: float
    rs: float
    tand: float

    @property
    def self_inductance(self) -> float:
        return 0.5 * (self.z_even * self.t_even + self.z_odd * self.t_odd)

    @property
    def coupling(self) -> float:
        even = self.z_even * self.t_even
        odd = self.z_odd * self.t_odd
        return (even - odd) / (even + odd)

    @property
    def ground_capacitance(self) -> float:
        return self.t_even / self.z_even

    @property
    def mutual_capacitance(self) -> float:
        return 0.5 * (self.t_odd / self.z_odd - self.t_even / self.z_even)


@dataclass(frozen=True)
class Fits:
    skin_a: np.ndarray
    skin_tau: np.ndarray
    debye_d: np.ndarray
    debye_tau: np.ndarray


@dataclass(frozen=True)
class Route:
    sections: tuple[Section, ...]
    fits: Fits


def read_params(deck: Path = CHANNEL_DECK) -> dict[str, float]:
    params = {}
    for line in Path(deck).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            try:
                params[name.lower()] = float(value)
            except ValueError:
                continue
    return params


def read_route(deck: Path = CHANNEL_DECK) -> Route:
    params = read_params(deck)

    def value(name: str) -> float:
        key = f"channel_{name}"
        if key not in params:
            raise ValueError(f"{deck} has no numeric .param {key}")
        return params[key]

    sections = []
    for section in SECTIONS:
        fields = {field: value(f"{section}_{field}") for field in SECTION_FIELDS}
        fields["cells"] = int(fields["cells"])
        if fields["cells"] % CELLS_PER_GROUP:
            raise ValueError(f"{section} has {fields['cells']} cells, not whole groups")
        sections.append(Section(name=section, **fields))

    fits = Fits(
        skin_a=np.array([value(f"skin_a{k}") for k in (1, 2, 3)]),
        skin_tau=np.array([value(f"skin_tau{k}") for k in (1, 2, 3)]),
        debye_d=np.array([value(f"debye_d{k}") for k in (1, 2)]),
        debye_tau=np.array([value(f"debye_tau{k}") for k in (1, 2)]),
    )
    return Route(tuple(sections), fits)


# ------------------------------------------------------------------------------
# Per-metre line constants
# ------------------------------------------------------------------------------
# Series impedance of each line is rdc + Zs(f) + jwL, with the skin term
# Zs = rs * sum a_k jw tau_k / (1 + jw tau_k). Each capacitance C becomes
# C * (1 + tand * sum d_k / (1 + jw tau_k)), whose real part adds to C and
# whose loss is the conductance G.

def skin_impedance(f: np.ndarray, rs: float, fits: Fits) -> np.ndarray:
    jwt = 2j * np.pi * np.asarray(f)[:, None] * fits.skin_tau
    return rs * np.sum(fits.skin_a * jwt / (1 + jwt), axis=1)


def dielectric_factor(f: np.ndarray, tand: float, fits: Fits) -> np.ndarray:
    jwt = 2j * np.pi * np.asarray(f)[:, None] * fits.debye_tau
    return 1 + tand * np.sum(fits.debye_d / (1 + jwt), axis=1)


def rlgc(section: Section, f: np.ndarray, fits: Fits):
    """Per-metre R, L, G and C matrices of the pair, each of shape (len(f), 2, 2)."""
    w = 2 * np.pi * np.asarray(f)
    series = section.rdc + skin_impedance(f, section.rs, fits)
    factor = dielectric_factor(f, section.tand, fits)

    k = section.coupling
    cg = section.ground_capacitance
    cm = section.mutual_capacitance
    external = section.self_inductance * np.array([[1, k], [k, 1]])
    maxwell = np.array([[cg + cm, -cm], [-cm, cg + cm]])
    identity = np.eye(2)

    resistance = series.real[:, None, None] * identity
    inductance = external + (series.imag / w)[:, None, None] * identity
    conductance = (-w * factor.imag)[:, None, None] * maxwell
    capacitance = factor.real[:, None, None] * maxwell
    return resistance, inductance, conductance, capacitance


def odd_mode(section: Section, f: np.ndarray, fits: Fits):
    """Series impedance and shunt admittance per metre of the odd mode."""
    w = 2 * np.pi * np.asarray(f)
    series = section.rdc + skin_impedance(f, section.rs, fits)
    z = series + 1j * w * section.self_inductance * (1 - section.coupling)
    y = (1j * w * dielectric_factor(f, section.tand, fits)
         * (section.ground_capacitance + 2 * section.mutual_capacitance))
    return z, y


def sdd_from_equations(f: np.ndarray, route: Route | None = None) -> skrf.Network:
    """SDD of the distributed route, 100 ohm differential references."""
    route = route or read_route()
    frequency = skrf.Frequency.from_f(np.asarray(f), unit="hz")
    network = None
    for section in route.sections:
        z, y = odd_mode(section, frequency.f, route.fits)
        media = skrf.media.DefinedGammaZ0(frequency, z0_port=PORT, z0=np.sqrt(z / y),
                                          gamma=np.sqrt(z * y))
        line = media.line(section.length, unit="m")
        network = line if network is None else network ** line

    # the odd mode at 50 ohm has the same S as the pair at 100 ohm differential
    return skrf.Network(frequency=frequency, s=network.s, z0=2 * PORT, name="channel equations")


# ------------------------------------------------------------------------------
# AC run of the ladder
# ------------------------------------------------------------------------------
# Two copies of the channel are driven differentially by a pair of opposite
# sources, one from each end. The pair is symmetric, so odd drive gives SDD
# directly and no mixed-mode conversion is needed. The 50 ohm port references
# stay fixed over corners.

def sdd_deck(points: int = AC_POINTS, step: float = AC_STEP, deck: Path = CHANNEL_DECK,
             overrides: dict[str, float] | None = None) -> str:
    # a later .param replaces the one in the channel file
    changes = "\n".join(f".param {name} = {value:.6e}" for name, value in (overrides or {}).items())
    return f"""channel sdd
.include "{Path(deck).resolve()}"
{changes}

* forward
Vfp sfp 0 dc 0 ac 0.5
Vfn sfn 0 dc 0 ac 0.5 180
Rfsp sfp fip {PORT}
Rfsn sfn fin {PORT}
Xforward fip fin fop fon channel
Rflp fop 0 {PORT}
Rfln fon 0 {PORT}

* reverse
Vrp srp 0 dc 0 ac 0.5
Vrn srn 0 dc 0 ac 0.5 180
Rrsp srp rop {PORT}
Rrsn srn ron {PORT}
Xreverse rip rin rop ron channel
Rrlp rip 0 {PORT}
Rrln rin 0 {PORT}

.control
ac lin {points} {step} {points * step}
set wr_singlescale
set wr_vecnames
wrdata sdd.txt v(fip,fin) v(fop,fon) v(rip,rin) v(rop,ron)
{spice.END_CONTROL}
.endc
.end
"""


def read_sdd(path: Path, points: int = AC_POINTS, step: float = AC_STEP) -> skrf.Network:
    data = spice.read_wrdata(path, ["frequency", "v(fip,fin)", "v(fop,fon)", "v(rip,rin)", "v(rop,ron)"])
    f = np.real(data["frequency"])
    expected = step * np.arange(1, points + 1)
    if f.shape != expected.shape or not np.allclose(f, expected, rtol=1e-6):
        raise spice.SimulationError(f"{path} does not hold the {points}-point sweep")

    # source of 1 V open circuit, so S21 = 2 V2 and S11 = 2 V1 - 1
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0] = 2 * data["v(fip,fin)"] - 1
    s[:, 1, 0] = 2 * data["v(fop,fon)"]
    s[:, 0, 1] = 2 * data["v(rip,rin)"]
    s[:, 1, 1] = 2 * data["v(rop,ron)"] - 1
    frequency = skrf.Frequency.from_f(f, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=2 * PORT, name="channel ladder")


def sdd_from_ngspice(folder: Path, points: int = AC_POINTS, step: float = AC_STEP,
                     overrides: dict[str, float] | None = None) -> skrf.Network:
    result = spice.run(sdd_deck(points, step, overrides=overrides), Path(folder), "sdd")
    return read_sdd(result.folder / "sdd.txt", points, step)


def sdd21_from_ngspice(folder: Path, points: int = AC_POINTS, step: float = AC_STEP):
    network = sdd_from_ngspice(folder, points, step)
    return network.f, network.s[:, 1, 0], network.s[:, 0, 0]


def loss_db(f: np.ndarray, s21: np.ndarray, at: float = NYQUIST) -> float:
    return float(-np.interp(at, f, 20 * np.log10(np.abs(s21))))


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------
# The pulse is one UI wide at half height with linear edges of `rise` (0 to
# 100%), starting at t = 0. `amplitude` is its height into a matched load, so
# each side's source swings by +-amplitude behind 50 ohm.

def pulse_spectrum(f: np.ndarray, ui: float = UI, rise: float = RISE, amplitude: float = 1.0):
    f = np.asarray(f)
    return (amplitude * ui * np.sinc(f * ui) * np.sinc(f * rise)
            * np.exp(-1j * np.pi * f * (ui + rise)))


def pulse_from_sdd21(f: np.ndarray, s21: np.ndarray, ui: float = UI, rise: float = RISE,
                     amplitude: float = 1.0, step: float = 0.5e-12):
    f = np.asarray(f, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6):
        raise ValueError("the sweep must be linear")
    if np.isclose(f[0], 0.0):
        f, s21 = f[1:], s21[1:]
    elif not np.isclose(f[0], df, rtol=1e-6):
        raise ValueError("a linear sweep must start at 0 or at its step")

    # DC from the first point, then zeros above the sweep for a fine time step
    size = int(round(1 / (df * step)))
    spectrum = np.zeros(size // 2 + 1, complex)
    spectrum[0] = np.abs(s21[0]) * amplitude * ui
    count = min(len(f), len(spectrum) - 1)
    spectrum[1:count + 1] = s21[:count] * pulse_spectrum(f[:count], ui, rise, amplitude)

    v = np.fft.irfft(spectrum, n=size) * size * df
    t = np.arange(size) / (size * df)
    return t, v


def pulse_deck(ui: float, rise: float, amplitude: float, stop: float, step: float,
               deck: Path = CHANNEL_DECK) -> str:
    if not 0 < rise < ui:
        raise ValueError("the edges must be shorter than the UI")

    def pwl(level: float) -> str:
        return f"PWL(0 0 {rise:.6e} {level:.6e} {ui:.6e} {level:.6e} {ui + rise:.6e} 0)"

    return f"""channel pulse
.include "{Path(deck).resolve()}"

Vp sp 0 {pwl(amplitude)}
Vn sn 0 {pwl(-amplitude)}
Rsp sp inp {PORT}
Rsn sn inn {PORT}
Xchannel inp inn outp outn channel
Rlp outp 0 {PORT}
Rln outn 0 {PORT}

.control
tran {step:.6e} {stop:.6e} 0 {step:.6e}
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(outp,outn)
{spice.END_CONTROL}
.endc
.end
"""


def pulse_from_ngspice(folder: Path, ui: float = UI, rise: float = RISE, amplitude: float = 1.0,
                       stop: float = 1.5e-9, step: float = 0.25e-12):
    result = spice.run(pulse_deck(ui, rise, amplitude, stop, step), Path(folder), "pulse")
    data = spice.read_wrdata(result.folder / "pulse.txt", ["time", "v(outp,outn)"])
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{result.folder / 'pulse.txt'} ends at {time[-1]:.3e} s")
    t = np.arange(0, stop, step)
    return t, np.interp(t, time, data["v(outp,outn)"])


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot_loss(network: skrf.Network, path: Path, equations: skrf.Network | None = None) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = network.f / 1e9
    loss = loss_db(network.f, network.s[:, 1, 0])
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(f, 20 * np.log10(np.abs(network.s[:, 1, 0])), label="SDD21, ngspice ladder")
    if equations is not None:
        axes.plot(equations.f / 1e9, 20 * np.log10(np.abs(equations.s[:, 1, 0])), "--",
                  label="SDD21, distributed equations")
    axes.plot(f, 20 * np.log10(np.abs(network.s[:, 0, 0])), color="0.6", lw=0.8,
              label="SDD11, ngspice ladder")
    axes.plot([NYQUIST / 1e9], [-loss], "o", color="k")
    axes.annotate(f"{loss:.2f} dB at 12.5 GHz", (NYQUIST / 1e9, -loss), textcoords="offset points",
                  xytext=(8, 8))
    axes.axhline(-8.0, color="k", lw=0.5, ls=":")
    axes.set_xlim(0, f[-1])
    axes.set_ylim(-40, 2)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="model.channel")
    parser.add_argument("--plot", type=Path, help="write the SDD21 plot here")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "channel",
                        help="ngspice work folder")
    args = parser.parse_args(argv)

    network = sdd_from_ngspice(args.folder)
    print(f"loss_db_12g5 = {loss_db(network.f, network.s[:, 1, 0]):.3f}")
    if args.plot:
        plot_loss(network, args.plot, sdd_from_equations(network.f))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
