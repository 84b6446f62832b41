"""Real-number model and the parsers of its block simulations."""

import math
from pathlib import Path

import numpy as np
import pytest

from lissar import model, model_params
from lissar.spectrum import sndr_db

CASES = Path(__file__).parent / "cases"
VREF = 0.9
LSB = 2 * VREF / model.CODES


def tone_sndr(params, folder):
    amplitude = model.FULL_SCALE_V * 10 ** (-1 / 20)
    codes = model.run_model(params, folder, model.TONE_POINTS + model.DISCARD,
                            tone=(amplitude, model.TONE_BIN, model.TONE_POINTS))
    return sndr_db(codes[model.DISCARD:], model.TONE_BIN, model.BAND_BINS)


# Model

def test_ideal_model_shapes_the_noise(tmp_path):
    print("running the ideal model with a -1 dBFS tone at bin 61 of 4096")
    sndr = tone_sndr(model.IDEAL, tmp_path)
    print(f"SNDR {sndr:.2f} dB")
    assert sndr == pytest.approx(70, abs=1.5)


def test_model_without_feedback_is_a_plain_quantizer(tmp_path):
    print("running the ideal model with both residue gains at zero")
    params = dict(model.IDEAL, residue_gain_1=0.0, residue_gain_2=0.0)
    sndr = tone_sndr(params, tmp_path)
    print(f"SNDR {sndr:.2f} dB")
    assert sndr == pytest.approx(58.8, abs=1.5)


# Echoed results

def test_start_residue_reaches_the_first_frame(tmp_path):
    # The agreement run starts the model from the transistor run's held residue, so
    # the residue given must still be on Cr2 when the first frame feeds it back.
    print("first codes for a held residue of -0.8, 0 and +0.8 LSB at a DC input of 0.04 LSB")
    first = [model.run_model(model.IDEAL, tmp_path / str(n), 2, dc=0.0003, residue=r * LSB)[0]
             for n, r in enumerate((-0.8, 0.0, 0.8))]
    assert first[0] > first[1] > first[2]


def test_results_are_read_by_name():
    print("reading echoed results among other log lines")
    log = "Note: fine\nresult held_a 0.0125\n  result top_0 -7.3e-01  \nheld_a = 3\n"
    assert model_params.parse_results(log, ["held_a", "top_0"]) == {"held_a": 0.0125, "top_0": -0.73}


def test_missing_result_fails():
    print("refusing a log without one of the named results")
    with pytest.raises(ValueError, match="no result for top_1"):
        model_params.parse_results("result top_0 0.1\n", ["top_0", "top_1"])


@pytest.mark.parametrize("field", ["nan", "inf", "failed", "$&top_0"])
def test_non_numeric_result_fails(field):
    print(f"refusing a result of {field!r}")
    with pytest.raises(ValueError):
        model_params.parse_results(f"result top_0 {field}\n", ["top_0"])


def test_result_given_twice_fails():
    print("refusing a result echoed twice")
    with pytest.raises(ValueError, match="twice"):
        model_params.parse_results("result top_0 0.1\nresult top_0 0.2\n", ["top_0"])


# Residue transfers

def residue_results(gain_1, gain_2, settle_error):
    """Results of the four transfers for known gains and a known settling error."""
    held = {"a": 1.5 * LSB, "b": 2.0 * LSB, "c": -0.5 * LSB, "d": 0.1 * LSB}
    gains = {1: gain_1, 2: gain_2}
    results = {}
    for name, capacitor in model_params.TRANSFERS:
        settled = gains[capacitor] * held[name] + 0.002
        results[f"held_{name}"] = held[name]
        results[f"settled_{name}"] = settled
        results[f"sample_{name}"] = 0.002 + (settled - 0.002) * (1 - settle_error)
    return results


def test_residue_gains_and_settling_come_back():
    print("recovering gains of 0.96 and 0.95 and a settling error of 1e-3")
    gain_1, gain_2, settle = model_params.residue_figures(residue_results(0.96, 0.95, 1e-3))
    assert gain_1 == pytest.approx(0.96)
    assert gain_2 == pytest.approx(0.95)
    assert settle == pytest.approx(1e-3, rel=1e-6)


def test_loop_gain_is_the_sampled_slope():
    print("taking each capacitor's loop gain from the sampled top plates when the settling errors differ")
    results = residue_results(0.96, 0.95, 0.0)
    for name, capacitor in model_params.TRANSFERS:
        error = 2e-3 if capacitor == 1 else -1e-3
        results[f"sample_{name}"] = 0.002 + (results[f"settled_{name}"] - 0.002) * (1 - error)
    gain_1, gain_2, settle = model_params.residue_figures(results)
    assert settle == pytest.approx(0.5e-3, rel=1e-6)
    assert gain_1 * (1 - settle) == pytest.approx(0.96 * (1 - 2e-3))
    assert gain_2 * (1 - settle) == pytest.approx(0.95 * (1 + 1e-3))


def test_equal_held_residues_fail():
    print("refusing transfers whose held residues are equal")
    results = residue_results(0.96, 0.95, 0.0)
    results["held_c"] = results["held_a"]
    with pytest.raises(ValueError, match="Cr1"):
        model_params.residue_figures(results)


def test_missing_transfer_fails():
    print("refusing a transfer without its settled value")
    results = residue_results(0.96, 0.95, 0.0)
    del results["settled_d"]
    with pytest.raises(KeyError):
        model_params.residue_figures(results)


# Sampler and DAC

def array_results(attenuation, c2, c3, weights):
    """Staircase and step results for a known sampler and known weights in LSB."""
    results = {}
    for frame, level in enumerate(model_params.LEVELS_V):
        results[f"top_{frame}"] = -attenuation * (level + c2 * level ** 2 + c3 * level ** 3) + 1e-4
    top = 1e-4
    results["step_0"] = top
    for position, (name, line, level) in enumerate(model_params.array_steps()):
        weight = weights[name] if name else weights[model_params.array_steps()[position - 1][0]]
        top += (1 if level else -1) * weight * attenuation * LSB
        results[f"step_{position + 1}"] = top
    return results


def known_weights():
    weights = {f"msb_weight_{i}": 16.0 + 0.01 * i for i in range(model.UNITS)}
    weights |= {f"lsb_weight_{k}": 2.0 ** k * 1.03 for k in range(model.LSB_BITS)}
    return weights


def test_array_figures_come_back():
    print("recovering the attenuation, c2, c3 and every weight from a synthetic staircase")
    weights = known_weights()
    figures = model_params.array_figures(array_results(0.918, -4e-3, -3e-2, weights), VREF)
    assert figures["attenuation"] == pytest.approx(0.918, rel=1e-6)
    assert figures["sampler_c2"] == pytest.approx(-4e-3, rel=1e-6)
    assert figures["sampler_c3"] == pytest.approx(-3e-2, rel=1e-6)
    for name, weight in weights.items():
        assert figures[name] == pytest.approx(weight, rel=1e-9), name


def test_rising_staircase_fails():
    print("refusing top plates that rise with the input")
    results = array_results(0.918, 0.0, 0.0, known_weights())
    for frame in range(len(model_params.LEVELS_V)):
        results[f"top_{frame}"] = -results[f"top_{frame}"]
    with pytest.raises(ValueError, match="signs"):
        model_params.array_figures(results, VREF)


def test_step_the_wrong_way_fails():
    print("refusing a unit whose step goes the wrong way")
    results = array_results(0.918, 0.0, 0.0, known_weights())
    position = [name for name, _, _ in model_params.array_steps()].index("msb_weight_3")
    results[f"step_{position + 1}"] = results[f"step_{position}"] - (results[f"step_{position + 1}"]
                                                                     - results[f"step_{position}"])
    with pytest.raises(ValueError, match="msb_weight_3"):
        model_params.array_figures(results, VREF)


def test_missing_step_fails():
    print("refusing a staircase without the step of the last unit")
    results = array_results(0.918, 0.0, 0.0, known_weights())
    position = [name for name, _, _ in model_params.array_steps()].index("msb_weight_14")
    del results[f"step_{position + 1}"]
    with pytest.raises(KeyError):
        model_params.array_figures(results, VREF)


# Comparator noise

def test_flat_comparator_noise_integrates_over_the_band():
    print("integrating a flat 10 nV/rtHz over 1/(2T) for T = 250 ps")
    rms, density, bandwidth = model_params.comparator_noise(CASES / "comparator_noise_flat.txt", 250e-12)
    assert bandwidth == pytest.approx(2e9)
    assert density == pytest.approx(10e-9)
    assert rms == pytest.approx(10e-9 * math.sqrt(2e9))


@pytest.mark.parametrize("case", ["comparator_noise_nan.txt", "comparator_noise_garbled.txt"])
def test_bad_comparator_noise_table_fails(case):
    print(f"refusing {case}")
    with pytest.raises(ValueError):
        model_params.comparator_noise(CASES / case, 250e-12)


def test_missing_comparator_noise_table_fails(tmp_path):
    print("refusing a missing noise table")
    with pytest.raises(OSError):
        model_params.comparator_noise(tmp_path / "comparator_noise.txt", 250e-12)


def test_noise_terms_follow_the_unit_capacitor():
    print("computing kT/C terms for a 150 fF unit at 27 C")
    terms = model_params.noise_figures({"unit_f": 150e-15, "top_noise_v": 2e-4}, 27.0)
    kt = model_params.BOLTZMANN * 300.15
    assert terms["noise_sampler_v"] == pytest.approx(np.sqrt(2 * kt / (16 * 150e-15)))
    assert terms["noise_residue_v"] == pytest.approx(np.sqrt(4 * kt / 150e-15))
    assert terms["noise_buffer_v"] == 2e-4
    with pytest.raises(ValueError):
        model_params.noise_figures({"unit_f": 1.5e-12, "top_noise_v": 2e-4}, 27.0)
