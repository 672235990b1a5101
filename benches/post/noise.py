#!/usr/bin/env python3
"""Input-referred noise of the main TIA"""
import math
import os
import sys


def read_spectrum(path):
    """Return (frequencies, values) from a two-column wrdata file."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    frequencies, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                frequency, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}")
            if not (math.isfinite(frequency) and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: not finite: {line.strip()}")
            if frequencies and frequency <= frequencies[-1]:
                raise ValueError(f"{path}:{number}: frequency does not increase")
            frequencies.append(frequency)
            values.append(value)
    if len(frequencies) < 10:
        raise ValueError(f"{path}: only {len(frequencies)} points")
    return frequencies, values


def corner_frequency(frequencies, gain):
    """Return the first frequency at which gain falls 3 dB below its first point."""
    limit = gain[0] / math.sqrt(2)
    for k in range(1, len(gain)):
        if gain[k] < limit:
            # interpolate on a log frequency axis
            ratio = (gain[k - 1] - limit) / (gain[k - 1] - gain[k])
            return math.exp(math.log(frequencies[k - 1])
                            + ratio * (math.log(frequencies[k]) - math.log(frequencies[k - 1])))
    raise ValueError("the transimpedance never falls 3 dB inside the sweep")


def integrate_power(frequencies, density, upper):
    """Integrate density squared from the first frequency up to upper."""
    total = 0.0
    for k in range(1, len(frequencies)):
        low, high = frequencies[k - 1], frequencies[k]
        if low >= upper:
            break
        power_low, power_high = density[k - 1] ** 2, density[k] ** 2
        if high > upper:
            power_high = power_low + (power_high - power_low) * (upper - low) / (high - low)
            high = upper
        total += 0.5 * (power_low + power_high) * (high - low)
    return total


def poly_resistors(path):
    """Output noise of every kit poly resistor body in a 'print all' listing of the noise2 plot.

    Kit poly resistors are subcircuits whose body is a resistor named rbody, so their vectors
    end in '.rbody'. Each must make noise, because a poly resistor can lose its noise in ngspice."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split("=")
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
            name = fields[0].strip()
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}")
            if name.startswith("onoise_total_") and name.endswith(".rbody"):
                found[name[len("onoise_total_"):]] = value
    if not found:
        raise ValueError(f"{path}: no poly resistor body")
    silent = sorted(name for name, value in found.items() if not value > 0)
    if silent:
        raise ValueError(f"poly resistors with no noise: {', '.join(silent)}")
    return found


def input_noise(directory):
    """Return (input noise in A rms, band in Hz, midband transimpedance in Ohm)."""
    gain_frequencies, gain = read_spectrum(os.path.join(directory, "transimpedance.txt"))
    noise_frequencies, density = read_spectrum(os.path.join(directory, "noise_spectrum.txt"))
    if gain_frequencies != noise_frequencies:
        raise ValueError("the transimpedance and noise sweeps differ")
    if gain[0] <= 0:
        raise ValueError("the midband transimpedance is not positive")
    band = corner_frequency(gain_frequencies, gain)
    output_power = integrate_power(noise_frequencies, density, band)
    return math.sqrt(output_power) / gain[0], band, gain[0]


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    print(f"reading spectra in {directory}")
    try:
        resistors = poly_resistors(os.path.join(directory, "noise_devices.txt"))
        noise, band, transimpedance = input_noise(directory)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"every one of {len(resistors)} poly resistor bodies makes noise")
    print(f"poly_resistors = {len(resistors)}")
    print(f"noise_band_mhz = {band / 1e6:.6g}")
    print(f"midband_transimpedance_kohm = {transimpedance / 1e3:.6g}")
    print(f"input_noise_ua = {noise * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
