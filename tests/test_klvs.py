import os
import subprocess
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
                      "--netlist", str(netlist), "--cell", "cell", "--run-dir", str(tmp_path / "run"),
                      "--verdict", str(tmp_path / "cell.pass")])


def test_main_passes_only_on_pass(root, tmp_path, monkeypatch):
    fixtures = root / "tests" / "fixtures" / "klvs"
    assert run_fake(root, tmp_path, monkeypatch, fixtures / "pass.out") == 0
    assert (tmp_path / "cell.pass").read_text() == "PASS\n"
    assert run_fake(root, tmp_path, monkeypatch, fixtures / "fail.out") == 1
    assert not (tmp_path / "cell.pass").exists()
    assert run_fake(root, tmp_path, monkeypatch, root / "tests" / "cases" / "klvs" / "unknown.out") == 1


def test_main_fails_on_missing_report_or_crash(root, tmp_path, monkeypatch):
    fixtures = root / "tests" / "fixtures" / "klvs"
    assert run_fake(root, tmp_path, monkeypatch, None) == 1
    assert run_fake(root, tmp_path, monkeypatch, fixtures / "pass.out", code=3) == 1


def test_main_fails_on_missing_input(root, tmp_path):
    code = klvs.main(["--lvs", str(tmp_path / "no_lvs.py"), "--python", sys.executable,
                      "--layout", str(tmp_path / "none.gds"), "--netlist", str(tmp_path / "none.cdl"),
                      "--cell", "cell", "--run-dir", str(tmp_path / "run"), "--verdict", str(tmp_path / "cell.pass")])
    assert code == 1
    assert not (tmp_path / "cell.pass").exists()


# the module as make klvs runs it: only its own PASS leaves a verdict file

def command(root, tmp_path, case, code=0):
    layout = tmp_path / "cell.gds"
    netlist = tmp_path / "cell.cdl"
    layout.write_text("")
    netlist.write_text("")
    verdict = tmp_path / "verdict" / "cell.pass"
    environment = dict(os.environ, PYTHONPATH=str(root / "src"), FAKE_LVS_CASE=str(case), FAKE_LVS_EXIT=str(code))
    done = subprocess.run([sys.executable, "-m", "fanlight.klvs", "--lvs",
                           str(root / "tests" / "cases" / "klvs" / "fake_lvs.py"), "--python", sys.executable,
                           "--layout", str(layout), "--netlist", str(netlist), "--cell", "cell",
                           "--run-dir", str(tmp_path / "run"), "--verdict", str(verdict)],
                          cwd=root, env=environment, capture_output=True, text=True)
    return done, verdict


def test_command_fails_on_a_fail_report(root, tmp_path):
    verdict = tmp_path / "verdict" / "cell.pass"
    verdict.parent.mkdir()
    verdict.write_text("PASS\n")
    done, verdict = command(root, tmp_path, root / "tests" / "fixtures" / "klvs" / "fail.out")
    assert done.returncode != 0
    assert "klvs cell: FAIL: Status FAIL" in done.stderr
    assert not verdict.exists()


def test_command_passes_on_a_pass_report(root, tmp_path):
    done, verdict = command(root, tmp_path, root / "tests" / "fixtures" / "klvs" / "pass.out")
    assert done.returncode == 0, done.stderr
    assert verdict.read_text() == "PASS\n"


def test_command_fails_when_the_script_crashes(root, tmp_path):
    done, verdict = command(root, tmp_path, root / "tests" / "fixtures" / "klvs" / "pass.out", code=3)
    assert done.returncode != 0
    assert not verdict.exists()
