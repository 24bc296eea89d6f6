"""Phase noise of the locked loop, by source, and its integrated jitter.

Every spectrum here is single-sided: S_phi(f) in rad^2/Hz, so that the phase
variance is the integral of S_phi over f and L(f) = S_phi(f) / 2.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import pll

FREQ_HZ = np.logspace(4, np.log10(50e6), 241)
F_LOW = 1e4
F_HIGH = 50e6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def check_spectrum(freq_hz, density, name="spectrum"):
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or values.shape != freq.shape:
        raise ValueError(f"{name}: {values.shape} values on {freq.shape} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: non-finite frequency or density")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError(f"{name}: frequencies must be positive and ascending")
    if np.any(values < 0):
        raise ValueError(f"{name}: negative density")
    return freq, values


def integrate(freq_hz, s_phi, low=F_LOW, high=F_HIGH):
    """Integral of a density from low to high, each interval taken as a power law.

    A flat or 1/f^n spectrum is integrated exactly. The spectrum must cover the band.
    """
    freq, values = check_spectrum(freq_hz, s_phi)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not {low:g} to {high:g} Hz")
    edges = np.clip(freq, low, high)
    total = 0.0
    for index in range(freq.size - 1):
        start, stop = edges[index], edges[index + 1]
        if stop <= start:
            continue
        f1, f2 = freq[index], freq[index + 1]
        s1, s2 = values[index], values[index + 1]
        if s1 == 0 or s2 == 0:
            # a zero end has no power law, so that interval is a straight line
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 + slope * (0.5 * (start + stop) - f1)) * (stop - start)
            continue
        power = math.log(s2 / s1) / math.log(f2 / f1) + 1
        if abs(power) < 1e-9:
            total += s1 * f1 * math.log(stop / start)
        else:
            total += s1 * f1 / power * ((stop / f1) ** power - (start / f1) ** power)
    return total


def rj_s(freq_hz, s_phi, f0_hz):
    """Rms jitter of the output, sqrt of the integrated phase over 2 pi f0."""
    if not f0_hz > 0:
        raise ValueError(f"f0_hz must be positive, not {f0_hz!r}")
    return math.sqrt(integrate(freq_hz, s_phi)) / (2 * math.pi * f0_hz)


def dbc(s_phi):
    """L(f) in dBc/Hz."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def resistor_noise(r_ohm, temp_c):
    """4kTR in V^2/Hz."""
    if not r_ohm > 0 or not temp_c > -KELVIN:
        raise ValueError(f"resistor_noise: {r_ohm!r} ohm at {temp_c!r} C")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * r_ohm


@dataclass(frozen=True)
class Loop:
    """The loop linearised at its lock point.

    icp_a is the pump current per 2 pi of phase error, kvco_hz_per_v the
    oscillator's slope at the lock, c2_f the filter's shunt capacitor with the
    oscillator's share of the node.
    """

    icp_a: float
    kvco_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    n: int
    fref_hz: float

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "r1_ohm", "c1_f", "c2_f", "fref_hz"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"Loop: {name} must be a positive number, not {value!r}")
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ValueError(f"Loop: n must be a positive integer, not {self.n!r}")

    @classmethod
    def at_lock(cls, params, vctrl):
        """From the model's parameters: the mean of UP and DN and the tuning slope at vctrl."""
        icp = 0.5 * (pll.pump_current(params.icp_up_a, params, vctrl)
                     + pll.pump_current(params.icp_dn_a, params, vctrl))
        kvco = params.kvco_sign * pll.kvco_at(params, vctrl)
        return cls(icp_a=icp, kvco_hz_per_v=kvco, r1_ohm=params.r1_ohm, c1_f=params.c1_f,
                   c2_f=params.c2_f, n=params.n, fref_hz=params.fref_hz)

    @property
    def f0_hz(self):
        return self.n * self.fref_hz

    @property
    def tau_pole_s(self):
        return self.r1_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)

    def s(self, freq_hz):
        freq = np.asarray(freq_hz, dtype=float)
        if np.any(~np.isfinite(freq)) or np.any(freq <= 0):
            raise ValueError("frequencies must be positive and finite")
        return 2j * math.pi * freq

    def impedance(self, freq_hz):
        """Filter impedance at VCTRL: (1 + s R1 C1) / (s (C1 + C2) (1 + s tau_pole))."""
        s = self.s(freq_hz)
        total = self.c1_f + self.c2_f
        return (1 + s * self.r1_ohm * self.c1_f) / (s * total * (1 + s * self.tau_pole_s))

    def vco(self, freq_hz):
        """Output phase per volt on VCTRL, 2 pi Kvco / s."""
        return 2 * math.pi * self.kvco_hz_per_v / self.s(freq_hz)

    def open_loop(self, freq_hz):
        """Icp / 2 pi * Z * 2 pi Kvco / s / N, with the sampling lag exp(-s T / 2) of pll.open_loop."""
        s = self.s(freq_hz)
        lag = np.exp(-s / (2 * self.fref_hz))
        return self.icp_a / (2 * math.pi) * self.impedance(freq_hz) * self.vco(freq_hz) / self.n * lag

    def closed_loop(self, freq_hz):
        """H = A / (1 + A), divided output phase over reference phase."""
        gain = self.open_loop(freq_hz)
        return gain / (1 + gain)

    def error(self, freq_hz):
        """1 - H = 1 / (1 + A), the share of a phase made at the oscillator that stays."""
        return 1 / (1 + self.open_loop(freq_hz))

    # power transfers from each injection point to the output phase

    def reference_phase(self, freq_hz):
        """rad^2 at the reference to rad^2 at the output: |N H|^2."""
        return np.abs(self.n * self.closed_loop(freq_hz)) ** 2

    def reference_time(self, freq_hz):
        """s^2 of edge time at the detector to rad^2 at the output: (2 pi fref)^2 |N H|^2."""
        return (2 * math.pi * self.fref_hz) ** 2 * self.reference_phase(freq_hz)

    def pump_current(self, freq_hz):
        """A^2 into VCTRL (averaged over the reference cycle): |(1 - H) Z 2 pi Kvco / s|^2."""
        return np.abs(self.error(freq_hz) * self.impedance(freq_hz) * self.vco(freq_hz)) ** 2

    def r1_voltage(self, freq_hz):
        """V^2 in series with R1: the divider of C1 and C2 through R1, then the oscillator."""
        s = self.s(freq_hz)
        share = self.c1_f / (self.c1_f + self.c2_f) / (1 + s * self.tau_pole_s)
        return np.abs(self.error(freq_hz) * share * self.vco(freq_hz)) ** 2

    def oscillator(self, freq_hz):
        """rad^2 of the free-running oscillator: |1 - H|^2."""
        return np.abs(self.error(freq_hz)) ** 2

    def output_time(self, freq_hz):
        """s^2 of edge time after the loop (the output buffer): (2 pi f0)^2."""
        freq = np.asarray(freq_hz, dtype=float)
        self.s(freq)
        return np.full(freq.shape, (2 * math.pi * self.f0_hz) ** 2)


KINDS = {"reference": Loop.reference_time, "current": Loop.pump_current, "r1": Loop.r1_voltage,
         "oscillator": Loop.oscillator, "output": Loop.output_time}


def shaped(loop, freq_hz, kind, density):
    """A source's density at its injection point as S_phi at the output."""
    if kind not in KINDS:
        raise ValueError(f"unknown injection point {kind!r}, not one of {', '.join(KINDS)}")
    freq, values = check_spectrum(freq_hz, density, kind)
    return KINDS[kind](loop, freq) * values


def budget(loop, freq_hz, sources):
    """S_phi at the output and the rms jitter of every source, and of all of them.

    sources maps a name to (kind, density on freq_hz).
    """
    if not sources:
        raise ValueError("budget: no sources")
    spectra, jitter = {}, {}
    for name, (kind, density) in sources.items():
        spectra[name] = shaped(loop, freq_hz, kind, density)
        jitter[name] = rj_s(freq_hz, spectra[name], loop.f0_hz)
    total = np.sum(list(spectra.values()), axis=0)
    return {"spectra": spectra, "jitter_s": jitter, "total": total, "rj_s": rj_s(freq_hz, total, loop.f0_hz)}
