"""The loop model as a plant for the logic: the edge-by-edge loop of pll.simulate,
advanced one reference cycle at a time under the logic's controls."""

import dataclasses
import json
import math
from collections import deque
from pathlib import Path

import numpy as np

from model import pll

BANDS = 16
TRIMS = 8
TAPS = ("lo", "mid", "hi")
RELEASE = ("vctrl", "zero", "vctrl_slow")
NUMBERS = ("vdd", "temp", "fref_hz", "hold_settle_s", "r1_ohm", "c1_f", "c2_f", "reset_s", "dn_extra_s",
           "feedback_delay_s", "leak_a", "lockwin_s")

# the hold's step is taken as settled once VCTRL is this close to its tap
SETTLED_V = 1e-6


class CaseError(ValueError):
    pass


def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise CaseError(f"case file: {where}{key} is missing")
    return mapping[key]


def real(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"case file: {where} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise CaseError(f"case file: {where} must be positive, not {value!r}")
    return float(value)


def triple(mapping, where, positive=True):
    values = [real(need(mapping, name, where + "."), f"{where}.{name}", positive) for name in TAPS]
    return dict(zip(TAPS, values))


def check_case(case):
    """The case as read from its file, every field present and sensible, or CaseError."""
    if not isinstance(case, dict):
        raise CaseError("case file: the top level must be an object")
    for key in ("generated_by", "corner"):
        if not isinstance(need(case, key, ""), str) or not case[key]:
            raise CaseError(f"case file: {key} must be a non-empty string")
    for key in NUMBERS:
        real(need(case, key, ""), key, positive=key in ("vdd", "fref_hz", "hold_settle_s", "r1_ohm", "c1_f",
                                                      "c2_f", "lockwin_s"))
    if not isinstance(need(case, "n", ""), int) or isinstance(case["n"], bool) or case["n"] < 1:
        raise CaseError(f"case file: n must be a positive integer, not {case['n']!r}")

    taps = triple(need(case, "hold_v", ""), "hold_v")
    if not taps["lo"] < taps["mid"] < taps["hi"]:
        raise CaseError("case file: hold_v must rise from lo to mid to hi")
    triple(need(case, "cnode_f", ""), "cnode_f")
    release = need(case, "release", "")
    for name in RELEASE:
        real(need(release, name, "release."), f"release.{name}")

    ratios = need(case, "charge_gain_ratios", "")
    if not isinstance(ratios, list) or len(ratios) != 3:
        raise CaseError("case file: charge_gain_ratios needs three values (lo, mid, hi)")
    for index, ratio in enumerate(ratios):
        if not 0 < real(ratio, f"charge_gain_ratios[{index}]") < 2:
            raise CaseError(f"case file: charge gain ratio {ratio} lies outside (0, 2)")

    bands = need(case, "bands", "")
    for band in range(BANDS):
        table = need(bands, str(band), "bands.")
        volts = need(table, "v", f"bands.{band}.")
        freqs = need(table, "f_hz", f"bands.{band}.")
        if not (isinstance(volts, list) and isinstance(freqs, list)) or len(volts) != len(freqs) or len(volts) < 2:
            raise CaseError(f"case file: band {band} needs two equal lists of at least two points")
        volts = [real(value, f"bands.{band}.v") for value in volts]
        freqs = [real(value, f"bands.{band}.f_hz", positive=True) for value in freqs]
        if not all(high > low for low, high in zip(volts, volts[1:])):
            raise CaseError(f"case file: band {band}'s voltages must ascend")

    pump = need(case, "pump", "")
    for side in ("icp_up_a", "icp_dn_a"):
        codes = need(pump, side, "pump.")
        for scale in range(4):
            for trim in range(TRIMS):
                values = need(codes, f"{scale},{trim}", f"pump.{side}.")
                if not isinstance(values, list) or len(values) != 3:
                    raise CaseError(f"case file: pump.{side}.{scale},{trim} needs three currents")
                for value in values:
                    real(value, f"pump.{side}.{scale},{trim}", positive=True)
    return case


def load_case(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"case file {path}: {error}") from None
    try:
        case = json.loads(text)
    except json.JSONDecodeError as error:
        raise CaseError(f"case file {path}: {error}") from None
    return check_case(case)


def taps_of(case):
    return [case["hold_v"][name] for name in TAPS]


def params_for(case, band, trim):
    """LoopParams of one band and trim code, built as the model bench builds them: pump currents
    between the taps, the oscillator's largest share of the node in C2, and the charge gain."""
    table = case["bands"][str(band)]
    volts = np.asarray(table["v"], dtype=float)
    freqs = np.asarray(table["f_hz"], dtype=float)
    order = np.argsort(volts)
    taps = taps_of(case)
    code = f"{band >> 2},{trim}"
    up = np.interp(volts[order], taps, case["pump"]["icp_up_a"][code])
    down = np.interp(volts[order], taps, case["pump"]["icp_dn_a"][code])
    gain = np.interp(volts[order], taps, case["charge_gain_ratios"])
    return pll.LoopParams(
        fref_hz=case["fref_hz"], n=case["n"], v_table=volts[order], f_table=freqs[order],
        icp_up_a=up * gain, icp_dn_a=down * gain, leak_a=case["leak_a"], r1_ohm=case["r1_ohm"],
        c1_f=case["c1_f"], c2_f=case["c2_f"] + max(case["cnode_f"].values()), reset_s=case["reset_s"],
        dn_extra_s=case["dn_extra_s"], feedback_delay_s=case["feedback_delay_s"])


class Hold:
    """VCTRL driven to a tap with a first-order settling, the C1 node following through R1.

    Shaped like pll.Network (advance, tau) so that pll.Oscillator integrates over it.
    """

    def __init__(self, tap, settle_s, r1_ohm, c1_f):
        self.tap = tap
        self.drive = settle_s / math.log(100.0)
        self.charge = r1_ohm * c1_f
        self.tau = min(self.drive, self.charge)

    def advance(self, vctrl, vzero, current, dt):
        dt = np.asarray(dt, dtype=float)
        start = vctrl - self.tap
        lagging = vzero - self.tap
        volts = self.tap + start * np.exp(-dt / self.drive)
        if abs(self.drive - self.charge) < 1e-9 * self.charge:
            zero = self.tap + (lagging + start * dt / self.charge) * np.exp(-dt / self.charge)
        else:
            share = start * self.drive / (self.drive - self.charge)
            zero = self.tap + (lagging - share) * np.exp(-dt / self.charge) + share * np.exp(-dt / self.drive)
        return volts, zero


@dataclasses.dataclass(frozen=True)
class Controls:
    osc_en: bool = False
    hold: bool = False
    sel: int = 0
    pump_en: bool = False
    pfd_en: bool = False
    band: int = 8
    trim: int = 3

    @property
    def tap(self):
        return "mid" if self.sel == 0 else "lo" if self.sel == 1 else "hi"


class Plant:
    """The loop around the logic: bias and oscillator, hold, detector, pump, filter and divider.

    Reference edge k is at k T. step() takes the logic's controls for the cycles
    it advances and records per cycle VCTRL and the C1 node at the edge, the
    oscillator's mean frequency over the cycle, and the detector's phase error
    (reference minus divider edge; NaN where no pulse closed within the cycle).

    Hooks of the logic bench's cases: offset_hz moves every band, a drift moves
    them on from a given cycle, clamp holds VCTRL, the C1 node and the tank's
    tuning inside limits while the pump drives them (until the hold next takes
    VCTRL), dead_pump leaves the pump without charge, leak_a replaces the case's
    leak, hi_count_hz moves the frequency that the monitor sees while V_hi is
    held, and release_levels starts acquisition from the case's release levels.
    """

    def __init__(self, case, offset_hz=0.0, release_levels=False, dead_pump=False, hi_count_hz=0.0,
                 leak_a=None):
        self.case = case
        self.period = 1.0 / case["fref_hz"]
        self.offset_hz = offset_hz
        self.release_levels = release_levels
        self.dead_pump = dead_pump
        self.hi_count_hz = hi_count_hz
        self.leak_a = case["leak_a"] if leak_a is None else leak_a
        self.drift = None
        self.clamp = None
        self.parts = {}
        self.holds = {}

        self.controls = Controls()
        self.loop = pll.EdgeLoop(self.params(self.controls.band, self.controls.trim), 0.0, 0.0)
        self.loop.use(*self.parts[(self.controls.band, self.controls.trim)])
        self.loop.remaining = float(case["n"])
        self.loop.running = False
        self.loop.stop_detector()
        self.loop.pump = False
        self.loop.end = 0.0
        self.tap_before = None
        self.tap_cycles = 0

        self.cycle = 0
        self.vctrl = []
        self.zero = []
        self.frequency = []
        self.error = []
        self.lockwin = []
        self.divider_edges = []
        self.oscillator_cycles = []
        self.released = None

    def preset(self, controls, vctrl, zero, phase_error_s):
        """Start at reference edge 0 as pll.simulate starts, with the divider edge placed so
        that the first pair's error is phase_error_s."""
        if self.cycle != 0:
            raise ValueError("preset: the plant has already run")
        self.apply(controls)
        loop = self.loop
        loop.volts, loop.zero = float(vctrl), float(zero)
        loop.lagged = loop.slow = float(vctrl)
        loop.sampled = deque([float(vctrl), float(vctrl)], maxlen=2)
        loop.remaining = None
        loop.first_crossing = -phase_error_s - loop.params.feedback_delay_s
        loop.time = min(0.0, loop.first_crossing)

    def params(self, band, trim):
        key = (band, trim)
        if key not in self.parts:
            params = params_for(self.case, band, trim)
            if self.leak_a != params.leak_a:
                params = dataclasses.replace(params, leak_a=self.leak_a)
            tuning = pll.Tuning(params)
            network = pll.Network(params)
            self.parts[key] = (params, (tuning, network, pll.Oscillator(params, tuning, network)))
        return self.parts[key][0]

    def held(self, band, trim, tap):
        key = (band, trim, tap)
        if key not in self.holds:
            params = self.params(band, trim)
            hold = Hold(self.case["hold_v"][tap], self.case["hold_settle_s"], params.r1_ohm, params.c1_f)
            tuning = self.parts[(band, trim)][1][0]
            self.holds[key] = (hold, pll.Oscillator(params, tuning, hold))
        return self.holds[key]

    def start_drift(self, rate_hz_per_s, cycles):
        self.drift = (self.cycle, rate_hz_per_s, cycles)

    def shift_at(self, cycle):
        if self.drift is None:
            return self.offset_hz
        first, rate, cycles = self.drift
        elapsed = min(max(cycle - first, 0), cycles)
        return self.offset_hz + rate * elapsed * self.period

    def drifting(self):
        if self.drift is None:
            return False
        first, _, cycles = self.drift
        return self.cycle < first + cycles

    def apply(self, controls):
        """Take the logic's controls at the present reference edge."""
        before = self.controls
        loop = self.loop
        self.params(controls.band, controls.trim)
        loop.use(*self.parts[(controls.band, controls.trim)])
        loop.running = controls.osc_en
        if controls.pfd_en and not loop.detector:
            loop.detector = True
        elif not controls.pfd_en and loop.detector:
            loop.stop_detector()
        loop.pump = controls.pump_en and not self.dead_pump

        if controls.hold:
            loop.hold = self.held(controls.band, controls.trim, controls.tap)
            self.clamp = None
            if not before.hold or before.tap != controls.tap:
                self.tap_before = before.tap if before.hold else None
                self.tap_cycles = 0
        else:
            loop.hold = None
            if before.hold:
                self.release(before)
        self.controls = controls

    def release(self, before):
        """The hold lets VCTRL go: the release levels of the case, after a release from V_hi."""
        loop = self.loop
        self.released = {"cycle": self.cycle, "vctrl": loop.volts, "zero": loop.zero,
                         "tap": before.tap, "from": self.tap_before, "cycles_at_tap": self.tap_cycles}
        if self.release_levels and before.tap == "mid" and self.tap_before == "hi":
            levels = self.case["release"]
            loop.volts, loop.zero = float(levels["vctrl"]), float(levels["zero"])
            loop.lagged = loop.slow = float(levels["vctrl_slow"])
            self.released["from_case"] = True

    def settled(self):
        """True while nothing moves the frequency or the detector, so that cycles can be taken together."""
        loop = self.loop
        if loop.detector or self.drifting():
            return False
        if not loop.running:
            return True
        if loop.hold is not None:
            return abs(loop.volts - loop.hold[0].tap) < SETTLED_V
        return self.leak_a == 0.0 and abs(loop.volts - loop.zero) < SETTLED_V

    def step(self, controls=None, cycles=1):
        """Advance from reference edge k to k + cycles under these controls."""
        if controls is not None and controls != self.controls:
            self.apply(controls)
        if cycles < 1:
            raise ValueError(f"step: cycles must be at least 1, not {cycles}")
        if cycles > 1 and self.settled():
            self.advance(cycles)
        else:
            for _ in range(cycles):
                self.advance(1)
        return self.report()

    def advance(self, cycles):
        loop = self.loop
        first = self.cycle
        offset = self.shift_at(first)
        window = self.clamp if loop.hold is None and loop.pump else None
        for tuning, _, _ in (parts for _, parts in self.parts.values()):
            tuning.offset = offset
            tuning.window = window
        volts, zero = loop.volts, loop.zero
        gained = loop.cycles_gained
        edges = len(loop.vctrl)

        # cycles taken together skip their reference edges, which meet only the idle detector
        loop.references.extend(first * self.period + index * self.period for index in range(cycles))
        if cycles > 1:
            loop.refs_seen += cycles
        loop.end = (first + cycles) * self.period
        loop.run()

        if self.clamp is not None and loop.hold is None and loop.pump:
            low, high = self.clamp
            loop.volts = min(max(loop.volts, low), high)
            loop.zero = min(max(loop.zero, low), high)
        if not loop.pump:
            # a leak alone runs to a rail; the pump's own swing is left as pll.simulate has it
            loop.volts = min(max(loop.volts, 0.0), self.case["vdd"])
            loop.zero = min(max(loop.zero, 0.0), self.case["vdd"])

        if len(loop.vctrl) > edges:
            volts, zero = loop.vctrl[edges], loop.vzero[edges]
        mean = (loop.cycles_gained - gained) / (cycles * self.period)
        self.vctrl += [volts] + [loop.volts] * (cycles - 1)
        self.zero += [zero] + [loop.zero] * (cycles - 1)
        self.frequency += [mean] * cycles
        self.error += [math.nan] * cycles
        for index, error in loop.closed:
            if index >= 0:
                self.error[index] = error
        loop.closed.clear()
        window = self.case["lockwin_s"]
        self.lockwin += [int(loop.detector and not abs(self.error[index]) <= window)
                         for index in range(first, first + cycles)]
        self.divider_edges += [loop.feedbacks_seen] * cycles
        self.oscillator_cycles += [loop.cycles_gained] * cycles
        self.cycle += cycles
        self.tap_cycles += cycles

    def slipped(self, first, last):
        """Reference periods that the divider gained or lost between the ends of two cycles."""
        gained = (self.oscillator_cycles[last] - self.oscillator_cycles[first]) / self.case["n"]
        return gained - (last - first)

    def report(self):
        """The last cycle: the frequency that the monitor sees and the detector's LOCKWIN."""
        frequency = self.frequency[-1]
        if self.controls.hold and self.controls.tap == "hi":
            frequency += self.hi_count_hz
        return frequency if self.controls.osc_en else 0.0, self.lockwin[-1]
