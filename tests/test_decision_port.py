import cmath
import math
import os
import shutil

import pytest

from nemtrim import port, spice
from nemtrim.trim import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "lna_core_merged.spice"
OMEGA = 2 * math.pi * 2.44e9

# A linear stand-in for the amplifier and detectors, with a known Thevenin equivalent at rfout
KNOWN_NETWORK = """
.subckt nemtrim_amp vdd vss rfin rfout iref en rng c0 c1 c2 c3 c4 idet
rin rfin vss 50
eamp inner vss rfin vss {gain}
rout inner rfout 30
cout rfout vss 1p
.ends nemtrim_amp
.subckt detector_pair vdd vss idet ina inb outa outb icmp
rina ina vss 300
rinb inb vss 300
ridet idet vss 1k
routa outa vss 1k
routb outb vss 1k
ricmp icmp vss 1k
.ends detector_pair
.subckt strongarm vdd vss clk inp inn out bias
rout out vss 1k
.ends strongarm
"""


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def known_port(gain):
    """The port of KNOWN_NETWORK worked by hand: 20 mV at rfin from 50 ohm, 50 ohm on rfout."""
    capacitor = 1 / (1j * OMEGA * 1e-12)
    impedance = parallel(30, capacitor, 50)
    opened = gain * 0.01 * parallel(capacitor, 50) / (30 + parallel(capacitor, 50))
    detector = 300
    reference = 0.112 * parallel(50, detector) / (50 + parallel(50, detector))
    level = abs(reference) * abs(impedance + detector) / detector
    return impedance, level * opened / abs(opened), opened * detector / (impedance + detector)


def run_known(folder, gain):
    network = KNOWN_NETWORK.replace("{gain}", str(gain))
    (folder / "port.sp").write_text(port.port_deck(".param vdd=1.8", 1.8, 0, network))
    spice.run(folder / "port.sp", folder)
    return port.measure(folder, 0)


@pytest.mark.parametrize("gain", [4, -4])
def test_port_of_a_known_network(spice_folder, gain):
    print(f"a 30 ohm and 1 pF source of gain {gain} reads as its hand-worked Thevenin equivalent")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    measured = run_known(spice_folder, gain)
    impedance, tone, loaded = known_port(gain)
    assert measured.impedance == pytest.approx(impedance, rel=1e-4)
    assert measured.level_v == pytest.approx(abs(tone), rel=1e-4)
    assert measured.phase_deg == pytest.approx(math.degrees(cmath.phase(tone)), abs=0.01)
    assert measured.gain_db == pytest.approx(20 * math.log10(2 * abs(loaded) / 0.02), abs=1e-3)


@pytest.mark.parametrize("impedance", [24.6 - 1.7j, 31 + 6j])
def test_written_port_reads_back(tmp_path, impedance):
    print(f"a port of {impedance} ohm written as a bench subcircuit reduces to the same port")
    written = port.Port(impedance=impedance, tone=0.0564 * cmath.exp(-2.18j), code=12, gain_db=14.8)
    path = tmp_path / "decision_port.sp"
    path.write_text(port.emulation_text(written, ["From a known port."]))
    found = port.read_emulation(path)
    assert found.impedance == pytest.approx(impedance, rel=1e-5)
    assert found.tone == pytest.approx(written.tone, rel=1e-5)
    assert ("cshunt" in path.read_text()) == (impedance.imag < 0)


@pytest.mark.parametrize("change, expected", [
    (None, None),
    ("missing", "missing"),
    (("cshunt out 0 {capacitance}", ""), "not placed across the port"),
    ((" capacitance=", " width="), "one shunt element"),
    (("resistance=", "resistance=a"), "no number"),
    ((".subckt output_port", ".subckt other_port"), "no output_port"),
])
def test_port_file_that_cannot_be_read_fails(tmp_path, change, expected):
    print(f"the bench's port file, changed by {change}, is refused: {expected}")
    path = tmp_path / "decision_port.sp"
    text = port.emulation_text(port.Port(impedance=24.6 - 1.7j, tone=0.0564j), ["From a known port."])
    if change is None:
        path.write_text(text)
        port.read_emulation(path)
        return
    if change != "missing":
        path.write_text(text.replace(*change))
    with pytest.raises(port.PortError, match=expected):
        port.read_emulation(path)


def test_ac_table_at_another_frequency_fails(tmp_path, cases):
    print("a port table that is not one point at 2.44 GHz, or is truncated, is refused")
    (tmp_path / "port_open.txt").write_text(" frequency v(rfout) v(rfout)\n 2.4e9 0.1 0.2\n")
    with pytest.raises(port.PortError, match="2.44 GHz"):
        port.phasors(tmp_path / "port_open.txt", ["v(rfout)"])
    with pytest.raises(spice.SpiceOutputError):
        port.phasors(cases / "truncated_wrdata.txt", ["v(rfout)"])


def test_disagreement_beyond_each_tolerance():
    print("an emulation 3 ohm, 25 degrees or 0.05 dB off is named, one within them is not")
    circuit = port.Port(impedance=24.6 - 1.7j, tone=0.0564 * cmath.exp(-2.18j))
    assert port.disagreements(circuit, port.Port(impedance=25.6 - 1.7j, tone=circuit.tone * 1.001)) == []
    found = port.disagreements(circuit, port.Port(impedance=27.6 - 1.7j, tone=circuit.tone))
    assert len(found) == 1 and found[0].startswith("impedance")
    found = port.disagreements(circuit, port.Port(impedance=circuit.impedance,
                                                  tone=circuit.tone * cmath.exp(math.radians(25) * 1j)))
    assert len(found) == 1 and found[0].startswith("phase")
    found = port.disagreements(circuit, port.Port(impedance=circuit.impedance, tone=circuit.tone * 10 ** (0.05 / 20)))
    assert len(found) == 1 and found[0].startswith("0 dB level")


def test_bench_port_matches_the_extracted_core(cases, spice_folder):
    print("rfout of the extracted core at tt, at its trimmed code, against the decision bench's output_port")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make all")
    header = (cases / "kit_header_tt.spice").read_text().replace("PDK_ROOT/", os.environ["PDK_ROOT"] + "/")
    header += "".join(f".include {path}\n" for path in
                      (EXTRACTED, ROOT / "circuit" / "detector_pair.sp", ROOT / "circuit" / "strongarm.sp"))

    # Find the trimmed code, then take the port there
    (spice_folder / "sweep.sp").write_text(port.sweep_deck(header, 1.8))
    spice.run(spice_folder / "sweep.sp", spice_folder)
    code = port.trimmed_code(spice_folder)
    (spice_folder / "port.sp").write_text(port.port_deck(header, 1.8, code))
    spice.run(spice_folder / "port.sp", spice_folder)
    circuit = port.measure(spice_folder, code)
    emulated = port.read_emulation()
    print(f"code {code:05b}: circuit {circuit.impedance:.2f} ohm, {circuit.phase_deg:.1f} deg, "
          f"{circuit.level_v * 1e3:.2f} mV; bench {emulated.impedance:.2f} ohm, {emulated.phase_deg:.1f} deg, "
          f"{emulated.level_v * 1e3:.2f} mV")
    assert port.disagreements(circuit, emulated) == []
