"""Spectral figures of coherently sampled records."""

import math
from pathlib import Path

import numpy as np

MIN_POINTS = 16

# A bin this far below the record's total power holds nothing but FFT rounding.
ZERO_POWER = 1e-30


def read_record(path, length):
    """Read a record of exactly `length` numbers from a text file.

    The file holds one number a line or several separated by white space.
    A missing file raises FileNotFoundError. A blank or non-numeric line, or
    a count other than `length`, raises ValueError.
    """
    text = Path(path).read_text()
    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{path}: empty record")

    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{number}: blank line")
        for field in fields:
            try:
                values.append(float(field))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {field!r}") from None

    if len(values) != length:
        raise ValueError(f"{path}: {len(values)} samples, expected {length}")
    record = np.array(values)
    if not np.all(np.isfinite(record)):
        raise ValueError(f"{path}: record holds a value that is not finite")
    return record


def _bin_powers(samples, signal_bin):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise ValueError("record must be one-dimensional")
    points = record.size
    if points < MIN_POINTS:
        raise ValueError(f"record of {points} samples is shorter than {MIN_POINTS}")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds a value that is not finite")
    if int(signal_bin) != signal_bin:
        raise ValueError(f"signal bin {signal_bin} is not an integer")
    signal_bin = int(signal_bin)
    if not 0 < signal_bin < points / 2:
        raise ValueError(f"signal bin {signal_bin} is outside 1 .. {math.ceil(points / 2) - 1}")

    # Refuse a tone whose cycle count shares a factor with the length. Such a
    # record repeats within itself, and harmonics can fold onto the tone or DC.
    if math.gcd(signal_bin, points) != 1:
        raise ValueError(
            f"signal bin {signal_bin} and record length {points} share a factor, "
            "so the record is not coherent (or was cut short)")

    # One-sided power per bin, in units of the squared record value
    spectrum = np.fft.rfft(record) / points
    power = 2.0 * np.abs(spectrum) ** 2
    power[0] /= 2.0
    if points % 2 == 0:
        power[-1] /= 2.0

    total = power.sum()
    if not total > 0.0 or not power[signal_bin] > ZERO_POWER * total:
        raise ValueError(f"no signal power at bin {signal_bin}")
    return power, signal_bin, points


def _folded_bin(frequency_bin, points):
    folded = frequency_bin % points
    return points - folded if folded > points / 2 else folded


def thd_dbc(samples, signal_bin, harmonics=9):
    """Total harmonic distortion in dBc, harmonics 2 to `harmonics`.

    Each harmonic is taken at its alias in the first Nyquist zone, and a bin
    reached by two harmonics is counted once. The record must be coherent
    (an integer number of cycles, no window).
    """
    power, signal_bin, points = _bin_powers(samples, signal_bin)
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of at least 2, not {harmonics}")

    bins = {_folded_bin(order * signal_bin, points) for order in range(2, int(harmonics) + 1)}
    bins -= {0, signal_bin}
    distortion = sum(power[k] for k in bins)
    if distortion == 0.0:
        return -math.inf
    return float(10.0 * math.log10(distortion / power[signal_bin]))


def sndr_db(samples, signal_bin, band_bins):
    """Signal to noise and distortion ratio in dB over bins 1 to `band_bins`.

    DC is excluded and every in-band bin other than the signal counts as
    noise and distortion. The record must be coherent (no window).
    """
    power, signal_bin, points = _bin_powers(samples, signal_bin)
    if int(band_bins) != band_bins or not signal_bin <= band_bins <= points // 2:
        raise ValueError(
            f"band of {band_bins} bins must hold the signal bin {signal_bin} "
            f"and end by bin {points // 2}")

    in_band = power[1:int(band_bins) + 1].copy()
    signal = in_band[signal_bin - 1]
    in_band[signal_bin - 1] = 0.0
    noise = in_band.sum()
    if noise <= 0.0:
        return math.inf
    return float(10.0 * math.log10(signal / noise))
