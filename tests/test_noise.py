# ------------------------------------------------------------------------------
# test_noise.py    noise terms of the first integrator estimate
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from jerkfree import noise

HOT = 85.0
KT_HOT = noise.BOLTZMANN * (HOT + 273.15)
CASES = Path(__file__).parent / "cases" / "noise"
KIT = CASES / "kit" / "cornerCAP.lib"

# cap_cmim at 85 C, 1.5 fF/um2 and 40 aF/um, as ngspice evaluates the kit's model
DRIFT = 1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2


def typical():
    return noise.kit_capacitors(f".lib {KIT} cap_typ\n", "")


# kT/C terms

def test_sampling_term_of_cs1():
    # 2kT/Cs1 over the OSR: half the two-phase figure of 7.9 uV
    value = math.sqrt(noise.sampling_variance(HOT, 2.5e-12)) * 1e6
    assert value == pytest.approx(7.86 / math.sqrt(2), rel=0.01)


def test_carried_capacitors_add_their_own_ktc():
    trim = 32 * 27.8e-15
    added = noise.sampling_variance(HOT, 2.5e-12, trim) - noise.sampling_variance(HOT, 2.5e-12)
    assert math.sqrt(added) * 1e6 == pytest.approx(4.69 / math.sqrt(2), rel=0.01)


def test_sampling_term_falls_with_capacitance():
    small, large = (noise.sampling_variance(HOT, c) for c in (1.25e-12, 2.5e-12))
    assert small == pytest.approx(2 * large)


# spectra

def sweep(points=20):
    return np.logspace(0, 10, 10 * points + 1)


def test_rc_gives_ktc_over_the_osr():
    resistance, capacitance = 1e3, 1e-12
    frequency = sweep(50)
    density = 4 * KT_HOT * resistance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    expected = KT_HOT / capacitance / noise.OSR
    assert noise.sampled_white_variance(frequency, density) == pytest.approx(expected, rel=0.02)


def test_sampled_term_follows_the_bandwidth():
    frequency = sweep(50)
    narrow, wide = (1e-16 / (1 + (frequency / pole) ** 2) for pole in (1e6, 2e6))
    ratio = noise.sampled_white_variance(frequency, wide) / noise.sampled_white_variance(frequency, narrow)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_sweep_short_of_10_ghz_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(noise.NoiseError, match="short of"):
        noise.sampled_white_variance(frequency, np.full_like(frequency, 1e-17))


def test_tail_share_of_a_flat_spectrum():
    frequency = sweep(50)
    share = noise.tail_share(frequency, np.full_like(frequency, 1e-17))
    assert share == pytest.approx(0.9, rel=0.01)


def test_flicker_excess_in_band():
    frequency = sweep(40)
    density = 1e-12 / frequency + 1e-17
    expected = 1e-12 * math.log(noise.BAND[1] / noise.BAND[0])
    assert noise.flicker_variance(frequency, density) == pytest.approx(expected, rel=0.02)


def test_flicker_scales_with_the_carried_charge():
    frequency = sweep(40)
    alone = noise.flicker_variance(frequency, 1e-12 / frequency + 1e-17)
    trimmed = noise.flicker_variance(frequency, 1.36 ** 2 * 1e-12 / frequency + 1e-17)
    assert math.sqrt(trimmed / alone) == pytest.approx(1.36, rel=0.01)


def test_white_input_has_no_flicker():
    frequency = sweep()
    assert noise.flicker_variance(frequency, np.full_like(frequency, 1e-17)) == pytest.approx(0.0, abs=1e-30)


# spectrum files

def write_spectrum(path, rows):
    path.write_text("frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    return path


def test_spectrum_file_is_read_as_power(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [f"{10.0 ** k} 2e-8" for k in range(12)])
    frequency, density = noise.read_spectrum(path)
    assert frequency[-1] == pytest.approx(1e11)
    assert density == pytest.approx(np.full(12, 4e-16))


def test_spectrum_file_missing(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "none.txt")


def test_spectrum_file_garbled(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [f"{10.0 ** k} 1e-8 2e-8" for k in range(12)])
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.read_spectrum(path)


def test_spectrum_with_words_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [f"{10.0 ** k} nan" for k in range(11)] + ["1e11 overflow"])
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_spectrum_of_zeros_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [f"{10.0 ** k} 0" for k in range(12)])
    with pytest.raises(noise.NoiseError, match="not a noise spectrum"):
        noise.read_spectrum(path)


def test_short_spectrum_fails():
    frequency = np.array([1.0, 10.0])
    with pytest.raises(noise.NoiseError):
        noise.flicker_variance(frequency, np.array([1e-12, 1e-13]))


# kit

def test_kit_terms_of_each_corner():
    worst = noise.kit_capacitors(f".lib {KIT} cap_wcs\n", "")
    assert worst["area"] == pytest.approx(1.65e-15)
    assert worst["cpara"] == pytest.approx(1.1)
    assert worst["perimeter"] == pytest.approx(40e-18)
    assert typical()["area"] == pytest.approx(1.5e-15)


def test_kit_without_model_or_section_fails():
    with pytest.raises(noise.NoiseError, match="no model file"):
        noise.kit_capacitors(f".lib {KIT} cap_bare\n", "")
    with pytest.raises(noise.NoiseError):
        noise.kit_capacitors(".lib other.lib x\n", "")


def test_mim_matches_ngspice():
    # ngspice gives 2.749734 pF for w = l = 40.77 um at cap_wcs and 85 C
    worst = noise.kit_capacitors(f".lib {KIT} cap_wcs\n", "")
    assert noise.mim_capacitance(40.77, 40.77, worst, HOT) == pytest.approx(2.749734e-12, rel=1e-5)


# capacitors by net

def test_unit_arrays_sum_between_the_plates():
    kit = typical()
    netlist = (CASES / "units.spice").read_text()
    found = noise.capacitors(netlist, "int1_sc", kit, HOT)
    unit = 603.2e-15 * DRIFT
    assert noise.capacitance_between(found, "TOPP", "BOTP") == pytest.approx(4 * unit, rel=1e-6)
    # two units drawn flat and two inside a nested pair of 10 um halves
    assert noise.capacitance_between(found, "topn", "botn") == pytest.approx(2 * unit + 4 * 151.6e-15 * DRIFT, rel=1e-6)
    assert noise.capacitance_on(found, "topp", besides=["botp"]) == pytest.approx(10e-15)


def test_probe_weights_of_the_active_bits():
    kit = typical()
    cells = noise.subcircuits((CASES / "units.spice").read_text())
    int1_caps = noise.capacitors(cells, "int1_sc", kit, HOT)
    trim_caps = noise.capacitors(cells, "trim", kit, HOT)
    sampling, weights, carried = noise.probe_weights(int1_caps, trim_caps, (1,))
    unit, trim = 603.2e-15 * DRIFT, 24.64e-15 * DRIFT
    assert sampling["p"] == pytest.approx(4 * unit, rel=1e-6)
    assert weights["ktp1"] == pytest.approx(2 * trim / (4 * unit), rel=1e-6)
    assert weights["ktp0"] == 0.0
    assert weights["kwp"] == pytest.approx(10e-15 / (4 * unit), rel=1e-6)
    assert weights["kwtp"] == pytest.approx(20e-15 / (4 * unit), rel=1e-6)
    assert carried["p"] == pytest.approx(30e-15 + 2 * trim, rel=1e-6)


def test_extracted_netlist():
    kit = typical()
    found = noise.capacitors((CASES / "extracted.spice").read_text(), "int1_sc", kit, HOT)
    core = 2406.4e-15 * DRIFT
    assert noise.capacitance_between(found, "topp", "botp") == pytest.approx(core + 2.5e-15, rel=1e-6)
    assert noise.capacitance_on(found, "topp", besides=["botp"]) == pytest.approx(9e-15)
    assert noise.capacitance_on(found, "topn", besides=["botn"]) == pytest.approx(9e-15)


def test_missing_sampling_capacitor_fails():
    kit = typical()
    netlist = (CASES / "extracted.spice").read_text()
    netlist = "\n".join(line for line in netlist.splitlines() if not line.startswith(("X1 ", "C4 ")))
    cells = noise.subcircuits(netlist + (CASES / "units.spice").read_text().split(".ends int1_sc", 1)[1])
    int1_caps = noise.capacitors(cells, "int1_sc", kit, HOT)
    trim_caps = noise.capacitors(cells, "trim", kit, HOT)
    with pytest.raises(noise.NoiseError, match="TOPN and BOTN"):
        noise.probe_weights(int1_caps, trim_caps, ())


def test_missing_trim_bit_fails():
    kit = typical()
    netlist = (CASES / "units.spice").read_text().replace("XCP2_0 ", "* XCP2_0 ")
    cells = noise.subcircuits(netlist)
    with pytest.raises(noise.NoiseError, match="UTP2 and UBP2"):
        noise.probe_weights(noise.capacitors(cells, "int1_sc", kit, HOT), noise.capacitors(cells, "trim", kit, HOT), ())


def test_missing_subcircuit_fails():
    with pytest.raises(noise.NoiseError, match="no subcircuit trim"):
        noise.capacitors((CASES / "extracted.spice").read_text(), "trim", typical(), HOT)


def test_capacitor_without_value_fails():
    netlist = ".subckt int1_sc a b\nC1 TOPP BOTP\n.ends int1_sc\n"
    with pytest.raises(noise.NoiseError):
        noise.capacitors(netlist, "int1_sc", typical(), HOT)
    netlist = ".subckt int1_sc a b\nXC1 TOPP BOTP cap_cmim w={wunit} l=20u\n.ends int1_sc\n"
    with pytest.raises(noise.NoiseError):
        noise.capacitors(netlist, "int1_sc", typical(), HOT)
