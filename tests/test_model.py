"""The model's fits, comparisons and records against synthetic data with known answers."""

import subprocess

import numpy as np
import pytest

from baulo import model, modelfit, records
from baulo.rawdata import MeasurementError, RawDataError
from test_measure import write_ac, write_real

UT = modelfit.thermal_voltage(27.0)
PASS = {"beta": 0.9, "vth": 0.97, "slope": 1.8, "dibl": 0.02, "clm": 0.22, "clm2": 0.01, "theta": 1.5}


def square_law(beta, vth, slope, vsg, vsd):
    """P1 with DIBL, CLM and mobility reduction off, far above threshold."""
    overdrive = vsg - vth
    if vsd > overdrive / slope:
        return beta * overdrive ** 2 / (2 * slope)
    return beta * (overdrive * vsd - slope * vsd ** 2 / 2)


# P1

@pytest.mark.parametrize("vsg, vsd", [(2.5, 3.0), (2.5, 0.2)])
def test_pass_law_strong_inversion(vsg, vsd):
    plain = {name: 0.0 for name in PASS} | {"beta": 1e-3, "vth": 1.0, "slope": 1.5}
    current = modelfit.pass_current(plain, vsg, vsd, UT)
    assert current == pytest.approx(square_law(1e-3, 1.0, 1.5, vsg, vsd), rel=0.03)


def test_pass_fit_known_answer():
    vsg, vsd = np.meshgrid(np.arange(0.4, 2.0, 0.025), np.arange(0.05, 3.4, 0.1))
    current = modelfit.pass_current(PASS, vsg, vsd, UT)
    fitted, rms = modelfit.fit_pass(vsg.ravel(), vsd.ravel(), current.ravel(), UT)
    assert rms < 1e-3
    for vsg_point, vsd_point in [(0.7, 1.5), (1.1, 0.3), (1.8, 0.05)]:
        assert modelfit.pass_current(fitted, vsg_point, vsd_point, UT) == pytest.approx(
            modelfit.pass_current(PASS, vsg_point, vsd_point, UT), rel=0.01)
    assert fitted["vth"] == pytest.approx(PASS["vth"], abs=0.02)


def test_pass_fit_refuses_a_current_that_no_law_gives():
    vsg, vsd = np.meshgrid(np.arange(0.4, 2.0, 0.025), np.arange(0.05, 3.4, 0.1))
    current = modelfit.pass_current(PASS, vsg, vsd, UT) * np.where(vsd > 1.5, 20.0, 1.0)
    with pytest.raises(MeasurementError, match="does not fit"):
        modelfit.fit_pass(vsg.ravel(), vsd.ravel(), current.ravel(), UT)


# amplifier

def amplifier_points(gain, track, offset):
    vin = np.repeat([4.0, 4.5], 8)
    gate = np.tile(np.linspace(2.9, 3.3, 8), 2) + (vin - 4.0) * 0.9
    return vin, gate, (gate - track * vin - offset) / gain


def test_amplifier_fit_known_answer():
    fitted_gain, fitted_offset, residual = modelfit.fit_amplifier(*amplifier_points(95.0, 0.96, -0.84), 0.96)
    assert fitted_gain == pytest.approx(95.0, rel=1e-6)
    assert fitted_offset == pytest.approx(-0.84, abs=1e-6)
    assert residual < 1e-9


def test_amplifier_fit_refuses_a_swapped_sign():
    vin, gate, error = amplifier_points(95.0, 0.96, -0.84)
    with pytest.raises(MeasurementError, match="not positive"):
        modelfit.fit_amplifier(vin, gate, -error, 0.96)


def test_single_pole_known_answer():
    frequency = np.logspace(1, 8, 141)
    response = 90.0 / (1 + 1j * frequency / 2e6)
    gain, pole = modelfit.single_pole(frequency, response)
    assert gain == pytest.approx(90.0, rel=1e-4)
    assert pole == pytest.approx(2e6, rel=0.01)


def test_single_pole_needs_its_fall():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(MeasurementError, match="never falls"):
        modelfit.single_pole(frequency, 90.0 / (1 + 1j * frequency / 2e6))


def test_tracking_at_50k():
    frequency = np.logspace(4, 5.3, 27)
    vin = np.full(frequency.size, 0.5 + 0j)
    gate = np.full(frequency.size, 0.48 + 0j)
    assert modelfit.ratio_at(frequency, gate, vin, 50e3) == pytest.approx(0.96)
    with pytest.raises(MeasurementError, match="outside"):
        modelfit.ratio_at(frequency, gate, vin, 1e6)


def test_line_known_answer():
    at, slope = modelfit.line([3.0, 3.5, 4.0], [70e-6, 73e-6, 76e-6], 4.0)
    assert at == pytest.approx(76e-6)
    assert slope == pytest.approx(6e-6)


# divider and worst picks

@pytest.mark.parametrize("units, setting, expect_pct", [
    (183, 1.8, 0.18215), (132, 2.5, 0.0), (100, 3.3, 0.0), (101, 3.3, -0.990099), (99, 3.3, 1.010101)])
def test_divider_error(units, setting, expect_pct):
    assert modelfit.divider_error_pct(units / 275, setting, 1.2) == pytest.approx(expect_pct, abs=1e-4)


@pytest.mark.parametrize("values, expect", [
    ([0.3, -1.2, 0.9], -1.2), ([0.9, -1.2, 0.3], -1.2), ([-0.2, 0.5], 0.5), ([0.5, -0.2], 0.5)])
def test_worst_keeps_its_sign_in_either_order(values, expect):
    assert modelfit.worst(values) == expect


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        modelfit.worst([])


# decks

def test_setting_selects_its_tap_and_pin():
    assert model.tap_levels(3.3, "vin") == ["0", "0", "vin"]
    assert model.tap_levels(1.8, "vin") == ["vin", "0", "0"]
    assert model.pin_voltage(3.0, 3.3) == 3.6
    assert model.pin_voltage(5.0, 3.3) == 5.0
    assert model.pin_voltage(3.0, 2.5) == 3.0
    assert model.second_vin(5.0) == 4.5
    assert model.second_vin(3.0) == 3.5


# raw files

def write_divider(folder, fb):
    vectors = {"point": [0.0]}
    for index, setting in enumerate(model.SETTINGS):
        vectors |= {f"v(sense{index})": [setting], f"v(fb{index})": [fb[index]], f"i(vs{index})": [-setting / 4e5]}
    write_real(folder / "divider.raw", vectors)


def test_divider_from_raw(tmp_path):
    write_divider(tmp_path, [1.8 * 183 / 275, 2.5 * 132 / 275, 3.3 * 101 / 275])
    parameters, errors = model.fit_divider(tmp_path, 1.2)
    assert parameters["ratio2"] == pytest.approx(101 / 275)
    assert parameters["rdiv"] == pytest.approx(4e5)
    assert modelfit.worst(errors) == pytest.approx(-0.990099, abs=1e-4)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawDataError, match="not found"):
        model.fit_divider(tmp_path, 1.2)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "divider.raw").write_bytes(b"Title: garbled\nNo. Variables: 3\n\x00\x17binary junk")
    with pytest.raises(RawDataError):
        model.fit_divider(tmp_path, 1.2)


def test_compare_picks_the_worst_point(tmp_path):
    frequency = np.logspace(4, 5.3, 27)
    for setting in model.SETTINGS:
        for index, current in enumerate(model.LOADS):
            for view, shift in (("transistors", 0.0), ("model", 1e-3 if (setting, index) == (2.5, 3) else -2e-4)):
                write_real(tmp_path / model.raw_name(view, setting, index),
                           {"point": [0.0], "v(vout)": [setting + shift], "i(v.xrig.viin)": [current + 80e-6]})
        for view, gain in (("transistors", 1e-3), ("model", 1.1e-3)):
            write_ac(tmp_path / model.psrr_name(view, setting), frequency,
                     {"v(vin)": np.ones(frequency.size), "v(vout)": gain * np.ones(frequency.size)})
    vout, current, rejection = model.compare(tmp_path)
    assert modelfit.worst(vout) == pytest.approx(1e-3)
    assert modelfit.worst(current) == pytest.approx(0.0, abs=1e-12)
    assert modelfit.worst(rejection) == pytest.approx(-20 * np.log10(1.1), abs=1e-6)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# records

def test_line_figures_known_answer():
    time = np.linspace(0, records.LINE_STOP, 8001)
    vout = np.where((time > 0) & (time < records.LINE_FALL_AT), 2.502, 2.5)
    vout[(time > 1e-3) & (time < 1.01e-3)] += 5e-3
    regulation, swing = records.line_figures(time, vout, 2.5)
    assert regulation == pytest.approx(2e-3 / 2.5 * 100, rel=1e-6)
    assert swing == pytest.approx(5.0, rel=1e-6)


def test_load_figures_known_answer():
    time = np.linspace(0, records.LOAD_STOP, 5001)
    vout = np.full(time.size, 2.5)
    vout[(time > records.LOAD_RISE_AT) & (time < records.LOAD_RISE_AT + 1e-4)] -= 12e-3
    vout[(time > records.LOAD_FALL_AT) & (time < records.LOAD_FALL_AT + 1e-4)] += 7e-3
    under, over = records.load_figures(time, vout)
    assert under == pytest.approx(12.0)
    assert over == pytest.approx(7.0)


def test_ripple_rejection_known_answer():
    time = np.linspace(0, 1e-3, 10001)
    vin = 4.0 + 0.025 * np.sin(2 * np.pi * 50e3 * time)
    vout = 2.5 + 0.025e-3 * np.sin(2 * np.pi * 50e3 * time + 1.0)
    rejection, ripple_in, _ = records.ripple_rejection(time, vin, vout)
    assert rejection == pytest.approx(60.0, abs=0.01)
    assert ripple_in == pytest.approx(0.05, rel=1e-3)


# the compiled model against its equations here

def test_verilog_a_pass_device_matches_python(tmp_path):
    assert model.OSDI.is_file(), "build/model/baulo_ldo.osdi is missing; run make build"
    cards = " ".join(f"{name}={value}" for name, value in PASS.items())
    vsg, vsd, vin = 1.1, 0.8, 4.0
    deck = f"""P1 of the model
.model fit baulo_ldo {cards} gain=1e-9 track=0 offset={vin - vsg} bottom0=0 bottom1=0 headroom=0.01
+ iloop=0 ion=0 rref=1e15 rdiv=1e15 rdis=1e15
VIN vin 0 {vin}
VOUT vout 0 {vin - vsd}
VCCD vccd 0 1.8
N1 vin vout vout 0 vccd 0 vccd vccd 0 0 vccd 0 fit
.control
pre_osdi {model.OSDI}
op
print i(vout)
.endc
.end
"""
    (tmp_path / "p1.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "p1.sp"], cwd=tmp_path, capture_output=True, text=True)
    line = [text for text in result.stdout.splitlines() if text.strip().startswith("i(vout)")]
    assert line, result.stdout + result.stderr
    simulated = abs(float(line[0].split("=")[1]))
    assert simulated == pytest.approx(modelfit.pass_current(PASS, vsg, vsd, UT), rel=1e-3)
