"""Two-port S-parameters of the front end from the sparams bench's two AC runs."""

import os

import numpy as np
import skrf

from .spicedata import SpiceDataError, column, main_guard, read_table, report, run_dir

Z0 = 50.0
CENTRE_HZ = 2.45e9
BAND_HZ = (2.40e9, 2.50e9)
STABILITY_HZ = (0.1e9, 10e9)

# one table for each driven port, as the bench writes them
RUN_FILES = ("sparams_port1.txt", "sparams_port2.txt")
PORT_COLUMNS = (("v(rfin)", "i(vprobe_in)"), ("v(rfout)", "i(vprobe_out)"))


def waves(voltage, current, z0=Z0):
    """Power waves (a, b) of a port from its voltage and the current into the device."""
    scale = 2 * np.sqrt(z0)
    return (voltage + z0 * current) / scale, (voltage - z0 * current) / scale


def s_matrix(runs, z0=Z0):
    """S-parameters from two excitations.

    runs holds, for each run, a (voltage, current) pair for each port, with the
    current taken into the device. The result is S = B A^-1 at each frequency,
    which holds whatever the source amplitudes and terminations were, as long
    as the two runs are independent.
    """
    if len(runs) != 2:
        raise SpiceDataError(f"need two excitations, got {len(runs)}")
    count = len(runs[0][0][0])
    incident = np.zeros((count, 2, 2), complex)
    reflected = np.zeros((count, 2, 2), complex)
    for run_index, ports in enumerate(runs):
        for port_index, (voltage, current) in enumerate(ports):
            a, b = waves(np.asarray(voltage), np.asarray(current), z0)
            incident[:, port_index, run_index] = a
            reflected[:, port_index, run_index] = b
    determinant = np.linalg.det(incident)
    if np.any(np.abs(determinant) < 1e-12 * np.max(np.abs(incident)) ** 2):
        raise SpiceDataError("the two runs do not excite the ports independently")
    return reflected @ np.linalg.inv(incident)


def edwards_sinsky_mu(s):
    """Edwards-Sinsky mu, the distance from the centre of the Smith chart to the
    nearest unstable load image at the input; mu > 1 means unconditional stability."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def network_from_runs(frequency, runs, z0=Z0):
    frequency = np.asarray(frequency, float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise SpiceDataError("frequencies must rise through at least two points")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s_matrix(runs, z0), z0=z0, name="front_end")


def sparams_figures(network):
    frequency = network.frequency.f
    span = (frequency[0], frequency[-1])
    if span[0] > STABILITY_HZ[0] * (1 + 1e-6) or span[1] < STABILITY_HZ[1] * (1 - 1e-6):
        raise SpiceDataError(f"sweep {span[0]:.4g} to {span[1]:.4g} Hz does not cover 0.1 to 10 GHz")
    centre = np.flatnonzero(np.isclose(frequency, CENTRE_HZ, rtol=0, atol=1e3))
    if len(centre) != 1:
        raise SpiceDataError("the sweep has no point at 2.45 GHz")
    band = (frequency >= BAND_HZ[0] - 1e3) & (frequency <= BAND_HZ[1] + 1e3)
    if np.count_nonzero(band) < 3:
        raise SpiceDataError("the sweep has fewer than three points over 2.40 to 2.50 GHz")
    stable = (frequency >= STABILITY_HZ[0] - 1e3) & (frequency <= STABILITY_HZ[1] + 1e3)

    s_db = network.s_db
    mu = edwards_sinsky_mu(network.s[stable])
    return {
        "s21_db": float(s_db[centre[0], 1, 0]),
        "s11_max_db": float(np.max(s_db[band, 0, 0])),
        "mu_min": float(np.min(mu)),
        "s22_max_db": float(np.max(s_db[band, 1, 1])),
        "s12_db": float(s_db[centre[0], 0, 1]),
        "mu_min_at_ghz": float(frequency[stable][np.argmin(mu)] / 1e9),
    }


def read_runs(folder):
    frequency = None
    runs = []
    for name in RUN_FILES:
        path = os.path.join(folder, name)
        table = read_table(path)
        scale = column(table, "frequency", path).real
        if frequency is None:
            frequency = scale
        elif len(scale) != len(frequency) or not np.allclose(scale, frequency, rtol=1e-9):
            raise SpiceDataError(f"{path} is not on the same frequencies as {RUN_FILES[0]}")
        ports = []
        for voltage, current in PORT_COLUMNS:
            pair = (column(table, voltage, path), column(table, current, path))
            if not all(np.iscomplexobj(values) for values in pair):
                raise SpiceDataError(f"{path}: {voltage} and {current} must be complex AC vectors")
            ports.append(pair)
        runs.append(ports)
    return frequency, runs


def main():
    frequency, runs = read_runs(run_dir())
    for name, value in sparams_figures(network_from_runs(frequency, runs)).items():
        report(name, value)


if __name__ == "__main__":
    main_guard(main)
