"""Fits of the Verilog-A model's parameters to block runs, and its comparison with the transistors."""

import numpy as np
from scipy.optimize import least_squares

from baulo.psrr import sorted_sweep
from baulo.rawdata import MeasurementError, finite

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# P1's law as model/baulo_ldo.va writes it, and the region that its fit weighs
PASS_NAMES = ("beta", "vth", "slope", "dibl", "clm", "clm2", "theta")
PASS_START = (1.0, 1.0, 1.5, 0.01, 0.3, 0.0, 1.0)
PASS_LOWER = (1e-4, 0.2, 1.0, -0.5, -1.0, -1.0, 0.0)
PASS_UPPER = (100.0, 2.0, 3.0, 0.5, 2.0, 1.0, 10.0)
PASS_CURRENTS = (1e-7, 0.05)
PASS_MIN_VSD = 0.01
PASS_RMS_LIMIT = 0.15
SMOOTH = 0.02


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def softplus(x, width=1.0):
    return width * np.logaddexp(0.0, np.asarray(x, dtype=float) / width)


def pass_current(parameters, vsg, vsd, ut):
    """P1's drain current: EKV forward less reverse, DIBL, output conductance and mobility reduction."""
    p = parameters
    vsd = np.asarray(vsd, dtype=float)
    vsd_pos = softplus(vsd, SMOOTH)
    vp = np.asarray(vsg, dtype=float) - p["vth"] + p["dibl"] * vsd_pos
    forward = softplus(vp / (2 * p["slope"] * ut)) ** 2
    reverse = softplus((vp - p["slope"] * vsd) / (2 * p["slope"] * ut)) ** 2
    return (2 * p["slope"] * p["beta"] * ut * ut * (forward - reverse)
            * (1 + p["clm"] * vsd_pos + p["clm2"] * vsd_pos ** 2) / (1 + p["theta"] * softplus(vp, SMOOTH)))


def fit_pass(vsg, vsd, current, ut):
    """P1's parameters from its I-V, fitted in log current. Returns (parameters, rms log error)."""
    vsg, vsd, current = (np.asarray(v, dtype=float) for v in (vsg, vsd, current))
    low, high = PASS_CURRENTS
    chosen = (current > low) & (current < high) & (vsd > PASS_MIN_VSD)
    if chosen.sum() < 4 * len(PASS_NAMES):
        raise MeasurementError(f"P1's I-V has {chosen.sum()} points between {low:g} and {high:g} A")
    vsg, vsd, current = vsg[chosen], vsd[chosen], current[chosen]

    def residual(values):
        model = pass_current(dict(zip(PASS_NAMES, values)), vsg, vsd, ut)
        return np.log(np.maximum(model, 1e-30)) - np.log(current)

    result = least_squares(residual, PASS_START, bounds=(PASS_LOWER, PASS_UPPER), x_scale="jac")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > PASS_RMS_LIMIT:
        raise MeasurementError(f"P1's law does not fit its I-V (rms error {rms:.3f} in log current)")
    return dict(zip(PASS_NAMES, (float(value) for value in result.x))), rms


def fit_amplifier(vin, gate, error, track):
    """Gain and offset of gate = track VIN + offset + gain (FB - VREF), from closed-loop points.

    The fit is made on the input error, the quantity that sets VOUT. Returns
    (gain, offset, worst residual of the input error in V).
    """
    vin, gate, error = (np.asarray(v, dtype=float) for v in (vin, gate, error))
    drive = gate - track * vin
    if drive.size < 3 or np.ptp(drive) <= 0:
        raise MeasurementError("the amplifier's points do not move its output")
    design = np.column_stack([drive, np.ones_like(drive)])
    (slope, intercept), *_ = np.linalg.lstsq(design, error, rcond=None)
    if not slope > 0:
        raise MeasurementError(f"the gain from FB to the gate is not positive ({slope:g} V/V inverse)")
    residual = error - design @ np.array([slope, intercept])
    return float(1 / slope), float(-intercept / slope), float(np.max(np.abs(residual)))


def single_pole(frequency, response):
    """(low-frequency gain, -3 dB frequency) of a response that falls as one pole."""
    frequency, response = sorted_sweep(frequency, response)
    magnitude = finite(np.abs(response), "response magnitude")
    if magnitude[0] <= 0:
        raise MeasurementError("the response is zero at the lowest frequency")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasurementError(f"the response never falls 3 dB below {magnitude[0]:g} by {frequency[-1]:g} Hz")
    index = below[0]
    log_frequency = np.interp(np.log(level), np.log(magnitude[[index, index - 1]]),
                              np.log(frequency[[index, index - 1]]))
    return float(magnitude[0]), float(np.exp(log_frequency))


def ratio_at(frequency, numerator, denominator, at):
    """|numerator / denominator| at frequency at, interpolated in log frequency."""
    frequency, numerator, denominator = sorted_sweep(frequency, numerator, denominator)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(denominator == 0):
        raise MeasurementError("the stimulus is exactly zero at some frequency")
    ratio = finite(np.abs(numerator / denominator), "response ratio")
    return float(np.interp(np.log(at), np.log(frequency), ratio))


def line(x, y, at):
    """(value at x = at, slope) of the straight line fitted through the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) <= 0:
        raise MeasurementError("a line needs points at two values or more")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept + slope * at), float(slope)


def divider_error_pct(ratio, setting, vref):
    """Gain of the divider (1/ratio) against setting over VREF, in %."""
    if not 0 < ratio < 1:
        raise MeasurementError(f"divider ratio {ratio:g} is outside 0 to 1")
    return (vref / (ratio * setting) - 1) * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick the worst from")
    finite(values, "a compared value")
    return float(values[np.argmax(np.abs(values))])
