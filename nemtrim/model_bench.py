"""Model bench"""
import math
import os
import re
import sys
import time
from pathlib import Path

from nemtrim import model, spice
from nemtrim.headroom import statements
from nemtrim.trim import ROOT, netlist_text

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
CODE = model.MIDSCALE
STAGES = ("stage1", "stage2")
SUPPLIES = ("vdd", "vss")
SOURCE_INDUCTANCE = 40e-9
NOISE_START, NOISE_STOP = 2.43e9, 2.45e9
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
STAGE_FIGURES = ("stage1_voc_re", "stage1_voc_im", "stage1_zout_re", "stage1_zout_im",
                 "stage1_inoise", "stage2_vout_re", "stage2_vout_im", "stage2_inoise",
                 "amp_inoise", "amp_s21_re", "amp_s21_im", "stage1_noise_hz", "stage2_noise_hz",
                 "amp_noise_hz")
DECISION_FIGURES = ("decision_offset_db", "decision_slope_mv_db")


def spice_number(token):
    match = NUMBER.match(token.lower())
    if not match:
        raise spice.SpiceOutputError(f"'{token}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Ports and body statements of one subcircuit, or None when the text does not define it."""
    body = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name:
            body = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body["lines"].append(line)
    if body is not None:
        raise spice.SpiceOutputError(f"subcircuit {name} has no .ends")
    return None


def instance_nodes(cell, child):
    """The nodes of the one instance of child in a subcircuit, and its name."""
    found = []
    for line in cell["lines"]:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and words[-1].lower() == child:
            found.append((words[0].lower(), [node.lower() for node in words[1:-1]]))
    if len(found) != 1:
        raise spice.SpiceOutputError(f"{len(found)} instances of {child}, not one")
    return found[0]


# Extracted capacitance on the stages' nets

class StageNets:
    """How the core's flat nets map onto each stage subcircuit's own nodes."""

    def __init__(self):
        core = subcircuit(netlist_text(ROOT / "circuit" / "lna_core.sp"), "lna_core")
        self.ports = {}
        self.prefix = {}
        for stage in STAGES:
            cell = subcircuit(netlist_text(ROOT / "circuit" / f"{stage}.sp"), stage)
            instance, nodes = instance_nodes(core, stage)
            self.ports[stage] = dict(zip(nodes, cell["ports"]))
            self.prefix[stage] = instance + "_"

    def shared(self):
        return set(self.ports["stage1"]) & set(self.ports["stage2"]) - set(SUPPLIES)

    def owns(self, stage, net):
        """True when net is the stage's alone: an inner net, or a port that no other stage has."""
        if net in SUPPLIES or net in self.shared():
            return False
        return net.startswith(self.prefix[stage]) or net in self.ports[stage]

    def on_port(self, net):
        return net not in SUPPLIES and any(net in ports for ports in self.ports.values())

    def owner(self, first, second):
        """The stage run that carries a capacitor, or None for one that no stage port has.

        A capacitor on a stage-2 net goes with stage 2, so the coupling capacitor's plate-to-plate
        parasitic on d1 stays in series with stage 2's input. The rest on the shared net (to the
        supplies and to stage 1) is part of the stage-1 tank.
        """
        if not (self.on_port(first) or self.on_port(second)):
            return None
        if self.owns("stage2", first) or self.owns("stage2", second):
            if not (self.owns("stage1", first) or self.owns("stage1", second)):
                return "stage2"
        return "stage1"

    def local(self, stage, net):
        """The stage subcircuit's own node for a flat net; nets of other blocks go to its vss."""
        if net in self.ports[stage]:
            return self.ports[stage][net]
        if net.startswith(self.prefix[stage]):
            return net[len(self.prefix[stage]):]
        return self.ports[stage]["vss"]


def extracted_capacitors(netlist):
    """Capacitors of the flat lna_core in the netlist as (name, net, net, farads); none on a schematic."""
    core = subcircuit(netlist, "lna_core")
    if core is None:
        raise spice.SpiceOutputError("the netlist has no lna_core")
    found = []
    for line in core["lines"]:
        words = line.split()
        if words[0][0] in "cC":
            if len(words) < 4:
                raise spice.SpiceOutputError(f"capacitor line '{line}' is short")
            found.append((words[0].lower(), words[1].lower(), words[2].lower(), spice_number(words[3])))
    return found


def stage_capacitors(netlist, nets):
    """Extracted capacitor lines for each stage subcircuit, with their nets in its own names."""
    lines = {stage: [] for stage in STAGES}
    totals = {stage: 0.0 for stage in STAGES}
    for name, first, second, value in extracted_capacitors(netlist):
        stage = nets.owner(first, second)
        if stage is None:
            continue
        plus, minus = nets.local(stage, first), nets.local(stage, second)
        if plus == minus:
            continue
        lines[stage].append(f"cx_{name} {plus} {minus} {value:.6g}")
        totals[stage] += value
    return lines, totals


def loaded_stage(stage, capacitors):
    """The stage's own subcircuit, renamed, with the extracted capacitors added inside."""
    text = netlist_text(ROOT / "circuit" / f"{stage}.sp")
    body = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == stage:
            inside = True
            line = re.sub(rf"(?i)^\.subckt\s+{stage}\b", f".subckt {stage}_loaded", line)
        elif words and words[0].lower() == ".ends" and inside:
            body += ["* extracted capacitance"] + capacitors
            line = f".ends {stage}_loaded"
            inside = False
        body.append(line)
    return "\n".join(body)


# Terminations of the amplifier

def amplifier_terminations():
    """nemtrim_amp's pad, ESD and coils split between the stage runs by the nets they touch."""
    amp = subcircuit(netlist_text(ROOT / "circuit" / "nemtrim.sp"), "nemtrim_amp")
    core_name, core_nodes = instance_nodes(amp, "lna_core")
    core_ports = subcircuit(netlist_text(ROOT / "circuit" / "lna_core.sp"), "lna_core")["ports"]
    to_core = dict(zip(core_nodes, core_ports))
    nets = StageNets()
    parts = {stage: [] for stage in STAGES}
    for line in amp["lines"]:
        words = line.split()
        if words[0].lower() == core_name:
            continue
        nodes = [word.lower() for word in words[1:3]]
        if any(to_core.get(node, node) != node for node in nodes):
            raise spice.SpiceOutputError(f"nemtrim_amp names a core port otherwise than lna_core: {line}")
        stage = "stage2" if any(nets.owns("stage2", node) for node in nodes) else "stage1"
        parts[stage].append(line)
    return parts


def core_instances(cells):
    """lna_core's own instance lines of the given blocks, each stage renamed to its loaded copy."""
    core = subcircuit(netlist_text(ROOT / "circuit" / "lna_core.sp"), "lna_core")
    lines = []
    for line in core["lines"]:
        words = line.split()
        if words[-1].lower() in cells:
            cell = words[-1].lower()
            lines.append(" ".join(words[:-1] + [f"{cell}_loaded" if cell in STAGES else cell]))
    if len(lines) != len(cells):
        raise spice.SpiceOutputError(f"lna_core holds {len(lines)} of the blocks {', '.join(cells)}")
    return "\n".join(lines)


def defined_cells(netlist):
    return {line.split()[1].lower() for line in statements(netlist) if line.split()[0].lower() == ".subckt"}


# Decks

def control_buffers(prefix, vdd_net, vss_net, bits):
    """Kit buffers from the bench's logic levels to a run's own control lines."""
    return "\n".join(f"xbuf_{prefix}_{line} {source} {vss_net} {vss_net} {vdd_net} {vdd_net} {line} "
                     "sky130_fd_sc_hd__buf_2" for line, source in bits)


def stage_deck(header, cells, vdd):
    netlist = netlist_text(cells)
    nets = StageNets()
    capacitors, totals = stage_capacitors(netlist, nets)
    terminations = amplifier_terminations()
    known = defined_cells(netlist)
    blocks = [netlist_text(ROOT / "circuit" / f"{name}.sp") for name in ("gm_bias", "bias") if name not in known]
    code_bits = [f"bit{k}" for k in range(model.CODE_BITS)]
    stage2_bits = [(f"c{k}", f"bit{k}") for k in range(model.CODE_BITS)] + [("rng", "bitrng"), ("en", "vdd")]
    deck = f"""nemtrim model block runs
.include {header}
.include {cells}
{netlist_text(ROOT / "circuit" / "nemtrim.sp")}
{netlist_text(ROOT / "benches" / "fixtures.sp")}
{chr(10).join(blocks)}
{loaded_stage("stage1", capacitors["stage1"])}
{loaded_stage("stage2", capacitors["stage2"])}

* stage 1 with its bias, pad, ESD and coils, open at d1
.subckt stage1_run vdd vss rfin d1
{control_buffers("s1", "vdd", "vss", [("en", "vdd")])}
{chr(10).join(terminations["stage1"])}
{core_instances(("gm_bias", "stage1"))}
.ends stage1_run

* stage 2 with its bias block, output coil and the detectors on its output
.subckt stage2_run vdd vss d1 out {" ".join(code_bits)} bitrng
{control_buffers("s2", "vdd", "vss", stage2_bits)}
iref vdd iref dc 20u
rref vdd iref 10meg
{chr(10).join(terminations["stage2"])}
{core_instances(("stage2", "bias"))}
rterm refin vss 50
xdet vdd vss idet out refin vdo vdr icmp detector_pair
xcmp vdd vss vss vdo vdr cmp icmp strongarm
.ends stage2_run

vsup vdd 0 {vdd}
{chr(10).join(f"v{bit} {bit} 0 {vdd if CODE >> k & 1 else 0}" for k, bit in enumerate(code_bits))}
vbitrng bitrng 0 {vdd}

* stage 1 from a noiseless 50 ohm port, with a probe current for its output impedance
vp1 p1 0 dc 0 ac 1
rp1 p1 rfin1 50 noisy=0
xstage1 vdd 0 rfin1 d1a stage1_run
iprobe 0 d1a dc 0 ac 0

* stage 2 from stage 1's output impedance, noiseless, set after the stage-1 AC
* The series inductor keeps d1 at vdd as Ld1 does, and the capacitor, bridged for DC, takes
* the reactance down to that of stage 1.
vp2 p2 0 dc {vdd} ac 0
rp2 p2 p2r 50 noisy=0
lp2 p2r p2l {SOURCE_INDUCTANCE}
cp2 p2l d1b 1p
rp2dc p2l d1b 1t noisy=0
xstage2 vdd 0 d1b out2 {" ".join(code_bits)} bitrng stage2_run
rl2 out2 0 50 noisy=0

* whole amplifier on the drawn core, as the noise bench drives it
vp3 p3 0 dc 0 ac 1
rp3 p3 rfin3 50 noisy=0
rl3 rfout3 0 50 noisy=0
xamp vdd 0 rfin3 rfout3 {" ".join(code_bits)} bitrng amp_fixture

.control
* stage 1 open-circuit voltage and output impedance
ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}
let voc_re = real(v(d1a))
let voc_im = imag(v(d1a))
let s21_re = real(2 * v(rfout3) / v(p3))
let s21_im = imag(2 * v(rfout3) / v(p3))
echo "stage1_voc_re = $&voc_re"
echo "stage1_voc_im = $&voc_im"
echo "amp_s21_re = $&s21_re"
echo "amp_s21_im = $&s21_im"
alter vp1 acmag = 0
alter iprobe acmag = 1
ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}
let zout_re = real(v(d1a))
let zout_im = imag(v(d1a))
echo "stage1_zout_re = $&zout_re"
echo "stage1_zout_im = $&zout_im"
if zout_re le 0
  echo "model: stage 1 output resistance is not positive"
  quit 1
end

* source for stage 2 from stage 1's output impedance
let capacitance = 1 / ({OMEGA!r} * ({OMEGA!r} * {SOURCE_INDUCTANCE} - zout_im))
let resistance = zout_re
alter rp2 = $&resistance
alter cp2 = $&capacitance
alter iprobe acmag = 0
alter vp1 acmag = 1
alter vp2 acmag = 1

* stage 2 gain from that source
ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}
let vout_re = real(v(out2))
let vout_im = imag(v(out2))
echo "stage2_vout_re = $&vout_re"
echo "stage2_vout_im = $&vout_im"

* noise of each stage and of the whole amplifier, referred to its own port
noise v(d1a) vp1 lin 3 {NOISE_START:.6g} {NOISE_STOP:.6g}
setplot previous
let inoise = inoise_spectrum[1]
let centre = frequency[1]
echo "stage1_inoise = $&inoise"
echo "stage1_noise_hz = $&centre"
noise v(out2) vp2 lin 3 {NOISE_START:.6g} {NOISE_STOP:.6g}
setplot previous
let inoise = inoise_spectrum[1]
let centre = frequency[1]
echo "stage2_inoise = $&inoise"
echo "stage2_noise_hz = $&centre"
noise v(rfout3) vp3 lin 3 {NOISE_START:.6g} {NOISE_STOP:.6g}
setplot previous
let inoise = inoise_spectrum[1]
let centre = frequency[1]
echo "amp_inoise = $&inoise"
echo "amp_noise_hz = $&centre"
.endc
.end
"""
    return deck, totals


def without_subcircuits(text, names):
    """The text less the definitions of the named subcircuits."""
    kept = []
    skipping = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() in names:
            skipping = True
        elif not skipping:
            kept.append(line)
        elif keyword == ".ends":
            skipping = False
    return "\n".join(kept)


def decision_deck(header, cells):
    """benches/decision.sp with the corner's header and netlist, its own includes read in.

    A block that the netlist already defines is taken from the netlist alone, so that the
    corner's cells are the ones simulated.
    """
    title, _, body = (ROOT / "benches" / "decision.sp").read_text().partition("\n")
    known = defined_cells(netlist_text(cells))
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(without_subcircuits(netlist_text(ROOT / "benches" / words[1].strip('"')), known))
        else:
            lines.append(line)
    return f"{title}\n.include {header}\n.include {cells}\n" + "\n".join(lines) + "\n"


# Model from the block runs

def block_parameters(stage_figures, decision_figures):
    """Stage figures and threshold from the two logs' printed values."""
    values = {name: model.finite(name, stage_figures.get(name)) for name in STAGE_FIGURES}
    for name in DECISION_FIGURES:
        values[name] = model.finite(name, decision_figures.get(name))
    for run in ("stage1", "stage2", "amp"):
        if abs(values[f"{run}_noise_hz"] - FREQUENCY) > 1e6:
            raise model.ModelInputError(f"{run} noise was read at {values[f'{run}_noise_hz']:.6g} Hz, not 2.44 GHz")
    if values["decision_slope_mv_db"] <= 0:
        raise model.ModelInputError(f"decision slope {values['decision_slope_mv_db']} mV/dB is not positive")

    voc = complex(values["stage1_voc_re"], values["stage1_voc_im"])
    zout = complex(values["stage1_zout_re"], values["stage1_zout_im"])
    vout = complex(values["stage2_vout_re"], values["stage2_vout_im"])
    stage1 = model.Stage(nf_db=model.db10(model.noise_factor(values["stage1_inoise"], 50.0)),
                         gain_db=model.db10(model.available_gain(voc, zout)))
    stage2 = model.Stage(nf_db=model.db10(model.noise_factor(values["stage2_inoise"], zout.real)),
                         gain_db=model.db10(model.transducer_gain(vout, zout)))
    amplifier = model.Amplifier(stage1, stage2, CODE)
    return {
        "amplifier": amplifier,
        "zout": zout,
        "amp_nf_db": model.db10(model.noise_factor(values["amp_inoise"], 50.0)),
        "amp_s21_db": 20 * math.log10(abs(complex(values["amp_s21_re"], values["amp_s21_im"]))),
        "threshold_db": values["decision_offset_db"],
        "slope_mv_db": values["decision_slope_mv_db"],
    }


def report(parameters):
    """Every figure of the bench as 'name = number' lines."""
    amplifier = parameters["amplifier"]
    code, gain = model.post_trim(amplifier, parameters["threshold_db"])
    model_nf = amplifier.nf_db()

    # Print the noise figure error as a magnitude, because its row holds only a maximum. The
    # signed difference (model less amplifier) goes beside it.
    return [
        ("stage1_available_gain_db", amplifier.stage1.gain_db),
        ("stage1_nf_db", amplifier.stage1.nf_db),
        ("stage1_zout_re_ohm", parameters["zout"].real),
        ("stage1_zout_im_ohm", parameters["zout"].imag),
        ("stage2_transducer_gain_db", amplifier.stage2.gain_db),
        ("stage2_nf_db", amplifier.stage2.nf_db),
        ("reference_code", amplifier.reference_code),
        ("model_gain_midscale_db", amplifier.gain_db(CODE)),
        ("amp_s21_midscale_db", parameters["amp_s21_db"]),
        ("model_nf_db", model_nf),
        ("amp_nf_db", parameters["amp_nf_db"]),
        ("nf_difference_db", model_nf - parameters["amp_nf_db"]),
        ("nf_error_db", abs(model_nf - parameters["amp_nf_db"])),
        ("threshold_db", parameters["threshold_db"]),
        ("slope_mv_db", parameters["slope_mv_db"]),
        ("code_reached", code),
        ("post_trim_gain_db", gain),
    ]


def timed_run(deck, folder, label):
    began = time.monotonic()
    print(f"running {deck.name}", flush=True)
    text = spice.run(deck, folder)
    print(f"{label}_time_s = {time.monotonic() - began:.2f}", flush=True)
    return text


def main():
    began = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through the sign-off tool", file=sys.stderr)
        return 2

    try:
        # Run the stages and the whole amplifier in one deck
        deck, totals = stage_deck(header, cells, vdd)
        for stage, total in totals.items():
            print(f"{stage}: {total * 1e15:.1f} fF of extracted capacitance on its nets", flush=True)
        (folder / "model_blocks.sp").write_text(deck)
        stage_text = timed_run(folder / "model_blocks.sp", folder, "blocks")
        stage_figures = spice.read_figures(stage_text, STAGE_FIGURES)

        # Run the decision path
        (folder / "model_decision.sp").write_text(decision_deck(header, cells))
        decision_text = timed_run(folder / "model_decision.sp", folder, "decision")
        decision_figures = spice.read_figures(decision_text, DECISION_FIGURES)

        figures = report(block_parameters(stage_figures, decision_figures))
    except (spice.SpiceOutputError, model.ModelInputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
