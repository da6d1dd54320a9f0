"""S-parameters from AC port data"""
import numpy as np
import skrf

Z0 = 50.0


def waves(voltage, current, z0=Z0):
    """Power waves a, b of a port from its voltage and the current into the network."""
    root = np.sqrt(z0)
    return (voltage + z0 * current) / (2 * root), (voltage - z0 * current) / (2 * root)


def network_from_ports(frequency, excitations, z0=Z0):
    """Build a two-port from two AC runs.

    excitations holds one entry a driven port, each a pair (voltages, currents) of arrays of
    shape (2, points): port voltages and the currents flowing into the network's ports.
    """
    if len(excitations) != 2:
        raise ValueError("a two-port needs two excitations")
    points = len(frequency)
    incident = np.zeros((points, 2, 2), dtype=complex)
    reflected = np.zeros((points, 2, 2), dtype=complex)
    for column, (voltages, currents) in enumerate(excitations):
        voltages = np.asarray(voltages, dtype=complex)
        currents = np.asarray(currents, dtype=complex)
        if voltages.shape != (2, points) or currents.shape != (2, points):
            raise ValueError("port data must have shape (2, points)")
        a, b = waves(voltages, currents, z0)
        incident[:, :, column] = a.T
        reflected[:, :, column] = b.T
    s = reflected @ np.linalg.inv(incident)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def mu(network):
    """Edwards-Sinsky mu factor (source side); above 1 means unconditionally stable."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    return 20 * np.log10(np.abs(values))


def in_band(network, low, high):
    """Indices of the network's frequencies from low to high, inclusive."""
    frequency = network.f
    index = np.nonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))[0]
    if index.size == 0:
        raise ValueError(f"no frequency point from {low:g} to {high:g} Hz")
    return index
