import pytest

from nemtrim import headroom, spice

CORE = "m.xdut.xrf.xamp.xcore"


def test_schematic_devices(cases):
    print("the five roles found by their nets in a hierarchical core")
    chosen = headroom.role_devices((cases / "headroom_schematic.spice").read_text())
    assert chosen["stage-1 input"] == [f"{CORE}.xstage1.xinput.msky130_fd_pr__nfet_01v8"]
    assert chosen["stage-1 cascode"] == [f"{CORE}.xstage1.xcascode.msky130_fd_pr__nfet_01v8"]
    assert chosen["slice input"] == [f"{CORE}.xstage2.xcs5.msky130_fd_pr__nfet_01v8"]
    assert chosen["output cascode"] == [f"{CORE}.xstage2.xoc5.msky130_fd_pr__nfet_01v8"]
    assert chosen["dump cascode"] == [f"{CORE}.xstage2.xdc5.msky130_fd_pr__nfet_01v8"]


def test_extracted_devices(cases):
    print("renumbered fingers of a flat extraction, a finger with its drain and source swapped left out")
    chosen = headroom.role_devices((cases / "headroom_extracted.spice").read_text())
    assert chosen["stage-1 input"] == [f"{CORE}.x0.msky130_fd_pr__nfet_01v8"]
    assert chosen["stage-1 cascode"] == [f"{CORE}.x2.msky130_fd_pr__nfet_01v8"]
    assert chosen["slice input"] == [f"{CORE}.x3.msky130_fd_pr__nfet_01v8"]
    assert chosen["dump cascode"] == [f"{CORE}.x5.msky130_fd_pr__nfet_01v8"]


def test_turned_device_found(cases):
    print("a merged device whose drain is named as its source still fills its role")
    text = (cases / "headroom_extracted.spice").read_text().replace(
        "X2 d1 vc1 xstage1_mid vss", "X2 xstage1_mid vc1 d1 vss")
    chosen = headroom.role_devices(text)
    assert chosen["stage-1 cascode"] == [f"{CORE}.x2.msky130_fd_pr__nfet_01v8"]


def test_missing_device_fails(cases):
    print("a core without a dump cascode is an error")
    text = (cases / "headroom_extracted.spice").read_text().replace("X5 vdd dg5", "X5 vdd dg4")
    with pytest.raises(spice.SpiceOutputError, match="no dump cascode"):
        headroom.role_devices(text)


def test_missing_core_fails():
    print("a netlist without lna_core is an error")
    with pytest.raises(spice.SpiceOutputError, match="no lna_core"):
        headroom.role_devices(".subckt other a b\n.ends\n")


def test_included_core(tmp_path, cases):
    print("a core read in by .include is found as well")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{cases / "headroom_extracted.spice"}"\n')
    chosen = headroom.role_devices(headroom.netlist_with_includes(tmp_path / "cells.spice"))
    assert chosen["slice input"] == [f"{CORE}.x3.msky130_fd_pr__nfet_01v8"]
