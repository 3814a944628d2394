import os
import sys

import pytest

from fanlight import klvs


@pytest.mark.parametrize("name, folder, status", [
    ("pass.out", "fixtures", "PASS"),
    ("fail.out", "fixtures", "FAIL"),
    ("unknown.out", "cases", "UNKNOWN"),
])
def test_status_is_read(root, name, folder, status):
    path = root / "tests" / folder / "klvs" / name
    assert klvs.verdict(path.read_text(), path) == status


@pytest.mark.parametrize("name", ["no_status.out", "two_status.out"])
def test_summary_without_one_status_line_is_an_error(cases, name):
    path = cases / "klvs" / name
    with pytest.raises(klvs.LvsError):
        klvs.verdict(path.read_text(), path)


def run_fake(root, tmp_path, monkeypatch, case, code=0):
    layout = tmp_path / "cell.gds"
    netlist = tmp_path / "cell.cdl"
    layout.write_text("")
    netlist.write_text("")
    monkeypatch.setenv("FAKE_LVS_CASE", str(case) if case else "")
    monkeypatch.setenv("FAKE_LVS_EXIT", str(code))
    fake = root / "tests" / "cases" / "klvs" / "fake_lvs.py"
    return klvs.main(["--lvs", str(fake), "--python", sys.executable, "--layout", str(layout),
                      "--netlist", str(netlist), "--cell", "cell", "--run-dir", str(tmp_path / "run")])


def test_main_passes_only_on_pass(root, tmp_path, monkeypatch):
    fixtures = root / "tests" / "fixtures" / "klvs"
    assert run_fake(root, tmp_path, monkeypatch, fixtures / "pass.out") == 0
    assert run_fake(root, tmp_path, monkeypatch, fixtures / "fail.out") == 1
    assert run_fake(root, tmp_path, monkeypatch, root / "tests" / "cases" / "klvs" / "unknown.out") == 1


def test_main_fails_on_missing_report_or_crash(root, tmp_path, monkeypatch):
    fixtures = root / "tests" / "fixtures" / "klvs"
    assert run_fake(root, tmp_path, monkeypatch, None) == 1
    assert run_fake(root, tmp_path, monkeypatch, fixtures / "pass.out", code=3) == 1


def test_main_fails_on_missing_input(root, tmp_path):
    code = klvs.main(["--lvs", str(tmp_path / "no_lvs.py"), "--python", sys.executable,
                      "--layout", str(tmp_path / "none.gds"), "--netlist", str(tmp_path / "none.cdl"),
                      "--cell", "cell", "--run-dir", str(tmp_path / "run")])
    assert code == 1
