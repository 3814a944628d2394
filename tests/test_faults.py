import subprocess
import tomllib

import pytest

from conftest import ROOT
from fanlight import files

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_planted_by_signoff(root):
    config = tomllib.loads((root / files.CONFIG).read_text())
    planted = {fault["patch"] for fault in config["fault"]}
    assert planted == {str(path.relative_to(root)) for path in PATCHES}
    assert all("build/gmid/*.npz" in fault.get("needs", []) for fault in config["fault"])


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_what_it_is_and_applies_exactly(root, path):
    assert "deliberate test bug" in "".join(path.read_text().splitlines(keepends=True)[:5]).lower()
    # no fuzz and no offset, so that an edit near the planted lines shows here before signoff meets it
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(path)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout, done.stdout
