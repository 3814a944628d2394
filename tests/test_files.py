import re

import pytest

from fanlight import files

# the Makefile's variable for each default path of the package
MAKE_VARIABLES = {"SETTINGS": files.SETTINGS, "RESONATOR": files.RESONATOR, "PARASITICS": files.PARASITICS,
                  "LIMITS": files.LIMITS, "GMID": files.TABLES}


@pytest.mark.parametrize("variable", MAKE_VARIABLES)
def test_makefile_agrees_with_the_default_paths(root, variable):
    found = re.findall(rf"^{variable}\s*[:?]?=\s*(\S+)\s*$", (root / "Makefile").read_text(), re.MULTILINE)
    assert found == [MAKE_VARIABLES[variable]]


def test_makefile_sizes_the_integrator_where_the_default_says(root):
    found = re.findall(r"^SIZES\s*:=\s*\$\(SIZED:%=(\S+)\)\s*$", (root / "Makefile").read_text(), re.MULTILINE)
    assert [pattern.replace("%", "integrator") for pattern in found] == [files.SIZES]


@pytest.mark.parametrize("path", [files.SETTINGS, files.RESONATOR, files.PARASITICS, files.LIMITS, files.CONFIG])
def test_committed_inputs_are_where_the_defaults_say(root, path):
    assert (root / path).is_file()
