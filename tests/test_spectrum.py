"""Tests of the spectrum figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lissar.spectrum import read_record, sndr_db, thd_dbc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# Model record and sampler record
MODEL_POINTS, MODEL_BIN, MODEL_BAND = 4096, 61, 256
SAMPLER_POINTS, SAMPLER_BIN = 64, 5


def tone(points, frequency_bin, amplitude, phase=0.0):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * frequency_bin * n / points + phase)


def noise_off_signal(points, signal_bin, rms, seed):
    """Seeded Gaussian noise with no DC and nothing at the signal bin."""
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, rms, points)
    noise -= noise.mean()

    # Project out the tone's own cosine and sine, which are orthogonal over a
    # coherent record, so the noise power is known from the time domain alone.
    n = np.arange(points)
    for basis in (np.cos(2 * np.pi * signal_bin * n / points),
                  np.sin(2 * np.pi * signal_bin * n / points)):
        noise -= basis * (noise @ basis) / (basis @ basis)
    return noise


# SNDR of known records

def test_sndr_sine_with_gaussian_noise():
    amplitude, rms = 0.89, 1.2e-3
    noise = noise_off_signal(MODEL_POINTS, MODEL_BIN, rms, seed=1)
    record = tone(MODEL_POINTS, MODEL_BIN, amplitude, 0.7) + noise
    expected = 10 * math.log10((amplitude ** 2 / 2) / np.mean(noise ** 2))
    measured = sndr_db(record, MODEL_BIN, MODEL_POINTS // 2)
    print(f"SNDR {measured:.4f} dB, expected {expected:.4f} dB")
    assert measured == pytest.approx(expected, abs=0.1)


def test_sndr_counts_only_the_band():
    record = (tone(MODEL_POINTS, MODEL_BIN, 1.0)
              + tone(MODEL_POINTS, 200, 10 ** (-50 / 20))
              + tone(MODEL_POINTS, 1000, 10 ** (-20 / 20)))
    in_band = sndr_db(record, MODEL_BIN, MODEL_BAND)
    full = sndr_db(record, MODEL_BIN, MODEL_POINTS // 2)
    print(f"in band {in_band:.4f} dB, full band {full:.4f} dB")
    assert in_band == pytest.approx(50.0, abs=0.1)
    assert full == pytest.approx(-10 * math.log10(1e-5 + 1e-2), abs=0.1)


def test_sndr_nyquist_bin_power():
    # A tone at N/2 is a real alternation whose power is its amplitude squared
    alternation = 1e-3 * (-1.0) ** np.arange(MODEL_POINTS)
    record = tone(MODEL_POINTS, MODEL_BIN, 1.0) + alternation
    measured = sndr_db(record, MODEL_BIN, MODEL_POINTS // 2)
    assert measured == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.1)


def test_sndr_ignores_dc():
    noise = noise_off_signal(MODEL_POINTS, MODEL_BIN, 1e-3, seed=2)
    record = tone(MODEL_POINTS, MODEL_BIN, 0.5) + noise
    assert sndr_db(record + 0.3, MODEL_BIN, MODEL_BAND) == pytest.approx(
        sndr_db(record, MODEL_BIN, MODEL_BAND), abs=1e-6)


def test_sndr_doubled_noise_drops_six_db():
    noise = noise_off_signal(MODEL_POINTS, MODEL_BIN, 1e-3, seed=3)
    signal = tone(MODEL_POINTS, MODEL_BIN, 0.89)
    once = sndr_db(signal + noise, MODEL_BIN, MODEL_BAND)
    twice = sndr_db(signal + 2 * noise, MODEL_BIN, MODEL_BAND)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.01)


# THD of known records

def test_thd_third_harmonic_at_minus_60():
    record = tone(MODEL_POINTS, MODEL_BIN, 0.89) + tone(MODEL_POINTS, 3 * MODEL_BIN, 0.89e-3, 1.3)
    measured = thd_dbc(record, MODEL_BIN)
    print(f"THD {measured:.4f} dBc")
    assert measured == pytest.approx(-60.0, abs=0.1)


def test_thd_doubled_harmonic_rises_six_db():
    signal = tone(SAMPLER_POINTS, SAMPLER_BIN, 0.89)
    once = thd_dbc(signal + tone(SAMPLER_POINTS, 3 * SAMPLER_BIN, 0.89e-3), SAMPLER_BIN)
    twice = thd_dbc(signal + tone(SAMPLER_POINTS, 3 * SAMPLER_BIN, 2 * 0.89e-3), SAMPLER_BIN)
    print(f"THD {once:.4f} dBc, doubled harmonic {twice:.4f} dBc")
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.01)


def test_thd_folds_harmonics_into_first_zone():
    # The 7th harmonic of bin 5 in 64 points is at bin 35 and folds to bin 29
    record = tone(SAMPLER_POINTS, SAMPLER_BIN, 1.0) + tone(SAMPLER_POINTS, 29, 1e-3)
    assert thd_dbc(record, SAMPLER_BIN) == pytest.approx(-60.0, abs=0.1)
    assert thd_dbc(record, SAMPLER_BIN, harmonics=6) < -200.0


def test_thd_ignores_spurs_off_the_harmonics_and_dc():
    record = (tone(SAMPLER_POINTS, SAMPLER_BIN, 1.0)
              + tone(SAMPLER_POINTS, 2 * SAMPLER_BIN, 1e-3)
              + tone(SAMPLER_POINTS, 7, 1e-1)
              + 0.25)
    assert thd_dbc(record, SAMPLER_BIN) == pytest.approx(-60.0, abs=0.1)


def test_thd_keeps_dc_and_the_tone_out_of_high_harmonics():
    # Harmonics up to N reach every bin, the tone's own (order 63) and DC (order 64)
    record = (tone(SAMPLER_POINTS, SAMPLER_BIN, 1.0)
              + tone(SAMPLER_POINTS, 3 * SAMPLER_BIN, 1e-3)
              + 0.5)
    assert thd_dbc(record, SAMPLER_BIN, harmonics=SAMPLER_POINTS) == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("second, third", [(-60.0, -70.0), (-70.0, -60.0)])
def test_thd_sums_unequal_harmonics_in_either_order(second, third):
    record = (tone(MODEL_POINTS, MODEL_BIN, 1.0)
              + tone(MODEL_POINTS, 2 * MODEL_BIN, 10 ** (second / 20))
              + tone(MODEL_POINTS, 3 * MODEL_BIN, 10 ** (third / 20)))
    assert thd_dbc(record, MODEL_BIN) == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.05)


# Faults the figures must show

def test_swapped_signal_bin_gives_another_answer():
    noise = noise_off_signal(MODEL_POINTS, MODEL_BIN, 1e-4, seed=4)
    record = (tone(MODEL_POINTS, MODEL_BIN, 0.89)
              + tone(MODEL_POINTS, 3 * MODEL_BIN, 0.89e-3) + noise)
    right_thd = thd_dbc(record, MODEL_BIN)
    wrong_thd = thd_dbc(record, 59)
    right_sndr = sndr_db(record, MODEL_BIN, MODEL_BAND)
    wrong_sndr = sndr_db(record, 59, MODEL_BAND)
    print(f"THD {right_thd:.2f} against {wrong_thd:.2f} dBc, "
          f"SNDR {right_sndr:.2f} against {wrong_sndr:.2f} dB")
    assert abs(wrong_thd - right_thd) > 40.0
    assert abs(wrong_sndr - right_sndr) > 40.0

    # Catch the band and the bin given in each other's place
    with pytest.raises(ValueError):
        sndr_db(record, MODEL_BAND, MODEL_BIN)


@pytest.mark.parametrize("kept", [60, 12, 8])
def test_truncated_record_raises(kept):
    record = tone(SAMPLER_POINTS, SAMPLER_BIN, 1.0)[:kept]
    with pytest.raises(ValueError):
        thd_dbc(record, SAMPLER_BIN)
    with pytest.raises(ValueError):
        sndr_db(record, SAMPLER_BIN, kept // 2)


def test_truncated_file_raises():
    with pytest.raises(ValueError, match="63 samples"):
        read_record(CASES / "spectrum_truncated.txt", SAMPLER_POINTS)


@pytest.mark.parametrize("signal_bin", [0, 32, 40, -5, 5.5])
def test_signal_bin_out_of_range_raises(signal_bin):
    record = tone(SAMPLER_POINTS, SAMPLER_BIN, 1.0)
    with pytest.raises(ValueError):
        thd_dbc(record, signal_bin)
    with pytest.raises(ValueError):
        sndr_db(record, signal_bin, SAMPLER_POINTS // 2)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_value_not_finite_raises(bad):
    record = tone(SAMPLER_POINTS, SAMPLER_BIN, 1.0)
    record[17] = bad
    with pytest.raises(ValueError):
        thd_dbc(record, SAMPLER_BIN)
    with pytest.raises(ValueError):
        sndr_db(record, SAMPLER_BIN, SAMPLER_POINTS // 2)


@pytest.mark.parametrize("record", [np.zeros(SAMPLER_POINTS),
                                    tone(SAMPLER_POINTS, 7, 1.0) + 0.1],
                         ids=["zeros", "tone elsewhere"])
def test_no_signal_power_raises(record):
    with pytest.raises(ValueError):
        thd_dbc(record, SAMPLER_BIN)
    with pytest.raises(ValueError):
        sndr_db(record, SAMPLER_BIN, SAMPLER_POINTS // 2)


def test_shared_factor_raises():
    record = tone(SAMPLER_POINTS, 4, 1.0)
    with pytest.raises(ValueError, match="share a factor"):
        thd_dbc(record, 4)


# Record files

@pytest.mark.parametrize("name", ["spectrum_sine64.txt", "spectrum_sine64_rows.txt"])
def test_read_record_from_file(name):
    record = read_record(CASES / name, SAMPLER_POINTS)
    assert record.shape == (SAMPLER_POINTS,)
    assert thd_dbc(record, SAMPLER_BIN) == pytest.approx(-60.0, abs=0.1)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_record(CASES / "no_such_record.txt", SAMPLER_POINTS)


@pytest.mark.parametrize("name", ["spectrum_garbled.txt", "spectrum_blank_line.txt",
                                  "spectrum_nan.txt", "spectrum_empty.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(ValueError):
        read_record(CASES / name, SAMPLER_POINTS)


def test_wrong_length_asked_fails():
    with pytest.raises(ValueError):
        read_record(CASES / "spectrum_sine64.txt", 128)
