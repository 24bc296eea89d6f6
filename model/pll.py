import math
import operator
from collections import deque
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy import interpolate, optimize

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)
GAUSS_NODES = 0.5 * (GAUSS_NODES + 1.0)
GAUSS_WEIGHTS = 0.5 * GAUSS_WEIGHTS

EDGE_TOLERANCE_S = 1e-19


@dataclass(kw_only=True)
class LoopParams:
    fref_hz: float = 100e6
    n: int = 24
    v_table: np.ndarray
    f_table: np.ndarray
    icp_up_a: float | np.ndarray
    icp_dn_a: float | np.ndarray
    leak_a: float = 0.0
    r1_ohm: float
    c1_f: float
    c2_f: float
    reset_s: float = 200e-12
    dn_extra_s: float = 0.0
    # pump's memory of VCTRL: charge a pulse per volt, its lag and its fade
    pulse_slope_f: float = 0.0
    pulse_lag_s: float = 0.0
    pulse_highpass_s: float = math.inf
    feedback_delay_s: float = 0.0
    kvco_sign: int = +1

    def __post_init__(self):
        self.v_table = np.array(self.v_table, dtype=float)
        self.f_table = np.array(self.f_table, dtype=float)
        self.icp_up_a = pump_array(self.icp_up_a)
        self.icp_dn_a = pump_array(self.icp_dn_a)
        check(self)

    @property
    def period_s(self):
        return 1.0 / self.fref_hz


def pump_array(value):
    array = np.array(value, dtype=float)
    return float(array) if array.ndim == 0 else array


def number(name, value):
    if isinstance(value, (bool, str)) or np.ndim(value) != 0:
        raise ValueError(f"{name} must be a single number, not {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a single number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def positive(name, value):
    if number(name, value) <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")


def finite(name, value):
    number(name, value)


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, not {value!r}")


def check(params):
    positive("fref_hz", params.fref_hz)
    positive("r1_ohm", params.r1_ohm)
    positive("c1_f", params.c1_f)
    positive("c2_f", params.c2_f)
    finite("leak_a", params.leak_a)
    finite("reset_s", params.reset_s)
    finite("dn_extra_s", params.dn_extra_s)
    finite("pulse_slope_f", params.pulse_slope_f)
    finite("pulse_lag_s", params.pulse_lag_s)
    if params.pulse_lag_s < 0 or not params.pulse_highpass_s > 0:
        raise ValueError("pulse_lag_s must not be negative and pulse_highpass_s must be positive")
    finite("feedback_delay_s", params.feedback_delay_s)
    count("n", params.n, 1)
    if not 0 <= params.reset_s < params.period_s:
        raise ValueError(f"reset_s must lie in [0, {params.period_s:g}) s, not {params.reset_s!r}")
    if not (0 <= params.reset_s + min(params.dn_extra_s, 0.0)
            and params.reset_s + abs(params.dn_extra_s) < params.period_s / 2):
        raise ValueError(f"dn_extra_s {params.dn_extra_s!r} leaves a pulse shorter than zero or "
                         "longer than half a period")
    if params.feedback_delay_s < 0:
        raise ValueError(f"feedback_delay_s must not be negative, not {params.feedback_delay_s!r}")
    if params.kvco_sign not in (+1, -1):
        raise ValueError(f"kvco_sign must be +1 or -1, not {params.kvco_sign!r}")

    volts = np.asarray(params.v_table, dtype=float)
    freqs = np.asarray(params.f_table, dtype=float)
    if volts.ndim != 1 or volts.size < 2:
        raise ValueError("v_table needs at least two voltages in one dimension")
    if freqs.shape != volts.shape:
        raise ValueError(f"f_table has shape {freqs.shape}, v_table {volts.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("v_table and f_table must be finite")
    if not np.all(np.diff(volts) > 0):
        raise ValueError("v_table must be strictly ascending")
    if not np.all(freqs > 0):
        raise ValueError("f_table must be positive")

    for name in ("icp_up_a", "icp_dn_a"):
        current = np.asarray(getattr(params, name), dtype=float)
        if current.ndim not in (0, 1) or (current.ndim == 1 and current.shape != volts.shape):
            raise ValueError(f"{name} must be a scalar or one value per v_table entry")
        if not (np.all(np.isfinite(current)) and np.all(current > 0)):
            raise ValueError(f"{name} must be positive and finite")


class Tuning:
    """Oscillator frequency against VCTRL for one band.

    A not-a-knot cubic spline through the table (exact for a linear or cubic
    table), continued as a straight line with the end slope outside it, and
    moved by offset Hz. A window (low, high) holds the voltage inside it.
    """

    def __init__(self, params):
        self.spline = interpolate.CubicSpline(params.v_table, params.f_table)
        self.low = params.v_table[0]
        self.high = params.v_table[-1]
        self.slope_low = float(self.spline(self.low, 1))
        self.slope_high = float(self.spline(self.high, 1))
        self.floor = 1e-3 * float(np.min(params.f_table))
        self.offset = 0.0
        self.window = None

    def frequency(self, volts):
        volts = np.asarray(volts, dtype=float)
        if self.window is not None:
            volts = np.clip(volts, *self.window)
        inside = self.spline(np.clip(volts, self.low, self.high))
        below = np.minimum(volts - self.low, 0.0) * self.slope_low
        above = np.maximum(volts - self.high, 0.0) * self.slope_high
        # the linear tail can reach zero far outside the table, so a floor keeps the phase rising
        if self.offset:
            return np.maximum(inside + below + above + self.offset, self.floor)
        return np.maximum(inside + below + above, self.floor)

    def slope(self, volts):
        return self.spline(np.clip(np.asarray(volts, dtype=float), self.low, self.high), 1)


class Network:
    """R1 in series with C1, C2 across VCTRL, fed a constant current.

    The charge on C1 + C2 ramps with the current and the voltage across R1
    relaxes to its own final value with tau = R1 C1 C2 / (C1 + C2).
    """

    def __init__(self, params):
        self.c1 = params.c1_f
        self.c2 = params.c2_f
        self.total = self.c1 + self.c2
        self.tau = params.r1_ohm * self.c1 * self.c2 / self.total

    def advance(self, vctrl, vzero, current, dt):
        charge = self.c2 * vctrl + self.c1 * vzero + current * dt
        final = current * self.tau / self.c2
        across = final + (vctrl - vzero - final) * np.exp(-np.asarray(dt) / self.tau)
        return (charge + self.c1 * across) / self.total, (charge - self.c2 * across) / self.total


class Oscillator:
    def __init__(self, params, tuning, network):
        self.tuning = tuning
        self.network = network
        self.step = min(params.period_s / 8, network.tau / 2)

    def phase(self, vctrl, vzero, current, dt):
        """Oscillator cycles gained over dt, Gauss-Legendre on sub-steps."""
        if dt <= 0:
            return 0.0
        pieces = max(1, math.ceil(dt / self.step))
        width = dt / pieces
        times = (np.arange(pieces)[:, None] + GAUSS_NODES[None, :]) * width
        volts, _ = self.network.advance(vctrl, vzero, current, times)
        return width * float(np.sum(self.tuning.frequency(volts) * GAUSS_WEIGHTS))

    def crossing(self, vctrl, vzero, current, dt, needed, gained):
        """Time within dt at which the phase reaches needed (Newton, kept in its bracket)."""
        low, high = 0.0, dt
        time = dt * needed / gained
        for _ in range(60):
            error = self.phase(vctrl, vzero, current, time) - needed
            if error > 0:
                high = time
            else:
                low = time
            volts, _ = self.network.advance(vctrl, vzero, current, time)
            following = time - error / float(self.tuning.frequency(volts))
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - time) < EDGE_TOLERANCE_S:
                return following
            time = following
        raise RuntimeError("divider edge search did not converge")


def pump_current(table, params, vctrl):
    if np.ndim(table) == 0:
        return float(table)
    return float(np.interp(vctrl, params.v_table, table))


def kvco_at(params, v):
    """Local df/dV in Hz/V from the derivative of the tuning spline (see Tuning)."""
    check(params)
    slope = Tuning(params).slope(v)
    return float(slope) if np.ndim(slope) == 0 else slope


def open_loop(params, v, icp_a=None):
    """Unity-gain frequency and phase margin at VCTRL = v.

    The margin includes the sampling lag w T / 2. Returns fc = 0 and a NaN
    margin where the local slope has the wrong sign for kvco_sign or is zero,
    because the loop is then not negative feedback.
    """
    check(params)
    finite("v", v)
    if icp_a is None:
        icp_a = 0.5 * (pump_current(params.icp_up_a, params, v) + pump_current(params.icp_dn_a, params, v))
    positive("icp_a", icp_a)

    kvco = params.kvco_sign * float(Tuning(params).slope(v))
    if kvco <= 0:
        return 0.0, math.nan

    total = params.c1_f + params.c2_f
    tau_zero = params.r1_ohm * params.c1_f
    tau_pole = tau_zero * params.c2_f / total
    gain = icp_a * kvco / (params.n * total)

    def log_magnitude(omega):
        return (math.log(gain) + 0.5 * math.log1p((omega * tau_zero) ** 2)
                - 2 * math.log(omega) - 0.5 * math.log1p((omega * tau_pole) ** 2))

    low = 1e-3 * math.sqrt(gain)
    high = 10 * (math.sqrt(gain) + gain * tau_zero)
    omega = optimize.brentq(log_magnitude, low, high, xtol=1e-12 * low, rtol=1e-14)

    margin = math.atan(omega * tau_zero) - math.atan(omega * tau_pole) - omega * params.period_s / 2
    return omega / (2 * math.pi), math.degrees(margin)


def sweep_open_loop(params, v_lo, v_hi, points=21):
    finite("v_lo", v_lo)
    finite("v_hi", v_hi)
    if not v_lo < v_hi:
        raise ValueError(f"v_lo {v_lo} must lie below v_hi {v_hi}")
    count("points", points, 2)

    volts = np.linspace(v_lo, v_hi, points)
    results = np.array([open_loop(params, v) for v in volts])
    fc, pm = results[:, 0], results[:, 1]

    # a NaN margin poisons the minimum on purpose, so a sweep that left negative feedback fails its row
    slowest, fastest = int(np.argmin(fc)), int(np.argmax(fc))
    worst = int(np.argmin(np.where(np.isnan(pm), -np.inf, pm)))
    return {
        "fc_min": float(fc[slowest]),
        "fc_max": float(fc[fastest]),
        "pm_min": float(np.min(pm)) if not np.any(np.isnan(pm)) else math.nan,
        "at_v_fc_min": float(volts[slowest]),
        "at_v_fc_max": float(volts[fastest]),
        "at_v_pm_min": float(volts[worst]),
        "v": volts,
        "fc_hz": fc,
        "pm_deg": pm,
    }


def trim_code(delta_counts, scale, m0_weights, target):
    """Pump trim code whose delta_counts * scale * weight is nearest target.

    A tie goes to the lower code. saturated is True when an end code is chosen
    and the target lies beyond it.
    """
    if isinstance(delta_counts, bool):
        raise ValueError("delta_counts must be an integer count")
    try:
        delta = operator.index(delta_counts)
    except TypeError:
        raise ValueError(f"delta_counts must be an integer count, not {delta_counts!r}") from None
    if delta <= 0:
        raise ValueError(f"delta_counts must be positive, not {delta}")
    positive("scale", scale)
    positive("target", target)
    weights = np.array(m0_weights, dtype=float)
    if weights.shape != (8,):
        raise ValueError(f"m0_weights needs 8 entries, not shape {weights.shape}")
    if not (np.all(np.isfinite(weights)) and np.all(weights > 0) and np.all(np.diff(weights) > 0)):
        raise ValueError("m0_weights must be positive, finite and strictly ascending")

    products = delta * scale * weights
    code = int(np.argmin(np.abs(products - target)))
    saturated = (code == 0 and target < products[0]) or (code == 7 and target > products[7])
    return code, bool(saturated)


class EdgeLoop:
    """Detector, pump, filter and oscillator advanced from one event to the next.

    simulate() runs it over a whole list of reference edges. The plant of the
    logic benches runs it one reference cycle at a time, and between cycles
    may change its parameters, stop the oscillator, turn the detector or the
    pump off, or let the hold drive VCTRL.
    """

    def __init__(self, params, v0, vzero0, time=0.0):
        self.use(params)
        self.time = time
        self.volts, self.zero = float(v0), float(vzero0)
        self.references = []
        self.end = math.inf
        self.first_crossing = math.inf
        self.pending = deque()
        self.remaining = None
        self.up = self.dn = False
        self.up_off = self.dn_off = math.inf
        self.clearing = False
        self.running = True
        self.detector = True
        self.pump = True
        self.hold = None

        # the pump's memory of VCTRL, one update a pulse from the VCTRL of the cycle before
        self.lagged = self.slow = float(v0)
        self.sampled = deque([float(v0), float(v0)], maxlen=2)
        self.pulse = 0
        self.refs_seen = self.feedbacks_seen = 0

        self.feedbacks = []
        self.vctrl = []
        self.vzero = []
        self.up_s = []
        self.dn_s = []
        self.opened = None
        self.closed = []
        self.cycles_gained = 0.0

    def use(self, params, parts=None):
        """Take new parameters, keeping the state; parts may hold their tuning, network and oscillator."""
        if parts is None:
            tuning = Tuning(params)
            network = Network(params)
            parts = (tuning, network, Oscillator(params, tuning, network))
        self.params = params
        self.tuning, self.network, self.oscillator = parts
        period = params.period_s
        self.lag = 1.0 - math.exp(-period / params.pulse_lag_s) if params.pulse_lag_s > 0 else 1.0
        self.highpass = 1.0 - math.exp(-period / params.pulse_highpass_s)

    def stop_detector(self):
        self.detector = False
        self.up = self.dn = False
        self.up_off = self.dn_off = math.inf
        self.clearing = False
        self.pending.clear()

    def edge(self, index, is_reference):
        # drop an edge that lands inside the reset pulse, because the flip-flops are held clear
        if self.clearing or not self.detector:
            return
        if not (self.up or self.dn):
            self.pulse = index
            self.opened = (self.time, is_reference, self.refs_seen - 1)
        if is_reference:
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            params = self.params
            self.clearing = True
            self.up_off = self.time + params.reset_s + max(-params.dn_extra_s, 0.0)
            self.dn_off = self.time + params.reset_s + max(params.dn_extra_s, 0.0)

            # the pulse's error, reference minus divider edge, under the reference edge's index
            start, by_reference, reference = self.opened
            if by_reference:
                self.closed.append((reference, start - self.time))
            else:
                self.closed.append((self.refs_seen - 1, self.time - start))

    def record(self, values, index, span):
        while len(values) <= index:
            values.append(0.0)
        values[index] += span

    def run(self, cycles=None):
        """Process events until the end time, or once cycles reference and divider edges
        have passed and the detector is idle."""
        params = self.params
        references = self.references
        while not (cycles is not None and self.refs_seen >= cycles and self.feedbacks_seen >= cycles
                   and not (self.up or self.dn)):
            events = [
                (self.up_off, 0),
                (self.dn_off, 1),
                (self.first_crossing if self.remaining is None else math.inf, 2),
                (self.pending[0] if self.pending else math.inf, 3),
                (references[self.refs_seen] if self.refs_seen < len(references) else math.inf, 4),
                (self.end, 5),
            ]
            at, kind = min(events)

            volts = self.volts
            current = params.leak_a
            if self.pump and self.up:
                current += params.kvco_sign * pump_current(params.icp_up_a, params, volts)
            if self.pump and self.dn:
                current -= params.kvco_sign * pump_current(params.icp_dn_a, params, volts)
            network, oscillator = (self.network, self.oscillator) if self.hold is None else self.hold

            span = at - self.time
            crossed = False
            if self.running and self.remaining is not None and span > 0:
                gained = oscillator.phase(volts, self.zero, current, span)
                if gained >= self.remaining and self.detector:
                    span = oscillator.crossing(volts, self.zero, current, span, self.remaining, gained)
                    crossed = True
                    self.cycles_gained += self.remaining
                elif gained >= self.remaining:
                    # with the detector off no edge is needed, only the divider's count
                    self.remaining = params.n - math.fmod(gained - self.remaining, params.n)
                    self.cycles_gained += gained
                else:
                    self.remaining -= gained
                    self.cycles_gained += gained

            if span > 0:
                self.volts, self.zero = (float(value) for value in network.advance(volts, self.zero, current, span))
                if cycles is None or self.pulse < cycles:
                    if self.up:
                        self.record(self.up_s, self.pulse, span)
                    if self.dn:
                        self.record(self.dn_s, self.pulse, span)

            if crossed:
                self.time += span
                self.pending.append(self.time + params.feedback_delay_s)
                self.remaining = float(params.n)
                continue
            self.time = at

            if kind == 5:
                break
            if kind == 0:
                self.up = False
                self.up_off = math.inf
            elif kind == 1:
                self.dn = False
                self.dn_off = math.inf
            elif kind == 2:
                self.remaining = float(params.n)
                self.pending.append(self.time + params.feedback_delay_s)
            elif kind == 3:
                self.pending.popleft()
                self.feedbacks.append(self.time)
                self.feedbacks_seen += 1
                self.edge(self.feedbacks_seen - 1, is_reference=False)
            else:
                self.vctrl.append(self.volts)
                self.vzero.append(self.zero)
                self.sampled.append(self.volts)
                self.refs_seen += 1
                self.edge(self.refs_seen - 1, is_reference=True)
            if self.clearing and self.up_off == math.inf and self.dn_off == math.inf:
                self.clearing = False
                self.lagged, self.slow = (self.lagged + (self.sampled[0] - self.lagged) * self.lag,
                                          self.slow + (self.lagged - self.slow) * self.highpass)
                self.volts += params.pulse_slope_f * (self.lagged - self.slow) / params.c2_f


def simulate(params, v0, vzero0, phase_error0_s, cycles, reference_shift_s=None):
    """Edge-by-edge run of the loop from VCTRL = v0 and C1 node = vzero0.

    Reference edge k is at k T, moved by reference_shift_s[k] where given. The
    first divider edge at the PFD is placed so that the first pair's error is
    phase_error0_s, and the start voltages hold at the earlier of that edge's
    oscillator crossing and the first reference edge. Per pair k: error_s
    (reference minus divider edge), vctrl and vzero at reference edge k, and
    up_s, dn_s on-times of the pulse that pair began. A divider edge that had
    not come by the end leaves a NaN error.

    At the end of each pulse the pump's memory adds pulse_slope_f times the
    VCTRL of the cycle before, lagged by pulse_lag_s and less its part slower
    than pulse_highpass_s.
    """
    check(params)
    finite("v0", v0)
    finite("vzero0", vzero0)
    finite("phase_error0_s", phase_error0_s)
    count("cycles", cycles, 1)

    period = params.period_s
    delay = params.feedback_delay_s
    references = np.arange(cycles) * period
    if reference_shift_s is not None:
        shift = np.asarray(reference_shift_s, dtype=float)
        if shift.shape != (cycles,) or not np.all(np.isfinite(shift)):
            raise ValueError(f"reference_shift_s needs {cycles} finite values")
        references = references + shift
        if np.any(np.diff(references) < period / 2):
            raise ValueError("reference_shift_s brings two reference edges within half a period")

    first_crossing = references[0] - phase_error0_s - delay
    loop = EdgeLoop(params, v0, vzero0, time=min(references[0], first_crossing))
    loop.references = references
    loop.first_crossing = first_crossing
    loop.end = references[-1] + 2 * period + abs(phase_error0_s) + delay
    loop.run(cycles)

    feedbacks = np.full(cycles, np.nan)
    seen = min(cycles, len(loop.feedbacks))
    feedbacks[:seen] = loop.feedbacks[:seen]
    vctrl = np.full(cycles, np.nan)
    vzero = np.full(cycles, np.nan)
    vctrl[:len(loop.vctrl)] = loop.vctrl
    vzero[:len(loop.vzero)] = loop.vzero
    up_s = np.zeros(cycles)
    dn_s = np.zeros(cycles)
    up_s[:len(loop.up_s)] = loop.up_s[:cycles]
    dn_s[:len(loop.dn_s)] = loop.dn_s[:cycles]
    return {
        "error_s": references - feedbacks,
        "vctrl": vctrl,
        "vzero": vzero,
        "up_s": up_s,
        "dn_s": dn_s,
        "reference_s": references,
        "feedback_s": feedbacks,
    }


class LockPoint(NamedTuple):
    vctrl: float
    error_s: float


def locked_state(params):
    """Lock point from the balance of charge per reference cycle.

    vctrl is where the table gives n * fref, and the C1 node sits at the same
    voltage (ripple aside). error_s is the static error that lets the pump
    cancel the charge of leakage over a period and of up/down mismatch and
    skew during the reset pulse.
    """
    check(params)
    tuning = Tuning(params)
    target = params.n * params.fref_hz
    roots = np.unique(tuning.spline.solve(target, extrapolate=False))
    roots = [root for root in roots if params.kvco_sign * tuning.slope(root) > 0]
    if not roots:
        raise ValueError(f"the table does not reach {target:.6g} Hz with the slope of kvco_sign")
    middle = 0.5 * (params.v_table[0] + params.v_table[-1])
    lock = float(min(roots, key=lambda root: abs(root - middle)))

    up = pump_current(params.icp_up_a, params, lock)
    down = pump_current(params.icp_dn_a, params, lock)
    sign = params.kvco_sign
    up_on = params.reset_s + max(-params.dn_extra_s, 0.0)
    down_on = params.reset_s + max(params.dn_extra_s, 0.0)
    excess = sign * (up * up_on - down * down_on) + params.leak_a * params.period_s
    if sign * excess > 0:
        error = sign * excess / down
    else:
        error = sign * excess / up
    return LockPoint(lock, error)


def typical_params():
    volts = np.linspace(0.35, 1.35, 11)
    return LoopParams(
        v_table=volts,
        f_table=2.4e9 + 55e6 * (volts - 0.85),
        icp_up_a=0.58e-3,
        icp_dn_a=0.58e-3,
        r1_ohm=11e3,
        c1_f=30e-12,
        c2_f=1.5e-12,
    )


def settled_cycle(error_s, bound_s):
    outside = np.nonzero(~(np.abs(error_s) < bound_s))[0]
    if outside.size == 0:
        return 0
    if outside[-1] == error_s.size - 1:
        return None
    return int(outside[-1] + 1)


def main():
    params = typical_params()
    lock = locked_state(params)
    fc, pm = open_loop(params, lock.vctrl)
    print(f"lock at {lock.vctrl:.4f} V, fc {fc / 1e6:.3f} MHz, phase margin {pm:.1f} deg")

    run = simulate(params, lock.vctrl, lock.vctrl, 20e-12, 300)
    errors_ps = run["error_s"] * 1e12
    print("error per cycle (ps) after a 20 ps start:")
    for first in range(0, errors_ps.size, 10):
        row = " ".join(f"{value:7.3f}" for value in errors_ps[first:first + 10])
        print(f"{first:4d}  {row}")

    cycle = settled_cycle(run["error_s"], 1e-12)
    if cycle is None:
        print("the error does not stay under 1 ps within 300 cycles")
    else:
        print(f"the error stays under 1 ps from cycle {cycle} ({cycle * params.period_s * 1e9:.0f} ns)")


if __name__ == "__main__":
    main()
