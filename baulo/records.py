"""Records too long for CI, run on the Verilog-A model fitted at the corner: line and load steps, and ripple."""

import argparse
import sys

import numpy as np

from baulo import model, modelfit
from baulo.rawdata import MeasurementError, load

# line steps at the source, 10 us edges, with 5 mA and with no load
LINE_RISE = 10e-6
LINE_FALL_AT = 4e-3
LINE_STOP = 8e-3
LINE_LOADS = (5e-3, 0.0)

# load steps 0 to 5 mA and back, 1 us edges; the pin sags by the source's 75 Ohm
SOURCE_OHMS = 75
LOAD_RISE_AT = 1e-3
LOAD_FALL_AT = 3e-3
LOAD_EDGE = 1e-6
LOAD_STOP = 5e-3
LOAD_STEP = 5e-3

# ripple at the pin, measured over the second half of the record
RIPPLE = 0.05
RIPPLE_STOP = 20e-3
RIPPLE_STEP = 0.2e-6


def low_vin(setting):
    return model.VIN_LOW_33 if setting > 3 else model.VIN_RANGE[0]


def line_deck(header, folder, setting, current):
    """Pin from the bottom of the VIN range to 5.0 V at t = 0 and back at LINE_FALL_AT, through the source model."""
    parts, steps = model.view_parts("model", None, folder)
    low, high = low_vin(setting), model.VIN_RANGE[1]
    body = f"""
.param vset={setting}
Xrig vin vout vout baulo_rig vset={setting} vpin={high} iload={current:g} ripple=0
+ vstart={low + SOURCE_OHMS * current:g} tramp={LINE_RISE:g} tfallstart={LINE_FALL_AT:g} tfall={LINE_RISE:g}
+ vfall={high - low:g} vccd={{vccd}} vref={{vref}}
"""
    steps += [f"tran 1u {LINE_STOP:g} 0 5u", f"write {line_raw(setting, current)} v(vin) v(vout)"]
    return model.rig_deck(f"line steps, {setting} V setting, {current * 1e3:g} mA, model", header, parts, body) \
        + model.control(steps)


def load_deck(header, folder, setting, vin_idle):
    """Load steps with the source at vin_idle, so the pin sits 0.375 V lower at 5 mA."""
    parts, steps = model.view_parts("model", None, folder)
    rise, fall = LOAD_RISE_AT, LOAD_FALL_AT
    body = f"""
.param vset={setting}
Xrig vin vout vout baulo_rig vset={setting} vpin={vin_idle:g} iload=0 ripple=0 vccd={{vccd}} vref={{vref}}
Istep vout 0 PWL(0 0 {rise:g} 0 {rise + LOAD_EDGE:g} {LOAD_STEP:g} {fall:g} {LOAD_STEP:g} {fall + LOAD_EDGE:g} 0)
"""
    steps += [f"tran 0.1u {LOAD_STOP:g} 0 2u", f"write {load_raw(setting, vin_idle)} v(vin) v(vout)"]
    return model.rig_deck(f"load steps, {setting} V setting, VIN {vin_idle:g} V idle, model", header, parts, body) \
        + model.control(steps)


def ripple_deck(header, folder, setting, vdd):
    parts, steps = model.view_parts("model", None, folder)
    body = f"""
.param vset={setting}
Xrig vin vout vout baulo_rig vset={setting} vpin={model.pin_voltage(vdd, setting):g} iload=5m ripple={RIPPLE:g}
+ vccd={{vccd}} vref={{vref}}
"""
    steps += [f"tran {RIPPLE_STEP:g} {RIPPLE_STOP:g} 0 {RIPPLE_STEP:g}", f"write {ripple_raw(setting)} v(vin) v(vout)"]
    return model.rig_deck(f"ripple, {setting} V setting, model", header, parts, body) + model.control(steps)


def line_raw(setting, current):
    return f"line_{setting:g}_{current * 1e3:g}ma.raw"


def load_raw(setting, vin_idle):
    return f"load_{setting:g}_{vin_idle:g}v.raw"


def ripple_raw(setting):
    return f"ripple_{setting:g}.raw"


def load_vins(setting):
    """Idle pin voltages that put the pin at the bottom of the range at 5 mA, in the middle, and at 5.0 V idle."""
    low, high = low_vin(setting) + SOURCE_OHMS * LOAD_STEP, model.VIN_RANGE[1]
    return (low, (low + high) / 2, high)


# Measures

def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, values))


def peak_deviation(time, values, start, stop, reference):
    """The largest departure from reference between start and stop, with its sign."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasurementError(f"no point between {start:g} and {stop:g} s")
    return modelfit.worst(values[inside] - reference)


def peak_to_peak(time, values, start):
    after = time >= start
    if after.sum() < 2:
        raise MeasurementError(f"fewer than two points after {start:g} s")
    return float(np.ptp(values[after]))


def line_figures(time, vout, setting):
    """Output change between the ends of the range in % of the setting, and the largest swing at either step in mV.

    Each swing is taken from the level that the output settles to after its step.
    """
    start = value_at(time, vout, 0.0)
    high = value_at(time, vout, LINE_FALL_AT * 0.999)
    end = value_at(time, vout, LINE_STOP)
    rise = peak_deviation(time, vout, 0.0, LINE_FALL_AT, high)
    fall = peak_deviation(time, vout, LINE_FALL_AT, LINE_STOP, end)
    return abs(high - start) / setting * 100, abs(modelfit.worst([rise, fall])) * 1e3


def load_figures(time, vout):
    """Undershoot at the step up and overshoot at the step down, in mV from the level before each."""
    before_rise = value_at(time, vout, LOAD_RISE_AT)
    before_fall = value_at(time, vout, LOAD_FALL_AT)
    under = -min(0.0, float(np.min(vout[(time >= LOAD_RISE_AT) & (time <= LOAD_FALL_AT)] - before_rise)))
    over = max(0.0, float(np.max(vout[time >= LOAD_FALL_AT] - before_fall)))
    return under * 1e3, over * 1e3


def ripple_rejection(time, vin, vout):
    """Rejection in dB from the pin's ripple and the output's, peak to peak over the second half."""
    start = time[-1] / 2
    ripple_in, ripple_out = peak_to_peak(time, vin, start), peak_to_peak(time, vout, start)
    if ripple_out <= 0:
        raise MeasurementError("the output shows no ripple at all")
    return 20 * np.log10(ripple_in / ripple_out), ripple_in, ripple_out


def records(folder, header, vdd):
    figures = {}
    for setting in model.SETTINGS:
        for current in LINE_LOADS:
            model.simulate(folder, f"line_{setting:g}_{current * 1e3:g}ma", line_deck(header, folder, setting, current))
            data = load(folder / line_raw(setting, current), ["time", "v(vout)"])
            regulation, swing = line_figures(data["time"], data["v(vout)"], setting)
            figures[f"line_reg_{setting:g}_{current * 1e3:g}ma_pct"] = regulation
            figures[f"line_step_{setting:g}_{current * 1e3:g}ma_mv"] = swing
        for vin_idle in load_vins(setting):
            model.simulate(folder, f"load_{setting:g}_{vin_idle:g}v", load_deck(header, folder, setting, vin_idle))
            data = load(folder / load_raw(setting, vin_idle), ["time", "v(vout)"])
            under, over = load_figures(data["time"], data["v(vout)"])
            figures[f"load_under_{setting:g}_{vin_idle:g}v_mv"] = under
            figures[f"load_over_{setting:g}_{vin_idle:g}v_mv"] = over
        model.simulate(folder, f"ripple_{setting:g}", ripple_deck(header, folder, setting, vdd))
        data = load(folder / ripple_raw(setting), ["time", "v(vin)", "v(vout)"])
        rejection, ripple_in, ripple_out = ripple_rejection(data["time"], data["v(vin)"], data["v(vout)"])
        figures[f"ripple_rejection_{setting:g}_db"] = rejection
        figures[f"ripple_in_{setting:g}_mv"] = ripple_in * 1e3
        figures[f"ripple_out_{setting:g}_uv"] = ripple_out * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, temperature, vccd, vref = model.environment()
        parameters, figures = model.fit(folder, header, netlist, vdd, temperature, vccd, vref)
        figures |= records(folder, header, vdd)
    except (MeasurementError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    model.print_figures({f"fit_{name}": value for name, value in parameters.items()} | figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
