import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import stage_div  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngrun import SimulationError  # noqa: E402

VDD = 1.8
FIN = 2.4e9
T_CK = 1 / FIN
T_OUT = 24 / FIN
SPACING = T_OUT / 12
EDGE = 20e-12


def square(time, first_rise, period, high):
    """Trapezoid wave crossing VDD/2 exactly at every rise and rise + high."""
    points_t, points_v = [time[0]], [0.0]
    rise = first_rise - period * np.ceil((first_rise - time[0]) / period + 1)
    while rise < time[-1] + period:
        fall = rise + high
        points_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
        rise += period
    points_t, points_v = np.array(points_t[1:]), np.array(points_v[1:])
    keep = np.concatenate(([True], np.diff(points_t) > 0))
    return np.interp(time, points_t[keep], points_v[keep])


def chain(errors=None, duty=0.5, ck_q=110e-12, q_p0=380e-12, stop=35e-9, ratio=24):
    """Waveforms of an ideal chain with the given delays and per-phase errors."""
    errors = errors or {}
    time = np.arange(0.0, stop, 1e-12)
    data = {"time": time,
            "ck": square(time, 0.2e-9, T_CK, T_CK / 2),
            "i_div2": np.full_like(time, -1e-4),
            "i_div12": np.full_like(time, -2e-4)}
    q_first = 0.2e-9 + ck_q
    data["q"] = square(time, q_first, 2 * T_CK, T_CK)
    data["qb"] = square(time, q_first + T_CK, 2 * T_CK, T_CK)
    p0_first = q_first + q_p0
    period = ratio / FIN
    for k in range(12):
        shift = k * period / 12 + errors.get(k, 0.0)
        data[f"p{k}"] = square(time, p0_first + shift, period, duty * period)
    return data


def test_phase_offsets_known_answer():
    p0 = np.array([1e-9, 11e-9, 21e-9])
    late = {3: 7e-12, 8: -4e-12}
    phases = [p0 + k * SPACING + late.get(k, 0.0) for k in range(12)]
    offsets = stage_div.phase_offsets(p0, phases, T_OUT)
    expected = [k * SPACING + late.get(k, 0.0) for k in range(12)]
    assert offsets == pytest.approx(expected, abs=1e-16)
    errors = stage_div.spacing_errors(offsets, T_OUT)
    assert errors[3] == pytest.approx(7e-12, abs=1e-16)
    assert errors[8] == pytest.approx(-4e-12, abs=1e-16)
    assert errors[5] == pytest.approx(0.0, abs=1e-16)


def test_phase_offsets_fold_edges_of_the_next_period():
    p0 = np.array([1e-9, 11e-9, 21e-9])
    phases = [p0 + k * SPACING for k in range(12)]
    phases[11] = np.concatenate(([1e-9 + 11 * SPACING - T_OUT], phases[11]))
    offsets = stage_div.phase_offsets(p0, phases, T_OUT)
    assert offsets[11] == pytest.approx(11 * SPACING, abs=1e-16)


def test_phase_offsets_with_an_uneven_p0_period():
    p0 = np.array([1e-9, 11e-9 - 2e-12, 21e-9])
    phases = [p0 + k * SPACING for k in range(12)]
    period = (p0[-1] - p0[0]) / 2
    offsets = stage_div.phase_offsets(p0, phases, period)
    assert offsets[0] == 0.0
    assert offsets[6] == pytest.approx(6 * SPACING, abs=1e-16)


def test_phase_offsets_refuse_missing_or_extra_edges():
    p0 = np.array([1e-9, 11e-9, 21e-9])
    phases = [p0 + k * SPACING for k in range(12)]
    missing = list(phases)
    missing[4] = phases[4][1:]
    with pytest.raises(MeasureError):
        stage_div.phase_offsets(p0, missing, T_OUT)
    extra = list(phases)
    extra[6] = np.sort(np.concatenate((phases[6], phases[6][:1] + 1e-9)))
    with pytest.raises(MeasureError):
        stage_div.phase_offsets(p0, extra, T_OUT)
    with pytest.raises(MeasureError):
        stage_div.phase_offsets(p0, phases[:11], T_OUT)
    with pytest.raises(MeasureError):
        stage_div.phase_offsets(p0[:1], phases, T_OUT)


def test_largest_in_both_orders():
    assert stage_div.largest([3e-12, -8e-12]) == pytest.approx(8e-12)
    assert stage_div.largest([-8e-12, 3e-12]) == pytest.approx(8e-12)
    assert stage_div.largest([8e-12, -3e-12]) == pytest.approx(8e-12)
    with pytest.raises(MeasureError):
        stage_div.largest([])
    with pytest.raises(MeasureError):
        stage_div.largest([1e-12, np.nan])


def test_causal_delay_and_its_limit():
    triggers = np.arange(10) * T_CK
    assert stage_div.causal_delay(triggers, triggers[2:] + 90e-12, T_CK) == \
        pytest.approx(np.full(8, 90e-12), abs=1e-16)
    with pytest.raises(MeasureError):
        stage_div.causal_delay(triggers, triggers[2:] + 0.95 * T_CK, T_CK)
    with pytest.raises(MeasureError):
        stage_div.causal_delay(triggers[3:], triggers[1:] + 90e-12, T_CK)
    with pytest.raises(MeasureError):
        stage_div.causal_delay(triggers, [], T_CK)


def test_chained_delay_goes_past_one_clock_period():
    ck = np.arange(40) * T_CK
    q = ck[1::2] + 120e-12
    p0 = q[[3, 15]] + 380e-12
    delay = stage_div.chained_delay(ck, q, p0, T_CK, 2 * T_CK)
    assert delay == pytest.approx(np.full(2, 500e-12), abs=1e-16)


def test_duty_cycle_known_answer_and_swapped_edges():
    rises = np.array([0.0, 10e-9, 20e-9])
    falls = np.array([4e-9, 14e-9])
    assert stage_div.duty_cycle(rises, falls) == pytest.approx(0.4, abs=1e-12)
    assert stage_div.duty_cycle(np.array([4e-9, 14e-9, 24e-9]), np.array([10e-9, 20e-9])) == \
        pytest.approx(0.6, abs=1e-12)
    with pytest.raises(MeasureError):
        stage_div.duty_cycle(rises, falls[:1])
    with pytest.raises(MeasureError):
        stage_div.duty_cycle(rises, np.array([3e-9, 4e-9, 14e-9]))
    with pytest.raises(MeasureError):
        stage_div.duty_cycle(rises[:1], falls)


def test_ring_logic_known_answers():
    # D0 = not Q5, D1 = Q0 and (Q2 or not Q5), then a plain shift
    assert stage_div.ring_next("101010") == "110101"
    assert stage_div.ring_next("010101") == "001010"
    assert stage_div.ring_next("111000") == "111100"
    assert stage_div.expected_cycles("000000") == 0
    assert stage_div.expected_cycles("101010") == 6
    assert stage_div.expected_cycles("110100") == 10
    assert stage_div.expected_cycles("011001") == 19
    assert len(stage_div.legal_states()) == 12
    for start in range(64):
        assert stage_div.expected_cycles(format(start, "06b")) <= 19


def test_correction_cycles_on_a_logic_trace():
    state, states = "110100", []
    for _ in range(50):
        states.append(state)
        state = stage_div.ring_next(state)
    assert stage_div.correction_cycles(states) == 10
    assert stage_div.correction_cycles(states[:23]) == 10
    with pytest.raises(MeasureError):
        stage_div.correction_cycles(states[:22])
    stuck = ["101010", "010101"] * 30
    with pytest.raises(MeasureError):
        stage_div.correction_cycles(stuck)
    with pytest.raises(MeasureError):
        stage_div.correction_cycles(states[:20] + ["1x0000"] + states[21:])
    with pytest.raises(MeasureError):
        stage_div.correction_cycles(["000000"])


def test_sample_states_bit_order_and_transition():
    time = np.linspace(0.0, 10e-9, 1001)
    phases = [np.full_like(time, VDD if k == 0 else 0.0) for k in range(6)]
    phases[4] = np.where(time > 5e-9, VDD, 0.0)
    assert stage_div.sample_states(time, phases, [2e-9, 8e-9], VDD) == ["100000", "100010"]
    ramp = list(phases)
    ramp[2] = time / time[-1] * VDD
    with pytest.raises(MeasureError):
        stage_div.sample_states(time, ramp, [5e-9], VDD)
    with pytest.raises(MeasureError):
        stage_div.sample_states(time, phases[:5], [2e-9], VDD)
    with pytest.raises(MeasureError):
        stage_div.sample_states(time, phases, [11e-9], VDD)


def test_measure_main_known_chain():
    errors = {3: 10e-12, 7: -25e-12}
    result = stage_div.measure_main(chain(errors, duty=0.45), VDD)
    assert result["delay_ck_q_s"] == pytest.approx(110e-12, abs=1e-15)
    assert result["delay_ck_p0_s"] == pytest.approx(490e-12, abs=1e-15)
    assert result["phase_offsets_s"][3] == pytest.approx(3 * SPACING + 10e-12, abs=1e-15)
    assert result["phase_errors_s"][7] == pytest.approx(-25e-12, abs=1e-15)
    assert result["phase_error_max_s"] == pytest.approx(25e-12, abs=1e-15)
    assert result["duty"] == pytest.approx(0.45, abs=1e-6)
    assert result["power_div2_w"] == pytest.approx(1.8e-4, rel=1e-9)
    assert result["power_div12_w"] == pytest.approx(3.6e-4, rel=1e-9)
    assert result["power_w"] == pytest.approx(5.4e-4, rel=1e-9)


def test_measure_main_worst_error_in_the_other_order():
    result = stage_div.measure_main(chain({3: -25e-12, 7: 10e-12}), VDD)
    assert result["phase_error_max_s"] == pytest.approx(25e-12, abs=1e-15)
    assert result["phase_errors_s"][3] == pytest.approx(-25e-12, abs=1e-15)


def test_measure_main_refuses_broken_chains():
    flat = chain()
    flat["p5"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError):
        stage_div.measure_main(flat, VDD)
    swapped = chain()
    swapped["p3"], swapped["p4"] = swapped["p4"], swapped["p3"]
    with pytest.raises(MeasureError):
        stage_div.measure_main(swapped, VDD)
    with pytest.raises(MeasureError):
        stage_div.measure_main(chain(ratio=20, stop=40e-9), VDD)


def test_divides_reports_a_wrong_ratio():
    assert stage_div.divides(chain(), FIN, VDD)
    assert not stage_div.divides(chain(ratio=20, stop=40e-9), FIN, VDD)


def test_with_params_replaces_and_refuses():
    text = "title\n.param fin=2.4e9 tstop=50n\nV1 a 0 1\n"
    assert ".param fin=3e9 tstop=50n" in stage_div.with_params(text, fin="3e9")
    with pytest.raises(SimulationError):
        stage_div.with_params(text, tmax="1p")
    with pytest.raises(SimulationError):
        stage_div.with_params("title\nV1 a 0 1\n", fin="3e9")


class SilentCorner:
    """Stands in for a corner whose deck runs but writes nothing."""

    def __init__(self, workdir):
        self.workdir = workdir

    def run(self, deck, name, params=None):
        return ""


def test_simulate_refuses_a_stale_or_missing_file(tmp_path):
    stale = tmp_path / "div.dat"
    stale.write_text("0 0\n1e-9 1\n")
    with pytest.raises(SimulationError):
        stage_div.simulate(SilentCorner(tmp_path), "title\n.end\n", "div", "div.dat")
    assert not stale.exists()


def test_measure_illegal_checks_the_start_state():
    time = np.linspace(0.0, 30e-9, 30001)
    clock_period = 2 / FIN
    data = {"time": time, "q": square(time, 0.3e-9, clock_period, clock_period / 2)}
    state, states = "110100", []
    for _ in range(40):
        states.append(state)
        state = stage_div.ring_next(state)
    edges_q = 0.3e-9 + clock_period * np.arange(40)
    for k in range(6):
        levels = np.array([VDD if s[k] == "1" else 0.0 for s in states])
        # each new state appears 300 ps after its clock edge
        steps_t = np.concatenate(([0.0], np.repeat(edges_q[:-1] + 300e-12, 2) +
                                  np.tile([0.0, EDGE], len(edges_q) - 1)))
        steps_v = np.concatenate(([levels[0]], np.column_stack((levels[:-1], levels[1:])).ravel()))
        data[f"p{k}"] = np.interp(time, steps_t, steps_v)
    assert stage_div.measure_illegal(data, VDD, "110100") == 10
    with pytest.raises(MeasureError):
        stage_div.measure_illegal(data, VDD, "101010")


def p0_record(stop=35e-9, start=0.0, first=0.8e-9, period=T_OUT, high=T_OUT / 2):
    time = np.arange(start, stop, 1e-12)
    return time, square(time, first, period, high)


def test_period_table_known_wave():
    time, wave = p0_record()
    table = stage_div.period_table(time, wave, VDD)
    # the last rise whose period, from three quarters of one before it, fits the record
    assert table.crossing_s == pytest.approx(30.8e-9, abs=1e-15)
    assert table.period_s == pytest.approx(T_OUT, rel=1e-9)
    half_edge = EDGE / 2 / T_CK
    assert table.cycles == pytest.approx([-18.0, -12.0 - half_edge, -12.0 + half_edge, -half_edge, 0.0,
                                          half_edge, 6.0], abs=1e-6)
    assert table.volts == pytest.approx([VDD, VDD, 0.0, 0.0, VDD / 2, VDD, VDD], abs=1e-9)
    assert table.rise_s == pytest.approx(0.8 * EDGE, rel=1e-3)


def test_period_table_takes_the_rise_not_the_fall():
    time, wave = p0_record(high=0.3 * T_OUT)
    table = stage_div.period_table(time, VDD - wave, VDD)
    # the inverted wave rises where the original falls, 3 ns after each of its rises
    assert table.crossing_s == pytest.approx(23.8e-9, abs=1e-15)
    low = table.cycles[table.volts < 0.1]
    assert low.min() == pytest.approx(-7.2 + EDGE / 2 / T_CK, abs=1e-6)
    assert low.max() == pytest.approx(-EDGE / 2 / T_CK, abs=1e-6)


def test_period_table_in_the_divider_run_and_the_short_spur_run():
    # the divider bench keeps 5 to 35 ns, the spur bench runs to 15 ns from the start
    for start, stop, crossing in ((5e-9, 35e-9, 30.8e-9), (0.0, 15e-9, 10.8e-9)):
        time, wave = p0_record(stop=stop, start=start)
        assert stage_div.period_table(time, wave, VDD).crossing_s == pytest.approx(crossing, abs=1e-15)


def test_period_table_thins_a_rippled_wave_to_its_limit():
    time, wave = p0_record()
    rippled = wave + 2e-3 * np.sin(2 * np.pi * 7.3e9 * time)
    assert stage_div.period_table(time, rippled, VDD).cycles.size > 60
    table = stage_div.period_table(time, rippled, VDD, most=60)
    assert table.cycles.size <= 60
    assert 0.0 in table.cycles and table.volts[0] == table.volts[-1]
    assert table.cycles[0] == -18.0 and table.cycles[-1] == 6.0


def test_period_table_refuses_a_record_without_a_whole_period():
    for stop in (13e-9, 1.5e-9):
        time, wave = p0_record(stop=stop)
        with pytest.raises(MeasureError):
            stage_div.period_table(time, wave, VDD)


def test_period_table_refuses_a_garbled_wave():
    time, wave = p0_record()
    glitch = wave.copy()
    glitch[(time > 17e-9) & (time < 17.1e-9)] = VDD
    ramp = wave + 0.02 * time / 1e-9
    broken = wave.copy()
    broken[1000] = np.nan
    for bad_time, bad_wave in ((time, glitch), (time, ramp), (time, broken), (time[::-1], wave),
                               (time[:-1], wave)):
        with pytest.raises(MeasureError):
            stage_div.period_table(bad_time, bad_wave, VDD)


def test_report_gives_the_table_size():
    time, wave = p0_record()
    text = stage_div.report({"p0_period": stage_div.period_table(time, wave, VDD), "duty": 0.5})
    assert text.splitlines() == ["p0_period_points = 7", "duty = 0.5"]
