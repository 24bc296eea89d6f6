import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import Corner, SimulationError, printed  # noqa: E402

BENCHES = Path(__file__).resolve().parent
PHASES = 12
FLOPS = 6
F_IN = 2.4e9
F_MAX = 3.0e9
F_MIN = 1.9e9
WAVES = ["ck", "q", "qb"] + [f"p{k}" for k in range(PHASES)] + ["i_div2", "i_div12"]

# illegal starts, Q0..Q5; the last is the slowest of all 52 to correct
ILLEGAL_STARTS = ("101010", "110100", "011001")
SETTLED_TRANSITIONS = 12
RATIO = 2 * PHASES
# the table's period opens three quarters of a period before a rise, in the middle of the high
# part, so that the fitted deck's wrap from one period to the next falls where P0 is flat
TABLE_LEAD = 0.75
TABLE_TOLERANCE = 0.2e-3
TABLE_POINTS = 300


class PeriodTable(NamedTuple):
    """One whole period of a divided wave against oscillator cycles from its rise at half the
    supply: cycles run from -TABLE_LEAD of the ratio to the rest of it, and volts[-1] is volts[0]."""
    cycles: np.ndarray
    volts: np.ndarray
    period_s: float
    crossing_s: float
    rise_s: float


def last_before(triggers, times):
    """Index of the latest trigger edge strictly before each time."""
    triggers = np.asarray(triggers, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(triggers, times, side="left") - 1
    if triggers.size == 0 or np.any(index < 0):
        raise MeasureError("no trigger edge before an output edge")
    return index


def causal_delay(triggers, outputs, period):
    """Delay from each output edge back to the trigger edge that launched it.

    The launching edge is the latest trigger edge before the output, which
    holds only while the delay is shorter than one trigger period, so a
    longer delay is refused rather than folded.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0:
        raise MeasureError("causal_delay: no output edges")
    triggers = np.asarray(triggers, dtype=float)
    delay = outputs - triggers[last_before(triggers, outputs)]
    if np.any(delay <= 0) or np.any(delay >= 0.9 * period):
        raise MeasureError(f"causal_delay: delay {delay.max():.3e} s is not within 0.9 of "
                           f"the trigger period {period:.3e} s")
    return delay


def chained_delay(first, second, third, first_period, second_period):
    """Delay from a first edge, through the second edge it launched, to the third."""
    third = np.asarray(third, dtype=float)
    second = np.asarray(second, dtype=float)
    causal_delay(second, third, second_period)
    launch = second[last_before(second, third)]
    causal_delay(first, launch, first_period)
    first = np.asarray(first, dtype=float)
    return third - first[last_before(first, launch)]


def phase_offsets(p0_rises, phase_rises, period):
    """Mean delay of each phase's rising edge after P0's, within one period.

    phase_rises holds the rising edges of P0..P11 in that order. Only P0
    periods that are complete in the record count. Each period's window
    opens half a phase spacing before P0's edge, so that an edge a little
    early or a period a little short still lands in the right window.
    """
    p0_rises = np.asarray(p0_rises, dtype=float)
    if len(phase_rises) != PHASES:
        raise MeasureError(f"phase_offsets: {len(phase_rises)} phases, expected {PHASES}")
    if p0_rises.size < 2:
        raise MeasureError("phase_offsets: fewer than two P0 edges")
    if not period > 0:
        raise MeasureError("phase_offsets: period must be positive")
    guard = period / (2 * PHASES)
    offsets = []
    for k, rises in enumerate(phase_rises):
        rises = np.asarray(rises, dtype=float)
        values = []
        for start in p0_rises[:-1]:
            inside = rises[(rises >= start - guard) & (rises < start + period - guard)]
            if inside.size != 1:
                raise MeasureError(f"phase_offsets: P{k} has {inside.size} rising edges in the "
                                   f"period from {start:.4e} s")
            values.append(inside[0] - start)
        offsets.append(float(np.mean(values)))
    return offsets


def spacing_errors(offsets, period):
    """Each phase's offset minus its place in even spacing, k/12 of a period."""
    if len(offsets) != PHASES:
        raise MeasureError(f"spacing_errors: {len(offsets)} offsets, expected {PHASES}")
    return [float(offset - k * period / PHASES) for k, offset in enumerate(offsets)]


def largest(values):
    """Largest magnitude among values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("largest: empty or non-finite values")
    return float(np.max(np.abs(values)))


def duty_cycle(rises, falls):
    """Mean high time over period for every complete cycle (rise, fall, rise)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"duty_cycle: {inside.size} falling edges in one cycle")
        shares.append((inside[0] - start) / (stop - start))
    if not shares:
        raise MeasureError("duty_cycle: no complete cycle")
    return float(np.mean(shares))


def johnson_shift(state):
    """Next state of the legal Johnson cycle, Q0..Q5 as a string of 0 and 1."""
    return ("0" if state[-1] == "1" else "1") + state[:-1]


def legal_states():
    state, seen = "0" * FLOPS, []
    for _ in range(2 * FLOPS):
        seen.append(state)
        state = johnson_shift(state)
    return set(seen)


def ring_next(state):
    """Next state of the ring with its correcting gate, D1 = Q0 and (Q2 or not Q5)."""
    following = list(johnson_shift(state))
    q = [bit == "1" for bit in state]
    following[1] = "1" if q[0] and (q[2] or not q[5]) else "0"
    return "".join(following)


def expected_cycles(start):
    """Clock cycles that the ring's logic takes from start to a legal state."""
    legal, state = legal_states(), start
    for cycles in range(2 ** FLOPS + 1):
        if state in legal:
            return cycles
        state = ring_next(state)
    raise MeasureError(f"expected_cycles: {start} never reaches the legal cycle")


def sample_states(time, phases, sample_times, vdd):
    """Q0..Q5 read from P0..P5 at each sample time, as strings of 0 and 1.

    A sample that falls within 0.2 VDD of the threshold is a level caught in
    transition and is refused.
    """
    if len(phases) != FLOPS:
        raise MeasureError(f"sample_states: {len(phases)} phases, expected {FLOPS}")
    time = np.asarray(time, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size == 0:
        raise MeasureError("sample_states: no sample times")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError("sample_states: sample outside the record")
    levels = np.array([np.interp(sample_times, time, np.asarray(wave, dtype=float))
                       for wave in phases])
    if np.any(np.abs(levels - vdd / 2) < 0.2 * vdd):
        raise MeasureError("sample_states: a phase is in transition at a sample time")
    return ["".join("1" if level > vdd / 2 else "0" for level in column) for column in levels.T]


def correction_cycles(states, settled=SETTLED_TRANSITIONS):
    """Clock cycles from the first state until the ring stays in the legal cycle.

    The ring counts as corrected at the first legal state after which every
    transition is a legal shift, and at least `settled` such transitions must
    follow in the record.
    """
    if len(states) < 2:
        raise MeasureError("correction_cycles: fewer than two states")
    legal = legal_states()
    for state in states:
        if len(state) != FLOPS or set(state) - {"0", "1"}:
            raise MeasureError(f"correction_cycles: garbled state {state!r}")
    good_from = len(states)
    for index in range(len(states) - 1, -1, -1):
        if states[index] not in legal:
            break
        if index < len(states) - 1 and johnson_shift(states[index]) != states[index + 1]:
            break
        good_from = index
    if len(states) - 1 - good_from < settled:
        raise MeasureError(f"correction_cycles: the ring is not in the legal cycle for "
                           f"{settled} transitions at the end of the record")
    return good_from


def period_table(time, wave, vdd, ratio=RATIO, tolerance=TABLE_TOLERANCE, most=TABLE_POINTS):
    """The last whole period of wave that opens TABLE_LEAD of a period before a rise, as a table
    against oscillator cycles (ratio to the period) from that rise, thinned to at most most points.

    The rise at half the supply is a point of the table at zero cycles. The tolerance doubles until
    the table fits. A record without such a period, rises spaced unevenly, or a period whose ends
    differ by more than a twentieth of the supply is refused.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 4:
        raise MeasureError("period_table: time and wave must be equal-length vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise MeasureError("period_table: time must be finite and rising, the wave finite")
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    if rises.size < 2:
        raise MeasureError(f"period_table: {rises.size} rising edges, no whole period")
    spacings = np.diff(rises)
    period = float(np.mean(spacings))
    if np.max(np.abs(spacings - period)) > 0.01 * period:
        raise MeasureError("period_table: the rises are not evenly spaced")
    lead = TABLE_LEAD * period
    fits = rises[(rises - lead >= time[0]) & (rises - lead + period <= time[-1])]
    if fits.size == 0:
        raise MeasureError("period_table: no whole period from three quarters of one before a rise")
    crossing = float(fits[-1])
    start, stop = crossing - lead, crossing - lead + period
    inside = time[(time > start) & (time < stop) & (time != crossing)]
    moments = np.sort(np.concatenate(([start, crossing, stop], inside)))
    volts = np.interp(moments, time, wave)
    volts[moments == crossing] = vdd / 2
    if abs(volts[-1] - volts[0]) > vdd / 20:
        raise MeasureError("period_table: the wave does not repeat over the period")
    volts[[0, -1]] = 0.5 * (volts[0] + volts[-1])
    cycles = (moments - crossing) * ratio / period
    cycles[[0, -1]] = -TABLE_LEAD * ratio, (1 - TABLE_LEAD) * ratio
    centre = int(np.nonzero(moments == crossing)[0][0])
    while True:
        kept = measure.thinned(cycles, volts, tolerance, keep=[centre])
        if kept.size <= most:
            break
        tolerance *= 2
    window = (time >= start) & (time <= stop)
    rise = measure.rise_time(time[window], wave[window], 0.1 * vdd, 0.9 * vdd)
    return PeriodTable(cycles[kept], volts[kept], period, crossing, rise)


def with_params(text, **values):
    """Deck text with the values put into its first .param line."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".param "):
            for name, value in values.items():
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count != 1:
                    raise SimulationError(f"{name} is not set in the deck's .param line")
            lines[index] = line
            return "\n".join(lines) + "\n"
    raise SimulationError("the deck has no .param line")


def simulate(corner, deck, name, data, params=None):
    """Run a deck and return its wrdata file, which must be new."""
    target = Path(corner.workdir) / data
    if target.exists():
        target.unlink()
    corner.run(deck, name, params)
    if not target.exists():
        raise SimulationError(f"{name}: {data} was not written")
    return target


def run_divider(corner, fin, name, tstop, tsave):
    text = (BENCHES / "div.sp").read_text()
    text = with_params(text, fin=f"{fin:.6g}", tstop=f"{tstop:.6g}", tsave=f"{tsave:.6g}",
                       tmax=f"{min(8.3e-12, 1 / (50 * fin)):.3g}")
    text = text.replace("wrdata div.dat", f"wrdata {name}.dat")
    return measure.read_wrdata(simulate(corner, text, name, f"{name}.dat"), WAVES)


def edges(data, vdd):
    rises = {wave: measure.crossings(data["time"], data[wave], vdd / 2, "rise")
             for wave in WAVES[:-2]}
    falls = {wave: measure.crossings(data["time"], data[wave], vdd / 2, "fall")
             for wave in WAVES[3:-2]}
    return rises, falls


def check_ratio(rises, fin):
    """Raise unless Q runs at fin/2 and P0 at fin/24 within 0.1 %."""
    for wave, ratio in (("q", 2), ("p0", 24)):
        found = measure.frequency(rises[wave])
        if abs(found * ratio / fin - 1) > 1e-3:
            raise MeasureError(f"{wave} runs at {found:.6e} Hz, not {fin / ratio:.6e} Hz")


def divides(data, fin, vdd):
    """Whether the chain divides fin by 24 in the legal phase order."""
    try:
        rises, _ = edges(data, vdd)
        check_ratio(rises, fin)
        period = 1 / measure.frequency(rises["p0"])
        offsets = phase_offsets(rises["p0"], [rises[f"p{k}"] for k in range(PHASES)], period)
        return largest(spacing_errors(offsets, period)) < period / (2 * PHASES)
    except MeasureError:
        return False


def measure_main(data, vdd, fin=F_IN):
    rises, falls = edges(data, vdd)
    check_ratio(rises, fin)
    period = 1 / measure.frequency(rises["p0"])
    phases = [rises[f"p{k}"] for k in range(PHASES)]
    offsets = phase_offsets(rises["p0"], phases, period)
    errors = spacing_errors(offsets, period)
    if largest(errors) >= period / (2 * PHASES):
        raise MeasureError("the phases are not in the legal Johnson order")
    duties = [duty_cycle(rises[f"p{k}"], falls[f"p{k}"]) for k in range(PHASES)]
    ck_q = causal_delay(rises["ck"], rises["q"], 1 / fin)
    ck_p0 = chained_delay(rises["ck"], rises["q"], rises["p0"], 1 / fin, 2 / fin)
    start, stop = rises["p0"][0], rises["p0"][-1]
    power_div2 = measure.mean_power(data["time"], -data["i_div2"], vdd, start, stop)
    power_div12 = measure.mean_power(data["time"], -data["i_div12"], vdd, start, stop)
    if power_div2 <= 0 or power_div12 <= 0:
        raise MeasureError("supply power is not positive")
    return {
        "delay_ck_q_s": float(np.mean(ck_q)),
        "delay_ck_p0_s": float(np.mean(ck_p0)),
        "rise_p0_s": measure.rise_time(data["time"], data["p0"], 0.1 * vdd, 0.9 * vdd),
        "phase_offsets_s": offsets,
        "phase_errors_s": errors,
        "phase_error_max_s": largest(errors),
        "duty": duties[0],
        "duty_min": min(duties),
        "duty_max": max(duties),
        "power_div2_w": power_div2,
        "power_div12_w": power_div12,
        "power_w": power_div2 + power_div12,
    }


def measure_illegal(data, vdd, start):
    """Cycles of div12's clock until the ring started from start stays legal.

    The state is read at each rising edge of div2's Q, before that edge's
    outputs move, so the first reading is the start state itself.
    """
    clock = measure.crossings(data["time"], data["q"], vdd / 2, "rise")
    states = sample_states(data["time"], [data[f"p{k}"] for k in range(FLOPS)], clock, vdd)
    if states[0] != start:
        raise MeasureError(f"the ring starts at {states[0]}, not {start}")
    return correction_cycles(states)


def run_illegal(corner, start):
    """Run the illegal-start deck long enough for the logic's count and some margin."""
    cycles = expected_cycles(start) + SETTLED_TRANSITIONS + 8
    values = {f"bit{index}": bit for index, bit in enumerate(start)}
    text = with_params((BENCHES / "div_illegal.sp").read_text(),
                       tstop=f"{cycles * 2 / F_IN:.4g}", **values)
    name = f"div_illegal_{start}"
    text = text.replace("wrdata div_illegal.dat", f"wrdata {name}.dat")
    waves = ["q"] + [f"p{k}" for k in range(FLOPS)]
    return measure.read_wrdata(simulate(corner, text, name, f"{name}.dat"), waves)


def run(corner, full=True):
    # every run starts from a legal state, so three P0 periods follow the first
    data = run_divider(corner, F_IN, "div", 35e-9, 5e-9)
    results = measure_main(data, corner.vdd)
    results["p0_period"] = period_table(data["time"], data["p0"], corner.vdd)
    if not full:
        results["cpu_s"] = float(sum(corner.cpu_seconds.values()))
        return results

    cycles = {start: measure_illegal(run_illegal(corner, start), corner.vdd, start)
              for start in ILLEGAL_STARTS}
    results["self_correct_cycles"] = max(cycles.values())
    results["self_correct_each"] = cycles
    results["self_correct_expected"] = {start: expected_cycles(start) for start in cycles}

    for key, fin, tstop in (("max_freq_ok", F_MAX, 30e-9), ("min_freq_ok", F_MIN, 42e-9)):
        name = f"div_{fin / 1e9:.1f}g".replace(".", "p")
        results[key] = divides(run_divider(corner, fin, name, tstop, 5e-9), fin, corner.vdd)

    results["cpu_s"] = float(sum(corner.cpu_seconds.values()))
    results["cpu_run_s"] = dict(corner.cpu_seconds)
    return results


def report(results):
    lines = []
    for key, value in results.items():
        if isinstance(value, PeriodTable):
            lines.append(f"{key}_points = {value.cycles.size}")
        elif isinstance(value, dict):
            for start, count in value.items():
                lines.append(f"{key}_{start} = {count}")
        elif isinstance(value, list):
            for index, item in enumerate(value):
                lines.append(f"{key}_{index} = {item:.6g}")
        elif isinstance(value, bool):
            lines.append(f"{key} = {int(value)}")
        else:
            lines.append(f"{key} = {value:.6g}")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="div2 and div12 benches at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    corner = Corner(args.corner, args.dir)
    try:
        results = run(corner)
    except (SimulationError, MeasureError) as error:
        print(f"stage_div: {error}", file=sys.stderr)
        return 1
    text = report(results)
    if not printed(text):
        print("stage_div: nothing measured", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
