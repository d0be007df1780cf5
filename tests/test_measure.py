import math

import numpy as np
import pytest

from himsa import measure


# LOOP GAIN

def injection_runs(forward_gain, z_in, z_out):
    """What the two injection runs read on a unilateral loop with a Thevenin return."""
    fwd_v = 1 / (1 - forward_gain + z_out / z_in)
    ret_v = fwd_v - 1
    node = 1 / (1 / z_in + (1 - forward_gain) / z_out)
    injection_current = -node / z_in
    return fwd_v, ret_v, injection_current


@pytest.mark.parametrize("z_in", [1e3, 1e5 - 3e4j, 200 - 900j])
def test_loop_gain_unilateral(z_in):
    forward_gain = np.array([5 + 1j, -2 + 0.5j, 0.3 - 4j])
    z_out = 700 + 300j
    gain = measure.loop_gain(*injection_runs(forward_gain, z_in, z_out))
    expected = forward_gain * z_in / (z_in + z_out)
    assert np.allclose(gain, expected, rtol=1e-9)


def test_loop_gain_is_not_voltage_ratio_alone():
    # with a low input impedance the plain voltage ratio is far off, the double injection is not
    fwd_v, ret_v, current = injection_runs(np.array([6.0]), 500.0, 1000.0)
    assert abs(-ret_v / fwd_v - 6 / 3)[0] > 1
    assert measure.loop_gain(fwd_v, ret_v, current)[0] == pytest.approx(2.0)


def resonant_gain(frequency, centre, peak, q):
    x = q * (frequency / centre - centre / frequency)
    return peak / (1 + 1j * x)


def test_oscillation_zero_at_centre():
    frequency = np.linspace(44e6, 45.5e6, 3001)
    gain = resonant_gain(frequency, 44.7e6, 5.0, 170)
    f, excess, falling = measure.oscillation_zero(frequency, gain, 44.7e6)
    assert f == pytest.approx(44.7e6, rel=1e-6)
    assert excess == pytest.approx(5.0, rel=1e-3)
    assert falling


def test_rising_phase_zero_is_not_the_oscillation():
    frequency = np.linspace(44e6, 45.5e6, 3001)
    gain = np.conj(resonant_gain(frequency, 44.7e6, 5.0, 170))
    with pytest.raises(measure.MeasureError):
        measure.oscillation_zero(frequency, gain, 44.7e6)


def test_negative_real_crossing_is_not_a_zero():
    frequency = np.linspace(44e6, 45.5e6, 3001)
    gain = -resonant_gain(frequency, 44.7e6, 5.0, 170)
    assert measure.phase_zeros(frequency, gain) == []


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_spurious_gain_takes_the_largest_other_zero(order):
    frequency = np.linspace(10e6, 60e6, 50001)
    gain = (resonant_gain(frequency, 15e6, order[0], 5) + resonant_gain(frequency, 30e6, order[1], 5)
            + resonant_gain(frequency, 44.7e6, 5.0, 170))
    main, excess, _ = measure.oscillation_zero(frequency, gain, 44.7e6)
    spurious = measure.spurious_gain(frequency, gain, main)
    assert spurious == pytest.approx(0.7, rel=0.05)
    assert excess > 4.5


# TRANSIENT

def sine(frequency, amplitude=0.2, offset=0.6, span=2e-6, steps=150):
    time = np.arange(0, span, 1 / frequency / steps)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


def test_zero_crossing_frequency():
    time, value = sine(44.69e6)
    f = measure.zero_crossing_frequency(time, value, 0.1e-6, 1.9e-6)
    assert f == pytest.approx(44.69e6, rel=1e-6)


def test_zero_crossing_frequency_catches_half_and_double():
    time, value = sine(22.345e6)
    assert measure.zero_crossing_frequency(time, value, 0, 2e-6) == pytest.approx(22.345e6, rel=1e-5)
    time, value = sine(89.38e6, steps=60)
    assert measure.zero_crossing_frequency(time, value, 0, 2e-6) == pytest.approx(89.38e6, rel=1e-5)


def test_rising_crossings_ignore_falling_edges():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.3, 0.0, 1.0) - np.where(time < 0.7, 0.0, 1.0)
    crossings = measure.rising_crossings(time, value, 0.5)
    assert len(crossings) == 1
    assert crossings[0] == pytest.approx(0.3, abs=1e-3)


def growing(tau=1e-6, final=0.4, start=1e-5, span=30e-6, frequency=44.7e6):
    time = np.arange(0, span, 1 / frequency / 40)
    amplitude = final / (1 + (final / start - 1) * np.exp(-time / tau))
    return time, 0.6 + amplitude / 2 * np.sin(2 * math.pi * frequency * time)


def test_time_to_ninety_percent():
    tau, final, start = 1e-6, 0.4, 1e-5
    time, value = growing(tau, final, start)
    centres, amplitudes = measure.envelope(time, value, 1 / 44.7e6)
    settled = measure.settled_amplitude(centres, amplitudes, 5e-6)
    assert settled == pytest.approx(final, rel=2e-3)
    expected = tau * math.log((final / start - 1) / (1 / 0.9 - 1))
    assert measure.time_to_fraction(centres, amplitudes, settled) == pytest.approx(expected, rel=0.01)


def test_envelope_that_still_grows_is_not_settled():
    time, value = growing(tau=6e-6)
    centres, amplitudes = measure.envelope(time, value, 1 / 44.7e6)
    with pytest.raises(measure.MeasureError):
        measure.settled_amplitude(centres, amplitudes, 5e-6)


def test_time_to_fraction_uses_the_last_dip():
    centres = np.arange(10.0)
    amplitudes = np.array([0, 0.5, 0.95, 0.5, 0.95, 1, 1, 1, 1, 1])
    assert measure.time_to_fraction(centres, amplitudes, 1.0) == pytest.approx(3 + 0.4 / 0.45)


def test_average_power_over_whole_periods():
    period = 1 / 44.7e6
    time = np.linspace(0, 100 * period, 20001)
    power = 4.5e-3 + 1e-3 * np.sin(2 * math.pi * time / period)
    assert measure.average_power(time, power, 10 * period, 60.5 * period, period) == pytest.approx(4.5e-3, rel=1e-4)


def test_average_power_outside_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones_like(time), 0.5e-6, 2e-6, 0.1e-6)


# FILES

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0 2.0 3.0\n 2.0 x 4.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)


def test_short_row_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0 2.0 3.0\n 2.0 4.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 3)


def test_falling_scale_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0 1\n 2 1\n 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_real_probes(path, 1)


def test_spurious_gain_leaves_a_finely_scanned_band_to_its_own_scan():
    # crossings bracketed by 10-20 MHz (gain 0.4) and by 40-50 MHz (gain 0.7), main at 44.7 MHz
    coarse = np.array([10e6, 20e6, 30e6, 40e6, 50e6, 60e6])
    gain = np.array([0.4 + 0.1j, 0.4 - 0.1j, -1 - 1j, 0.7 - 0.1j, 0.7 + 0.1j, -1 + 1j])
    assert measure.spurious_gain(coarse, gain, 44.7e6, guard=1e-6) == pytest.approx(abs(0.7 - 0.1j))
    assert measure.spurious_gain(coarse, gain, 44.7e6, scanned=(42e6, 45.2e6)) == pytest.approx(abs(0.4 - 0.1j))


# STABILITY

def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.geomspace(1e3, 1e11, 4001)
    # dominant pole at 1 MHz and gain 1000 put the crossing at 0.786 of the second pole
    unity = 1e9 * math.sqrt((math.sqrt(5) - 1) / 2)
    loop = two_pole(frequency, 1000, 1e6, 1e9)
    margin = measure.phase_margin(frequency, loop)
    fc = measure.crossover(frequency, loop)
    expected = 180 - 90 - math.degrees(math.atan(fc / 1e9))
    assert margin == pytest.approx(expected, abs=0.15)
    assert 40 < margin < 60
    assert fc == pytest.approx(unity, rel=0.05)


def test_phase_margin_takes_the_worst_crossing():
    frequency = np.geomspace(1e3, 1e11, 4001)
    loop = two_pole(frequency, 1000, 1e6, 5e9)
    # a resonant bump that lifts the gain through 1 again at a worse phase
    bump = 1 + 30 / (1 + 1j * 20 * (frequency / 8e9 - 8e9 / frequency))
    assert measure.phase_margin(frequency, loop * bump) < measure.phase_margin(frequency, loop) - 5


def test_phase_margin_needs_gain_at_low_frequency():
    frequency = np.geomspace(1e3, 1e11, 401)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e9))


def test_phase_margin_ignores_whole_turns_far_below_crossover():
    frequency = np.geomspace(1e5, 1e11, 6001)
    loop = two_pole(frequency, 1000, 1e6, 1e9)
    # an outer resonance near 45 MHz that turns the phase by a whole cycle, with the gain kept above 1
    turn = np.exp(-2j * np.pi / (1 + np.exp(-(frequency - 45e6) / 2e6)))
    assert measure.phase_margin(frequency, loop * turn) == pytest.approx(measure.phase_margin(frequency, loop), abs=0.5)


def test_negative_phase_margin_reads_negative():
    frequency = np.geomspace(1e3, 1e11, 4001)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 1e5) * (1 + s / 1e7) * (1 + s / 3e7))
    assert measure.phase_margin(frequency, loop) < 0


# SETTLING AND STEP CORRECTION

def test_settle_time_after_a_ring():
    centres = np.arange(0, 10, 0.5)
    amplitudes = np.ones_like(centres)
    amplitudes[4] = 1.3
    amplitudes[7] = 0.97
    assert measure.settle_time(centres, amplitudes, 1.0) == pytest.approx(4.0)
    assert measure.settle_time(centres, amplitudes, 1.0, tolerance=0.05) == pytest.approx(2.5)


def test_settle_time_fails_when_still_moving():
    centres = np.arange(0, 5, 0.5)
    amplitudes = np.ones_like(centres)
    amplitudes[-1] = 1.1
    with pytest.raises(measure.MeasureError):
        measure.settle_time(centres, amplitudes, 1.0)


def test_trapezoid_correction_inverts_the_rule():
    # a rotation of w h per step becomes 2 atan(w h / 2) under the trapezoidal rule
    true_frequency = 44.7e6
    step = 1 / (150 * true_frequency)
    simulated = 2 * math.atan(math.pi * true_frequency * step) / (2 * math.pi * step)
    assert simulated / true_frequency - 1 == pytest.approx(-(2 * math.pi / 150) ** 2 / 12, rel=0.01)
    assert measure.trapezoid_corrected(simulated, step) == pytest.approx(true_frequency, rel=1e-12)


def test_trapezoid_correction_refuses_a_step_too_long():
    with pytest.raises(measure.MeasureError):
        measure.trapezoid_corrected(44.7e6, 1 / (2 * 44.7e6))


# ENVELOPE OVERSHOOT

def regulated_start(overshoot=0.2, final=0.5, frequency=44.7e6, span=11e-6, blip=0.83):
    """OUT of a start-up: a blip during the supply ramp, growth from 2.5 us, then a second-order ring."""
    time = np.arange(0, span, 1 / frequency / 40)
    ratio = -math.log(overshoot) / math.pi
    damping = ratio / math.sqrt(1 + ratio ** 2)
    natural = 2 * math.pi * 600e3
    decay = damping * natural
    ringing = natural * math.sqrt(1 - damping ** 2)
    after = np.clip(time - 2.5e-6, 0, None)
    amplitude = final * (1 - np.exp(-decay * after) * (np.cos(ringing * after) + decay / ringing * np.sin(ringing * after)))
    amplitude += blip * np.exp(-((time - 0.8e-6) / 0.15e-6) ** 2)
    return time, 0.6 + amplitude / 2 * np.sin(2 * math.pi * frequency * time)


@pytest.mark.parametrize("overshoot", [0.1, 0.2, 0.4])
def test_grown_overshoot_of_a_known_ring(overshoot):
    time, value = regulated_start(overshoot)
    centres, amplitudes = measure.envelope(time, value, 1 / 44.7e6)
    final = measure.settled_amplitude(centres, amplitudes, 3e-6)
    assert measure.grown_overshoot(centres, amplitudes, final) == pytest.approx(overshoot, rel=0.05)


def test_grown_overshoot_leaves_out_the_ramp_blip():
    time, value = regulated_start(0.2)
    centres, amplitudes = measure.envelope(time, value, 1 / 44.7e6)
    final = measure.settled_amplitude(centres, amplitudes, 3e-6)
    assert amplitudes.max() / final - 1 > 0.5
    assert measure.grown_overshoot(centres, amplitudes, final) < 0.25


def test_grown_overshoot_needs_a_growth():
    centres = np.arange(10.0)
    with pytest.raises(measure.MeasureError):
        measure.grown_overshoot(centres, np.ones_like(centres), 1.0)
    with pytest.raises(measure.MeasureError):
        measure.grown_overshoot(centres, np.linspace(0, 0.45, 10), 1.0)
