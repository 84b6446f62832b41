"""Measurements of the converter bench, on synthetic records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lissar import converter  # noqa: E402

VDD = 1.2
LSB = 1.8 / 256
CASES = Path(__file__).parent / "cases"


def synthetic_waves(codes, residues, sampled, start_ns=100.0, step_ns=0.5):
    """Waves of a converter that gives these codes, residues and sampled top plates."""
    period = converter.PERIOD_NS
    frames = len(codes)
    time = np.arange(0, start_ns + (frames + 0.5) * 12 * period, step_ns)
    waves = {name: np.zeros_like(time) for name in ["topp", "topn", "bufp", "bufn", "trk_top", "valid"]}
    for bit in converter.DATA:
        waves[bit] = np.zeros_like(time)

    for n in range(frames):
        start = start_ns + n * 12 * period
        sample = start + 2 * period
        end = start + 11 * period
        track = (time >= start) & (time < sample)
        waves["trk_top"][track] = VDD
        half = sampled[n] / 2
        waves["topp"][track] = 0.45 + half
        waves["topn"][track] = 0.45 - half
        waves["bufp"][track] = 0.45 + half
        waves["bufn"][track] = 0.45 - half
        convert = (time >= sample) & (time < end)
        waves["topp"][convert] = 0.45 + residues[n] / 2
        waves["topn"][convert] = 0.45 - residues[n] / 2
        held = (time >= end) & (time < start + 12 * period)
        waves["valid"][held] = VDD
        for index, bit in enumerate(converter.DATA):
            if (codes[n] >> (7 - index)) & 1:
                waves[bit][held] = VDD
    waves["time"] = time
    return waves


def write_waves(path, waves):
    columns = []
    for node in converter.SAVED:
        columns += [waves["time"] * 1e-9, waves[node.split(".")[-1]]]
    np.savetxt(path, np.column_stack(columns))


def test_edges_rising_and_falling():
    time = np.arange(10.0)
    wave = np.array([0, 0, 1, 1, 1, 0, 0, 1, 0, 0], dtype=float)
    print("edges of a known pulse train")
    assert list(converter.edges(time, wave, 0.5, rising=True)) == [2.0, 7.0]
    assert list(converter.edges(time, wave, 0.5, rising=False)) == [5.0, 8.0]


def test_frames_recover_codes_residues_and_samples(tmp_path):
    codes = [200, 13, 255, 0]
    residues = [x * LSB for x in (-0.2, -0.7, -0.4, -0.9)]
    sampled = [x * LSB for x in (0.5, -0.19, -0.66, -0.37)]
    path = tmp_path / "waves.txt"
    write_waves(path, synthetic_waves(codes, residues, sampled))

    print("reading a synthetic record of four conversions")
    rows = converter.frames(converter.read_waves(path), VDD, count=4)
    assert [row["code"] for row in rows] == codes
    assert np.allclose([row["residue"] for row in rows], residues, atol=1e-9)
    assert np.allclose([row["top_sampled"] for row in rows], sampled, atol=1e-9)
    assert all(row["valid"] for row in rows)


def test_frames_refuse_a_short_record(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, synthetic_waves([1, 2], [0, 0], [0, 0]))
    with pytest.raises(converter.BenchError):
        converter.frames(converter.read_waves(path), VDD, count=3)


def test_read_waves_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        converter.read_waves(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        converter.read_waves(CASES / "converter_waves_garbled.txt")
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.zeros((5, 4)))
    with pytest.raises(converter.BenchError):
        converter.read_waves(narrow)


def runs_with_gain(gain, offset=0.0, seed=7):
    """Four runs whose sampled top plates follow the held residue with this gain."""
    rng = np.random.default_rng(seed)
    runs = {}
    for name in converter.INPUTS:
        residues = rng.uniform(-1, 0, converter.FRAMES) * LSB
        rows = []
        for n in range(converter.FRAMES):
            held = residues[n - 1] if n else 0.0
            rows.append({"code": 128, "valid": True, "residue": residues[n],
                         "top_sampled": gain * held + offset * LSB, "buffer_cm": 0.45, "top_min": 0.3})
        runs[name] = rows
    return runs


def test_loop_gain_recovers_slope_and_sign():
    print("loop gain of synthetic runs with G = 0.95 and an offset")
    for parity in (0, 1):
        assert converter.loop_gain(runs_with_gain(0.95, offset=0.3), LSB, parity) == pytest.approx(0.95, abs=1e-9)
        assert converter.loop_gain(runs_with_gain(-0.95), LSB, parity) == pytest.approx(-0.95, abs=1e-9)


def test_loop_gain_takes_the_worse_capacitor_in_both_orders():
    for weak_parity in (0, 1):
        runs = runs_with_gain(0.97)
        for rows in runs.values():
            for n in range(1, converter.FRAMES):
                if n % 2 == weak_parity:
                    rows[n]["top_sampled"] = 0.6 * rows[n - 1]["residue"]
        values = converter.figures(runs_with_codes(runs), 0.9)[1]
        assert values["loop_gain"] == pytest.approx(0.6, abs=1e-9)


def test_loop_gain_refuses_residues_without_spread():
    runs = runs_with_gain(0.95)
    for rows in runs.values():
        for row in rows:
            row["residue"] = -0.5 * LSB
    with pytest.raises(converter.BenchError):
        converter.loop_gain(runs, LSB, 0)


def runs_with_codes(runs, means=None):
    means = means or {"minus": 31.0, "zero": 127.0, "plus": 223.0, "off_grid": 167.3}
    for name, rows in runs.items():
        for row in rows:
            row["code"] = int(means[name])
    return runs


def set_codes(rows, kept):
    """Codes of a run: the discarded frames at 0, then the kept ones."""
    codes = [0] * converter.DISCARD + kept
    for row, code in zip(rows, codes):
        row["code"] = code


def test_dc_error_takes_the_worse_side_in_both_orders():
    print("DC error with unequal errors on either side")
    cases = (
        ([223, 224] * 4, [31] * 8, 0.5),
        ([223] * 8, [31, 31] + [30] * 6, 0.75),
    )
    for plus, minus, worst in cases:
        runs = runs_with_gain(0.95)
        set_codes(runs["plus"], plus)
        set_codes(runs["minus"], minus)
        set_codes(runs["zero"], [127] * 8)
        set_codes(runs["off_grid"], [167] * 8)
        means, values, _ = converter.figures(runs, 0.9)
        assert values["dc_error_lsb"] == pytest.approx(worst, abs=1e-9)
        assert values["offset_lsb"] == pytest.approx(-0.5, abs=1e-12)
        assert values["off_grid_error_lsb"] == pytest.approx(167 - 127 - 40.3, abs=1e-9)


def test_figures_refuse_a_code_read_while_not_valid():
    runs = runs_with_codes(runs_with_gain(0.95))
    runs["zero"][5]["valid"] = False
    with pytest.raises(converter.BenchError):
        converter.figures(runs, 0.9)


def test_inputs_are_shares_of_the_differential_peak():
    print("input levels of the +0.75 run")
    assert converter.INPUTS["plus"] * converter.FULL_SCALE_V == pytest.approx(0.675)
    assert converter.INPUTS["plus"] * converter.LSB_PER_FS == pytest.approx(96.0)
    source = converter.input_source("zero", 0.2, 0.45, +1, 541.0)
    assert source.endswith(" 0.550000)")
