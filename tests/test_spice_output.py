import os
import shutil

import pytest

from nemtrim import spice


def test_truncated_table_fails(cases):
    print("wrdata table cut off mid-row")
    with pytest.raises(spice.SpiceOutputError, match="columns"):
        spice.read_wrdata(cases / "truncated_wrdata.txt")


def test_garbled_table_fails(cases):
    print("wrdata table with a garbled number")
    with pytest.raises(spice.SpiceOutputError, match="not a number"):
        spice.read_wrdata(cases / "garbled_wrdata.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceOutputError, match="not written"):
        spice.read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails(cases, ngspice_run):
    folder = ngspice_run("pad6db_ac.sp")
    with pytest.raises(spice.SpiceOutputError, match="no column"):
        spice.read_wrdata(folder / "port1.txt", ["v(p3)"])


def test_truncated_log_fails(cases):
    print("log cut off before the last figure")
    text = (cases / "truncated_figures.log").read_text()
    assert spice.read_figures(text, ["gain_db"]) == {"gain_db": 14.9}
    with pytest.raises(spice.SpiceOutputError, match="no value printed for nf_db"):
        spice.read_figures(text, ["gain_db", "nf_db"])


def test_nan_figure_fails(cases):
    text = (cases / "garbled_figures.log").read_text()
    with pytest.raises(spice.SpiceOutputError, match="nan"):
        spice.read_figures(text, ["nf_db"])


def test_ngspice_error_fails(spice_folder):
    deck = spice_folder / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\nXbad a nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SpiceOutputError, match="exited|reported"):
        spice.run(deck, spice_folder)


def test_compatibility_modes_read_from_the_log():
    print("the modes that ngspice notes, none, a log without the note, and a note that lands mid-line")
    assert spice.compatibility_modes("x\nNote: Compatibility modes selected: hs a\n") == {"hs", "a"}
    assert spice.compatibility_modes("Note: No compatibility mode selected!\n") == set()
    assert spice.compatibility_modes("Circuit: probe\n") is None
    assert spice.compatibility_modes("v(rfout) = 0.1Note: Compatibility modes selected: hs a\n23\n") == {"hs", "a"}


def finger_deck(folder, cases):
    """The merged six-finger pull-down at ff_cold, with the kit's path filled in."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    deck = folder / "finger_bin.sp"
    text = (cases / "finger_bin_ff_cold.sp").read_text()
    deck.write_text(text.replace("PDK_ROOT/", os.environ["PDK_ROOT"] + "/"))
    return deck


def test_merged_fingers_run_in_the_kit_modes(cases, spice_folder):
    print("six 1 um fingers as one device at ff_cold pass the BSIM4 parameter check in the kit's modes")
    text = spice.run(finger_deck(spice_folder, cases), spice_folder)
    assert spice.read_figures(text, ["id"])["id"] > 50e-6


def test_run_without_the_kit_modes_fails_by_name(cases, tmp_path):
    print("the same device without ngbehavior=hsa is refused for its compatibility modes")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(spice.SpiceOutputError, match="without the compatibility modes hs a"):
        spice.run(finger_deck(tmp_path, cases), tmp_path)
    assert "nshort_model.16" in (tmp_path / "finger_bin.log").read_text()
