"""Dropout voltage from a DC sweep of VIN."""

import argparse
import sys

import numpy as np

from baulo.rawdata import MeasurementError, load, run

REFERENCE_VIN = 5.0
DROP = 0.01


def dropout_point(vin, vout, reference_vin=REFERENCE_VIN, drop=DROP):
    """Return (VIN, VOUT) at the highest VIN where VOUT is drop below its value at reference_vin."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    order = np.argsort(vin, kind="stable")
    vin, vout = vin[order], vout[order]
    if vin.size < 2 or np.any(np.diff(vin) <= 0):
        raise MeasurementError("VIN sweep needs at least two distinct, unrepeated points")
    if not vin[0] <= reference_vin <= vin[-1]:
        raise MeasurementError(
            f"VIN = {reference_vin:g} V is outside the sweep ({vin[0]:g} V to {vin[-1]:g} V)")

    reference = np.interp(reference_vin, vin, vout)
    if reference <= 0:
        raise MeasurementError(f"VOUT at VIN = {reference_vin:g} V is {reference:g} V, not positive")
    threshold = (1 - drop) * reference

    # Walk down from the reference point
    below = vin < reference_vin
    steps_vin = np.concatenate(([reference_vin], vin[below][::-1]))
    steps_vout = np.concatenate(([reference], vout[below][::-1]))
    for index in range(1, steps_vin.size):
        if steps_vout[index] < threshold:
            upper_vin, lower_vin = steps_vin[index - 1], steps_vin[index]
            upper_vout, lower_vout = steps_vout[index - 1], steps_vout[index]
            crossing = lower_vin + (threshold - lower_vout) * (upper_vin - lower_vin) / (upper_vout - lower_vout)
            return crossing, threshold
    raise MeasurementError(
        f"VOUT never falls {drop * 100:g}% below {reference:g} V; extend the sweep below {vin[0]:g} V")


def dropout_mv(vin, vout, reference_vin=REFERENCE_VIN, drop=DROP):
    """Return VIN - VOUT in mV at the dropout point."""
    crossing, threshold = dropout_point(vin, vout, reference_vin, drop)
    return (crossing - threshold) * 1e3


def measure(path):
    vectors = load(path, ["v(vin)", "v(vout)"])
    return dropout_mv(vectors["v(vin)"], vectors["v(vout)"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of a .dc sweep of the VIN source")
    args = parser.parse_args(argv)
    return run("dropout", lambda: ({"dropout_mv": measure(args.raw)}, []))


if __name__ == "__main__":
    sys.exit(main())
