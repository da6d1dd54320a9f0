import shutil

import pytest

from nemtrim import spice
from nemtrim.trim import ROOT

LAST_STEP_DB = 8 / 512
FIRST_WINDOW_DB = 3.98


def search(folder, threshold_db):
    """The decision bench's tone-ratio search run against a comparator that flips at threshold_db."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "tests" / "cases" / "ratio_search_known.sp").read_text()
    text = text.replace("ROOT/", f"{ROOT}/").replace(".param threshold=0", f".param threshold={threshold_db}")
    deck = folder / "ratio_search.sp"
    deck.write_text(text)
    return spice.read_figures(spice.run(deck, folder), ["threshold_db"])["threshold_db"]


@pytest.mark.parametrize("threshold_db", [-11.7, -4.6, 0.37, 6.2, 13.9])
def test_search_finds_the_threshold_wherever_it_lies(spice_folder, threshold_db):
    print(f"a comparator flipping at {threshold_db:+} dB is found within one 0.016 dB step")
    found = search(spice_folder, threshold_db)
    assert found == pytest.approx(threshold_db, abs=LAST_STEP_DB + 1e-4)


def test_threshold_outside_the_old_window_is_not_clamped(spice_folder):
    print("a threshold of -5.3 dB, beyond the 2 dB-first search's 3.98 dB, reads as -5.3 dB")
    found = search(spice_folder, -5.3)
    assert abs(found) > FIRST_WINDOW_DB
    assert found == pytest.approx(-5.3, abs=LAST_STEP_DB + 1e-4)


def test_threshold_past_the_range_ends_at_its_edge(spice_folder):
    print("a threshold of +20 dB leaves the search at its +15.98 dB edge, which the bench refuses")
    found = search(spice_folder, 20.0)
    assert found > 15.9
