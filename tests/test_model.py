# ------------------------------------------------------------------------------
# test_model.py    behavioural model of the modulator loop
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from jerkfree import model
from jerkfree.model import ModelError, Modulator, ideal_parameters

RECORD = 1 << 16
LEAD = 1024


def run_tone(parameters, amplitude=0.25, frequency=523.0, noise=True):
    modulator = Modulator(parameters, noise=noise)
    tone = model.coherent_bin(frequency, RECORD)
    inputs = model.sine(amplitude, tone, RECORD, LEAD)
    bits, x1, x2 = modulator.run(inputs)
    return inputs, bits, x1, x2, tone


# ------------------------------------------------------------------------------
# ideal loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [523.0, 1000.0])
def test_ideal_noise_follows_the_second_order_ntf(frequency):
    # A single-bit quantizer has no fixed step, so the step is taken from the
    # loop's own error e = v - y, whose variance stands for step²/12. Because
    # v = u + NTF·e holds exactly here, only the whiteness of e is assumed, and
    # the in-band noise must be var(e)·pi^4/(5·OSR^5). The tone and its
    # harmonics are left out of the noise, so this is the SQNR.
    inputs, bits, x1, x2, tone = run_tone(ideal_parameters())
    x1_before = np.concatenate([[0.0], x1[:-1]])
    x2_before = np.concatenate([[0.0], x2[:-1]])
    output = model.bits_to_volts(bits, 0.5)
    error = (output - (inputs + 8 * x1_before + 16 * x2_before))[LEAD:]
    textbook = error.var() * math.pi ** 4 / (5 * model.OSR ** 5)

    power = model.power_spectrum(output[LEAD:])
    band = 256
    counted = np.ones(band + 1, dtype=bool)
    counted[:model.LOBE + 1] = False
    for harmonic in range(1, band // tone + 1):
        counted[harmonic * tone - model.LOBE:harmonic * tone + model.LOBE + 1] = False
    inband = power[:band + 1][counted].mean() * band
    assert 10 * math.log10(inband / textbook) == pytest.approx(0.0, abs=2.0)


def test_ideal_sqnr_at_minus_6_dbfs():
    # 0.25 V amplitude over the -6 dBFS of a +-0.5 V full scale; the ideal
    # single-bit loop gives 82.9 dB with its tones at 523 Hz
    inputs, bits, x1, x2, tone = run_tone(ideal_parameters())
    sndr = model.sndr_db(model.bits_to_volts(bits[LEAD:], 0.5), tone)
    assert sndr == pytest.approx(82.9, abs=1.5)


@pytest.mark.parametrize("level", [0.125, -0.125, 0.3, -0.3])
def test_dc_density_is_half_plus_input_over_one_volt(level):
    bits, _, _ = Modulator(ideal_parameters()).run(np.full(16384 + 64, level))
    assert bits[64:].mean() == pytest.approx(0.5 + level / 1.0, abs=2e-4)


# ------------------------------------------------------------------------------
# error mechanisms
# ------------------------------------------------------------------------------

def test_first_coefficient_scales_the_integrator_step():
    steps = []
    for a1 in (0.5, 0.55):
        parameters = ideal_parameters() | {"a1": a1}
        modulator = Modulator(parameters)
        assert modulator.step(0.1) == 1
        steps.append(modulator.x1)
    assert steps[0] == pytest.approx(0.5 * (0.1 - 0.5))
    assert steps[1] / steps[0] == pytest.approx(1.1)


def test_finite_gain_pole_and_gain():
    # A = 1000, Cs/Ci = 0.5, no parasitic: p = 1.001/1.0015, g = 0.5/1.0015
    pole, gain = model.leaky_integrator(60.0, 2.5, 5.0, 0.0)
    assert pole == pytest.approx(1.001 / 1.0015, rel=1e-9)
    assert gain == pytest.approx(0.5 / 1.0015, rel=1e-9)
    assert model.leaky_integrator(math.inf, 2.5, 5.0, 0.1) == (1.0, 0.5)


def test_finite_gain_leaks_the_second_integrator():
    parameters = ideal_parameters() | {"ota2_gain_db": 40.0}
    modulator = Modulator(parameters)
    pole, gain = model.leaky_integrator(40.0, 0.25, 1.0, 0.0)
    modulator.x1, modulator.x2 = 0.1, 0.2
    modulator.cal = 1
    modulator.step(0.0)
    assert modulator.x2 == pytest.approx(pole * 0.2 + gain * 0.1, rel=1e-12)
    assert 1 - pole == pytest.approx(0.25 / 100, rel=0.02)


def test_linear_settling():
    assert model.settled(1.0, 10e-9, math.inf, 20e-9) == pytest.approx(1 - math.exp(-2))
    assert model.settled(-1.0, 10e-9, math.inf, 20e-9) == pytest.approx(-(1 - math.exp(-2)))


def test_slewing_then_settling():
    # 1 V at 10 V/us with a 10 ns pole slews for 90 ns
    assert model.settled(1.0, 10e-9, 1e7, 50e-9) == pytest.approx(0.5)
    assert model.settled(-1.0, 10e-9, 1e7, 50e-9) == pytest.approx(-0.5)
    assert model.settled(1.0, 10e-9, 1e7, 200e-9) == pytest.approx(1 - 0.1 * math.exp(-11), rel=1e-12)
    assert model.settled(0.05, 10e-9, 1e7, 20e-9) == pytest.approx(0.05 * (1 - math.exp(-2)))


def test_slow_integrator_loses_part_of_each_step():
    parameters = ideal_parameters() | {"ota1_crossover_mhz": 1.0, "ota1_slew_v_per_us": math.inf}
    modulator = Modulator(parameters)
    modulator.step(0.1)
    tau = 1 / (2 * math.pi * 1e6)
    assert modulator.x1 == pytest.approx(0.25 * (0.1 - 0.5) * (1 - math.exp(-949.5e-9 / tau)))


def test_comparator_offset_is_referred_through_the_summer():
    # y at the comparator is u·60/1500 from reset, so 1 mV there needs 25 mV at u
    parameters = ideal_parameters() | {"comparator_offset_mv": 1.0}
    assert Modulator(parameters).step(0.0240) == 0
    assert Modulator(parameters).step(0.0260) == 1


def test_hysteresis_follows_the_last_decision():
    parameters = ideal_parameters() | {"comparator_hysteresis_mv": 2.0}
    modulator = Modulator(parameters)
    modulator.rsti = 1
    assert modulator.step(0.0200) == 0
    assert modulator.step(0.0300) == 1
    assert modulator.step(-0.0200) == 1
    assert modulator.step(-0.0300) == 0


def test_negative_hysteresis_favours_the_other_decision():
    # -2 mV at the comparator: the threshold sits 1 mV on the side of the last decision
    parameters = ideal_parameters() | {"comparator_hysteresis_mv": -2.0}
    modulator = Modulator(parameters)
    modulator.rsti = 1
    assert modulator.step(-0.0200) == 1
    assert modulator.step(0.0200) == 0
    assert modulator.step(0.0300) == 1
    assert modulator.step(0.0300) == 1
    assert modulator.step(-0.0200) == 0
    assert modulator.step(-0.0200) == 1
    assert modulator.step(-0.0300) == 0


def test_front_end_offset_and_trim_in_cal():
    parameters = ideal_parameters() | {"offset_mv": 3.0}
    modulator = Modulator(parameters, noise=False)
    modulator.cal = 1
    modulator.code = 38
    bits, _, _ = modulator.run(np.full(16384 + 64, 0.25))
    assert bits[64:].mean() == pytest.approx(0.5, abs=2e-4)
    modulator.code = 32
    bits, _, _ = modulator.run(np.full(16384 + 64, 0.25))
    assert bits[64:].mean() == pytest.approx(0.5 - 0.003, abs=2e-4)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def test_white_noise_in_band():
    parameters = ideal_parameters() | {"noise_white_uvrms": 10.0}
    modulator = Modulator(parameters)
    samples = np.array([modulator.next_noise() for _ in range(RECORD)])
    # white over the Nyquist band, so the band holds 1/OSR of the variance
    assert samples.std() / math.sqrt(model.OSR) * 1e6 == pytest.approx(10.0, rel=0.01)
    power = model.power_spectrum(samples)
    assert math.sqrt(power[1:257].sum()) * 1e6 == pytest.approx(10.0, rel=0.15)


def test_flicker_noise_integral():
    # K/f with K·ln(2000 Hz/1 Hz) = (5 uV)², summed over the bins clear of DC
    rng = np.random.default_rng(3)
    samples = model.flicker_noise(rng, RECORD, 5e-6)
    power = model.power_spectrum(samples)
    density = 25e-12 / math.log(model.BAND_HZ / model.FLICKER_HZ)
    expected = density * sum(1 / index for index in range(model.LOBE + 1, 257))
    assert power[model.LOBE + 1:257].sum() / expected == pytest.approx(1.0, abs=0.2)


def test_noise_repeats_with_its_seed():
    parameters = ideal_parameters() | {"noise_white_uvrms": 10.0, "noise_flicker_uvrms": 5.0}
    first, second = Modulator(parameters), Modulator(parameters)
    assert [first.next_noise() for _ in range(100)] == [second.next_noise() for _ in range(100)]


def test_noise_lowers_the_sndr_by_its_power():
    quiet = model.sndr_db(model.bits_to_volts(run_tone(ideal_parameters())[1][LEAD:], 0.5), 67)
    parameters = ideal_parameters() | {"noise_white_uvrms": 20.0}
    noisy = model.sndr_db(model.bits_to_volts(run_tone(parameters)[1][LEAD:], 0.5), 67)
    expected = 20 * math.log10(0.1768 / math.hypot(0.1768 / 10 ** (quiet / 20), 20e-6))
    assert noisy == pytest.approx(expected, abs=1.0)


# ------------------------------------------------------------------------------
# SNDR measure
# ------------------------------------------------------------------------------

LONG = 1 << 19


def tone_with_noise(noise_power, signal_bin=538.96, length=LONG, seed=5):
    rng = np.random.default_rng(seed)
    index = np.arange(length)
    tone = 0.25 * np.sin(2 * math.pi * signal_bin * index / length + 0.3)
    return tone + rng.standard_normal(length) * math.sqrt(noise_power)


@pytest.mark.parametrize("sndr", [70.0, 64.0])
def test_sndr_of_a_tone_in_white_noise(sndr):
    # White noise of variance s over the Nyquist band leaves s/OSR in band.
    # The tone is off its bin, so a window with higher sidelobes than
    # Blackman-Harris would leak into the band and lower the figure. A long
    # record keeps the scatter of the noise estimate near 0.1 dB.
    inband = 0.25 ** 2 / 2 / 10 ** (sndr / 10)
    samples = tone_with_noise(inband * model.OSR)
    assert model.sndr_db(samples, 539) == pytest.approx(sndr, abs=0.4)


def test_power_spectrum_keeps_power():
    samples = tone_with_noise(0.0)
    power = model.power_spectrum(samples)
    assert power[535:544].sum() == pytest.approx(0.25 ** 2 / 2, rel=1e-3)
    noise = np.random.default_rng(1).standard_normal(RECORD) * 1e-3
    assert model.power_spectrum(noise).sum() == pytest.approx(1e-6, rel=0.02)


def test_sndr_needs_a_tone_inside_the_band():
    with pytest.raises(ModelError):
        model.sndr_db(tone_with_noise(1e-10), 2100)
    with pytest.raises(ModelError):
        model.sndr_db(np.zeros(100), 67)


def test_bitstream_holds_only_bits():
    with pytest.raises(ModelError):
        model.bits_to_volts([0, 1, 2], 0.5)


# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

def test_ideal_parameters_are_complete():
    assert set(ideal_parameters()) == set(model.PARAMETERS)
    model.checked(ideal_parameters())


@pytest.mark.parametrize("name", sorted(model.PARAMETERS))
def test_missing_parameter_fails(name):
    parameters = ideal_parameters()
    del parameters[name]
    with pytest.raises(ModelError, match="missing"):
        Modulator(parameters)


@pytest.mark.parametrize("name, value", [
    ("a1", float("nan")), ("a1", "0.5"), ("a1", 0.0), ("cs1_pf", -2.5), ("ota1_gain_db", None),
    ("noise_white_uvrms", -1.0), ("offset_mv", math.inf), ("trim_units_pf", [0.0278] * 5),
    ("trim_weights_mv", {"p": [0.5] * 6}), ("trim_weights_mv", {"p": [0.5] * 6, "n": [-0.5] * 5}),
    ("summer_total_pf", 0.3), ("comparator_hysteresis_mv", None), ("reference_v", True),
])
def test_garbled_parameter_fails(name, value):
    parameters = ideal_parameters() | {name: value}
    with pytest.raises(ModelError):
        Modulator(parameters)


def test_unknown_parameter_fails():
    with pytest.raises(ModelError, match="unknown"):
        Modulator(ideal_parameters() | {"a3": 0.5})


@pytest.mark.parametrize("value", [float("nan"), "0.1", None])
def test_garbled_input_fails(value):
    with pytest.raises(ModelError):
        Modulator(ideal_parameters()).step(value)


def test_reset_restarts_the_loop():
    parameters = ideal_parameters() | {"noise_white_uvrms": 10.0}
    modulator = Modulator(parameters)
    first = [modulator.step(0.1) for _ in range(50)]
    modulator.reset()
    assert [modulator.step(0.1) for _ in range(50)] == first
