import shutil

import pytest

from nemtrim import sar


def read(cases, name):
    return (cases / name).read_text()


def test_passed_log(cases):
    print("a clean bench log gives its three figures")
    assert sar.read_figures(read(cases, "sar_bench_passed.log")) == {
        "failures": 0, "unknown_outputs": 0, "done_ns": 975.0}


def test_failed_log(cases):
    print("failed checks and unknown outputs are figures, not errors")
    figures = sar.read_figures(read(cases, "sar_bench_failed.log"))
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 1


@pytest.mark.parametrize("name, message", [
    ("sar_bench_truncated.log", "no value printed for done_ns"),
    ("sar_bench_garbled.log", "not a count"),
    ("sar_bench_nan.log", "value is nan"),
    ("sar_bench_repeated.log", "printed 2 times"),
    ("sar_bench_trailing.log", "does not end with"),
    ("sar_bench_lost_failures.log", "1 FAIL lines"),
])
def test_bad_log_fails(cases, name, message):
    print(f"{name} is refused")
    with pytest.raises(sar.BenchError, match=message):
        sar.read_figures(read(cases, name))


def test_empty_log_fails():
    with pytest.raises(sar.BenchError, match="no value printed for failures"):
        sar.read_figures("")


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")


def test_compile_error_fails(tmp_path):
    print("a bench that does not compile is an error")
    need_icarus()
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial begin\nendmodule\n")
    with pytest.raises(sar.BenchError, match="iverilog failed"):
        sar.run_bench(tmp_path, [broken])


def test_fatal_run_fails(tmp_path):
    print("a bench that stops on $fatal is an error")
    need_icarus()
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(sar.BenchError, match="vvp failed"):
        sar.run_bench(tmp_path, [fatal])


def test_command_without_figures_fails(tmp_path, monkeypatch, capsys):
    print("the command exits non-zero when the bench prints no figures")
    need_icarus()
    silent = tmp_path / "silent.sv"
    silent.write_text("module silent;\n  initial $display(\"sequence: reset\");\nendmodule\n")
    monkeypatch.setattr(sar, "SOURCES", (silent,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sar.main() == 1
    assert "no value printed" in capsys.readouterr().err


def test_command_runs_bench(tmp_path, monkeypatch, capsys):
    print("the controller bench runs clean and prints exactly its three figures")
    need_icarus()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    capsys.readouterr()
    assert sar.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0", "done_ns = 975.0"]
