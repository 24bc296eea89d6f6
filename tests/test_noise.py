import math

import numpy as np
import pytest

from model import noise, pll

FREQ = noise.FREQ_HZ
BAND = noise.F_HIGH - noise.F_LOW


def typical_loop():
    params = pll.typical_params()
    lock = pll.locked_state(params).vctrl
    return params, lock, noise.Loop.at_lock(params, lock)


def test_the_grid_runs_from_10_khz_to_50_mhz():
    assert FREQ.size == 241
    assert FREQ[0] == pytest.approx(1e4, rel=1e-12)
    assert FREQ[-1] == pytest.approx(50e6, rel=1e-12)


def test_a_flat_spectrum_integrates_to_its_level_times_the_band():
    assert noise.integrate(FREQ, np.full(FREQ.size, 3e-14)) == pytest.approx(3e-14 * BAND, rel=1e-12)
    # a wider, coarser sweep is cut to the band
    wide = np.logspace(3, 9, 13)
    assert noise.integrate(wide, np.full(wide.size, 3e-14)) == pytest.approx(3e-14 * BAND, rel=1e-12)


def test_power_laws_integrate_to_their_closed_forms():
    level = 1e-6
    exact = level * (1 / noise.F_LOW - 1 / noise.F_HIGH)
    assert noise.integrate(FREQ, level / FREQ**2) == pytest.approx(exact, rel=1e-10)
    coarse = np.logspace(3, 8, 6)
    assert noise.integrate(coarse, level / coarse**2) == pytest.approx(exact, rel=1e-10)
    assert noise.integrate(FREQ, level / FREQ) == pytest.approx(level * math.log(5000), rel=1e-10)
    # twice the level is twice the integral, not the same
    assert noise.integrate(FREQ, 2 * level / FREQ**2) == pytest.approx(2 * exact, rel=1e-10)


def test_jitter_is_the_root_of_the_integral_over_two_pi_f0():
    level = 1e-14
    expected = math.sqrt(level * BAND) / (2 * math.pi * 2.4e9)
    assert noise.rj_s(FREQ, np.full(FREQ.size, level), 2.4e9) == pytest.approx(expected, rel=1e-12)
    assert noise.rj_s(FREQ, np.full(FREQ.size, level), 1.2e9) == pytest.approx(2 * expected, rel=1e-12)
    # L(f) is half of the single-sided S_phi
    assert noise.dbc(2e-11) == pytest.approx(-110.0)


def test_spectra_that_miss_the_band_or_are_garbled_fail():
    flat = np.full(FREQ.size, 1e-14)
    with pytest.raises(ValueError, match="covers"):
        noise.integrate(FREQ[1:], flat[1:])
    with pytest.raises(ValueError, match="covers"):
        noise.integrate(FREQ[:-1], flat[:-1])
    with pytest.raises(ValueError):
        noise.integrate(FREQ, flat[:-1])
    bad = flat.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        noise.integrate(FREQ, bad)
    bad[40] = -1e-14
    with pytest.raises(ValueError, match="negative"):
        noise.integrate(FREQ, bad)
    with pytest.raises(ValueError, match="ascending"):
        noise.integrate(FREQ[::-1], flat)
    with pytest.raises(ValueError):
        noise.rj_s(FREQ, flat, 0.0)


def test_a_zero_stretch_integrates_as_straight_lines():
    values = np.full(FREQ.size, 1e-14)
    values[100:] = 0.0
    share = noise.integrate(FREQ, values)
    assert 1e-14 * (FREQ[99] - FREQ[0]) < share < 1e-14 * (FREQ[100] - FREQ[0])


def test_the_loop_matches_the_models_open_loop():
    params, lock, loop = typical_loop()
    fc, margin = pll.open_loop(params, lock)
    gain = loop.open_loop(fc)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    # a lag of the wrong sign would add, not take, w T / 2 of margin
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=1e-6)
    assert loop.icp_a == pytest.approx(0.58e-3)
    assert loop.kvco_hz_per_v == pytest.approx(55e6, rel=1e-9)
    assert loop.f0_hz == pytest.approx(2.4e9)


def test_in_band_the_reference_is_multiplied_by_n_and_the_oscillator_suppressed():
    _, _, loop = typical_loop()
    low = np.array([1e4])
    assert loop.reference_phase(low)[0] == pytest.approx(24**2, rel=1e-3)
    assert loop.reference_time(low)[0] == pytest.approx((2 * math.pi * 2.4e9) ** 2, rel=1e-3)
    assert loop.oscillator(low)[0] < 1e-8
    assert loop.oscillator(np.array([1e5]))[0] < loop.oscillator(np.array([1e6]))[0] < 1


def test_far_out_the_oscillator_passes_and_the_reference_falls():
    _, _, loop = typical_loop()
    far = np.array([50e6, 1e9])
    passed = loop.oscillator(far)
    assert passed[0] == pytest.approx(1.0, abs=0.1)
    assert passed[1] == pytest.approx(1.0, abs=1e-3)
    assert loop.reference_phase(far)[1] < 1e-2
    assert loop.output_time(far) == pytest.approx(np.full(2, (2 * math.pi * 2.4e9) ** 2))


def test_pump_current_refers_to_the_reference_through_two_pi_n_over_icp():
    _, _, loop = typical_loop()
    low = np.array([1e4])
    assert loop.pump_current(low)[0] == pytest.approx((2 * math.pi * 24 / 0.58e-3) ** 2, rel=1e-3)


def test_r1_noise_is_suppressed_in_band_and_passes_as_frequency_noise_far_out():
    _, _, loop = typical_loop()
    low = 1e4
    share = loop.c1_f / (loop.c1_f + loop.c2_f)
    # in band 1 - H = 1 / A, so the oscillator's 2 pi Kvco / s cancels against the loop's
    expected = (share * 24 * 2 * math.pi * 2 * math.pi * low * (loop.c1_f + loop.c2_f) / loop.icp_a) ** 2
    assert loop.r1_voltage(np.array([low]))[0] == pytest.approx(expected, rel=1e-2)
    far = 1e9
    open_loop = (share * loop.kvco_hz_per_v / far) ** 2 / abs(1 + 2j * math.pi * far * loop.tau_pole_s) ** 2
    assert loop.r1_voltage(np.array([far]))[0] == pytest.approx(open_loop, rel=1e-2)


def test_a_loop_of_bad_values_fails():
    _, _, loop = typical_loop()
    for name, value in (("icp_a", 0.0), ("kvco_hz_per_v", -55e6), ("r1_ohm", float("nan")),
                        ("c2_f", True), ("n", 0), ("n", 24.0)):
        values = dict(loop.__dict__, **{name: value})
        with pytest.raises(ValueError, match=name):
            noise.Loop(**values)
    with pytest.raises(ValueError):
        loop.oscillator(np.array([0.0, 1e6]))


def test_resistor_noise_is_4ktr():
    assert noise.resistor_noise(1e3, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 1e3, rel=1e-12)
    assert noise.resistor_noise(2e3, 27.0) == pytest.approx(2 * noise.resistor_noise(1e3, 27.0))
    with pytest.raises(ValueError):
        noise.resistor_noise(-1.0, 27.0)


def test_shaped_sources_add_up_to_the_budget():
    _, _, loop = typical_loop()
    sources = {"pump": ("current", np.full(FREQ.size, 1e-22)),
               "r1": ("r1", np.full(FREQ.size, noise.resistor_noise(7.8e3, 27.0))),
               "oscillator": ("oscillator", 2e-11 * (1e6 / FREQ) ** 2),
               "buffer": ("output", np.full(FREQ.size, 1e-36)),
               "divider": ("reference", np.full(FREQ.size, 1e-34))}
    result = noise.budget(loop, FREQ, sources)
    squares = sum(value**2 for value in result["jitter_s"].values())
    assert result["rj_s"] ** 2 == pytest.approx(squares, rel=1e-12)
    assert result["jitter_s"]["buffer"] == pytest.approx(math.sqrt(1e-36 * BAND), rel=1e-9)
    np.testing.assert_allclose(result["spectra"]["oscillator"], loop.oscillator(FREQ) * sources["oscillator"][1])


def test_an_unknown_injection_point_or_no_source_fails():
    _, _, loop = typical_loop()
    with pytest.raises(ValueError, match="injection point"):
        noise.shaped(loop, FREQ, "supply", np.full(FREQ.size, 1e-14))
    with pytest.raises(ValueError):
        noise.shaped(loop, FREQ, "current", np.full(FREQ.size - 1, 1e-22))
    with pytest.raises(ValueError, match="no sources"):
        noise.budget(loop, FREQ, {})
