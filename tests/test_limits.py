import math

import pytest

from fanlight import files
from fanlight.errors import InputError
from fanlight.limits import read_limits

CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
ROW = '[[spec]]\nname = "idd"\nfigure = "supply.idd_max_ua"\nmax = 100\n'


def test_locked_limits(root):
    corners, rows = read_limits(root / files.LIMITS)
    assert len(corners) == 8
    assert corners[0].table == "tt_27" and corners[0].cap_library == "cap_typ"
    assert corners[1].name == "ss_cwcs_2v97_85c" and corners[1].table == "ss_85" and corners[1].cap == "wcs"
    assert rows["zt_150"].low == 0.8 and rows["zt_150"].high == 1.2
    assert rows["idd"].high == 100 and rows["idd"].low == -math.inf
    assert rows["psrr_150_stretch"].stretch and not rows["psrr_150"].stretch


@pytest.mark.parametrize("text, key", [
    (CORNER.replace('process = "tt"', 'process = "nokit"') + ROW, "corner[0].process"),
    (CORNER.replace("temp = 27", "temp = 30") + ROW, "corner[0].temp"),
    (CORNER.replace("vdd = 3.3", 'vdd = "3.3"') + ROW, "corner[0].vdd"),
    (CORNER.replace("vdd = 3.3", "vdd = -3.3") + ROW, "corner[0].vdd"),
    (CORNER.replace("vdd = 3.3", "vdd = 0") + ROW, "corner[0].vdd"),
    (CORNER.replace("temp = 27", "temp = false") + ROW, "corner[0].temp"),
    (CORNER.replace("temp = 27", "temp = true") + ROW, "corner[0].temp"),
    (CORNER + ROW + ROW.replace("max = 100", "max = 200"), "spec[1].name"),
    (CORNER + ROW.replace("max = 100", "max = 200") + ROW, "spec[1].name"),
    (CORNER.replace('name = "tt"\n', "") + ROW, "corner[0].name"),
    (CORNER + 'cap = "nokit"\n' + ROW, "corner[0].cap"),
    (CORNER + CORNER + ROW, "corner"),
    (ROW, "corner"),
    (CORNER, "spec"),
    (CORNER + ROW.replace("max = 100", ""), "spec[0]"),
    (CORNER + ROW.replace("max = 100", "max = nan"), "spec[0].max"),
    (CORNER + ROW.replace("max = 100", "max = 1\nmin = 2"), "spec[0].min"),
    (CORNER + "[[spec]\n", "(file)"),
])
def test_bad_limits_name_file_and_key(tmp_path, text, key):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(InputError) as caught:
        read_limits(path)
    assert caught.value.key == key and caught.value.path == str(path)
