import dataclasses
import math

import numpy as np
import pytest
from scipy import integrate, optimize, signal

from model import pll

ICP = 0.58e-3
KVCO = 55e6
R1 = 11e3
C1 = 30e-12
C2 = 1.5e-12
V_LOCK = 0.85


def linear_loop(**changes):
    volts = np.linspace(0.35, 1.35, 11)
    values = dict(
        v_table=volts,
        f_table=2.4e9 + KVCO * (volts - V_LOCK),
        icp_up_a=ICP,
        icp_dn_a=ICP,
        r1_ohm=R1,
        c1_f=C1,
        c2_f=C2,
    )
    values.update(changes)
    return pll.LoopParams(**values)


def continuous_error(params, times):
    """Step response of 1 / (1 + G(s)) for a unit reference phase step, no sampling lag."""
    total = params.c1_f + params.c2_f
    tau_zero = params.r1_ohm * params.c1_f
    tau_pole = tau_zero * params.c2_f / total
    gain = params.icp_up_a * KVCO / (params.n * total)
    numerator = [tau_pole, 1.0, 0.0, 0.0]
    denominator = [tau_pole, 1.0, gain * tau_zero, gain]
    _, response = signal.step((numerator, denominator), T=times)
    return response


def network_segment(vctrl, vzero, current, span):
    """Closed form of the filter over one constant-current span, with the integral of VCTRL."""
    total = C1 + C2
    tau = R1 * C1 * C2 / total
    charge = C2 * vctrl + C1 * vzero
    final = current * tau / C2
    start = vctrl - vzero
    across = final + (start - final) * math.exp(-span / tau)
    area = (charge * span + current * span**2 / 2
            + C1 * (final * span + (start - final) * tau * (1 - math.exp(-span / tau)))) / total
    charge += current * span
    return (charge + C1 * across) / total, (charge - C2 * across) / total, area


# open loop

def test_open_loop_known_answer():
    # Icp R1 C1/(C1+C2) Kvco / (2 pi N) gives 2.216 MHz well above the zero. The exact root
    # of tau_p^2 x^3 + x^2 - a^2 tau_z^2 x - a^2 = 0 (x = w^2) is 2.2157 MHz, margin 61.39 deg with wT/2
    params = linear_loop()
    fc, pm = pll.open_loop(params, V_LOCK)
    assert fc == pytest.approx(2.2157e6, rel=2e-4)
    assert pm == pytest.approx(61.39, abs=0.02)


def test_open_loop_doubling_current_doubles_bandwidth():
    params = linear_loop(c1_f=100e-12, c2_f=1e-12)
    fc, pm = pll.open_loop(params, V_LOCK)
    fc_double, pm_double = pll.open_loop(params, V_LOCK, icp_a=2 * ICP)
    assert fc == pytest.approx(2.2810e6, rel=2e-4)
    assert fc_double == pytest.approx(4.4135e6, rel=2e-4)
    assert 1.85 < fc_double / fc < 2.0
    assert pm == pytest.approx(73.39, abs=0.02)
    assert pm_double == pytest.approx(63.37, abs=0.02)


def test_open_loop_uses_mean_pump_current():
    params = linear_loop(icp_up_a=0.5e-3, icp_dn_a=0.66e-3)
    assert pll.open_loop(params, V_LOCK) == pytest.approx(pll.open_loop(linear_loop(), V_LOCK))


def test_open_loop_sign_of_tuning():
    volts = np.linspace(0.35, 1.35, 11)
    falling = 2.4e9 - KVCO * (volts - V_LOCK)
    mirrored = linear_loop(f_table=falling, kvco_sign=-1)
    assert pll.open_loop(mirrored, V_LOCK) == pytest.approx(pll.open_loop(linear_loop(), V_LOCK))
    fc, pm = pll.open_loop(linear_loop(f_table=falling), V_LOCK)
    assert fc == 0.0 and math.isnan(pm)


def test_kvco_and_sweep_on_a_curved_table():
    volts = np.linspace(0.35, 1.35, 11)
    for curvature, slow, fast in ((20e6, 0.5, 1.2), (-20e6, 1.2, 0.5)):
        table = 2.4e9 + KVCO * (volts - V_LOCK) + curvature * (volts - V_LOCK) ** 2
        params = linear_loop(f_table=table)
        assert pll.kvco_at(params, 0.5) == pytest.approx(KVCO - 0.7 * curvature, rel=1e-9)
        assert pll.kvco_at(params, 1.2) == pytest.approx(KVCO + 0.7 * curvature, rel=1e-9)
        sweep = pll.sweep_open_loop(params, 0.5, 1.2, points=15)
        assert sweep["at_v_fc_min"] == pytest.approx(slow)
        assert sweep["at_v_fc_max"] == pytest.approx(fast)
        assert sweep["fc_min"] == pytest.approx(pll.open_loop(params, slow)[0])
        assert sweep["fc_max"] == pytest.approx(pll.open_loop(params, fast)[0])
        assert sweep["pm_min"] == pytest.approx(np.min(sweep["pm_deg"]))
        assert sweep["fc_min"] < sweep["fc_max"]


def test_kvco_outside_the_table_keeps_the_end_slope():
    volts = np.linspace(0.35, 1.35, 11)
    params = linear_loop(f_table=2.4e9 + KVCO * (volts - V_LOCK) + 20e6 * (volts - V_LOCK) ** 2)
    assert pll.kvco_at(params, 0.1) == pytest.approx(pll.kvco_at(params, 0.35))
    assert pll.kvco_at(params, 1.6) == pytest.approx(pll.kvco_at(params, 1.35))


# edge-by-edge run

def test_first_divider_edge_matches_closed_form():
    params = linear_loop()
    error0 = 2e-12
    run = pll.simulate(params, V_LOCK, V_LOCK, error0, 2)

    # dn alone for the 2 ps, both matched currents through the reset, then nothing
    vctrl, vzero, area_dn = network_segment(V_LOCK, V_LOCK, -ICP, error0)

    def phase(time):
        _, _, area = network_segment(vctrl, vzero, 0.0, time)
        return 2.4e9 * (error0 + time) + KVCO * (area_dn + area - V_LOCK * (error0 + time)) - params.n

    edge = optimize.brentq(phase, 5e-9, 15e-9, xtol=1e-22, rtol=1e-15)
    assert run["error_s"][1] == pytest.approx(params.period_s - edge, abs=1e-18)
    assert run["vctrl"][0] == pytest.approx(vctrl, abs=1e-12)
    assert run["dn_s"][0] == pytest.approx(error0 + params.reset_s, abs=1e-18)
    assert run["up_s"][0] == pytest.approx(params.reset_s, abs=1e-18)


def test_divider_edge_on_a_curved_table():
    volts = np.linspace(0.35, 1.35, 11)
    curvature = 30e6
    params = linear_loop(f_table=2.4e9 + KVCO * (volts - V_LOCK) + curvature * (volts - V_LOCK) ** 2)
    error0 = -3e-12
    run = pll.simulate(params, V_LOCK, V_LOCK, error0, 2)

    # up alone until the first divider edge, matched currents, then up again from the
    # second reference edge, which comes before the divider edge that is sought
    period = params.period_s
    start_v, start_z, _ = network_segment(V_LOCK, V_LOCK, ICP, -error0)
    late_v, late_z, _ = network_segment(start_v, start_z, 0.0, period + error0)

    def frequency(time):
        if time < period:
            volts_now = network_segment(start_v, start_z, 0.0, time + error0)[0]
        else:
            volts_now = network_segment(late_v, late_z, ICP, time - period)[0]
        offset = volts_now - V_LOCK
        return 2.4e9 + KVCO * offset + curvature * offset**2

    def phase(time):
        early = integrate.quad(frequency, -error0, period, epsabs=1e-12, epsrel=1e-14)[0]
        return early + integrate.quad(frequency, period, time, epsabs=1e-12, epsrel=1e-14)[0] - params.n

    edge = optimize.brentq(phase, period, period + 10e-12, xtol=1e-22, rtol=1e-15)
    assert run["error_s"][1] == pytest.approx(period - edge, abs=1e-18)


@pytest.mark.parametrize("error0", [2e-12, -2e-12])
def test_small_phase_error_decays_like_the_linear_loop(error0):
    params = linear_loop()
    cycles = 100
    run = pll.simulate(params, V_LOCK, V_LOCK, error0, cycles)
    errors = run["error_s"]

    # reference late means the divider leads, so dn pulls VCTRL down; the opposite for early
    if error0 > 0:
        assert run["dn_s"][0] > run["up_s"][0]
        assert run["vctrl"][1] < V_LOCK
    else:
        assert run["up_s"][0] > run["dn_s"][0]
        assert run["vctrl"][1] > V_LOCK
    assert abs(errors[1]) < abs(error0)
    assert abs(errors[-1]) < 0.01 * abs(error0)

    predicted = error0 * continuous_error(params, run["reference_s"])
    assert errors[30] == pytest.approx(predicted[30], rel=0.1)
    assert np.max(np.abs(errors - predicted)) < 0.08 * abs(error0)


def test_feedback_delay_leaves_the_dynamics_alone():
    params = linear_loop()
    plain = pll.simulate(params, V_LOCK, V_LOCK, 2e-12, 40)
    delayed = pll.simulate(dataclasses.replace(params, feedback_delay_s=350e-12), V_LOCK, V_LOCK, 2e-12, 40)
    assert delayed["error_s"] == pytest.approx(plain["error_s"], abs=0.005 * 2e-12)


def test_frequency_offset_returns_to_lock():
    params = linear_loop()
    run = pll.simulate(params, V_LOCK + 0.01, V_LOCK + 0.01, 0.0, 400)

    # 550 kHz fast at the start, so the divider leads and dn pulls VCTRL down
    assert run["error_s"][1] > 0
    assert run["vctrl"][2] < run["vctrl"][0]
    assert run["vctrl"][-1] == pytest.approx(V_LOCK, abs=5e-6)
    assert run["vzero"][-1] == pytest.approx(V_LOCK, abs=5e-6)
    assert abs(run["error_s"][-1]) < 0.01e-12


# lock point

@pytest.mark.parametrize("leak, expected", [(0.2e-6, 14.035e-12), (-0.5e-6, 1.7544e-12), (-2e-6, -23.333e-12)])
def test_locked_state_balances_charge(leak, expected):
    # mismatch 0.03 mA over the 200 ps reset plus leak over 10 ns, made up by dn (0.57 mA) or up (0.6 mA)
    params = linear_loop(icp_up_a=0.6e-3, icp_dn_a=0.57e-3, leak_a=leak)
    vctrl, error = pll.locked_state(params)
    assert vctrl == pytest.approx(V_LOCK, abs=1e-12)
    assert error == pytest.approx(expected, rel=1e-4)

    run = pll.simulate(params, vctrl, vctrl, 0.0, 300)
    assert run["error_s"][-1] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("extra, expected", [(40e-12, -40e-12), (-40e-12, 40e-12)])
def test_pulse_skew_sets_the_locked_error(extra, expected):
    # dn on 40 ps longer than up through the reset is made up by up leading by 40 ps, and the reverse
    params = linear_loop(dn_extra_s=extra)
    vctrl, error = pll.locked_state(params)
    assert error == pytest.approx(expected, rel=1e-9)

    # the skew's charge comes within the pulse, so the loop sits still from its first cycle
    run = pll.simulate(params, vctrl, vctrl, expected, 30)
    assert run["error_s"] == pytest.approx(np.full(30, expected), abs=0.1e-12)
    assert run["up_s"][5] == pytest.approx(params.reset_s + 40e-12, abs=0.1e-12)
    assert run["dn_s"][5] == pytest.approx(params.reset_s + 40e-12, abs=0.1e-12)

    # the same static error from a leak leaves a ripple that moves the first cycles
    leak = -params.kvco_sign * ICP * extra / params.period_s
    leaky = pll.simulate(linear_loop(leak_a=leak), vctrl, vctrl, expected, 30)
    assert np.max(np.abs(leaky["error_s"] - expected)) > 0.5e-12


def test_reference_step_matches_a_start_error():
    params = linear_loop()
    shift = np.where(np.arange(60) >= 10, 5e-12, 0.0)
    stepped = pll.simulate(params, V_LOCK, V_LOCK, 0.0, 60, reference_shift_s=shift)
    started = pll.simulate(params, V_LOCK, V_LOCK, 5e-12, 50)
    assert stepped["error_s"][:10] == pytest.approx(np.zeros(10), abs=1e-18)
    assert stepped["error_s"][10:] == pytest.approx(started["error_s"], abs=1e-16)
    assert stepped["reference_s"][10] == pytest.approx(100e-9 + 5e-12, abs=1e-20)

    for bad in (shift[:59], np.where(np.arange(60) == 3, np.nan, shift), np.where(np.arange(60) == 3, 6e-9, 0.0)):
        with pytest.raises(ValueError):
            pll.simulate(params, V_LOCK, V_LOCK, 0.0, 60, reference_shift_s=bad)


def test_pump_memory_moves_the_response():
    # a charge that follows VCTRL's recent move changes the loop's response in proportion,
    # opposite slopes move it opposite ways, and no slope leaves the run alone
    params = linear_loop()
    plain = pll.simulate(params, V_LOCK, V_LOCK, 20e-12, 80)["error_s"]
    idle = pll.simulate(dataclasses.replace(params, pulse_lag_s=20e-9, pulse_highpass_s=50e-9),
                        V_LOCK, V_LOCK, 20e-12, 80)["error_s"]
    assert idle == pytest.approx(plain, abs=1e-18)
    moved = {}
    for slope in (-0.05e-12, 0.05e-12):
        run = pll.simulate(dataclasses.replace(params, pulse_slope_f=slope, pulse_lag_s=20e-9,
                                               pulse_highpass_s=50e-9), V_LOCK, V_LOCK, 20e-12, 80)
        moved[slope] = run["error_s"] - plain
    assert np.max(np.abs(moved[0.05e-12])) > 0.1e-12
    assert moved[0.05e-12] == pytest.approx(-moved[-0.05e-12], abs=0.05 * np.max(np.abs(moved[0.05e-12])))

    # the first pulse sees no memory, so the first two errors are those of the plain loop
    run = pll.simulate(dataclasses.replace(params, pulse_slope_f=0.5e-12), V_LOCK, V_LOCK, 20e-12, 3)
    assert run["error_s"][:2] == pytest.approx(plain[:2], abs=1e-18)


def test_locked_state_outside_the_table():
    volts = np.linspace(0.35, 1.35, 11)
    with pytest.raises(ValueError):
        pll.locked_state(linear_loop(f_table=2.2e9 + KVCO * volts))


def test_locked_state_on_a_falling_table():
    volts = np.linspace(0.35, 1.35, 11)
    params = linear_loop(f_table=2.4e9 - KVCO * (volts - 0.7), kvco_sign=-1, leak_a=0.2e-6)
    lock = pll.locked_state(params)
    assert lock.vctrl == pytest.approx(0.7, abs=1e-12)

    # the leak now lowers the frequency, so up has to run first
    assert lock.error_s == pytest.approx(-0.2e-6 * 10e-9 / ICP, rel=1e-9)
    run = pll.simulate(params, 0.7, 0.7, 0.0, 300)
    assert run["error_s"][-1] == pytest.approx(lock.error_s, rel=1e-3)


# trim rule

WEIGHTS = [8, 9, 10, 11, 12, 13, 14, 15]


def test_trim_ends_and_saturation():
    assert pll.trim_code(10, 1.0, WEIGHTS, 80.0) == (0, False)
    assert pll.trim_code(10, 1.0, WEIGHTS, 72.0) == (0, True)
    assert pll.trim_code(10, 1.0, WEIGHTS, 150.0) == (7, False)
    assert pll.trim_code(10, 1.0, WEIGHTS, 171.0) == (7, True)
    assert pll.trim_code(10, 1.0, WEIGHTS, 146.0) == (7, False)


def test_trim_middle_and_both_orders():
    assert pll.trim_code(10, 1.0, WEIGHTS, 113.0) == (3, False)
    assert pll.trim_code(10, 1.0, WEIGHTS, 117.0) == (4, False)
    assert pll.trim_code(10, 1.0, WEIGHTS, 115.0) == (3, False)

    # more counts means more gain, so a lower code
    assert pll.trim_code(38, 0.25, WEIGHTS, 110.0)[0] == 4
    assert pll.trim_code(42, 0.25, WEIGHTS, 110.0)[0] == 2
    assert pll.trim_code(np.int64(42), 0.25, WEIGHTS, 110.0) == pll.trim_code(42, 0.25, WEIGHTS, 110.0)


def test_trim_bad_input():
    for delta in (10.0, 0, -3, True):
        with pytest.raises(ValueError):
            pll.trim_code(delta, 1.0, WEIGHTS, 100.0)
    with pytest.raises(ValueError):
        pll.trim_code(10, 1.0, WEIGHTS[:7], 100.0)
    with pytest.raises(ValueError):
        pll.trim_code(10, 1.0, WEIGHTS[::-1], 100.0)
    with pytest.raises(ValueError):
        pll.trim_code(10, math.nan, WEIGHTS, 100.0)
    with pytest.raises(ValueError):
        pll.trim_code(10, 1.0, WEIGHTS, math.nan)


# bad input

def test_bad_parameters_raise():
    volts = np.linspace(0.35, 1.35, 11)
    table = 2.4e9 + KVCO * (volts - V_LOCK)
    with pytest.raises(ValueError):
        linear_loop(v_table=volts[::-1])
    with pytest.raises(ValueError):
        linear_loop(v_table=np.concatenate([volts[:5], volts[4:10]]))
    with pytest.raises(ValueError):
        linear_loop(c1_f=-30e-12)
    with pytest.raises(ValueError):
        linear_loop(c2_f=0.0)
    with pytest.raises(ValueError):
        linear_loop(f_table=np.where(volts > 1.0, np.nan, table))
    with pytest.raises(ValueError):
        linear_loop(leak_a=math.nan)
    with pytest.raises(ValueError):
        linear_loop(icp_dn_a=np.full(10, ICP))
    with pytest.raises(ValueError):
        linear_loop(kvco_sign=0)
    with pytest.raises(ValueError):
        linear_loop(reset_s=12e-9)
    with pytest.raises(ValueError):
        linear_loop(reset_s=200e-12, dn_extra_s=-300e-12)
    with pytest.raises(ValueError):
        linear_loop(dn_extra_s=math.inf)
    with pytest.raises(ValueError):
        linear_loop(pulse_lag_s=-1e-9)
    with pytest.raises(ValueError):
        linear_loop(pulse_highpass_s=0.0)
    with pytest.raises(ValueError):
        linear_loop(pulse_slope_f=math.nan)


def test_bad_run_arguments_raise():
    params = linear_loop()
    with pytest.raises(ValueError):
        pll.simulate(params, math.nan, V_LOCK, 0.0, 10)
    with pytest.raises(ValueError):
        pll.simulate(params, V_LOCK, V_LOCK, 0.0, 0)
    with pytest.raises(ValueError):
        pll.open_loop(params, math.nan)
    with pytest.raises(ValueError):
        pll.sweep_open_loop(params, 1.2, 0.5)

    # a field changed after construction is checked again
    params.c2_f = -1e-12
    with pytest.raises(ValueError):
        pll.open_loop(params, V_LOCK)
