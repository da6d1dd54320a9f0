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


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\nXbad a nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SpiceOutputError):
        spice.run(deck, tmp_path)
