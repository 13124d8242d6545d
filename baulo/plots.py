"""Datasheet plots from benchmark raw files."""

import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from baulo import rawdata  # noqa: E402


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def _axes():
    return plt.subplots(figsize=(7, 3.6), dpi=110)


def _finish(figure, axis, output, title, xlabel, ylabel, grid="major", **legend):
    """Labels, grid and legend of a single-axis plot, then save it."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which=grid, alpha=0.3)
    axis.legend(**({"fontsize": 8} | legend))
    _save(figure, output)


def wakeup(raw, output, title):
    vectors = rawdata.load(raw, ["time", "v(vin)", "v(vout)", "v(pgood)", "v(en)"])
    time_us = vectors["time"] * 1e6
    figure, axis = _axes()
    axis.plot(time_us, vectors["v(vin)"], label="VIN")
    axis.plot(time_us, vectors["v(vout)"], label="VOUT")
    axis.plot(time_us, vectors["v(en)"], label="EN", linestyle=":")
    axis.plot(time_us, vectors["v(pgood)"], label="PGOOD", linestyle="--")
    _finish(figure, axis, output, title, "time (us)", "V", loc="lower right")


def psrr(raws, output, title):
    figure, axis = _axes()
    for label, raw in raws:
        vectors = rawdata.load(raw, ["frequency"], ["v(vin)", "v(vout)"])
        rejection = 20 * np.log10(np.abs(vectors["v(vin)"] / vectors["v(vout)"]))
        axis.semilogx(vectors["frequency"], rejection, label=label)
    axis.axvline(50e3, color="grey", linestyle=":")
    axis.axhline(26, color="grey", linestyle="--")
    _finish(figure, axis, output, title, "frequency (Hz)", "rejection (dB)", grid="both")


def loop(raws, output, title):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5), dpi=110, sharex=True)
    for label, raw in raws:
        vectors = rawdata.load(raw, ["frequency"], ["loopgain"])
        gain.semilogx(vectors["frequency"], 20 * np.log10(np.abs(vectors["loopgain"])), label=label)
        phase.semilogx(vectors["frequency"], np.degrees(np.unwrap(np.angle(vectors["loopgain"]))), label=label)
    gain.axhline(0, color="grey", linestyle=":")
    gain.set_ylabel("|T| (dB)")
    gain.set_title(title)
    phase.axhline(-135, color="grey", linestyle="--")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    _save(figure, output)


def dropout(raws, output, title):
    figure, axis = _axes()
    for label, raw in raws:
        vectors = rawdata.load(raw, ["v(vin)", "v(vout)"])
        axis.plot(vectors["v(vin)"], vectors["v(vout)"], label=label)
    _finish(figure, axis, output, title, "VIN (V)", "VOUT (V)")


def linereg(raws, output, title):
    """VOUT against VIN, as its change from the value at the start of the fall (VIN 5.0 V)."""
    figure, axis = _axes()
    for label, raw in raws:
        vectors = rawdata.load(raw, ["v(vin)", "v(vout)"])
        axis.plot(vectors["v(vin)"], (vectors["v(vout)"] - vectors["v(vout)"][0]) * 1e3, label=label)
    # the 3.3 V setting leaves regulation below about 3.35 V; that part is the dropout plot's
    axis.set_ylim(-6, 2)
    _finish(figure, axis, output, title, "VIN (V)", "VOUT change (mV)")


def limiter(raws, output, title):
    figure, axis = _axes()
    for label, raw in raws:
        vectors = rawdata.load(raw, ["i(i-sweep)", "v(vin)"])
        axis.plot(vectors["i(i-sweep)"] * 1e3, vectors["v(vin)"], label=label)
    axis.axhline(5.5, color="grey", linestyle="--")
    _finish(figure, axis, output, title, "current into VIN (mA)", "VIN (V)")


def loadreg(folders, output, title):
    """VOUT change from no load against load, transistors and model, from a model bench's run folder."""
    from baulo import model

    figure, axis = _axes()
    for _, folder in folders:
        for setting in model.SETTINGS:
            for view, style in (("transistors", "-"), ("model", "--")):
                loads, vout = [], []
                for index, current in enumerate(model.LOADS):
                    vectors = rawdata.load(f"{folder}/{model.raw_name(view, setting, index)}", ["v(vout)"])
                    loads.append(current * 1e3)
                    vout.append(vectors["v(vout)"][0])
                order = np.argsort(loads)
                loads, vout = np.array(loads)[order], np.array(vout)[order]
                axis.plot(loads, (vout - vout[0]) * 1e3, style, marker="o", markersize=3,
                          label=f"{setting:g} V, {view}")
    _finish(figure, axis, output, title, "load (mA)", "VOUT change from no load (mV)", fontsize=7, ncol=3)


KINDS = {"psrr": psrr, "loop": loop, "dropout": dropout, "linereg": linereg, "limiter": limiter, "loadreg": loadreg}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["wakeup", *KINDS])
    parser.add_argument("raw", nargs="+", help="raw file, or LABEL=RAW for each curve of the other kinds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default="Wake-up, 3.3 V setting, 5 mA")
    args = parser.parse_args(argv)
    curves = [tuple(item.split("=", 1)) if "=" in item else (item, item) for item in args.raw]
    try:
        if args.kind == "wakeup":
            wakeup(curves[0][1], args.output, args.title)
        else:
            KINDS[args.kind](curves, args.output, args.title)
    except rawdata.MeasurementError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
