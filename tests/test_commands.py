import os
import subprocess
import sys
import tomllib

import pytest

from conftest import write_settings
from fanlight import files
from fanlight.feedback_bank.plan import plan_bank
from fanlight.inputs import read_settings
from fanlight.names import BLOCKS, leaf_cells, table_names


def run(root, *arguments, cwd=None):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, "-m", *arguments], cwd=cwd or root, env=environment,
                          capture_output=True, text=True)


COMMANDS = [
    ("fanlight.netlist", ["feedback_bank"], "dir"),
    ("fanlight.layout.cell", ["feedback_bank_unit_cap"], "file"),
    ("fanlight.layout", ["feedback_bank", "--cells", "build/gds/cells"], "file"),
]


@pytest.mark.parametrize("module, arguments, kind", COMMANDS)
@pytest.mark.parametrize("changes, key", [({"load_pf": "-1"}, "load_pf"), ({"cf_ff": "[149.9, 300, 600]"}, "cf_ff")])
def test_bad_settings_write_nothing_and_keep_what_was_built(root, tmp_path, module, arguments, kind, changes, key):
    settings = write_settings(tmp_path, **changes)
    built = tmp_path / "built"
    built.mkdir()
    kept = built / "feedback_bank.spice"
    kept.write_text("earlier build\n")
    target = built if kind == "dir" else built / "cell.gds"
    done = run(root, module, *arguments, "--settings", str(settings), "--out", str(target))
    assert done.returncode == 2
    assert f"{settings}: {key}:" in done.stderr
    assert sorted(path.name for path in built.iterdir()) == ["feedback_bank.spice"]
    assert kept.read_text() == "earlier build\n"


def test_layout_without_cells_fails_clearly(root, tmp_path):
    done = run(root, "fanlight.layout", "feedback_bank", "--cells", str(tmp_path / "none"),
               "--out", str(tmp_path / "bank.gds"))
    assert done.returncode == 2
    assert "feedback_bank_dummy_cap.gds: (file): not found" in done.stderr
    assert not (tmp_path / "bank.gds").exists()


@pytest.mark.parametrize("module, name", [
    ("fanlight.netlist", "nokit"),
    ("fanlight.layout", "nokit"),
    ("fanlight.layout.cell", "feedback_bank_nokit"),
    ("fanlight.layout.cell", "nokit_unit_cap"),
])
def test_unknown_block_or_cell(root, tmp_path, module, name):
    done = run(root, module, name, "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert repr(name) in done.stderr
    assert not (tmp_path / "out").exists()


def test_names_for_the_makefile(root):
    done = run(root, "fanlight.names", "tables")
    assert done.returncode == 0 and done.stdout.split() == table_names()
    assert len(table_names()) == 15
    done = run(root, "fanlight.names", "cells", "feedback_bank")
    assert done.stdout.split() == leaf_cells("feedback_bank") == ["feedback_bank_dummy_cap", "feedback_bank_unit_cap"]
    assert run(root, "fanlight.names", "cells", "nokit").returncode == 2
    assert run(root, "fanlight.names", "blocks").stdout.split() == list(BLOCKS)


# files that cannot read the settings must agree with them

def test_signoff_ports_follow_the_settings(root):
    bank = plan_bank(read_settings(root / files.SETTINGS))
    config = tomllib.loads((root / files.CONFIG).read_text())
    ports = {cell["name"]: cell["ports"] for cell in config["cell"]}
    assert ports["feedback_bank"] == " ".join(["top", *(group.pin for group in bank.groups), "vss"])


def test_bank_bench_follows_the_settings(root):
    bank = plan_bank(read_settings(root / files.SETTINGS))
    lines = (root / "benches" / "bank.sp").read_text().splitlines()
    instances = [line.split() for line in lines if line.startswith("x") and not line.startswith("xtop")]
    pins = [group.pin for group in bank.groups]
    assert len(instances) == len(pins)
    top = [line.split() for line in lines if line.startswith("xtop")]
    assert top == [["xtop", "ttop", *pins, "0", "feedback_bank"]]
    for position, (instance, group) in enumerate(zip(instances, bank.groups)):
        drives = ["0"] * len(pins)
        drives[position] = f"d{group.name}"
        assert instance == [f"x{group.name}", f"t{group.name}", *drives, "0", "feedback_bank"]
    printed = " ".join(line for line in lines if line.startswith("print"))
    for group in bank.groups:
        assert f"c{group.name}_ff" in printed and f"bottom{group.name}_ff" in printed


def test_make_names_each_missing_tool(root, tmp_path):
    import shutil

    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("bash", "make", "nproc", "find", "date", "cat"):
        (folder / tool).symlink_to(shutil.which(tool))
    (folder / "python3").symlink_to(sys.executable)
    environment = {"PATH": str(folder), "HOME": str(tmp_path), "PDK_ROOT": str(tmp_path / "nokit"),
                   "PYTHON_EXE": str(tmp_path / "nokit" / "python")}
    done = subprocess.run(["make", "--no-print-directory", "tools"], cwd=root, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    for tool, package in (("ngspice", "ngspice"), ("klayout", "klayout"), ("magic", "magic"), ("netgen", "netgen-lvs")):
        assert f"make: {tool} is not on PATH; install the Debian package {package}" in done.stderr
    assert f"no ihp-sg13g2 kit at {tmp_path / 'nokit' / 'ihp-sg13g2'}" in done.stderr
    assert "cannot import klayout.db" in done.stderr
