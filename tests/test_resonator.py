import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fanlight import files, ngspice
from fanlight.errors import InputError
from fanlight.resonator import Resonator, read_resonator, write_include

DEFAULT = {"rm_ohm": "126e3", "lm_h": "3.01", "cm_f": "2.16e-15", "cp_f": "5.48e-12", "fres_hz": "1.977e6", "q": "297"}
FRES_HZ = 1 / (2 * math.pi * math.sqrt(3.01 * 2.16e-15))
Q = math.sqrt(3.01 / 2.16e-15) / 126e3
FIRST_LINE = "* written by python -m fanlight.resonator (make resonator); generated, do not edit"

# the motional current is read from the inductor's branch, so cp is left out of the peak search
ADMITTANCE_BENCH = """\
.csparam fres_param = {resonator_fres}
.csparam q_param = {resonator_q}
xresonator drive sense resonator
vdrive drive 0 dc 0 ac 1
vsense sense 0 dc 0

.control
set numdgt=9

ac lin 15001 1.9meg 2.05meg
let motional = abs(l.xresonator.lm#branch)
let top = vecmax(motional)
let peak = motional ge top
let peak_hz = mean(real(frequency)*peak)/mean(peak)
let edge = top/sqrt(2)
meas ac lower_hz when motional=$&edge rise=1
meas ac upper_hz when motional=$&edge fall=1
let bandwidth_q = peak_hz/(upper_hz - lower_hz)
print peak_hz bandwidth_q

ac lin 1 $&fres_param $&fres_param
let admittance_s = abs(l.xresonator.lm#branch)
let cp_f = imag(i(vsense) - l.xresonator.lm#branch)/(2*pi*fres_param)
let fres_hz = fres_param
let q = q_param
print admittance_s cp_f fres_hz q
.endc
.end
"""


def write_resonator(folder, **changes):
    values = dict(DEFAULT, **changes)
    path = Path(folder) / "resonator.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items() if value is not None))
    return path


def run(root, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, "-m", "fanlight.resonator", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


def test_default_resonator(root):
    resonator = read_resonator(root / files.RESONATOR)
    assert resonator.fres_hz == pytest.approx(1.9738e6, rel=1e-4)
    # 296.3 is rounded from 296.269, which is 1.05e-4 below it, so the quoted figure is held to its last digit
    assert resonator.q == pytest.approx(296.3, abs=0.05)
    assert resonator.fres_hz == pytest.approx(FRES_HZ, rel=1e-12)
    assert resonator.q == pytest.approx(Q, rel=1e-12)
    assert (resonator.stated_fres_hz, resonator.stated_q) == (1.977e6, 297)
    assert (resonator.rm_ohm, resonator.lm_h, resonator.cm_f, resonator.cp_f) == (126e3, 3.01, 2.16e-15, 5.48e-12)


def test_motional_current(root):
    resonator = read_resonator(root / files.RESONATOR)
    assert resonator.motional_current_a(0.2) == pytest.approx(1.5873e-6, rel=1e-4)


@pytest.mark.parametrize("key, recomputed", [("fres_hz", FRES_HZ), ("q", Q)])
@pytest.mark.parametrize("factor, accepted", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_stated_values_within_half_a_percent(tmp_path, key, recomputed, factor, accepted):
    path = write_resonator(tmp_path, **{key: repr(recomputed * factor)})
    if accepted:
        resonator = read_resonator(path)
        assert (resonator.fres_hz, resonator.q) == pytest.approx((FRES_HZ, Q), rel=1e-12)
    else:
        with pytest.raises(InputError) as caught:
            read_resonator(path)
        assert caught.value.key == key
        assert str(path) in str(caught.value)


def test_elements_that_disagree_with_the_stated_fres(tmp_path):
    with pytest.raises(InputError) as caught:
        read_resonator(write_resonator(tmp_path, lm_h="3.1"))
    assert caught.value.key == "fres_hz"


@pytest.mark.parametrize("case, key", [
    ("garbled.toml", "(file)"),
    ("unknown_key.toml", "cm_ff"),
    ("no_such_file.toml", "(file)"),
])
def test_bad_resonator_names_file_and_key(cases, case, key):
    path = cases / "resonator" / case
    with pytest.raises(InputError) as caught:
        read_resonator(path)
    assert caught.value.key == key
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("key", list(DEFAULT))
def test_missing_key(tmp_path, key):
    path = write_resonator(tmp_path, **{key: None})
    with pytest.raises(InputError) as caught:
        read_resonator(path)
    assert caught.value.key == key
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("key", list(DEFAULT))
@pytest.mark.parametrize("value", ["0", "-126e3", '"126k"', "true", "nan", "inf"])
def test_values_must_be_positive_numbers(tmp_path, key, value):
    path = write_resonator(tmp_path, **{key: value})
    with pytest.raises(InputError) as caught:
        read_resonator(path)
    assert caught.value.key == key
    assert str(path) in str(caught.value)


def test_include_command(root, tmp_path):
    out = tmp_path / "benches" / "resonator.inc"
    done = run(root, "--resonator", str(root / files.RESONATOR), "--out", str(out))
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == FIRST_LINE
    assert lines[1:] == [
        ".param resonator_fres = 1973831.19437",
        ".param resonator_q = 296.268737695",
        ".param resonator_cp = 5.48e-12",
        ".param resonator_rm = 126000 resonator_lm = 3.01 resonator_cm = 2.16e-15",
        ".subckt resonator drive sense",
        "rm drive motional1 126000",
        "cm motional1 motional2 2.16e-15",
        "lm motional2 sense 3.01",
        "cp drive sense 5.48e-12",
        ".ends resonator",
    ]
    assert sorted(path.name for path in out.parent.iterdir()) == ["resonator.inc"]


@pytest.mark.parametrize("changes, message", [
    ({"q": "290"}, "q: stated 290 differs"),
    ({"rm_ohm": "0"}, "rm_ohm: must be positive"),
    ({"cp_f": '"5.48p"'}, "cp_f: must be a number"),
])
def test_bad_input_writes_nothing_and_keeps_what_was_built(root, tmp_path, changes, message):
    path = write_resonator(tmp_path, **changes)
    built = tmp_path / "built"
    built.mkdir()
    kept = built / "resonator.inc"
    kept.write_text("earlier build\n")
    done = run(root, "--resonator", str(path), "--out", str(kept))
    assert done.returncode == 2
    assert f"{path}: {message}" in done.stderr
    assert sorted(path.name for path in built.iterdir()) == ["resonator.inc"]
    assert kept.read_text() == "earlier build\n"


def test_include_in_ngspice(root, tmp_path):
    resonator = read_resonator(root / files.RESONATOR)
    include = tmp_path / "resonator.inc"
    write_include(resonator, include)
    deck = f"resonator include: admittance of the motional branch\n.include {include}\n" + ADMITTANCE_BENCH
    figures = ngspice.run(deck, tmp_path / "run", ["peak_hz", "bandwidth_q", "admittance_s", "cp_f", "fres_hz", "q"])
    assert figures["peak_hz"] == pytest.approx(resonator.fres_hz, rel=1e-3)
    assert figures["admittance_s"] == pytest.approx(1 / resonator.rm_ohm, rel=1e-2)
    assert figures["bandwidth_q"] == pytest.approx(resonator.q, rel=1e-2)
    assert figures["cp_f"] == pytest.approx(resonator.cp_f, rel=1e-3, abs=0)
    assert figures["fres_hz"] == pytest.approx(resonator.fres_hz, rel=1e-8)
    assert figures["q"] == pytest.approx(resonator.q, rel=1e-8)


@pytest.mark.parametrize("changes, key", [
    ({"stated_fres_hz": 1.977e6 * 1.006}, "fres_hz"),
    ({"stated_q": 297 * 0.99}, "q"),
    ({"cm_f": -2.16e-15}, "cm_f"),
    ({"rm_ohm": math.nan}, "rm_ohm"),
])
def test_a_resonator_built_directly_is_checked(changes, key):
    values = dict(path=Path("direct"), rm_ohm=126e3, lm_h=3.01, cm_f=2.16e-15, cp_f=5.48e-12,
                  stated_fres_hz=1.977e6, stated_q=297)
    assert Resonator(**values).fres_hz == pytest.approx(FRES_HZ)
    with pytest.raises(InputError) as caught:
        Resonator(**dict(values, **changes))
    assert caught.value.key == key and caught.value.path == "direct"
