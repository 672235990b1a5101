"""Noise integration tests"""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "noise.py")
DECK = os.path.join(ROOT, "tests", "cases", "noise_resistor.sp")
BOLTZMANN = 1.380649e-23


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} was not printed")


DEVICES = """onoise_total = 5.0e-05
onoise_total_r.xcore.x11.x0.rbody = 2.0e-05
onoise_total_r.xcore.x11.x0.rbody_thermal = 2.0e-05
onoise_total_r.xbias.xr1.x0.rbody = 1.0e-06
onoise_total_m.xcore.m3.msky130_fd_pr__nfet_01v8 = 3.0e-05
"""


def write_pole(directory, resistance, corner, density_scale=1.0, gain_scale=1.0, devices=DEVICES):
    """Write a single-pole transimpedance and its thermal noise on a log grid, with a device listing."""
    with open(os.path.join(directory, "noise_devices.txt"), "w") as handle:
        handle.write(devices)
    density = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    frequencies = [10 ** (3 + k / 20) for k in range(121)]
    with open(os.path.join(directory, "transimpedance.txt"), "w") as gain_file, \
            open(os.path.join(directory, "noise_spectrum.txt"), "w") as noise_file:
        for frequency in frequencies:
            shape = 1 / math.sqrt(1 + (frequency / corner) ** 2)
            gain_file.write(f" {frequency:.10e}  {gain_scale * resistance * shape:.10e}\n")
            noise_file.write(f" {frequency:.10e}  {density_scale * density * shape:.10e}\n")


def expected_noise(resistance, corner, lowest=1e3):
    # integral of 4kTR/(1 + (f/fc)^2) from the lowest frequency to fc, over R squared
    power = 4 * BOLTZMANN * 300.15 / resistance * corner * (math.pi / 4 - math.atan(lowest / corner))
    return math.sqrt(power)


def test_lone_resistor_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(DECK, tmp_path / "noise_resistor.sp")
    print("running the lone resistor deck")
    simulation = subprocess.run([ngspice, "-b", "noise_resistor.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stderr
    result = run_script(tmp_path)
    assert result.returncode == 0
    corner = 1 / (2 * math.pi * 10e3 * 1.5915e-12)
    assert figure(result, "noise_band_mhz") == pytest.approx(corner / 1e6, rel=0.01)
    assert figure(result, "poly_resistors") == 1
    assert figure(result, "input_noise_ua") == pytest.approx(expected_noise(10e3, corner) * 1e6, rel=0.02)


def test_single_pole_known_answer(tmp_path):
    print("checking a written single pole")
    write_pole(tmp_path, 5e3, 200e6)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert figure(result, "midband_transimpedance_kohm") == pytest.approx(5.0, rel=1e-6)
    assert figure(result, "input_noise_ua") == pytest.approx(expected_noise(5e3, 200e6) * 1e6, rel=0.01)


def test_double_noise_doubles_result(tmp_path):
    print("checking that twice the noise density reads twice")
    write_pole(tmp_path, 5e3, 200e6, density_scale=2.0)
    result = run_script(tmp_path)
    assert figure(result, "input_noise_ua") == pytest.approx(2 * expected_noise(5e3, 200e6) * 1e6, rel=0.01)


def test_double_gain_halves_result(tmp_path):
    print("checking that twice the transimpedance reads half")
    write_pole(tmp_path, 5e3, 200e6, gain_scale=2.0)
    result = run_script(tmp_path)
    assert figure(result, "input_noise_ua") == pytest.approx(0.5 * expected_noise(5e3, 200e6) * 1e6, rel=0.01)


def test_missing_file_fails(tmp_path):
    print("checking a missing noise spectrum")
    write_pole(tmp_path, 5e3, 200e6)
    os.remove(tmp_path / "noise_spectrum.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "input_noise_ua" not in result.stdout


def test_garbled_file_fails(tmp_path):
    print("checking a garbled transimpedance file")
    write_pole(tmp_path, 5e3, 200e6)
    with open(tmp_path / "transimpedance.txt", "a") as handle:
        handle.write(" 2.0e9  nan-ish\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "input_noise_ua" not in result.stdout


def test_no_corner_in_sweep_fails(tmp_path):
    print("checking a sweep that never reaches the corner")
    write_pole(tmp_path, 5e3, 1e12)
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_poly_resistors_are_counted(tmp_path):
    write_pole(tmp_path, 5e3, 200e6)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert figure(result, "poly_resistors") == 2


def test_silent_poly_resistor_fails(tmp_path):
    write_pole(tmp_path, 5e3, 200e6, devices=DEVICES.replace("xr1.x0.rbody = 1.0e-06", "xr1.x0.rbody = 0.0e+00"))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "xbias.xr1" in result.stderr


def test_no_poly_resistor_fails(tmp_path):
    write_pole(tmp_path, 5e3, 200e6, devices="onoise_total = 5.0e-05\n")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_garbled_device_listing_fails(tmp_path):
    write_pole(tmp_path, 5e3, 200e6, devices=DEVICES + "onoise_total_r.xq.rbody = lots\n")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_unset_directory_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
