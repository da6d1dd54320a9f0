import sys

import numpy as np
import pytest

from nemtrim.trim import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import model_compare  # noqa: E402
import plot_datasheet  # noqa: E402
import trim_mismatch  # noqa: E402

GAINS = [15.00, 15.11, 15.01, 15.06, 14.79, 15.20, 14.95, 15.30]
COMMAND = ["signoff", "sim", "signoff/nemtrim.toml", "trim", "--corner", "tt,ss_hot,ff_cold", "--samples", "8",
           "-j", "8", "--out", "build/signoff/trim-mismatch"]


def write_logs(out, drop=None):
    """Trim logs for every corner and seed, with one figure left out of one log where drop says."""
    for corner in trim_mismatch.CORNERS:
        for sample, gain in enumerate(GAINS, start=1):
            figures = {"code": 13, "s21_high_db": gain, "out_ref_db": (gain - 15.0) / 2,
                       "detector_difference_mv": -0.1 * sample, "gain_step_db": 12.2, "done_ns": 973.4,
                       "drift_mv": 0.02, "vdo_move_mv": -1.1, "power_mw": 19.5}
            if drop == (corner, sample):
                figures.pop("out_ref_db")
            folder = out / "spec" / "trim" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            text = "strobe bit 4: vdo 600.00 mV, vdr 600.10 mV, difference -0.10 mV\n"
            text += "".join(f"{name} = {value}\n" for name, value in figures.items())
            (folder / "command.log").write_text(text)


def test_record_columns_and_spread(tmp_path, monkeypatch):
    print("the record lists out/ref and vdo - vdr beside S21, with mean, sigma and its interval")
    write_logs(tmp_path)
    monkeypatch.setattr(trim_mismatch, "OUT", tmp_path)
    lines, spread_ok = trim_mismatch.record(COMMAND, "2026-01-01", 20)
    text = "\n".join(lines)
    assert spread_ok
    assert "     - out/ref (dB)" in text and "     - vdo - vdr (mV)" in text
    sigma = np.std(GAINS, ddof=1)
    assert f"Mean {np.mean(GAINS):.2f} dB, sigma {sigma:.2f} dB" in text
    assert f"between {0.7054 * sigma:.2f} and {1.7972 * sigma:.2f} dB (90 %)" in text
    assert "between 0.71 and 1.80" in text and "between 0.54 and 1.59" in text
    assert "out/ref has mean +0.026 dB" in text
    assert "vdo - vdr has mean -0.450 mV" in text

    # Check that the records that read this one still can
    (tmp_path / "trim_mismatch.rst").write_text(text)
    monkeypatch.setattr(model_compare, "TRANSISTOR_RECORD", tmp_path / "trim_mismatch.rst")
    figures, command, samples, netlist = model_compare.transistor_trim()
    assert figures["tt"] == pytest.approx((np.mean(GAINS), sigma), abs=0.006)
    assert samples == 8 and netlist == "extracted core"
    run, gains = plot_datasheet.mismatch_record(tmp_path / "trim_mismatch.rst", "S21 high (dB)")
    assert [gain for _, gain in gains["ss_hot"]] == GAINS


def test_sample_without_tone_ratio_fails(tmp_path, monkeypatch):
    print("a sample whose log lacks out_ref_db is listed as failed and fails the spread")
    write_logs(tmp_path, drop=("ss_hot", 3))
    monkeypatch.setattr(trim_mismatch, "OUT", tmp_path)
    lines, spread_ok = trim_mismatch.record(COMMAND, "2026-01-01", 20)
    assert not spread_ok
    assert "     - failed: figures missing" in lines
    assert "Only 7 of 8 samples gave figures." in lines


def test_decision_sample_count_from_the_configuration(tmp_path, monkeypatch):
    print("the decision row's sample count is read from the configuration; a row without one fails")
    assert trim_mismatch.decision_samples() >= 2
    config = tmp_path / "signoff" / "nemtrim.toml"
    config.parent.mkdir()
    config.write_text('[[spec]]\nname = "decision_offset"\nfigure = "decision.decision_offset_db"\n')
    monkeypatch.setattr(trim_mismatch, "ROOT", tmp_path)
    monkeypatch.setattr(trim_mismatch, "CONFIG", config)
    with pytest.raises(SystemExit, match="no sample count"):
        trim_mismatch.decision_samples()


def test_sigma_agreement_sentences():
    print("0.40 against 0.18 dB differs, 0.30 against 0.25 dB agrees, over 8 samples each")
    assert "ratio of the two sigmas is 2.22, against the band of 0.51 to 1.95, so the two sigmas differ" \
        in model_compare.sigma_agreement(0.40, 8, 0.18, 8)[0]
    assert "so the two sigmas agree" in model_compare.sigma_agreement(0.30, 8, 0.25, 8)[0]
    assert "between 0.21 and 0.54 dB (8 samples)" in model_compare.sigma_agreement(0.30, 8, 0.25, 8)[0]
