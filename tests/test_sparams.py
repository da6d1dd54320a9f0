import numpy as np
import pytest
import skrf

from nemtrim import sparams, spice


def drive(z, frequency):
    """Port voltages and currents of a two-port of impedance matrix z, each port driven in turn
    from 1 V behind 50 ohm while the other is terminated in 50 ohm."""
    excitations = []
    for port in range(2):
        source = np.zeros(2)
        source[port] = 1.0
        voltages = np.zeros((2, len(frequency)), dtype=complex)
        currents = np.zeros((2, len(frequency)), dtype=complex)
        for k in range(len(frequency)):
            # Solve V = Z I with V = Vs - 50 I at each port
            current = np.linalg.solve(z[k] + 50 * np.eye(2), source)
            currents[:, k] = current
            voltages[:, k] = z[k] @ current
        excitations.append((voltages, currents))
    return excitations


def test_matched_pad_loses_6_db():
    print("matched 6 dB T pad from computed port data")
    frequency = np.array([1e9, 2.44e9, 5e9])
    k = 10 ** (6 / 20)
    series, shunt = 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)
    z = np.array([[[series + shunt, shunt], [shunt, series + shunt]]] * len(frequency))
    network = sparams.network_from_ports(frequency, drive(z, frequency))
    assert np.allclose(sparams.db(network.s[:, 1, 0]), -6.0, atol=1e-6)
    assert np.allclose(sparams.db(network.s[:, 0, 1]), -6.0, atol=1e-6)
    assert np.all(sparams.db(network.s[:, 0, 0]) < -60)
    # With S11 = S22 = 0, mu is 1 / |S12 S21| = 10^(12/20)
    assert np.allclose(sparams.mu(network), 10 ** (12 / 20), rtol=1e-6)


def test_unmatched_two_port_agrees_with_z_to_s():
    print("asymmetric lossy two-port against scikit-rf's own z-to-s conversion")
    frequency = np.array([2.4e9, 2.44e9, 2.48e9])
    omega = 2 * np.pi * frequency
    z11 = 20 + 1j * omega * 2e-9
    z22 = 80 - 1j / (omega * 1e-12)
    z21 = np.full(3, 300 + 40j)
    z12 = np.full(3, 5 - 2j)
    z = np.stack([np.array([[a, b], [c, d]]) for a, b, c, d in zip(z11, z12, z21, z22)])
    network = sparams.network_from_ports(frequency, drive(z, frequency))
    expected = skrf.network.z2s(z, z0=50)
    assert np.allclose(network.s, expected, atol=1e-9)
    # A swapped port or a flipped current sign would break these
    assert not np.allclose(expected[:, 0, 0], expected[:, 1, 1])
    assert not np.allclose(expected[:, 1, 0], expected[:, 0, 1])


def test_pad_from_ngspice_ac(ngspice_run):
    print("matched 6 dB T pad simulated by ngspice, read from wrdata")
    folder = ngspice_run("pad6db_ac.sp")
    excitations = []
    for name in ("port1.txt", "port2.txt"):
        data = spice.read_wrdata(folder / name, ["frequency", "v(p1)", "v(p2)", "i1", "i2"])
        excitations.append((np.array([data["v(p1)"], data["v(p2)"]]),
                            np.array([data["i1"], data["i2"]])))
    frequency = data["frequency"].real
    network = sparams.network_from_ports(frequency, excitations)
    assert np.allclose(sparams.db(network.s[:, 1, 0]), -6.0, atol=1e-3)
    assert np.all(sparams.db(network.s[:, 0, 0]) < -50)


def test_band_selection_refuses_an_empty_band():
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9], unit="hz"),
                           s=np.zeros((2, 2, 2)), z0=50)
    assert list(sparams.in_band(network, 1e9, 1.5e9)) == [0]
    with pytest.raises(ValueError):
        sparams.in_band(network, 2.4e9, 2.48e9)
