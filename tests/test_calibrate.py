import pytest

from fanlight import kit, ngspice
from fanlight.calibrate import BANK_FIGURES, bank_figures, moved, read_parasitics, text
from fanlight.errors import InputError

FIGURES = {name: 100.0 for name in BANK_FIGURES}


@pytest.mark.parametrize("factor, stale", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_two_percent(factor, stale):
    fresh = dict(FIGURES, top_ff=100.0 * factor)
    assert bool(moved(FIGURES, fresh)) == stale
    assert bool(moved(fresh, FIGURES)) == (abs(1 / factor - 1) > 0.02)


def test_each_moved_value_is_named():
    fresh = dict(FIGURES, c150_ff=110.0, bottom600_ff=50.0)
    faults = moved(FIGURES, fresh)
    assert len(faults) == 2
    assert faults[0].startswith("c150_ff moved from 100 to 110 fF") and faults[1].startswith("bottom600_ff")


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "parasitics.toml"
    path.write_text(text(dict(FIGURES, top_ff=77.1484), "feedback_bank"))
    assert read_parasitics(path)["top_ff"] == pytest.approx(77.1484)
    assert path.read_text().startswith("# written by python -m fanlight.calibrate")


@pytest.mark.parametrize("content, key", [
    ("[feedback_bank]\nc150_ff = 1\n", "feedback_bank.c300_ff"),
    ("[other]\n", "feedback_bank"),
    ("feedback_bank = 3\n", "feedback_bank"),
    ("[feedback_bank\n", "(file)"),
    ("[feedback_bank]\n" + "".join(f"{name} = 1\n" for name in BANK_FIGURES).replace("top_ff = 1", "top_ff = -1"),
     "feedback_bank.top_ff"),
    ("[feedback_bank]\n" + "".join(f"{name} = 1\n" for name in BANK_FIGURES).replace("top_ff = 1", 'top_ff = "1"'),
     "feedback_bank.top_ff"),
])
def test_bad_parasitics_name_file_and_key(tmp_path, content, key):
    path = tmp_path / "parasitics.toml"
    path.write_text(content)
    with pytest.raises(InputError) as caught:
        read_parasitics(path)
    assert caught.value.key == key and caught.value.path == str(path)


def test_committed_parasitics_read(root):
    values = read_parasitics(root / "inputs" / "parasitics.toml")
    assert values["c600_ff"] / values["c150_ff"] == pytest.approx(4.0, rel=0.02)


def test_top_plate_figure_reads_a_planted_capacitor(root, tmp_path):
    # on the schematic the bank has no wiring, so a 25 fF capacitor from top to ground must read 25 fF
    netlist = tmp_path / "bank.spice"
    text_of = (root / "netlist" / "feedback_bank.spice").read_text()
    netlist.write_text(text_of.replace(".ends feedback_bank", "cplant top vss 25f\n.ends feedback_bank"))
    figures = bank_figures(root / "benches" / "bank.sp", netlist, tmp_path / "run")
    assert figures["top_ff"] == pytest.approx(25.0, abs=0.05)
    plain = bank_figures(root / "benches" / "bank.sp", root / "netlist" / "feedback_bank.spice", tmp_path / "plain")
    assert plain["top_ff"] == pytest.approx(0.0, abs=0.05)
    assert figures["c150_ff"] == pytest.approx(plain["c150_ff"], rel=1e-6)
