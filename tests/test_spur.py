import numpy as np
import pytest
from scipy import special

from benches import spur
from benches.measure import MeasureError

FREF = 100e6


def uneven_grid(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, points))))


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_tone_of_a_sine_on_an_uneven_grid(amplitude):
    time = uneven_grid(200e-9, 30000)
    start = 13e-9
    value = amplitude * np.cos(2 * np.pi * FREF * (time - start) + 0.7)
    found = spur.tone(time, value, FREF, start, 10)
    assert abs(found) == pytest.approx(amplitude, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-3)


def test_tone_leaves_out_offset_harmonics_and_drift():
    time = uneven_grid(200e-9, 30000)
    rest = (0.8 + 5e-3 * np.sin(2 * np.pi * 2 * FREF * time) + 3e-3 * np.cos(2 * np.pi * 3 * FREF * time)
            + 4e-3 * time / 200e-9)
    assert abs(spur.tone(time, rest, FREF, 13e-9, 10)) < 2e-6
    value = rest + 1e-3 * np.sin(2 * np.pi * FREF * time)
    assert abs(spur.tone(time, value, FREF, 13e-9, 10)) == pytest.approx(1e-3, rel=3e-3)


def test_tone_is_exact_on_straight_pieces():
    time = np.linspace(0.0, 50e-9, 5001)
    value = np.abs(((time * FREF) % 1.0) - 0.5)
    # a triangle wave's fundamental is 4 / pi**2 of its peak-to-peak
    assert abs(spur.tone(time, value, FREF, 10e-9, 3)) == pytest.approx(0.5 * 4 / np.pi**2, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "backwards", "short", "coarse", "length", "cycles", "frequency"])
def test_tone_refuses_a_garbled_wave(change):
    time = np.linspace(0.0, 100e-9, 2001)
    value = 1e-3 * np.sin(2 * np.pi * FREF * time)
    args = dict(frequency=FREF, start=10e-9, cycles=4)
    if change == "nan":
        value[500] = np.nan
    elif change == "backwards":
        time[500], time[501] = time[501], time[500]
    elif change == "short":
        args["cycles"] = 10
    elif change == "coarse":
        time, value = time[::20], value[::20]
    elif change == "length":
        value = value[:-1]
    elif change == "cycles":
        args["cycles"] = 2.5
    elif change == "frequency":
        args["frequency"] = 0.0
    with pytest.raises(MeasureError):
        spur.tone(time, value, **args)


def test_settled_tone_of_a_steady_tone():
    time = uneven_grid(120e-9, 20000)
    value = 0.8 + 0.5e-3 * np.cos(2 * np.pi * FREF * time)
    whole, first, second = spur.settled_tone(time, value, FREF, 5e-9, 8)
    assert (whole, first, second) == pytest.approx((0.5e-3, 0.5e-3, 0.5e-3), rel=1e-3)


def test_settled_tone_refuses_a_growing_tone():
    time = uneven_grid(120e-9, 20000)
    value = 0.8 + (0.5e-3 + 1e-3 * time / 120e-9) * np.cos(2 * np.pi * FREF * time)
    with pytest.raises(MeasureError):
        spur.settled_tone(time, value, FREF, 5e-9, 8)
    # the same change on a tone near the floor passes
    small = 0.8 + (5e-6 + 10e-6 * time / 120e-9) * np.cos(2 * np.pi * FREF * time)
    spur.settled_tone(time, small, FREF, 5e-9, 8)
    with pytest.raises(MeasureError):
        spur.settled_tone(time, value, FREF, 5e-9, 7)


def test_spur_dbc_against_a_known_fm_signal():
    kvco, amplitude = 60e6, 10e-3
    carrier, rate, count = 1.2e9, 9.6e9, 9600
    time = np.arange(count) / rate
    phase = 2 * np.pi * carrier * time + kvco * amplitude / FREF * np.sin(2 * np.pi * FREF * time)
    spectrum = np.abs(np.fft.rfft(np.cos(phase)))
    bin_width = rate / count
    centre = round(carrier / bin_width)
    offset = round(FREF / bin_width)
    for side in (centre - offset, centre + offset):
        measured = 20 * np.log10(spectrum[side] / spectrum[centre])
        assert spur.spur_dbc(kvco, amplitude) == pytest.approx(measured, abs=0.01)
    beta = kvco * amplitude / FREF
    assert spur.spur_dbc(kvco, amplitude) == pytest.approx(
        20 * np.log10(special.jv(1, beta) / special.jv(0, beta)), abs=1e-3)


def test_spur_dbc_scale_and_sign():
    assert spur.spur_dbc(55e6, 1e-3) == pytest.approx(20 * np.log10(55e6 * 1e-3 / 2e8))
    assert spur.spur_dbc(55e6, 2e-3) - spur.spur_dbc(55e6, 1e-3) == pytest.approx(6.0206, abs=1e-4)
    assert spur.spur_dbc(-55e6, 1e-3) == spur.spur_dbc(55e6, 1e-3)


@pytest.mark.parametrize("kvco, amplitude", [(55e6, 0.0), (55e6, -1e-3), (0.0, 1e-3), (np.nan, 1e-3),
                                             (55e6, np.inf)])
def test_spur_dbc_refuses_bad_input(kvco, amplitude):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude)


def test_lock_point_on_a_cubic_table():
    volts = np.linspace(0.4, 1.2, 6)
    freqs = 2.4e9 + 50e6 * (volts - 0.83) + 8e6 * (volts - 0.83) ** 2 - 5e6 * (volts - 0.83) ** 3
    lock, slope = spur.lock_point(volts, freqs)
    assert lock == pytest.approx(0.83, abs=1e-9)
    assert slope == pytest.approx(50e6, rel=1e-9)
    lock, slope = spur.lock_point(volts, freqs + 10e6)
    assert lock < 0.83
    assert slope == pytest.approx(50e6 + 16e6 * (lock - 0.83) - 15e6 * (lock - 0.83) ** 2, rel=1e-9)


@pytest.mark.parametrize("change", ["falling", "short", "unreached", "few", "nan"])
def test_lock_point_refuses(change):
    volts = np.linspace(0.4, 1.2, 6)
    freqs = 2.4e9 + 50e6 * (volts - 0.83)
    if change == "falling":
        freqs = freqs[::-1]
    elif change == "short":
        volts = volts[::-1]
    elif change == "unreached":
        freqs = freqs + 100e6
    elif change == "few":
        volts, freqs = volts[:3], freqs[:3]
    elif change == "nan":
        freqs[2] = np.nan
    with pytest.raises(MeasureError):
        spur.lock_point(volts, freqs)


@pytest.mark.parametrize("locked", [-63e-12, -15e-12, 15.7e-12, 55e-12])
def test_charge_zero_finds_the_locked_error(locked):
    errors = np.array([-80, -40, 0, 40, 80]) * 1e-12 - 1.9e-12
    charges = -0.76e-3 * (errors - locked) + 0.4e-15 * ((errors - locked) / 40e-12) ** 2
    assert spur.charge_zero(errors, charges) == pytest.approx(locked, abs=1e-16)


@pytest.mark.parametrize("locked", [-50e-12, 15e-12, 70e-12])
def test_charge_zero_on_a_bent_curve(locked):
    # the gain falls from 0.79 to 0.74 fC/ps over 40 ps either side of zero error, as the pump's does
    def charge(error):
        return -(0.79e-3 * error - 0.05e-3 * error**3 / (3 * 40e-12**2))

    errors = np.array([-80, -40, 0, 40, 80]) * 1e-12
    assert spur.charge_zero(errors, charge(errors) - charge(locked)) == pytest.approx(locked, abs=0.4e-12)


@pytest.mark.parametrize("change", ["none", "rising", "two", "nan", "unsorted", "few"])
def test_charge_zero_refuses(change):
    errors = np.array([-80, -40, 0, 40, 80]) * 1e-12
    charges = -0.76e-3 * (errors - 15e-12)
    if change == "none":
        charges = charges + 1e-13
    elif change == "rising":
        charges = -charges
    elif change == "two":
        charges = np.array([1.0, -1.0, 1.0, 2.0, 3.0]) * 1e-15
    elif change == "nan":
        charges[1] = np.nan
    elif change == "unsorted":
        errors = errors[[1, 0, 2, 3, 4]]
    elif change == "few":
        errors, charges = errors[:2], charges[:2]
    with pytest.raises(MeasureError):
        spur.charge_zero(errors, charges)


def sweep_log(up, down, high=0, trim=7):
    volts = np.arange(0.3, 1.4001, 0.05)
    words = lambda values: " ".join(f"{value:.6e}" for value in values)
    lines = []
    for side, amps in (("up", up(volts)), ("dn", -down(volts))):
        lines.append(f"code {side} {high} {trim} volts {words(volts)}")
        lines.append(f"code {side} {high} {trim} amps {words(amps)}")
    return "\n".join(lines) + "\n"


def test_code_mismatch_in_both_orders():
    flat = lambda volts: np.full(volts.size, 1e-3)
    sloped = lambda volts: 1e-3 * (1 - 0.02 * (volts - 0.35))
    assert spur.code_mismatch(sweep_log(flat, sloped), 0, 7) == pytest.approx(100 * 0.02 / 0.99, rel=1e-6)
    assert spur.code_mismatch(sweep_log(sloped, flat), 0, 7) == pytest.approx(100 * 0.02 / 0.99, rel=1e-6)


def test_code_mismatch_refuses_a_missing_or_wrong_sweep():
    flat = lambda volts: np.full(volts.size, 1e-3)
    log = sweep_log(flat, flat)
    with pytest.raises(MeasureError):
        spur.code_mismatch(log, 1, 7)
    with pytest.raises(MeasureError):
        spur.code_mismatch("\n".join(line for line in log.splitlines() if "code dn" not in line), 0, 7)
    with pytest.raises(MeasureError):
        spur.code_mismatch(sweep_log(flat, lambda volts: -flat(volts)), 0, 7)


def pulse_wave(edges, up_start, up_width, dn_start, dn_width, vdd=1.8, lap=20e-12):
    """Detector outputs whose up window runs from UP's rise to UPB's rise and whose dn window runs
    from DNB's fall to DN's fall, each overlapped by lap at its other end."""
    time = np.arange(0.0, edges[-1] + 5e-9, 1e-12)

    def high(opens, closes):
        inside = np.zeros(time.size, dtype=bool)
        for edge in edges:
            inside |= (time >= edge + opens) & (time < edge + closes)
        return vdd * inside

    return {"time": time,
            "up": high(up_start, up_start + up_width + lap),
            "upb": vdd - high(up_start - lap, up_start + up_width),
            "dn": high(dn_start - lap, dn_start + dn_width),
            "dnb": vdd - high(dn_start, dn_start + dn_width + lap)}


@pytest.mark.parametrize("up_width, dn_width", [(250e-12, 240e-12), (240e-12, 250e-12)])
def test_lock_pulses_keep_the_sides_apart(up_width, dn_width):
    edges = 10e-9 + np.arange(4) * 10e-9
    wave = pulse_wave(edges, 0.30e-9, up_width, 0.31e-9, dn_width)
    up, down = spur.lock_pulses(wave, edges, 0.9)
    assert up == pytest.approx(up_width, abs=2e-12)
    assert down == pytest.approx(dn_width, abs=2e-12)
    with pytest.raises(MeasureError):
        spur.lock_pulses(wave, [], 0.9)


def switch_wave(base, up_start, up_width, dn_start, dn_width, up_amps, dn_amps):
    wave = pulse_wave(base, up_start, up_width, dn_start, dn_width)
    time = wave["time"]

    def during(opens, width):
        inside = np.zeros(time.size, dtype=bool)
        for edge in base:
            inside |= (time >= edge + opens - 1e-15) & (time < edge + opens + width - 1e-15)
        return inside

    wave["i_up_switch"] = np.where(during(up_start, up_width), up_amps, 1e-12)
    wave["i_dn_switch"] = np.where(during(dn_start, dn_width), dn_amps, 1e-12)
    return wave


@pytest.mark.parametrize("up_amps, dn_amps, up_width, dn_width",
                         [(0.72e-3, 0.70e-3, 240e-12, 250e-12), (0.70e-3, 0.72e-3, 250e-12, 240e-12)])
def test_switch_balance_reads_each_side(up_amps, dn_amps, up_width, dn_width):
    base = 10e-9 + np.arange(4) * 10e-9
    # the feedback edge 15 ps ahead of the reference, the dn switch opening 20 ps after the up switch;
    # the last pulse only extends the wave past the read cycles
    reference, feedback = base[:3], base[:3] - 15e-12
    wave = switch_wave(base, 0.30e-9, up_width, 0.32e-9, dn_width, up_amps, dn_amps)
    found = spur.switch_balance(wave, reference, feedback, 0.9)
    # the edges fall between grid points by up to 1 ps, so widths and currents read within 0.3 %
    assert found["up_width_s"] == pytest.approx(up_width, abs=1e-12)
    assert found["dn_width_s"] == pytest.approx(dn_width, abs=1e-12)
    assert found["up_charge_c"] == pytest.approx(up_amps * up_width, rel=3e-3)
    assert found["dn_charge_c"] == pytest.approx(dn_amps * dn_width, rel=3e-3)
    assert found["up_current_a"] == pytest.approx(up_amps, rel=3e-3)
    assert found["dn_current_a"] == pytest.approx(dn_amps, rel=3e-3)
    assert found["mismatch_pct"] == pytest.approx(200 * (up_amps - dn_amps) / (up_amps + dn_amps), abs=0.3)
    # the up path takes 300 ps from its edge and the dn path 335 ps from its own
    assert found["path_skew_s"] == pytest.approx(-35e-12, abs=1e-12)


@pytest.mark.parametrize("change", ["missing", "nan", "sign", "edges", "none"])
def test_switch_balance_refuses(change):
    base = 10e-9 + np.arange(3) * 10e-9
    wave = switch_wave(base, 0.30e-9, 250e-12, 0.31e-9, 250e-12, 0.7e-3, 0.7e-3)
    reference, feedback = base[:2], base[:2]
    if change == "missing":
        del wave["i_dn_switch"]
    elif change == "nan":
        wave["i_up_switch"][5000] = np.nan
    elif change == "sign":
        wave["i_dn_switch"] = -wave["i_dn_switch"]
    elif change == "edges":
        feedback = base[:1]
    elif change == "none":
        reference, feedback = base[:0], base[:0]
    with pytest.raises(MeasureError):
        spur.switch_balance(wave, reference, feedback, 0.9)


def test_spur_deck_writes_the_detector_outputs_and_switch_currents():
    text = spur.spur_deck()
    for start in (".save v(ref)", "wrdata loop_wave.txt"):
        lines = [line for line in text.splitlines() if line.startswith(start)]
        assert len(lines) == 1
        assert lines[0].endswith("v(up) v(upb) v(dn) v(dnb) " + " ".join(spur.SWITCH_CURRENTS.values()))
    cells = (spur.BENCHES.parent / "spice" / "cp.sp").read_text()
    for device in ("xupon VCTRL UPB source VDD sky130_fd_pr__pfet_01v8 ",
                   "xdnon VCTRL DN sink VSS sky130_fd_pr__nfet_01v8 "):
        assert device in cells
