import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import DataError  # noqa: E402
from dasla_meas.response import (bandwidth, fit_two_poles, gain_at, limit_amplitude,  # noqa: E402
                                 phase_margin, two_pole_bandwidth, two_pole_response, white_equivalent)

FREQ = np.geomspace(1e6, 20e9, 600)


# BANDWIDTH

def test_bandwidth_of_one_pole():
    response = 50 / (1 + 1j * FREQ / 2e9)
    assert bandwidth(FREQ, response) == pytest.approx(2e9, rel=0.005)


def test_two_pole_bandwidth_of_equal_poles():
    # Equal poles: f3 = fp sqrt(sqrt(2) - 1)
    assert two_pole_bandwidth(3e9, 3e9) == pytest.approx(3e9 * 0.643594, rel=1e-5)


def test_two_pole_bandwidth_tends_to_the_lower_pole():
    assert two_pole_bandwidth(1e9, 1e12) == pytest.approx(1e9, rel=1e-5)
    assert two_pole_bandwidth(1e12, 1e9) == pytest.approx(1e9, rel=1e-5)


def test_bandwidth_agrees_with_the_formula():
    response = two_pole_response(FREQ, 120, 2e9, 5e9)
    assert bandwidth(FREQ, response) == pytest.approx(two_pole_bandwidth(2e9, 5e9), rel=0.005)


def test_bandwidth_needs_a_fall():
    with pytest.raises(DataError, match="never falls"):
        bandwidth(FREQ, np.full(FREQ.size, 10.0 + 0j))


def test_gain_at_reference():
    response = two_pole_response(FREQ, 120, 2e9, 5e9)
    assert gain_at(FREQ, response, 1e7) == pytest.approx(120, rel=1e-3)
    with pytest.raises(DataError, match="outside the sweep"):
        gain_at(FREQ, response, 1e3)


# TWO-POLE FIT

@pytest.mark.parametrize("poles", [(2e9, 5e9), (5e9, 2e9)])
def test_fit_recovers_two_poles_in_order(poles):
    gain, fp1, fp2 = fit_two_poles(FREQ, two_pole_response(FREQ, 100, *poles))
    assert gain == pytest.approx(100, rel=1e-3)
    assert fp1 == pytest.approx(2e9, rel=0.01)
    assert fp2 == pytest.approx(5e9, rel=0.01)


def test_fit_of_a_longer_chain_keeps_its_bandwidth():
    response = 300 / np.prod([1 + 1j * FREQ / pole for pole in (6e9, 5e9, 5e9, 5e9, 5e9, 6e9)], axis=0)
    gain, fp1, fp2 = fit_two_poles(FREQ, response)
    assert gain == pytest.approx(300, rel=1e-3)
    assert two_pole_bandwidth(fp1, fp2) == pytest.approx(bandwidth(FREQ, response), rel=0.03)


def test_fit_rejects_garbled_responses():
    response = two_pole_response(FREQ, 100, 2e9, 5e9)
    with pytest.raises(DataError, match="nan"):
        fit_two_poles(FREQ, np.where(FREQ > 1e9, np.nan, response))
    with pytest.raises(DataError, match="rising"):
        fit_two_poles(FREQ[::-1], response)
    with pytest.raises(DataError, match="never falls"):
        fit_two_poles(FREQ, np.ones(FREQ.size, complex))
    with pytest.raises(DataError, match="at least three"):
        fit_two_poles(FREQ[:2], response[:2])


# LIMIT

@pytest.mark.parametrize("sign", [1, -1])
def test_limit_of_a_tanh_either_sense(sign):
    vin = np.linspace(-0.6, 0.6, 121)
    vout = sign * 0.19 * np.tanh(vin / 0.05) + 0.01
    assert limit_amplitude(vin, vout) == pytest.approx(0.19, rel=1e-4)


def test_limit_takes_both_plateaus():
    vin = np.linspace(-0.6, 0.6, 121)
    vout = np.where(vin > 0, 0.25, -0.15) * np.tanh(np.abs(vin) / 0.05)
    assert limit_amplitude(vin, vout) == pytest.approx(0.20, rel=1e-4)


def test_limit_needs_flat_ends():
    vin = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(DataError, match="not limited"):
        limit_amplitude(vin, 0.5 * np.tanh(vin / 0.5))
    with pytest.raises(DataError, match="through zero"):
        limit_amplitude(vin + 1, np.tanh(vin / 0.05))
    with pytest.raises(DataError, match="nan"):
        limit_amplitude(vin, np.where(vin > 0.3, np.nan, np.tanh(vin / 0.05)))


# NOISE DENSITY

def test_white_equivalent_of_a_flat_density():
    assert white_equivalent(FREQ, np.full(FREQ.size, 3e-9), 1e6, 2e9) == pytest.approx(3e-9, rel=1e-6)


def test_white_equivalent_adds_power_not_density():
    # 2 nV up to 1 GHz and 4 nV above: sqrt((4 + 16) / 2) nV over 0 to 2 GHz
    fine = np.geomspace(1e6, 20e9, 20000)
    density = np.where(fine < 1e9, 2e-9, 4e-9)
    assert white_equivalent(fine, density, 1e6, 2e9) == pytest.approx(np.sqrt(10) * 1e-9, rel=0.01)


def test_white_equivalent_band_inside_the_sweep():
    with pytest.raises(DataError, match="outside the sweep"):
        white_equivalent(FREQ, np.full(FREQ.size, 3e-9), 1e6, 40e9)


# PHASE MARGIN

def test_phase_margin_of_one_pole():
    loop = 1000 / (1 + 1j * FREQ / 1e6)
    margin, unity = phase_margin(FREQ, loop)
    assert margin == pytest.approx(90.06, abs=0.1)
    assert unity == pytest.approx(1e9, rel=0.01)


def test_phase_margin_of_two_poles():
    # Poles at 1 MHz and 1 GHz with a DC gain of 1000: unity near 786 MHz, margin 51.8 degrees.
    loop = 1000 / ((1 + 1j * FREQ / 1e6) * (1 + 1j * FREQ / 1e9))
    margin, unity = phase_margin(FREQ, loop)
    assert margin == pytest.approx(51.8, abs=0.3)
    assert unity == pytest.approx(786e6, rel=0.01)


def test_phase_margin_rejects_positive_feedback():
    loop = -1000 / (1 + 1j * FREQ / 1e6)
    with pytest.raises(DataError):
        phase_margin(FREQ, loop)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(DataError):
        phase_margin(FREQ, 1e6 / (1 + 1j * FREQ / 1e6))
    with pytest.raises(DataError):
        phase_margin(FREQ[:2], np.ones(2))
