import pytest

from conftest import write_settings
from fanlight import calibrate, files, kit
from fanlight.calibrate import bank_figures, figure_names, moved, read_parasitics, text
from fanlight.errors import InputError
from fanlight.feedback_bank.netlist import view
from fanlight.feedback_bank.plan import plan_bank
from fanlight.inputs import read_settings

# the figures of the committed bank of 150, 300 and 600 fF
NAMES = ("c150_ff", "c300_ff", "c600_ff", "bottom150_ff", "bottom300_ff", "bottom600_ff", "top_ff")
FIGURES = {name: 100.0 for name in NAMES}


@pytest.fixture(scope="module")
def bank(root):
    return plan_bank(read_settings(root / files.SETTINGS))


@pytest.fixture(scope="module")
def larger(tmp_path_factory):
    return plan_bank(read_settings(write_settings(tmp_path_factory.mktemp("larger"), cf_ff="[150, 300, 600, 1200]")))


def test_figures_follow_the_groups(bank, larger):
    assert figure_names(bank) == list(NAMES)
    assert figure_names(larger) == ["c150_ff", "c300_ff", "c600_ff", "c1200_ff", "bottom150_ff", "bottom300_ff",
                                    "bottom600_ff", "bottom1200_ff", "top_ff"]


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


@pytest.mark.parametrize("which", ["bank", "larger"])
def test_written_file_reads_back(tmp_path, request, which):
    # every figure differs, so that two exchanged on the way out or back would show
    planned = request.getfixturevalue(which)
    figures = {name: 11.25 * (index + 1) for index, name in enumerate(figure_names(planned))}
    path = tmp_path / "parasitics.toml"
    path.write_text(text(figures, "feedback_bank"))
    assert read_parasitics(path, planned) == figures
    assert path.read_text().startswith("# written by python -m fanlight.calibrate")


def test_by_default_the_groups_are_those_of_the_default_settings(root, monkeypatch, bank):
    monkeypatch.chdir(root)
    assert read_parasitics(files.PARASITICS) == read_parasitics(files.PARASITICS, bank)


@pytest.mark.parametrize("written, read, key", [
    ("larger", "bank", "feedback_bank.bottom1200_ff"),
    ("bank", "larger", "feedback_bank.c1200_ff"),
])
def test_parasitics_of_another_bank(tmp_path, request, written, read, key):
    path = tmp_path / "parasitics.toml"
    path.write_text(text({name: 1.0 for name in figure_names(request.getfixturevalue(written))}, "feedback_bank"))
    with pytest.raises(InputError) as caught:
        read_parasitics(path, request.getfixturevalue(read))
    assert caught.value.key == key and caught.value.path == str(path)


@pytest.mark.parametrize("content, key", [
    ("[feedback_bank]\nc150_ff = 1\n", "feedback_bank.c300_ff"),
    ("[other]\n", "feedback_bank"),
    ("feedback_bank = 3\n", "feedback_bank"),
    ("[feedback_bank\n", "(file)"),
    ("[feedback_bank]\n" + "".join(f"{name} = 1\n" for name in NAMES).replace("top_ff = 1", "top_ff = -1"),
     "feedback_bank.top_ff"),
    ("[feedback_bank]\n" + "".join(f"{name} = 1\n" for name in NAMES).replace("top_ff = 1", 'top_ff = "1"'),
     "feedback_bank.top_ff"),
])
def test_bad_parasitics_name_file_and_key(tmp_path, bank, content, key):
    path = tmp_path / "parasitics.toml"
    path.write_text(content)
    with pytest.raises(InputError) as caught:
        read_parasitics(path, bank)
    assert caught.value.key == key and caught.value.path == str(path)


def test_committed_parasitics_read(root, bank):
    values = read_parasitics(root / files.PARASITICS, bank)
    assert values["c600_ff"] / values["c150_ff"] == pytest.approx(4.0, rel=0.02)


def test_top_plate_figure_reads_a_planted_capacitor(root, tmp_path, bank):
    # on the schematic the bank has no wiring, so a 25 fF capacitor from top to ground must read 25 fF
    netlist = tmp_path / "bank.spice"
    text_of = (root / "netlist" / "feedback_bank.spice").read_text()
    netlist.write_text(text_of.replace(".ends feedback_bank", "cplant top vss 25f\n.ends feedback_bank"))
    figures = bank_figures(root / "benches" / "bank.sp", netlist, tmp_path / "run", bank)
    assert figures["top_ff"] == pytest.approx(25.0, abs=0.05)
    plain = bank_figures(root / "benches" / "bank.sp", root / "netlist" / "feedback_bank.spice", tmp_path / "plain",
                         bank)
    assert plain["top_ff"] == pytest.approx(0.0, abs=0.05)
    assert figures["c150_ff"] == pytest.approx(plain["c150_ff"], rel=1e-6)


# the whole calibration on the schematic bank, with the extraction replaced by a copy that may carry planted wiring

PLANTED_FF = 40.0
WIRE_FF = 3.0


def calibration(root, tmp_path, monkeypatch, bank, settings, planted=""):
    netlist = tmp_path / "feedback_bank.spice"
    text_of = view(bank, "spice")
    assert text_of.count(".ends feedback_bank") == 1
    netlist.write_text(text_of.replace(".ends feedback_bank", f"{planted}.ends feedback_bank"))
    monkeypatch.setattr(calibrate, "extract", lambda config, cell, root=".": netlist)
    out = tmp_path / "parasitics.toml"
    status = calibrate.main(["--settings", str(settings), "--bench", str(root / "benches" / "bank.sp"),
                             "--out", str(out), "--run-dir", str(tmp_path / "run")])
    return status, out


def calibrated(root, tmp_path, monkeypatch, bank, planted=""):
    status, out = calibration(root, tmp_path, monkeypatch, bank, root / files.SETTINGS, planted)
    assert status == 0
    return read_parasitics(out, bank)


def test_a_bank_that_the_bench_does_not_take_fails(root, tmp_path, monkeypatch, larger, capsys):
    # the bench drives the three committed groups, so the larger bank's run fails and nothing is written
    settings = write_settings(tmp_path, cf_ff="[150, 300, 600, 1200]")
    status, out = calibration(root, tmp_path, monkeypatch, larger, settings)
    assert status == 2 and not out.exists()
    assert capsys.readouterr().err.startswith("error: ")


def mim_ff(bank, corner="cap_typ"):
    unit = kit.mim(bank.side_um, *kit.mim_constants(corner))
    return {group.name: group.units * unit * 1e15 for group in bank.groups}


def test_groups_read_their_units_at_cap_typ(root, tmp_path, monkeypatch, bank):
    # at CAP wcs a unit is 9.8 % larger, far outside the 0.1 % held here
    typical, worst = mim_ff(bank), mim_ff(bank, "cap_wcs")
    assert all(worst[name] / typical[name] > 1.05 for name in typical)
    figures = calibrated(root, tmp_path, monkeypatch, bank)
    for name, value in typical.items():
        assert figures[f"c{name}_ff"] == pytest.approx(value, rel=1e-3), name
        assert figures[f"bottom{name}_ff"] == pytest.approx(0.0, abs=0.05), name
    assert figures["top_ff"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("planted", ["150", "300", "600"])
def test_bottom_plate_figure_reads_a_planted_capacitor(root, tmp_path, monkeypatch, bank, planted):
    figures = calibrated(root, tmp_path, monkeypatch, bank, f"cplant b{planted} vss {PLANTED_FF:g}f\n")
    for name, value in mim_ff(bank).items():
        expected = PLANTED_FF if name == planted else 0.0
        assert figures[f"bottom{name}_ff"] == pytest.approx(expected, abs=0.05), name
        assert figures[f"c{name}_ff"] == pytest.approx(value, rel=1e-3), name
    assert figures["top_ff"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("planted", ["150", "300", "600"])
def test_group_figure_takes_wiring_between_its_plates(root, tmp_path, monkeypatch, bank, planted):
    # wiring from a group's bottom plate to the top plate is part of that group's capacitance and of nothing else
    figures = calibrated(root, tmp_path, monkeypatch, bank, f"cwire top b{planted} {WIRE_FF:g}f\n")
    for name, value in mim_ff(bank).items():
        expected = value + (WIRE_FF if name == planted else 0.0)
        assert figures[f"c{name}_ff"] == pytest.approx(expected, rel=1e-3), name
        assert figures[f"bottom{name}_ff"] == pytest.approx(0.0, abs=0.05), name
    assert figures["top_ff"] == pytest.approx(0.0, abs=0.05)
