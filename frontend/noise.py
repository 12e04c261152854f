"""Noise figure of the front end from the noise bench's .noise spectrum."""

import os

import numpy as np

from .spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHMS = 50.0
BAND_HZ = (2.40e9, 2.50e9)
TABLE = "noise_spectrum.txt"


def noise_factor(input_noise, source_ohms=SOURCE_OHMS, kelvin=T0_KELVIN):
    """Noise factor from the input-referred noise density (V/sqrt(Hz)).

    The bench's source resistor is noiseless, so the input-referred density
    holds the device's noise alone. The source's own 4kTR at 290 K is added
    here, which keeps the reference temperature at 290 K at every corner.
    """
    input_noise = np.asarray(input_noise, float)
    if np.any(input_noise < 0):
        raise SpiceDataError("input-referred noise density is negative")
    return 1 + input_noise ** 2 / (4 * BOLTZMANN * kelvin * source_ohms)


def noise_figures(table, path=TABLE):
    frequency = column(table, "frequency", path).real
    density = column(table, "inoise_spectrum", path)
    if np.iscomplexobj(density):
        raise SpiceDataError(f"{path}: inoise_spectrum should be a real density")
    band = (frequency >= BAND_HZ[0] - 1e3) & (frequency <= BAND_HZ[1] + 1e3)
    if np.count_nonzero(band) < 3 or frequency[band][0] > BAND_HZ[0] + 1e3 \
            or frequency[band][-1] < BAND_HZ[1] - 1e3:
        raise SpiceDataError(f"{path} does not span 2.40 to 2.50 GHz")
    figure_db = 10 * np.log10(noise_factor(density[band]))
    return {
        "nf_max_db": float(np.max(figure_db)),
        "nf_min_db": float(np.min(figure_db)),
        "nf_max_at_ghz": float(frequency[band][np.argmax(figure_db)] / 1e9),
    }


def main():
    path = os.path.join(run_dir(), TABLE)
    for name, value in noise_figures(read_table(path), path).items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
