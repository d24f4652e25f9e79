# ------------------------------------------------------------------------------
# test_rates.py    noise and response of the words at every rate
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from jerkfree import model, rates
from jerkfree.decimator import RATES, decimate
from jerkfree.rates import RatesError

WORDS = 4


def pattern_stream(pattern, rate, words=WORDS):
    length = (rates.WITHHELD + words) * rate
    return (pattern * (length // len(pattern)))[:length]


# ------------------------------------------------------------------------------
# word scale and exact words
# ------------------------------------------------------------------------------

def test_word_step_at_the_input():
    for rate in RATES[:-1]:
        assert rates.volts_per_word(rate) == 2.0 ** -24
    assert rates.volts_per_word(51200) == pytest.approx(2.0 ** 23 / 51200 ** 3, rel=1e-12)


@pytest.mark.parametrize("rate", RATES)
@pytest.mark.parametrize("pattern, volts", [([1, 1, 1, 0], 0.25), ([0, 0, 0, 1], -0.25), ([1, 0], 0.0)])
def test_dc_stream_gives_its_exact_word(rate, pattern, volts):
    # a pattern of period 4 fills every boxcar of R with exactly its density
    expected = round(volts / rates.volts_per_word(rate))
    words = decimate(pattern_stream(pattern, rate), rate)
    assert words == [expected] * WORDS
    figures = rates.noise_figures(words, rate)
    assert figures["noise_lsb"] == 0 and figures["noise_uv"] == 0
    assert figures["mean_lsb"] == expected
    assert figures["offset_uv"] == pytest.approx(volts * 1e6, abs=1e-6)
    assert figures["effective_bits"] == math.inf


def test_noiseless_model_at_zero_gives_zero_words():
    parameters = model.ideal_parameters()
    inputs = np.zeros(rates.record_length(64, 32))
    words = decimate(rates.stream(parameters, 32, inputs), 64)
    figures = rates.noise_figures(words, 64)
    assert len(words) == 32
    assert figures["mean_lsb"] == 0 and figures["noise_lsb"] == 0


def test_noise_figures_of_known_words():
    # +-100 steps about 1000, so 100 steps rms
    words = [900, 1100] * 64
    figures = rates.noise_figures(words, 64)
    assert figures["mean_lsb"] == pytest.approx(1000)
    assert figures["noise_lsb"] == pytest.approx(100)
    assert figures["noise_uv"] == pytest.approx(100 * 2 ** -24 * 1e6)
    assert figures["offset_uv"] == pytest.approx(1000 * 2 ** -24 * 1e6)
    assert figures["effective_bits"] == pytest.approx(24 - math.log2(100))
    assert figures["noise_free_bits"] == pytest.approx(24 - math.log2(660))


def test_white_noise_through_the_words():
    # white input noise over the Nyquist band, s^2 a sample, leaves
    # s^2 * sum(h^2) / sum(h)^2 in each word; 128 words scatter by about 6 %
    rate, white_uv = 512, 20.0
    parameters = model.ideal_parameters() | {"noise_white_uvrms": white_uv}
    words = decimate(rates.stream(parameters, 32, np.zeros(rates.record_length(rate))), rate)
    taps = rates.impulse_response(rate).astype(float)
    expected = white_uv * math.sqrt(model.OSR) * math.sqrt(np.sum(taps ** 2)) / taps.sum()
    assert rates.noise_figures(words, rate)["noise_uv"] == pytest.approx(expected, rel=0.15)


# ------------------------------------------------------------------------------
# SNR of the words
# ------------------------------------------------------------------------------

def tone_words(snr, tone_bin=331, length=4096, harmonics=(), seed=4):
    rng = np.random.default_rng(seed)
    index = np.arange(length)
    amplitude = 1e6
    words = amplitude * np.sin(2 * math.pi * tone_bin * index / length + 0.7)
    for order, level_dbc in harmonics:
        words += amplitude * 10 ** (level_dbc / 20) * np.sin(2 * math.pi * order * tone_bin * index / length)
    return words + rng.standard_normal(length) * amplitude / math.sqrt(2) / 10 ** (snr / 20)


@pytest.mark.parametrize("snr", [40.0, 60.0, 80.0])
def test_snr_of_a_sine_in_white_noise(snr):
    # about 2000 bins of noise, so 0.1 dB of scatter
    assert rates.snr_db(tone_words(snr), 331) == pytest.approx(snr, abs=0.3)


@pytest.mark.parametrize("tone_bin", [331, 1001])
def test_snr_leaves_out_harmonics_two_and_three(tone_bin):
    # at bin 1001 the third harmonic folds back to bin 1093
    words = tone_words(70.0, tone_bin, harmonics=((2, -60.0), (3, -55.0)))
    assert rates.snr_db(words, tone_bin) == pytest.approx(70.0, abs=0.3)


def test_snr_counts_a_fourth_harmonic():
    words = tone_words(90.0, harmonics=((4, -60.0),))
    assert rates.snr_db(words, 331) == pytest.approx(60.0, abs=0.5)


def test_snr_of_noise_that_falls_across_the_band():
    # White noise through a sinc3 of R = 16, 128 words a record as in the
    # table. The noise falls towards the band edge, where a mean over the bins
    # clear of the tone and its harmonics would read about 2.3 dB high. The
    # mean noise of 64 records scatters by about 0.1 dB.
    taps = rates.impulse_response(16) / 16 ** 3
    shares = []
    for seed in range(64):
        white = np.random.default_rng(seed).standard_normal(130 * 16)
        noise = np.convolve(white, taps, mode="valid")[::16][:128]
        words = 1e3 * np.sin(2 * math.pi * 11 * np.arange(128) / 128 + 0.3) + noise
        shares.append(10 ** (-rates.snr_db(words, 11) / 10))
    expected = 10 * math.log10(1e6 / 2 / np.sum(taps ** 2))
    assert -10 * math.log10(np.mean(shares)) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("tone_bin, length", [(0, 4096), (2048, 4096), (1024, 4096), (3000, 4096), (3, 16)])
def test_snr_needs_tones_apart_inside_the_band(tone_bin, length):
    # bin 1024 of 4096 has its third harmonic folded back onto itself
    with pytest.raises(RatesError):
        rates.snr_db(tone_words(60.0, tone_bin=tone_bin, length=length), tone_bin)


def test_snr_refuses_garbled_words():
    with pytest.raises(RatesError):
        rates.snr_db(np.full(4096, np.nan), 331)
    with pytest.raises(RatesError):
        rates.snr_db(np.zeros(4096), 331)


# ------------------------------------------------------------------------------
# filter response
# ------------------------------------------------------------------------------

def test_droop_at_the_band_edge_of_r_128():
    assert rates.response_db(128, model.SAMPLE_RATE / 256) == pytest.approx(-11.77, abs=0.02)


@pytest.mark.parametrize("rate", RATES)
def test_response_matches_the_closed_form(rate):
    for share in (0.05, 0.25, 0.5):
        frequency = share * model.SAMPLE_RATE / rate
        angle = math.pi * frequency / model.SAMPLE_RATE
        closed = 60 * math.log10(abs(math.sin(rate * angle) / (rate * math.sin(angle))))
        assert rates.response_db(rate, frequency) == pytest.approx(closed, abs=1e-6)


def test_corner_of_the_sinc3():
    # sinc(x)^3 = 1/sqrt(2) at x = 0.2615 of the word rate
    for rate in (64, 1024):
        assert rates.corner_hz(rate) * rate / model.SAMPLE_RATE == pytest.approx(0.2615, abs=2e-4)


def test_taps_match_the_decimator():
    # One +1 among -1 samples moves each later sum by twice a tap, and a word
    # at R = 64 is exactly 32 times its sum. Words 0 to 2 cover the first
    # samples after the three withheld.
    rate = 64
    taps = rates.impulse_response(rate)
    assert taps.size == 3 * rate - 2 and taps.sum() == rate ** 3
    length = 10 * rate
    quiet = decimate([0] * length, rate)
    found = {}
    for position in range(3 * rate, 4 * rate):
        bits = [0] * length
        bits[position] = 1
        for output, (moved, still) in enumerate(zip(decimate(bits, rate), quiet)):
            index = (output + rates.WITHHELD + 1) * rate - 1 - position
            if 0 <= index < taps.size:
                found[index] = (moved - still) // (2 * 32)
    assert sorted(found) == list(range(taps.size))
    assert [found[index] for index in range(taps.size)] == taps.tolist()


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------

def test_parameters_of_a_run_folder(tmp_path):
    (tmp_path / rates.PARAMETER_FILE).write_text(json.dumps(model.ideal_parameters() | {"ota1_gain_db": 70.0}))
    assert rates.load_parameters(tmp_path)["ota1_gain_db"] == 70.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RatesError):
        rates.load_parameters(tmp_path)
    assert rates.main([str(tmp_path), "--rates", "64"]) == 1


@pytest.mark.parametrize("text", ["{\"a1\": 0.25", "", "[1, 2]", json.dumps({"a1": 0.25})])
def test_garbled_parameter_file_fails(tmp_path, text):
    (tmp_path / rates.PARAMETER_FILE).write_text(text)
    with pytest.raises(RatesError):
        rates.load_parameters(tmp_path)
    assert rates.main([str(tmp_path), "--rates", "64"]) == 1


def test_garbled_value_fails(tmp_path):
    parameters = model.ideal_parameters() | {"noise_white_uvrms": "ten"}
    (tmp_path / rates.PARAMETER_FILE).write_text(json.dumps(parameters))
    assert rates.main([str(tmp_path), "--rates", "64"]) == 1


# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------

def row(rate, snr):
    figures = {key: 1.0 for _, key in rates.COLUMNS}
    figures.update({"rate": rate, "words": 128, "samples": 4000, "snr_db": snr})
    return figures


def test_table_keeps_each_figure_with_its_rate():
    rows = [row(64, 71.5), row(512, 94.5), row(51200, 101.25)]
    forward = rates.table(rows)
    assert rates.table(rows[::-1]) == forward
    lines = forward.splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["64", "512", "51200"]
    snr = [title for title, _ in rates.COLUMNS].index("SNR (dB)") + 1
    assert [line.split("|")[snr].strip() for line in lines[2:]] == ["71.5", "94.5", "101.2"]
    assert len({len(line) for line in lines}) == 1


def test_table_refuses_a_missing_or_garbled_figure():
    broken = row(64, 70.0)
    del broken["noise_uv"]
    with pytest.raises(RatesError):
        rates.table([broken])
    with pytest.raises(RatesError):
        rates.table([row(64, math.nan)])
    with pytest.raises(RatesError):
        rates.table([row(64, 70.0), row(64, 71.0)])
    with pytest.raises(RatesError):
        rates.table([row(100, 70.0)])


def test_main_writes_the_table(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / rates.PARAMETER_FILE).write_text(json.dumps(model.ideal_parameters()))
    out = tmp_path / "rates" / "rates.md"
    assert rates.main([str(folder), "--out", str(out), "--rates", "128", "64"]) == 0
    text = out.read_text()
    assert capsys.readouterr().out == text
    first, blank, header, rule, *body = text.splitlines()
    assert str(folder) in first and "seed 1" in first and blank == ""
    assert [line.split("|")[1].strip() for line in body] == ["64", "128"]
