import pytest

from nemtrim import fingers, spice


def test_parallel_fingers_merge(cases):
    print("two stage-1 input fingers, one drawn the other way round, become one device of two fingers")
    merged, devices = fingers.merge((cases / "headroom_extracted.spice").read_text())
    assert devices == 6
    line = next(line for line in merged.splitlines() if line.startswith("X0 "))
    words = dict(word.split("=") for word in line.split()[6:])
    assert line.split()[1:5] == ["xstage1_mid", "xstage1_gate", "s1", "vss"]
    assert float(words["w"]) == pytest.approx(4)
    assert float(words["nf"]) == 2
    assert "X1 " not in merged
    assert "C0 d2 vss 12.5f" in merged


def test_areas_follow_the_drain():
    print("a turned finger adds its drain area to the first finger's source side")
    text = ("X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=10 ps=20 w=2 l=0.15\n"
            "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=3 as=4 pd=30 ps=40 w=2 l=0.15\n")
    merged, devices = fingers.merge(text)
    assert devices == 1
    words = dict(word.split("=") for word in merged.split()[6:])
    assert float(words["ad"]) == pytest.approx(5)
    assert float(words["as"]) == pytest.approx(5)
    assert float(words["pd"]) == pytest.approx(50)
    assert float(words["ps"]) == pytest.approx(50)


def test_unequal_fingers_stay_apart():
    print("fingers of another width or on other nets are not merged")
    text = ("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
            "X2 a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n"
            "X3 a g c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
            "X4 a g2 b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
    assert fingers.merge(text)[1] == 4


def test_suffixes():
    print("SPICE scale suffixes")
    assert fingers.number("1.60578k") == pytest.approx(1605.78)
    assert fingers.number("2.5meg") == pytest.approx(2.5e6)
    assert fingers.number("0.15") == pytest.approx(0.15)


def test_garbled_finger_fails():
    print("a finger with a garbled size is an error")
    with pytest.raises(spice.SpiceOutputError, match="no number"):
        fingers.merge("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2x l=0.15\n")
    with pytest.raises(spice.SpiceOutputError, match="no l"):
        fingers.merge("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2\n")
