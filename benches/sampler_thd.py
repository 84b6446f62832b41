"""Sampler THD from the held top-plate samples."""

import os
import sys
from pathlib import Path

import numpy as np

# find lissar beside benches/ when run as a script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lissar.spectrum import read_record, thd_dbc  # noqa: E402

RECORD = 64
SIGNAL_BIN = 5
MID_CODE = 128
LSB_BITS = 4
LSB_CODES = 16
ATTENUATION_RANGE = (0.8, 0.95)
LSB_WEIGHT_RANGE = (0.9, 1.1)
STEP_ERROR_MAX_LSB = 0.5


def check_codes(run, samples):
    """Check each final code against the step it made, and print the residues.

    From the sample at mid-scale to the residue at the final code the top plates move by
    the DAC step alone, whatever the sampling and settling errors were. The steps are fitted
    to the unit count and the LSB code separately, because the LSB array's weight is the
    bridge's and not exactly one unit. A code or a sign that the deck got wrong leaves a
    step error of an LSB or more, or an LSB weight far from one.
    """
    residues = read_record(run / "residues.txt", RECORD)
    codes = read_record(run / "codes.txt", RECORD).astype(int)
    vref = os.environ.get("SIGNOFF_VREF")
    if vref is None:
        raise ValueError("SIGNOFF_VREF is not set")
    lsb = 2 * float(vref) / 256

    # fit the attenuation and the LSB array's weight to the steps
    units = LSB_CODES * ((codes >> LSB_BITS) - (MID_CODE >> LSB_BITS))
    lsb_codes = codes % LSB_CODES
    steps = (residues - samples) / lsb
    basis = np.column_stack([units, lsb_codes])
    (attenuation, lsb_slope), *_ = np.linalg.lstsq(basis, steps, rcond=None)
    lsb_weight = lsb_slope / attenuation
    step_error = float(np.max(np.abs(steps - basis @ (attenuation, lsb_slope)))) / attenuation
    residues_lsb = residues / (attenuation * lsb)

    print("residue per frame at the top plates, LSB: "
          + " ".join(f"{value:+.2f}" for value in residues_lsb))
    print(f"attenuation = {attenuation:.4f}")
    print(f"lsb_weight = {lsb_weight:.4f}")
    print(f"code_step_error_lsb = {step_error:.3f}")
    print(f"residue_min_lsb = {residues_lsb.min():.3f}")
    print(f"residue_max_lsb = {residues_lsb.max():.3f}")

    low, high = ATTENUATION_RANGE
    if not low <= attenuation <= high:
        raise ValueError(f"attenuation {attenuation:.3f} is outside {low} to {high}, so a code is wrong")
    low, high = LSB_WEIGHT_RANGE
    if not low <= lsb_weight <= high:
        raise ValueError(f"LSB weight {lsb_weight:.3f} is outside {low} to {high}, so an LSB code is wrong")
    if step_error > STEP_ERROR_MAX_LSB:
        raise ValueError(f"a DAC step misses its code by {step_error:.2f} LSB, so a code is wrong")


def main(argv=None):
    codes = "--codes" in (sys.argv[1:] if argv is None else argv)
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("sampler_thd: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    run = Path(run)
    path = run / "samples.txt"
    print(f"reading {path}")
    try:
        samples = read_record(path, RECORD)

        # check the final codes of a deck that loads them
        if codes:
            print("checking the final codes")
            check_codes(run, samples)

        thd = thd_dbc(samples, SIGNAL_BIN)
    except (OSError, ValueError) as error:
        print(f"sampler_thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {thd:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
