"""Tests of the model's measurement code and equations (model/)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from measure import MeasureError, codes_after, crossings, intervals, read_figures, read_wrdata, worst  # noqa: E402
from petac_model import Params, fit_transfer, linearity, precision  # noqa: E402

CASES = ROOT / "tests/cases/model"
CHARGE = ["v(hit_pin)", "v(clk_pin)", "v(u)", "v(d)", "vd"] + [f"v(b{k})" for k in range(9, -1, -1)]
GARBLED = ["v(hit_pin)", "v(clk_pin)", "v(u)", "v(d)", "vd"]   # the columns of the garbled cases
CONVERSIONS = ["v(hit_pin)", "v(clk_pin)", "v(valid)"] + [f"v(c{k})" for k in range(9, -1, -1)]
VDD = 1.2


def ideal(lsb_ps=25.0, weights=None, **extra):
    """A converter with binary weights of 0.6 mV and a pump for lsb_ps."""
    weights = np.array(weights if weights is not None else [0.6e-3 * 2**k for k in range(10)])
    c = 7e-12
    i_up = 0.6e-3 * c / (lsb_ps * 1e-12)
    values = dict(i_up=i_up, i_dn=i_up, t_on=0.0, t_u=0.0, c=c, tau=np.inf, weights=weights)
    values.update(extra)
    return Params(**values)


# ---- reading ngspice output -------------------------------------------------

def test_charge_events_of_an_ideal_waveform():
    time, wave = read_wrdata(CASES / "charge_ideal.txt", CHARGE)
    events = blocks.events_from_charge(time, wave, VDD, 0.6e-3, read=30e-9)
    assert events["interval"] == pytest.approx([2e-9, 9e-9], abs=1e-13)
    assert events["u_extra"] == pytest.approx([1.1e-9, 1.1e-9], abs=1e-13)
    assert events["t_on"] == pytest.approx([0.25e-9, 0.25e-9], abs=1e-13)
    # 24 mV/ns over t + 0.85 ns from -0.3002 V, then the nearest word's step
    assert list(events["word"]) == [126, 406]
    assert events["v0"] == pytest.approx([-0.2e-3, -0.2e-3], abs=1e-9)
    charge = events["v0"] + (events["word"] - 512) * 0.6e-3
    assert charge == pytest.approx([-0.3002 + 0.024 * 2.85, -0.3002 + 0.024 * 9.85], abs=1e-9)


def test_plates_read_far_from_the_threshold_fail():
    time, wave = read_wrdata(CASES / "charge_ideal.txt", CHARGE)
    # before the word's step the plates are hundreds of LSB off
    with pytest.raises(MeasureError, match="off the threshold"):
        blocks.events_from_charge(time, wave, VDD, 0.6e-3, read=20e-9)
    # and 0.2 mV is over two LSB of 0.05 mV
    with pytest.raises(MeasureError, match="off the threshold"):
        blocks.events_from_charge(time, wave, VDD, 0.05e-3, read=30e-9)


def test_swapped_start_and_stop_shows():
    time, wave = read_wrdata(CASES / "charge_swapped.txt", CHARGE)
    with pytest.raises(MeasureError, match="alternate"):
        blocks.events_from_charge(time, wave, VDD, 0.6e-3, read=30e-9)


@pytest.mark.parametrize("name", ["charge_garbled.txt", "charge_badnumber.txt", "no_such_file.txt"])
def test_garbled_or_missing_waveform_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, GARBLED)


def test_wrong_columns_fail():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "charge_ideal.txt", ["v(clk_pin)", "v(hit_pin)"] + CHARGE[2:])


def test_conversions_give_intervals_and_codes():
    time, wave = read_wrdata(CASES / "conversions_ideal.txt", CONVERSIONS)
    lengths, codes = blocks.codes_from_conversions(time, wave, VDD, 2)
    assert lengths == pytest.approx([1.5e-9, 12.25e-9], abs=1e-13)
    assert list(codes) == [93, 522]
    with pytest.raises(MeasureError, match="expected 3"):
        blocks.codes_from_conversions(time, wave, VDD, 3)


def test_a_code_bit_between_levels_fails():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    valid = np.array([0, 0, VDD, VDD, 0])
    bits = [np.full(5, VDD)] * 9 + [np.full(5, 0.5 * VDD)]
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        codes_after(time, valid, bits, VDD)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_an_interval_beyond_the_longest_fails():
    time = np.array([0.0, 1e-9, 1.01e-9, 50e-9, 50.01e-9, 60e-9])
    start = np.array([0, 0, VDD, VDD, VDD, VDD])
    stop = np.array([0, 0, 0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="outside"):
        intervals(time, start, stop, VDD / 2)


def test_figures_printed_by_a_deck():
    text = "Circuit: x\ni_up_ua = 178.9\nnoise\ni_dn_ua = 178.5\n"
    assert read_figures(text, ["i_up_ua", "i_dn_ua"]) == {"i_up_ua": 178.9, "i_dn_ua": 178.5}
    with pytest.raises(MeasureError, match="not printed"):
        read_figures("i_up_ua = 1\n", ["i_up_ua", "i_dn_ua"])
    with pytest.raises(MeasureError, match="twice"):
        read_figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(MeasureError, match="finite"):
        read_figures("a = nan\n", ["a"])


@pytest.mark.parametrize("values", [[0.3, -0.7, 0.5], [0.5, -0.7, 0.3], [-0.7, 0.5, 0.3]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert worst(values) == -0.7
    assert worst([-v for v in values]) == 0.7


def test_dac_weights_from_carry_steps():
    # carry steps of exactly one LSB rebuild binary weights
    reads = {"before": [1e-9 * k for k in range(10)], "after": [1e-9 * k + 0.5e-9 for k in range(10)],
             "zero": 20e-9}
    time = np.arange(0, 40e-9, 0.25e-9)
    vd = np.where(time >= 19e-9, 0.1e-3, 0.0)
    for k in range(10):
        vd = np.where((time >= reads["after"][k] - 0.25e-9) & (time < reads["after"][k] + 0.25e-9), -0.6e-3, vd)
    result = blocks.weights_from_carries(time, vd, reads)
    assert result["weights"] == pytest.approx([0.6e-3 * 2**k for k in range(10)], rel=1e-9)
    assert result["e"] == pytest.approx(0.1e-3, abs=1e-12)
    # a bit that moves the plates the wrong way
    with pytest.raises(MeasureError, match="wrong way"):
        blocks.weights_from_carries(time, -vd, reads)


# ---- the model's equations ----------------------------------------------------

def test_fit_recovers_the_pump():
    truth = dict(i_up=180e-6, i_dn=175e-6, t_on=0.25e-9, t_u=1.1e-9, c=7.2e-12, tau=400e-9)
    params = ideal(**truth)
    t = np.array([0.5e-9, 5e-9, 12e-9, 20e-9])
    fit = fit_transfer(t, params.vq(t), truth["i_up"], truth["i_dn"], truth["t_on"])
    assert fit["c"] == pytest.approx(truth["c"], rel=1e-6)
    assert fit["t_u"] == pytest.approx(truth["t_u"], rel=1e-6)
    assert fit["tau"] == pytest.approx(truth["tau"], rel=1e-6)
    # twice the current is half the capacitance that the charge sees
    doubled = fit_transfer(t, params.vq(t), 2 * truth["i_up"], 2 * truth["i_dn"], truth["t_on"])
    assert doubled["c"] == pytest.approx(2 * truth["c"], rel=1e-6)


def test_fit_refuses_a_falling_transfer():
    t = np.array([0.5e-9, 5e-9, 12e-9, 20e-9])
    with pytest.raises(ValueError, match="swapped"):
        fit_transfer(t, -0.024e9 * t, 180e-6, 180e-6, 0.25e-9)


def test_known_codes_of_an_ideal_converter():
    params = ideal()
    # Vq = 0.6 mV per 25 ps; the pedestal is 32
    t = np.array([25e-12 * 0.5, 25e-12 * 10.5, 25e-12 * 400.5, 25e-12 * 2000])
    assert list(params.code(t)) == [32, 42, 432, 1023]


def test_comparator_offset_shifts_codes_by_its_sign():
    up = ideal(v_os=-3 * 0.6e-3)
    down = ideal(v_os=3 * 0.6e-3)
    t = np.array([25e-12 * 100.5])
    assert list(up.code(t)) == [135]
    assert list(down.code(t)) == [129]


@pytest.mark.parametrize("error", [0.4, -0.4])
def test_dnl_of_a_wrong_msb(error):
    weights = [0.6e-3 * 2**k for k in range(10)]
    weights[9] += error * 0.6e-3
    dnl, inl, lsb, ks, _ = linearity(ideal(weights=weights), 0.5e-9, 20e-9)
    at = int(np.argmax(np.abs(dnl)))
    assert ks[at] == 511
    assert dnl[at] == pytest.approx(error, abs=0.02)
    assert worst(dnl) == pytest.approx(error, abs=0.02)


def test_precision_of_quantization_alone_and_with_noise():
    rng = np.random.default_rng(1)
    quiet = ideal(noise_freq=np.array([1.0, 1e10]), noise_psd=np.zeros(2), temp_c=-273.15)
    spread = precision(quiet, [2e-9, 10e-9], rng, draws=20000)
    assert spread == pytest.approx(25e-12 / np.sqrt(12), rel=0.03)
    noisy = ideal(noise_freq=np.array([1.0, 1e10]), noise_psd=np.zeros(2), temp_c=-273.15,
                  comp_noise=0.6e-3)
    more = precision(noisy, [2e-9, 10e-9], rng, draws=20000)
    # one LSB of noise at each decision adds 0.7 to 1.2 LSB in quadrature
    # (the last decisions see it; the rest are far from their threshold)
    added = np.sqrt(more**2 - (25e-12) ** 2 / 12) / 25e-12
    assert np.all((added > 0.7) & (added < 1.2))


def test_a_bit_of_one_unit_too_few_loses_codes():
    weights = [0.6e-3 * 2**k for k in range(10)]
    weights[1] = weights[0]
    dnl, _, _, _, _ = linearity(ideal(weights=weights), 0.5e-9, 20e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(1.0, abs=0.02)
