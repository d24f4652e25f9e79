# ------------------------------------------------------------------------------
# test_decimator.py    sinc3 reference and sdm_dec in Icarus
# ------------------------------------------------------------------------------

import random
import shutil
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from jerkfree import decimator
from jerkfree.decimator import (RATES, TOP, Cic, Decimator, DecimatorError, decimate, icarus_words, signed_word,
                                stream_lines, sums, word)

FIVE_EIGHTHS = [1, 1, 0, 1, 0, 1, 1, 0]
TEST_CASES = Path(__file__).resolve().parent / "cases" / "decimator"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


def direct_sums(bits, rate):
    """Sums from the sinc3 kernel itself, sample by sample, without integrators."""
    kernel = np.convolve(np.convolve(np.ones(rate, dtype=np.int64), np.ones(rate, dtype=np.int64)),
                         np.ones(rate, dtype=np.int64))
    values = np.concatenate([np.zeros(len(kernel), dtype=np.int64), 2 * np.asarray(bits, dtype=np.int64) - 1])
    found = []
    for end in range(len(kernel) + rate, len(values) + 1, rate):
        found.append(int(np.dot(kernel[::-1], values[end - len(kernel):end])))
    return found


# ------------------------------------------------------------------------------
# known answers, each taking the sums function under test
# ------------------------------------------------------------------------------

def check_five_eighths(sums_of):
    for rate in RATES:
        bits = FIVE_EIGHTHS * (5 * rate // 8)
        words = [word(total, rate) for total in sums_of(bits, rate)[3:]]
        settled = 2 ** 21 if rate != 51200 else 2_000_000
        assert words == [settled] * 2, rate


def check_full_scale(sums_of):
    for rate in RATES:
        top, bottom = (TOP, -2 ** 23) if rate != 51200 else (8_000_000, -8_000_000)
        assert [word(total, rate) for total in sums_of([1] * 4 * rate, rate)[3:]] == [top], rate
        assert [word(total, rate) for total in sums_of([0] * 4 * rate, rate)[3:]] == [bottom], rate


def check_kernel(sums_of):
    generator = random.Random(5)
    for rate in (64, 256):
        bits = [int(generator.random() < 0.7) for _ in range(9 * rate)]
        assert sums_of(bits, rate)[3:] == direct_sums(bits, rate)[3:], rate


KNOWN_ANSWERS = (check_five_eighths, check_full_scale, check_kernel)


@pytest.mark.parametrize("check", KNOWN_ANSWERS)
def test_known_answers(check):
    check(sums)


def narrow(bits, rate):
    """Every register one bit short of holding +R^3."""
    return sums(bits, rate, width=(rate ** 3).bit_length())


@pytest.mark.parametrize("slip, caught_by", [(partial(sums, differential_delay=2), check_five_eighths),
                                             (partial(sums, differential_delay=2), check_kernel),
                                             (narrow, check_full_scale)])
def test_slips_fail_the_known_answers(slip, caught_by):
    with pytest.raises((AssertionError, DecimatorError)):
        caught_by(slip)


def test_narrow_integrator_reads_plus_full_scale_as_minus():
    assert sums([1] * 4 * 64, 64, width=19)[3] == -2 ** 18
    assert sums([1] * 4 * 64, 64, width=20)[3] == 2 ** 18


def test_decimate_gives_every_word_after_three():
    assert decimate([1] * (7 * 128 + 127), 128) == [TOP] * 4
    assert decimate([1] * (3 * 128), 128) == []
    assert decimate(FIVE_EIGHTHS * (6 * 64 // 8), 64) == [2 ** 21] * 3


# ------------------------------------------------------------------------------
# word
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("total, rate, expected", [
    (2 ** 18, 64, TOP), (-2 ** 18, 64, -2 ** 23), (1, 64, 32), (-1, 64, -32), (3, 128, 12),
    (2 ** 24, 256, 2 ** 23 - 1), (-2 ** 24, 256, -2 ** 23), (-1, 256, -1), (1, 256, 0),
    (2 ** 36, 4096, TOP), (-2 ** 36, 4096, -2 ** 23), (2 ** 13, 4096, 1), (2 ** 13 - 1, 4096, 0),
    (-1, 4096, -1), (-2 ** 13, 4096, -1), (-2 ** 13 - 1, 4096, -2),
    (51200 ** 3, 51200, 8_000_000), (-51200 ** 3, 51200, -8_000_000), (2 ** 24, 51200, 1),
    (2 ** 24 - 1, 51200, 0), (-1, 51200, -1),
])
def test_word_scaling_at_both_ends(total, rate, expected):
    assert word(total, rate) == expected


@pytest.mark.parametrize("total, rate", [(2 ** 18 + 1, 64), (-2 ** 18 - 1, 64), (0, 100), (0, 64.0), (1.0, 64),
                                         (None, 64), (True, 64), (0, True)])
def test_word_outside_its_range_fails(total, rate):
    with pytest.raises(DecimatorError):
        word(total, rate)


@pytest.mark.parametrize("bits", [[1, 2, 0], [1, None], [0.5], ["1"]])
def test_garbled_bits_fail(bits):
    with pytest.raises(DecimatorError):
        decimate(bits * 64, 64)


# ------------------------------------------------------------------------------
# wrap-around
# ------------------------------------------------------------------------------

def test_wrapped_sums_equal_unbounded_sums():
    generator = random.Random(3)
    bits = [int(generator.random() < 0.93) for _ in range(5 * 51200)]
    unbounded = Cic(51200, width=None)
    found = [total for total in map(unbounded.push, bits) if total is not None]
    # the third integrator has passed 2^47 many times over
    assert unbounded.integrators[2] > 2 ** 51
    assert sums(bits, 51200) == found
    assert sums([1] * 6 * 4096, 4096) == sums([1] * 6 * 4096, 4096, width=None)


# ------------------------------------------------------------------------------
# cycle-level model
# ------------------------------------------------------------------------------

def run_edges(model, inputs):
    """DRDY edges and words for (rstn, ready, rate_code, d) at each edge."""
    found = []
    for edge, pins in enumerate(inputs):
        dout, drdy = model.edge(*pins)
        if drdy:
            found.append((edge, signed_word(dout)))
    return found


def test_first_word_comes_four_periods_after_release():
    generator = random.Random(8)
    bits = [generator.getrandbits(1) for _ in range(6 * 128)]
    inputs = [(1, 1, 1, 0)] * 2 + [(1, 1, 1, bit) for bit in bits]
    found = run_edges(Decimator(), inputs)
    # two edges in the synchroniser, then a sample on every edge
    assert [edge for edge, _ in found] == [2 + 4 * 128 - 1, 2 + 5 * 128 - 1, 2 + 6 * 128 - 1]
    assert [value for _, value in found] == decimate(bits, 128)


@pytest.mark.parametrize("restart", ["rate", "ready", "reset"])
def test_restart_withholds_three_words(restart):
    generator = random.Random(4)
    model = Decimator()
    before = [(1, 1, 0, generator.getrandbits(1)) for _ in range(2 + 6 * 64 + 10)]
    assert len(run_edges(model, before)) == 3
    if restart == "rate":
        # the edge that sees the new RATE only clears the filter
        change = [(1, 1, 1, 1)]
        code = 1
    elif restart == "ready":
        change = [(1, 0, 0, 1)] * 5
        code = 0
    else:
        change = [(0, 1, 0, 1)] * 3 + [(1, 1, 0, 1)] * 2
        code = 0
    assert run_edges(model, change) == []
    assert model.dout == 0
    bits = [generator.getrandbits(1) for _ in range(5 * RATES[code])]
    found = run_edges(model, [(1, 1, code, bit) for bit in bits])
    assert [edge for edge, _ in found] == [4 * RATES[code] - 1, 5 * RATES[code] - 1]
    assert [value for _, value in found] == decimate(bits, RATES[code])


def test_rate_set_during_reset_costs_no_edge():
    bits = [1] * (4 * 256)
    found = run_edges(Decimator(), [(0, 1, 2, 0)] + [(1, 1, 2, 0)] * 2 + [(1, 1, 2, bit) for bit in bits])
    assert found == [(3 + 4 * 256 - 1, TOP)]


def test_cycle_model_rejects_garbled_pins():
    model = Decimator()
    with pytest.raises(DecimatorError):
        model.edge(1, 1, 8, 0)
    with pytest.raises(DecimatorError):
        model.edge(1, None, 0, 0)


# ------------------------------------------------------------------------------
# sdm_dec in Icarus
# ------------------------------------------------------------------------------

@needs_icarus
def test_icarus_words_equal_the_reference(tmp_path):
    generator = random.Random(12)
    bits = [int(generator.random() < 0.6) for _ in range(9 * 64 + 40)]
    words = icarus_words(bits, 0, tmp_path / "random")
    assert words == decimate(bits, 64) and len(words) == 6
    assert icarus_words([0] * 4 * 256, 2, tmp_path / "zeros") == [-2 ** 23]


@needs_icarus
def test_icarus_words_of_a_broken_rtl_fail(tmp_path, monkeypatch):
    broken = tmp_path / "sdm_dec.sv"
    broken.write_text(decimator.RTL.read_text().replace("endmodule", "endmodul"))
    monkeypatch.setattr(decimator, "RTL", broken)
    with pytest.raises(DecimatorError):
        icarus_words([1] * 300, 0, tmp_path / "run")


@needs_icarus
def test_icarus_words_with_unknown_outputs_fail(tmp_path, monkeypatch):
    floating = tmp_path / "sdm_dec.sv"
    text = decimator.RTL.read_text()
    assert "DRDY <= 1'b1;" in text
    floating.write_text(text.replace("DRDY <= 1'b1;", "DRDY <= 1'bx;"))
    monkeypatch.setattr(decimator, "RTL", floating)
    with pytest.raises(DecimatorError):
        icarus_words([1] * 300, 0, tmp_path / "run")


@pytest.mark.parametrize("bits, code", [([], 0), ([1, 2], 0), ([1, 0.0], 0), ([1, 0], 8), ([1, 0], -1)])
def test_icarus_words_of_garbled_input_fail(tmp_path, bits, code):
    with pytest.raises(DecimatorError):
        icarus_words(bits, code, tmp_path)


def test_stream_log_is_read_strictly():
    text = (TEST_CASES / "stream.log").read_text()
    assert stream_lines(text, 616) == [123456, -8388608, 8388607]
    for garbled in (text.replace("word 123456", "word 12x456"), text.replace("samples = 616", "samples = 615"),
                    text + "unknown DOUT 0000000000000000000000x DRDY 1 at 100\n",
                    text.replace("samples = 616\n", ""), text + "samples = 616\n",
                    text.replace("word 8388607", "word 8388608")):
        with pytest.raises(DecimatorError):
            stream_lines(garbled, 616)
