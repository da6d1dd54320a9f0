"""Output port of the decision bench"""
import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nemtrim import spice
from nemtrim.trim import FREQUENCY, REFIN_PEAK, RFIN_PEAK, ROOT, netlist_text

PORT_FILE = ROOT / "benches" / "decision_port.sp"
OMEGA = 2 * math.pi * FREQUENCY
CODES = range(32)
LINK_OPEN = 1e9

# Agreement that the bench needs with the circuit's port
# Over the nominal sample and seeds 1 to 4 at tt and ss_hot, turning the output tone through
# 180 degrees moved the threshold by at most 0.06 dB, and a source of 40 - 10j ohm in place of
# 25 ohm by at most 0.09 dB, so these keep the emulation's own error near 0.02 dB. The level
# sets 0 dB and moves the threshold one for one.
IMPEDANCE_TOLERANCE_OHM = 2.0
PHASE_TOLERANCE_DEG = 20.0
LEVEL_TOLERANCE_DB = 0.02

SUBCIRCUIT = re.compile(r"^\.subckt\s+output_port\s+level\s+out\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SHUNTS = {"capacitance": "cshunt out 0 {capacitance}", "inductance": "lshunt out 0 {inductance}"}


class PortError(RuntimeError):
    """Raised when a port run or the bench's port file cannot be read."""


@dataclass
class Port:
    """rfout at 2.44 GHz as the detector sees it: Thevenin impedance and open-circuit tone.

    tone is the open-circuit phasor, in volts peak, that puts the same level on rfout as on refin,
    with its angle taken against the tone at the refin source.
    """
    impedance: complex
    tone: complex
    code: int = None
    gain_db: float = None

    @property
    def phase_deg(self):
        return math.degrees(cmath.phase(self.tone))

    @property
    def level_v(self):
        return abs(self.tone)


def circuit(vdd):
    """The amplifier and detectors as the whole circuit joins them, with the code lines free."""
    codes = "\n".join(f"vcode{bit} c{bit} 0 0" for bit in range(5))
    return f"""
vsup vdd 0 {vdd}
{codes}
vrng rng 0 {vdd}
ven en 0 {vdd}
iref vdd iref dc 20u
rref vdd iref 10meg

* trim tones, coherent and in phase, refin terminated on the board
vrfin srfin 0 dc 0 ac {RFIN_PEAK}
rsrfin srfin rfin 50
vrefin srefin 0 dc 0 ac {REFIN_PEAK}
rsrefin srefin refin 50
rterm refin 0 50

* test current into rfout for its impedance
iprobe 0 rfout dc 0 ac 0

* amplifier, mixer input and detectors
xamp vdd 0 rfin rfout iref en rng c0 c1 c2 c3 c4 idet nemtrim_amp
rload rfout 0 50
rlink rfout det 1m
xdet vdd 0 idet det refin vdo vdr icmp detector_pair
xcmp vdd 0 0 vdo vdr cmp icmp strongarm
"""


def code_lines(code, vdd):
    return "\n".join(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5))


def deck(title, header, vdd, control, netlist=None):
    if netlist is None:
        netlist = netlist_text(ROOT / "circuit" / "nemtrim.sp")
    return f"""{title}
{header}
{netlist}
{circuit(vdd)}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def sweep_deck(header, vdd, netlist=None):
    """Both pin levels at every code, to find the code that a trim reaches."""
    steps = []
    for code in CODES:
        steps += [code_lines(code, vdd), f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"wrdata sweep_{code}.txt v(rfout) v(refin)"]
    return deck("decision port, code sweep", header, vdd, "\n".join(steps), netlist)


def port_deck(header, vdd, code, netlist=None):
    """rfout at one code: loaded by the detector, open, and driven by a test current."""
    control = f"""{code_lines(code, vdd)}
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata port_loaded.txt v(rfout) v(refin)

* open the link to the detector
alter rlink = {LINK_OPEN}
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata port_open.txt v(rfout)

* drive rfout with 1 A and the tones off
alter vrfin ac = 0
alter vrefin ac = 0
alter iprobe ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata port_impedance.txt v(rfout)"""
    return deck(f"decision port at code {code:05b}", header, vdd, control, netlist)


def phasors(path, names):
    """The complex values at 2.44 GHz of a one-point AC table."""
    data = spice.read_wrdata(path, ["frequency"] + names)
    if data["frequency"].size != 1 or abs(data["frequency"][0].real - FREQUENCY) > 1e3:
        raise PortError(f"{Path(path).name}: not one point at 2.44 GHz")
    values = []
    for name in names:
        value = complex(data[name][0])
        if value == 0 or not np.iscomplexobj(data[name]):
            raise PortError(f"{Path(path).name}: {name} is not a complex, non-zero value")
        values.append(value)
    return values


def ratio_db(output, reference):
    return 20 * math.log10(abs(output) / abs(reference))


def trimmed_code(folder):
    """The code whose output tone comes nearest the reference tone at the pins."""
    ratios = {}
    for code in CODES:
        output, reference = phasors(Path(folder) / f"sweep_{code}.txt", ["v(rfout)", "v(refin)"])
        ratios[code] = ratio_db(output, reference)
    values = [ratios[code] for code in CODES]
    if not all(later > earlier for earlier, later in zip(values, values[1:])):
        raise PortError("the output tone does not rise with the code")
    if not values[0] <= 0 <= values[-1]:
        raise PortError(f"the pin ratio runs from {values[0]:.2f} to {values[-1]:.2f} dB and misses 0 dB")
    return min(CODES, key=lambda code: abs(ratios[code]))


def measure(folder, code=None):
    """The port from the three tables of a port deck's run."""
    folder = Path(folder)
    output, reference = phasors(folder / "port_loaded.txt", ["v(rfout)", "v(refin)"])
    (opened,) = phasors(folder / "port_open.txt", ["v(rfout)"])
    (impedance,) = phasors(folder / "port_impedance.txt", ["v(rfout)"])
    if impedance.real <= 0:
        raise PortError(f"rfout impedance {impedance:.2f} ohm has no positive resistance")

    # Scale the rfin tone until rfout and refin carry the same level, then take rfout open
    tone = opened * abs(reference) / abs(output)
    gain_db = 20 * math.log10(2 * abs(output) / RFIN_PEAK)
    return Port(impedance=impedance, tone=tone, code=code, gain_db=gain_db)


def element_values(port):
    """Series resistor, shunt element and source phasor that give the port's Thevenin equivalent.

    A shunt element keeps rfout's DC path to ground through the resistor, as the amplifier's
    termination does.
    """
    admittance = 1 / port.impedance
    resistance = 1 / admittance.real
    if admittance.imag >= 0:
        shunt = ("capacitance", admittance.imag / OMEGA)
    else:
        shunt = ("inductance", -1 / (admittance.imag * OMEGA))
    source = port.tone * (1 + resistance * 1j * admittance.imag)
    return resistance, shunt, source


def emulation_text(port, provenance):
    resistance, (kind, value), source = element_values(port)
    notes = "\n".join(f"* {line}" for line in provenance)
    return f"""* decision bench output port
* Generated by tools/decision_port.py (make decision-port); regenerate it after a circuit
* change rather than editing it.
{notes}
*
* rfout source impedance        {port.impedance.real:.2f} {'+' if port.impedance.imag >= 0 else '-'} {abs(port.impedance.imag):.2f}j ohm
* rfout tone against refin      {port.phase_deg:.1f} deg
* open-circuit level at 0 dB    {port.level_v * 1e3:.2f} mV peak
.subckt output_port level out peak={abs(source):.6g} phase={cmath.phase(source):.6g} resistance={resistance:.6g} {kind}={value:.6g}
* The tone is held off in the operating point: at its phase it would start from a DC level,
* which the coupling caps would hold and then release through the detector bias for hundreds of ns.
bsource source 0 v = {{peak}} * pow(10, v(level) / 20) * sin(2 * pi * {FREQUENCY:g} * time + {{phase}}) * (time > 0)
rsource source out {{resistance}}
{SHUNTS[kind]}
.ends output_port
"""


def read_emulation(path=PORT_FILE):
    """The port that the bench's output_port subcircuit gives at 2.44 GHz."""
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path}: missing")
    text = path.read_text()
    match = SUBCIRCUIT.search(text)
    if not match:
        raise PortError(f"{path}: no output_port subcircuit")
    values = {}
    for word in match.group(1).split():
        name, equals, value = word.partition("=")
        try:
            values[name.lower()] = float(value) if equals else None
        except ValueError:
            raise PortError(f"{path}: '{word}' is no number") from None
    shunts = [kind for kind in SHUNTS if kind in values]
    if len(shunts) != 1 or any(values.get(name) is None for name in ("peak", "phase", "resistance")):
        raise PortError(f"{path}: output_port needs peak, phase, resistance and one shunt element")
    for kind, line in SHUNTS.items():
        if kind in shunts and line not in text:
            raise PortError(f"{path}: the {kind} is not placed across the port")
    resistance, value = values["resistance"], values[shunts[0]]
    if resistance <= 0 or value <= 0:
        raise PortError(f"{path}: element values must be positive")

    # Reduce the network to its Thevenin equivalent
    shunt = 1 / (1j * OMEGA * value) if shunts[0] == "capacitance" else 1j * OMEGA * value
    source = values["peak"] * cmath.exp(1j * values["phase"])
    return Port(impedance=resistance * shunt / (resistance + shunt), tone=source * shunt / (resistance + shunt))


def disagreements(circuit_port, emulated):
    """What lies outside the tolerances, one line each; empty when the emulation holds."""
    found = []
    step = abs(circuit_port.impedance - emulated.impedance)
    if step > IMPEDANCE_TOLERANCE_OHM:
        found.append(f"impedance {circuit_port.impedance:.2f} ohm against {emulated.impedance:.2f} ohm "
                     f"({step:.2f} ohm apart, tolerance {IMPEDANCE_TOLERANCE_OHM} ohm)")
    turn = (circuit_port.phase_deg - emulated.phase_deg + 180) % 360 - 180
    if abs(turn) > PHASE_TOLERANCE_DEG:
        found.append(f"phase {circuit_port.phase_deg:.1f} deg against {emulated.phase_deg:.1f} deg "
                     f"(tolerance {PHASE_TOLERANCE_DEG} deg)")
    level = ratio_db(circuit_port.tone, emulated.tone)
    if abs(level) > LEVEL_TOLERANCE_DB:
        found.append(f"0 dB level {circuit_port.level_v * 1e3:.3f} mV against {emulated.level_v * 1e3:.3f} mV "
                     f"({level:+.3f} dB, tolerance {LEVEL_TOLERANCE_DB} dB)")
    return found
