import os
import subprocess
import sys

import pytest

from conftest import write_settings


def run(root, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, "-m", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("module, out", [
    ("fanlight.netlist", "--out"),
    ("fanlight.layout.cells.unit_cap", "--out"),
    ("fanlight.layout.tiler", "--out"),
])
def test_bad_settings_write_nothing_and_keep_what_was_built(root, tmp_path, module, out):
    settings = write_settings(tmp_path, load_pf="-1")
    built = tmp_path / "built"
    built.mkdir()
    target = built / ("cell.gds" if "layout" in module else "")
    kept = built / "feedback_bank.spice"
    kept.write_text("earlier build\n")
    arguments = [module, "--settings", str(settings), out, str(target if "layout" in module else built)]
    done = run(root, *arguments)
    assert done.returncode == 2
    assert f"{settings}: load_pf: must be positive" in done.stderr
    assert sorted(path.name for path in built.iterdir()) == ["feedback_bank.spice"]
    assert kept.read_text() == "earlier build\n"


def test_tiler_without_cells_fails_clearly(root, tmp_path):
    done = run(root, "fanlight.layout.tiler", "--cells", str(tmp_path / "none"), "--out", str(tmp_path / "bank.gds"))
    assert done.returncode == 2
    assert "unit_cap.gds: (file): not found" in done.stderr
    assert not (tmp_path / "bank.gds").exists()
