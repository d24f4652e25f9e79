# ------------------------------------------------------------------------------
# test_model.py    behavioural model of the modulator loop
# ------------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jerkfree import model
from jerkfree.model import ModelError, Modulator, ideal_parameters

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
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


# ------------------------------------------------------------------------------
# flicker over a whole record
# ------------------------------------------------------------------------------

WHOLE = 4 * model.NOISE_BLOCK
FLICKER_SEEDS = range(1, 17)


def whole_flicker(seed, inband_uv=5.0):
    """Noise of a run of WHOLE steps, flicker only, as run() would add it."""
    modulator = Modulator(ideal_parameters() | {"noise_flicker_uvrms": inband_uv}, seed=seed)
    modulator.fit_noise(WHOLE)
    return np.array([modulator.next_noise() for _ in range(WHOLE)])


@pytest.fixture(scope="module")
def flicker_power():
    """One-sided power a bin, mean of FLICKER_SEEDS records, against K/f of the parameter.

    The sequence repeats over the record, so no window is needed.
    """
    power = np.zeros(WHOLE // 2 + 1)
    for seed in FLICKER_SEEDS:
        power += 2 * np.abs(np.fft.rfft(whole_flicker(seed))) ** 2 / WHOLE ** 2
    power /= len(FLICKER_SEEDS)
    frequency = np.fft.rfftfreq(WHOLE, 1 / model.SAMPLE_RATE)
    density = 25e-12 / math.log(model.BAND_HZ / model.FLICKER_HZ)
    expected = np.zeros_like(power)
    expected[1:] = density * frequency[1] / frequency[1:]
    return frequency, power, expected


def test_flicker_reaches_the_lowest_bins(flicker_power):
    # 128 bins of unit mean each, so the mean scatters by about 9 %. Blocks of
    # NOISE_BLOCK samples leave bins 1 to 3 of this record nearly empty.
    frequency, power, expected = flicker_power
    assert frequency[1] == pytest.approx(model.SAMPLE_RATE / WHOLE)
    assert np.mean(power[1:9] / expected[1:9]) == pytest.approx(1.0, abs=0.3)
    assert np.all(power[1:4] / expected[1:4] > 0.2)


def test_flicker_falls_as_one_over_f(flicker_power):
    # slope of the log power over the lowest 64 bins, about 0.05 of scatter
    frequency, power, _ = flicker_power
    slope = np.polyfit(np.log(frequency[1:65]), np.log(power[1:65]), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.15)


def test_flicker_in_band_matches_its_parameter(flicker_power):
    # the bins from 1 Hz to the band edge, which start at 1.95 Hz here, hold
    # 2.7 % less rms than the integral from 1 Hz
    frequency, power, _ = flicker_power
    band = (frequency >= model.FLICKER_HZ) & (frequency <= model.BAND_HZ)
    assert math.sqrt(power[band].sum()) * 1e6 == pytest.approx(5.0, rel=0.08)


def test_long_run_makes_one_block():
    modulator = Modulator(ideal_parameters() | {"noise_flicker_uvrms": 5.0})
    modulator.run(np.zeros(model.NOISE_BLOCK + 1000))
    assert modulator.noise_left.size == model.NOISE_BLOCK + 1000
    modulator.step(0.0)
    assert modulator.noise_left.size == model.NOISE_BLOCK


def test_short_run_draws_the_same_blocks():
    # the blocks of NOISE_BLOCK samples as drawn before whole-record flicker
    parameters = ideal_parameters() | {"noise_white_uvrms": 10.0, "noise_flicker_uvrms": 5.0}
    rng = np.random.default_rng(7)
    expected = []
    for _ in range(2):
        white = rng.standard_normal(model.NOISE_BLOCK) * 10.0 * 1e-6 * math.sqrt(model.OSR)
        expected.extend((white + model.flicker_noise(rng, model.NOISE_BLOCK, 5.0 * 1e-6)).tolist())
    modulator = Modulator(parameters, seed=7)
    modulator.fit_noise(model.NOISE_BLOCK)
    assert [modulator.next_noise() for _ in range(model.NOISE_BLOCK + 100)] == expected[:model.NOISE_BLOCK + 100]


def test_short_run_matches_its_steps():
    parameters = ideal_parameters() | {"noise_white_uvrms": 10.0, "noise_flicker_uvrms": 5.0}
    inputs = model.sine(0.25, 67, 8192, LEAD)
    bits, _, _ = Modulator(parameters, seed=3).run(inputs)
    stepped = Modulator(parameters, seed=3)
    assert bits.tolist() == [stepped.step(value) for value in inputs.tolist()]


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


# ------------------------------------------------------------------------------
# loop checks that each catch a planted slip
# ------------------------------------------------------------------------------

def check_identity(module):
    # v is the output (±0.5 V), u the input, and e = v - y the quantizer
    # error, with y = u + 8·x1 + 16·x2 of the states that the comparator sees
    # in phase 1. The ideal loop gives v - u = e[n] - 2e[n-1] + e[n-2] exactly.
    modulator = module.Modulator(module.ideal_parameters(), noise=False)
    inputs = 0.3 * np.sin(2 * math.pi * 37 * np.arange(4096) / 4096)
    bits, x1, x2 = modulator.run(inputs)
    v = (2.0 * bits - 1) * 0.5
    x1_before = np.concatenate([[0.0], x1[:-1]])
    x2_before = np.concatenate([[0.0], x2[:-1]])
    e = v - (inputs + 8 * x1_before + 16 * x2_before)
    shaped = e - 2 * np.concatenate([[0.0], e[:-1]]) + np.concatenate([[0.0, 0.0], e[:-2]])
    assert np.max(np.abs((v - inputs) - shaped)) < 1e-12


def check_first_leak(module):
    # A = 100 and Cs1/Ci1 = 1/4: x1 keeps p = 1.01/1.0125 of itself a cycle
    parameters = module.ideal_parameters() | {"ota1_gain_db": 40.0}
    modulator = module.Modulator(parameters, noise=False)
    modulator.cal = 1
    modulator.x1 = 0.2
    assert modulator.step(0.0) == 1
    pole, _ = module.leaky_integrator(40.0, 2.5, 10.0, 0.0)
    assert pole == pytest.approx(1.01 / 1.0125, rel=1e-12)
    assert modulator.x1 == pytest.approx(pole * 0.2 + 0.25 * (0.0 - 0.5), rel=1e-12)


def check_trim_scaling(module):
    # Code 0 adds bit 5 (0.8896 pF) to the summing node, so the first loop's
    # feedback and crossover fall by 12.5/13.3896, and the trim adds -16 mV.
    parameters = module.ideal_parameters() | {"ota1_crossover_mhz": 1.0}
    modulator = module.Modulator(parameters, noise=False)
    modulator.cal = 1
    modulator.code = 0
    assert modulator.step(0.0) == 0
    tau = 1 / (2 * math.pi * 1e6 * 12.5 / 13.3896)
    assert modulator.x1 == pytest.approx(0.25 * (-0.016 + 0.5) * (1 - math.exp(-949.5e-9 / tau)), rel=1e-12)


def check_second_settling(module):
    parameters = module.ideal_parameters() | {"ota2_crossover_mhz": 1.0}
    modulator = module.Modulator(parameters, noise=False)
    modulator.cal = 1
    modulator.x1 = 0.1
    modulator.step(0.0)
    tau = 1 / (2 * math.pi * 1e6)
    assert modulator.x2 == pytest.approx(0.25 * 0.1 * (1 - math.exp(-949.5e-9 / tau)), rel=1e-12)


CHECKS = {"identity": check_identity, "first_leak": check_first_leak, "trim_scaling": check_trim_scaling,
          "second_settling": check_second_settling}
SLIPS = {
    "model_int2_no_delay":    "identity",
    "model_leak_sign":        "first_leak",
    "model_leak_double":      "first_leak",
    "model_leak_removed":     "first_leak",
    "model_trim_feedback":    "trim_scaling",
    "model_tau2_double":      "second_settling",
}


def slipped(name, folder):
    """jerkfree/model.py with a slip patched in, imported from a copy in folder."""
    (folder / "jerkfree").mkdir(parents=True)
    shutil.copy(ROOT / "jerkfree" / "model.py", folder / "jerkfree" / "model.py")
    done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / f"{name}.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location(f"slipped_{name}", folder / "jerkfree" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("check", sorted(CHECKS))
def test_loop_check_holds(check):
    CHECKS[check](model)


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_loop_check_catches_its_slip(name, tmp_path):
    module = slipped(name, tmp_path)
    with pytest.raises(AssertionError):
        CHECKS[SLIPS[name]](module)


# ------------------------------------------------------------------------------
# conditions of use
# ------------------------------------------------------------------------------

SLOPED = {"swing_mv": [-200.0, 0.0, 200.0], "gain_db": [40.0, 60.0, 50.0]}


@pytest.mark.parametrize("table", [SLOPED, {"swing_mv": [-200.0, 0.0, 200.0], "gain_db": [50.0, 60.0, 40.0]}])
def test_swing_gain_takes_the_lower_polarity(table):
    assert model.swing_gain_db(table, 0.0) == pytest.approx(60.0)
    assert model.swing_gain_db(table, 100.0) == pytest.approx(50.0)
    assert model.swing_gain_db(table, -100.0) == pytest.approx(50.0)
    assert model.swing_gain_db(table, 50.0) == pytest.approx(55.0)
    assert model.swing_gain_db(table, 300.0) == pytest.approx(40.0)


def test_flat_swing_table_matches_a_fixed_gain():
    flat = {"swing_mv": [-300.0, 0.0, 300.0], "gain_db": [60.0, 60.0, 60.0]}
    fixed = ideal_parameters() | {"ota1_gain_db": 60.0, "ota2_gain_db": 60.0}
    tabled = fixed | {"ota1_swing_gain": flat, "ota2_swing_gain": flat}
    first = Modulator(fixed, noise=False).run(model.sine(0.25, 67, 4096))
    second = Modulator(tabled, noise=False).run(model.sine(0.25, 67, 4096))
    assert np.array_equal(first[0], second[0])
    assert np.max(np.abs(first[1] - second[1])) < 1e-12
    assert np.max(np.abs(first[2] - second[2])) < 1e-12


def test_compression_leaks_x1_at_its_swing():
    # x1 = 0.3 V is 150 mV a side, where the table gives 60 dB
    table = {"swing_mv": [-300.0, 0.0, 300.0], "gain_db": [40.0, 80.0, 40.0]}
    parameters = ideal_parameters() | {"ota1_swing_gain": table}
    modulator = Modulator(parameters, noise=False)
    modulator.cal = 1
    modulator.x1 = 0.3
    modulator.step(0.0)
    pole, gain = model.leaky_integrator(60.0, 2.5, 10.0, 0.0)
    assert modulator.x1 == pytest.approx(pole * 0.3 + 0.25 * gain / 0.25 * (0.0 - 0.5), rel=1e-12)
    assert 1 - pole == pytest.approx(0.25e-3, rel=0.01)


def test_compression_leaks_x2_at_its_swing():
    table = {"swing_mv": [-300.0, 0.0, 300.0], "gain_db": [20.0, 60.0, 20.0]}
    parameters = ideal_parameters() | {"ota2_swing_gain": table}
    modulator = Modulator(parameters, noise=False)
    modulator.cal = 1
    modulator.x1, modulator.x2 = 0.1, -0.3
    modulator.step(0.0)
    pole, gain = model.leaky_integrator(40.0, 0.25, 1.0, 0.0)
    assert modulator.x2 == pytest.approx(pole * -0.3 + gain * 0.1, rel=1e-12)


def test_limits_hold_each_side():
    # 50 mV a side is 0.1 V differential, -100 mV a side is -0.2 V
    parameters = ideal_parameters() | {"x1_limits_mv": [-100.0, 50.0], "x2_limits_mv": [-30.0, 20.0]}
    modulator = Modulator(parameters, noise=False)
    bits, x1, x2 = modulator.run(np.full(400, 0.6))
    assert x1.max() == pytest.approx(0.1, abs=1e-15)
    assert x2.max() == pytest.approx(0.04, abs=1e-15)
    bits, x1, x2 = modulator.run(np.full(400, -0.6))
    assert x1.min() == pytest.approx(-0.2, abs=1e-15)
    assert x2.min() == pytest.approx(-0.06, abs=1e-15)


def test_input_gain_error_shortens_the_sample():
    # at u = 0.3 V the error is 0.2 - 0.1·0.8 = 0.12, so Cs1 holds 0.264 V
    table = {"input_v": [-0.5, 0.5], "error": [0.2, 0.1]}
    modulator = Modulator(ideal_parameters() | {"input_gain_error": table}, noise=False)
    assert modulator.step(0.3) == 1
    assert modulator.x1 == pytest.approx(0.25 * (0.264 - 0.5), rel=1e-12)
    modulator = Modulator(ideal_parameters() | {"input_gain_error": table}, noise=False)
    assert modulator.step(-0.3) == 0
    assert modulator.x1 == pytest.approx(0.25 * (-0.3 * 0.82 + 0.5), rel=1e-12)


def test_cal_ignores_the_input_gain_error():
    table = {"input_v": [-0.5, 0.5], "error": [0.2, 0.1]}
    modulator = Modulator(ideal_parameters() | {"input_gain_error": table}, noise=False)
    modulator.cal = 1
    modulator.step(0.3)
    assert modulator.x1 == pytest.approx(0.25 * (0.0 - 0.5), rel=1e-12)


@pytest.mark.parametrize("name, value", [
    ("ota1_swing_gain", {"swing_mv": [-100.0, 0.0, 100.0]}),
    ("ota1_swing_gain", {"swing_mv": [-100.0, 0.0, 100.0], "gain_db": [50.0, 60.0]}),
    ("ota1_swing_gain", {"swing_mv": [-100.0, 100.0, 0.0], "gain_db": [50.0, 60.0, 50.0]}),
    ("ota2_swing_gain", {"swing_mv": [10.0, 50.0, 100.0], "gain_db": [50.0, 60.0, 50.0]}),
    ("ota2_swing_gain", {"swing_mv": [-100.0, 0.0, 100.0], "gain_db": [50.0, math.inf, 50.0]}),
    ("ota2_swing_gain", {"swing_mv": [-100.0, 0.0, 100.0], "gain_db": [50.0, "60", 50.0]}),
    ("ota2_swing_gain", [[-100.0, 50.0], [100.0, 50.0]]),
    ("x1_limits_mv", [100.0, -100.0]), ("x1_limits_mv", [0.0, 100.0]), ("x2_limits_mv", [-100.0]),
    ("x2_limits_mv", [-math.inf, 100.0]), ("x2_limits_mv", None),
    ("input_gain_error", {"input_v": [-0.5, 0.5], "error": [0.1, 1.0]}),
    ("input_gain_error", {"input_v": [-0.5, 0.5], "error": [0.1, float("nan")]}),
    ("input_gain_error", {"input_v": [0.5], "error": [0.1]}),
])
def test_garbled_condition_fails(name, value):
    with pytest.raises(ModelError):
        Modulator(ideal_parameters() | {name: value})
