import time
from pathlib import Path

import pytest

from fanlight import ngspice
from fanlight.ngspice import SimulationError, parse_figures


def test_figures_are_parsed():
    text = "No. of Data Rows : 1\nc150_ff = 1.501830e+02\nratio_600_150 = 4.000000e+00\n"
    assert parse_figures(text, "out", ["ratio_600_150"]) == {"c150_ff": 150.183, "ratio_600_150": 4.0}


@pytest.mark.parametrize("text", [
    "ratio = four\n",
    "ratio = nan\n",
    "ratio = 1\nratio = 2\n",
    "other = 1\n",
])
def test_bad_figures(text):
    with pytest.raises(SimulationError):
        parse_figures(text, "out", ["ratio"])


def test_a_deck_runs(tmp_path):
    deck = "divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path, ["half"])["half"] == pytest.approx(1.0)


def test_a_broken_deck_fails(tmp_path):
    deck = "broken\nv1 a 0 dc 2\nr1 a b 1k\n.control\nop\nlet half = v(nowhere)\nprint half\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, ["half"])


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        ngspice.run("empty\n.end\n", tmp_path, [])


def running(pid):
    # a killed child stays a zombie until its new parent reaps it, and a zombie runs nothing
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state not in ("Z", "X")


def test_a_hung_run_is_killed_with_its_children(cases, tmp_path):
    with pytest.raises(SimulationError) as caught:
        ngspice.execute("hung\n.end\n", tmp_path, binary=str(cases / "ngspice" / "hung"), limit=2)
    assert str(tmp_path / "ngspice.out") in str(caught.value) and "killed" in str(caught.value)

    child = int((tmp_path / "child.pid").read_text())
    for _ in range(1000):
        if not running(child):
            break
        time.sleep(0.01)
    else:
        pytest.fail(f"process {child} outlived its killed ngspice")
