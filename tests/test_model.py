import math

import numpy as np
import pytest

from nemtrim import headroom, model, model_bench, spice
from nemtrim.trim import ROOT, netlist_text


def read_log(cases, name, figures):
    return spice.read_figures((cases / name).read_text(), figures)


def gain_table(cases):
    rows = np.loadtxt(cases / "model_gain_table.txt")
    assert rows.shape == (32, 2)
    return rows[:, 1]


# Friis cascade

def test_two_stage_friis_by_hand():
    print("2 dB and 10 dB ahead of 6 dB gives 2.75 dB")
    # F1 = 10^0.2 = 1.5849, F2 = 10^0.6 = 3.9811, G1 = 10
    # F = 1.5849 + (3.9811 - 1) / 10 = 1.8830, so 10 log10(1.8830) = 2.748 dB
    stages = [model.Stage(nf_db=2.0, gain_db=10.0), model.Stage(nf_db=6.0, gain_db=10.0)]
    assert model.friis_nf_db(stages) == pytest.approx(2.748, abs=1e-3)


def test_friis_order_matters():
    print("the quiet stage first gives the lower noise figure")
    quiet = model.Stage(nf_db=2.0, gain_db=10.0)
    loud = model.Stage(nf_db=6.0, gain_db=10.0)
    assert model.friis_nf_db([loud, quiet]) == pytest.approx(6.064, abs=1e-3)
    assert model.friis_nf_db([quiet, loud]) < model.friis_nf_db([loud, quiet])


def test_available_and_transducer_gain_of_known_sources():
    print("2 V open circuit behind 50 ohm from a 1 V source is 6.02 dB of available gain")
    assert model.db10(model.available_gain(2.0, 50.0)) == pytest.approx(6.0206, abs=1e-4)
    assert model.db10(model.available_gain(2.0, 200.0)) == pytest.approx(0.0, abs=1e-9)
    print("a matched 50 ohm source gives 0.5 V across 50 ohm, 0 dB of transducer gain")
    assert model.transducer_gain(0.5, 50.0) == pytest.approx(1.0, abs=1e-12)


def test_noiseless_source_noise_doubles():
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert model.noise_factor(source, 50.0) == pytest.approx(2.0, rel=1e-4)


# Gain against code and range

def test_gain_follows_the_slice_count():
    print("code 31 over code 0 is 20 log10(63/32), and the low range 12.04 dB down")
    amplifier = model.Amplifier(model.Stage(2.0, 8.0), model.Stage(3.0, 7.0), reference_code=16)
    assert amplifier.gain_db(16) == pytest.approx(15.0, abs=1e-12)
    assert amplifier.gain_db(31) - amplifier.gain_db(0) == pytest.approx(5.8839, abs=1e-4)
    assert amplifier.gain_db(16) - amplifier.gain_db(16, high_range=False) == pytest.approx(12.0412, abs=1e-4)
    with pytest.raises(model.ModelInputError):
        amplifier.gain_db(32)



# Slice count against the circuit

def parameters(line):
    return dict(word.lower().split("=", 1) for word in line.split() if "=" in word)


def slices_by_code_line():
    """Unit slices behind each cascode line's select, from stage2.sp and bias.sp as lna_core wires them.

    A line whose driver follows enb conducts whenever the amplifier is enabled, and is listed
    under 'en'; the others under the code bit of their select gate.
    """
    text = netlist_text(ROOT / "circuit" / "lna_core.sp")
    cells = headroom.subcircuits(text)
    body = {}
    current = None
    for line in headroom.statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            body[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            body[current].append(line)

    # Bring each block's nodes to lna_core's nets
    def to_core(cell):
        nodes = next(nodes for name, nodes, child in cells["lna_core"]["instances"] if child == cell)
        return dict(zip(cells[cell]["ports"], nodes))

    stage2, bias = to_core("stage2"), to_core("bias")

    # Count the unit fingers on each output cascode line
    fingers = {}
    gates = {}
    for line in body["stage2"]:
        words = line.split()
        if words[0].lower().startswith("xcs"):
            size = parameters(line)
            assert float(size["w"]) == pytest.approx(3.5 * int(size["nf"])), f"{words[0]} is not whole 3.5 um slices"
            assert float(size["l"]) == pytest.approx(0.25)
            fingers[words[1].lower()] = int(size["nf"])
        elif words[0].lower().startswith("xoc"):
            gates[words[3].lower()] = stage2[words[2].lower()]
    lines = {gates[drain]: count for drain, count in fingers.items()}

    # Find what selects each line's driver
    selects = {}
    for line in body["bias"]:
        words = line.split()
        if words[0].lower().startswith("xsel"):
            inputs, output = words[3:5], words[5]
            selects[output.lower()] = [node.lower() for node in inputs if node.lower() != "en"]
    found = {}
    for line in body["bias"]:
        words = line.split()
        if words[0].lower().startswith("xog") and words[0].lower().endswith("_up"):
            line_net, select = bias[words[1].lower()], words[2].lower()
            if select == "enb":
                key = "en"
            else:
                (bit,) = selects[select]
                key = bias[bit]
            found[key] = found.get(key, 0) + lines[line_net]
    return found


def test_slice_count_follows_the_circuit():
    print("stage 2 conducts 32 slices with en and 2^k more for code bit k, as the model counts")
    found = slices_by_code_line()
    assert found == {"en": 32, "c0": 1, "c1": 2, "c2": 4, "c3": 8, "c4": 16}
    assert model.BASE_SLICES == found["en"]
    for code in range(model.CODES):
        assert model.slices(code) == found["en"] + sum(found[f"c{k}"] for k in range(5) if code >> k & 1)


# Successive approximation

def test_search_lands_on_the_known_code_with_a_positive_offset(cases):
    print("gain 12 + 0.2 code dB, threshold +0.35 dB: code 16 (15.2 dB)")
    # 10000 keeps (0.2 < 0.35); 11000, 10100, 10010 and 10001 are cleared (1.8, 1.0, 0.6, 0.4)
    assert model.successive_approximation(gain_table(cases), 0.35) == 16


def test_search_lands_on_the_known_code_with_a_negative_offset(cases):
    print("gain 12 + 0.2 code dB, threshold -0.45 dB: code 12 (14.4 dB)")
    # 10000 cleared (0.2), 01000 kept (-1.4), 01100 kept (-0.6), 01110 and 01101 cleared (-0.2, -0.4)
    assert model.successive_approximation(gain_table(cases), -0.45) == 12


def test_search_runs_out_of_code_at_both_ends(cases):
    gains = gain_table(cases)
    assert model.successive_approximation(gains, 5.0) == 31
    assert model.successive_approximation(gains, -5.0) == 0


def test_post_trim_gain_is_the_modelled_gain_at_the_code():
    amplifier = model.Amplifier(model.Stage(2.0, 8.0), model.Stage(3.0, 7.0), reference_code=16)
    code, gain = model.post_trim(amplifier, 0.0)
    assert code == 16
    assert gain == pytest.approx(15.0, abs=1e-12)


def test_short_or_garbled_gain_table_is_refused(cases):
    gains = gain_table(cases)
    with pytest.raises(model.ModelInputError):
        model.successive_approximation(gains[:31], 0.0)
    gains[5] = np.nan
    with pytest.raises(model.ModelInputError):
        model.successive_approximation(gains, 0.0)


# Block results

def test_block_results_give_the_model(cases):
    print("tt block results: stage figures, Friis noise figure and the code reached")
    stages = read_log(cases, "model_blocks.log", model_bench.STAGE_FIGURES)
    decision = read_log(cases, "model_decision.log", model_bench.DECISION_FIGURES)
    parameters = model_bench.block_parameters(stages, decision)
    amplifier = parameters["amplifier"]
    first, second = amplifier.stage1, amplifier.stage2
    by_hand = 10 * math.log10(10 ** (first.nf_db / 10) + (10 ** (second.nf_db / 10) - 1) / 10 ** (first.gain_db / 10))
    assert amplifier.nf_db() == pytest.approx(by_hand, abs=1e-9)
    figures = dict(model_bench.report(parameters))
    assert figures["nf_error_db"] == pytest.approx(abs(figures["model_nf_db"] - figures["amp_nf_db"]))
    assert 0 <= figures["code_reached"] <= 31
    assert figures["post_trim_gain_db"] == pytest.approx(amplifier.gain_db(figures["code_reached"]))


@pytest.mark.parametrize("name", ["model_blocks_garbled.log", "model_blocks_truncated.log"])
def test_missing_or_garbled_block_result_fails(cases, name):
    with pytest.raises(spice.SpiceOutputError):
        read_log(cases, name, model_bench.STAGE_FIGURES)


def test_missing_block_value_fails(cases):
    stages = read_log(cases, "model_blocks.log", model_bench.STAGE_FIGURES)
    decision = read_log(cases, "model_decision.log", model_bench.DECISION_FIGURES)
    del stages["amp_inoise"]
    with pytest.raises(model.ModelInputError):
        model_bench.block_parameters(stages, decision)


def test_impossible_block_results_fail(cases):
    decision = read_log(cases, "model_decision.log", model_bench.DECISION_FIGURES)
    stages = read_log(cases, "model_blocks_negative_resistance.log", model_bench.STAGE_FIGURES)
    with pytest.raises(model.ModelInputError):
        model_bench.block_parameters(stages, decision)
    stages = read_log(cases, "model_blocks.log", model_bench.STAGE_FIGURES)
    decision = read_log(cases, "model_decision_negative_slope.log", model_bench.DECISION_FIGURES)
    with pytest.raises(model.ModelInputError):
        model_bench.block_parameters(stages, decision)


# Extracted capacitance on the stage ports

def test_port_capacitors_go_to_their_stages(cases):
    print("each extracted capacitor on a stage port lands in that stage, in its own node names")
    netlist = (cases / "model_extracted.spice").read_text()
    lines, totals = model_bench.stage_capacitors(netlist, model_bench.StageNets())
    assert sorted(lines["stage1"]) == sorted([
        "cx_cw1 g1 gate 2.139e-13",
        "cx_cw3 d1 vss 1.382e-13",
        "cx_cw7 vb1 vss 2e-14",
        "cx_cw9 g1 vss 1e-16",
    ])
    assert sorted(lines["stage2"]) == sorted([
        "cx_cw2 d1 g2 6.924e-13",
        "cx_cw4 d2 out 3.462e-13",
        "cx_cw8 og5 d2 1.1e-14",
    ])
    assert totals["stage2"] == pytest.approx(1.0496e-12)


def test_netlist_without_the_core_fails():
    with pytest.raises(spice.SpiceOutputError):
        model_bench.extracted_capacitors("* empty\n.subckt other a b\n.ends other\n")


@pytest.mark.parametrize("blocks, decision", [("model_blocks_garbled.log", "model_decision.log"),
                                               ("model_blocks.log", "model_decision_negative_slope.log"),
                                               ("model_blocks_truncated.log", "model_decision.log")])
def test_bench_exits_non_zero_on_a_bad_block_result(cases, tmp_path, monkeypatch, capsys, blocks, decision):
    print(f"the bench refuses {blocks} with {decision}")
    logs = {"model_blocks.sp": (cases / blocks).read_text(), "model_decision.sp": (cases / decision).read_text()}
    monkeypatch.setattr(model_bench.spice, "run", lambda deck, folder: logs[deck.name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "model_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model_bench.main() == 1
    assert "post_trim_gain_db" not in capsys.readouterr().out


def test_bench_prints_its_figures_from_good_block_results(cases, tmp_path, monkeypatch, capsys):
    logs = {"model_blocks.sp": (cases / "model_blocks.log").read_text(),
            "model_decision.sp": (cases / "model_decision.log").read_text()}
    monkeypatch.setattr(model_bench.spice, "run", lambda deck, folder: logs[deck.name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "model_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model_bench.main() == 0
    printed = spice.read_figures(capsys.readouterr().out, ["nf_error_db", "post_trim_gain_db", "code_reached"])
    assert printed["code_reached"] == 11
    # Midscale 15.8965 dB, and code 11 conducts 43 slices against 48: 15.8965 - 0.9553 dB
    assert printed["post_trim_gain_db"] == pytest.approx(14.941, abs=1e-3)
    assert printed["nf_error_db"] == pytest.approx(0.1725, abs=1e-3)


def test_decision_deck_takes_each_block_from_the_netlist_once(cases, tmp_path):
    print("a block that the corner's netlist defines is not defined again by the deck")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias_master vdd vss iref en pbias pref idet\n.ends bias_master\n")
    deck = model_bench.decision_deck(tmp_path / "header.spice", netlist).lower()
    assert ".subckt bias_master" not in deck
    assert ".subckt ratio_search" in deck
    assert deck.count(".subckt bias_nand2") == 1
    deck = model_bench.decision_deck(tmp_path / "header.spice", cases / "model_extracted.spice").lower()
    assert deck.count(".subckt bias_master") == 1
