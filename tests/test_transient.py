import hashlib
import math
import os
import re
import subprocess
import tomllib

import numpy as np
import pytest

from fanlight import files, kit, ngspice

CORNERS = ("tt", "ss_cwcs_2v97_85c")
SETTINGS = (150, 300, 600)
INPUT_AMPLITUDE = 30e-9
SUPPLY_AMPLITUDE = 10e-3
ZT_TOLERANCE = 0.05
PSRR_TOLERANCE_DB = 2.0
SETTLING_CYCLES = 2
FITTED_CYCLES = 6
BENCH_LINE = re.compile(r"^(zt|psrr) (\S+): (.*)$", re.MULTILINE)
CASES = [(corner, setting) for corner in CORNERS for setting in SETTINGS]

INCLUDES = ("build/netlist/feedback_bank.spice", "build/netlist/integrator.spice", "build/benches/resonator.inc",
            "build/benches/integrator.inc")
AC_SOURCES = ("benches/zt.sp", "benches/psrr.sp", "benches/integrator_fixture.inc", "benches/integrator_dut.inc",
              "benches/autozero_phase.inc", "benches/integrate_phase.inc")


def zt_agrees(transient, ac):
    return abs(transient / ac - 1) <= ZT_TOLERANCE


def psrr_agrees(transient_db, ac_db):
    return abs(transient_db - ac_db) <= PSRR_TOLERANCE_DB


def digest(root):
    hashes = hashlib.sha256()
    for name in INCLUDES + AC_SOURCES:
        hashes.update((root / name).read_bytes())
    return hashes.hexdigest()


def corner_header(root, name):
    limits = tomllib.loads((root / files.LIMITS).read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if corner is None:
        pytest.fail(f"frontend.limits.toml has no corner {name}")
    lines = kit.model_lines(corner["process"], corner.get("cap", "typ"))
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "".join(f"{line}\n" for line in lines)


def switched_deck(root, cases, corner, setting, input_amplitude=0.0, supply_amplitude=0.0):
    title, body = (cases / "integrator" / "switched.sp").read_text().split("\n", 1)
    selection = " ".join(f"s{group}={int(group == setting)}" for group in SETTINGS)
    stimulus = (f".param {selection} input_amplitude={input_amplitude:g} supply_amplitude={supply_amplitude:g} "
                f"cycles={SETTLING_CYCLES + FITTED_CYCLES + 1}\n")
    includes = [root / name for name in INCLUDES] + [cases / "integrator" / "switched_fixture.inc"]
    return (title + "\n" + corner_header(root, corner) + stimulus
            + "".join(f".include {path}\n" for path in includes) + body)


def fit_amplitude(time, values, frequency, start, cycles):
    # offset, drift and tone over whole cycles
    period = 1 / frequency
    window = (time >= start) & (time <= start + cycles * period)
    if time[-1] < start + cycles * period or np.count_nonzero(window) < 100 * cycles:
        pytest.fail(f"the run ends at {time[-1]:.4g} s with {np.count_nonzero(window)} points in the fitted cycles")
    x = time[window] - start
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(x), x / period, np.cos(omega * x), np.sin(omega * x)])
    coefficients, *_ = np.linalg.lstsq(basis, values[window], rcond=None)
    return math.hypot(coefficients[2], coefficients[3]), coefficients[0]


def run_switched(root, cases, folder, corner, setting, **amplitudes):
    try:
        output, _ = ngspice.execute(switched_deck(root, cases, corner, setting, **amplitudes), folder)
        figures = ngspice.parse_figures(output.read_text(errors="replace"), output, ["fres_hz", "integrate_s"])
        data = np.loadtxt(folder / "switched.dat", skiprows=1, ndmin=2)
    except (ngspice.SimulationError, OSError, ValueError) as error:
        pytest.fail(str(error))
    start = figures["integrate_s"] + SETTLING_CYCLES / figures["fres_hz"]
    out, level = fit_amplitude(data[:, 0], data[:, 1], figures["fres_hz"], start, FITTED_CYCLES)
    supply, _ = fit_amplitude(data[:, 0], data[:, 2], figures["fres_hz"], start, FITTED_CYCLES)
    return figures["fres_hz"], out, supply, level


@pytest.fixture(scope="module")
def ac_figures(root, tmp_path_factory):
    figures = {}

    def read(corner):
        if corner in figures:
            return figures[corner]
        # signoff empties its --out folder first, so it runs in a temporary one and leaves build/signoff alone
        folder = tmp_path_factory.mktemp(f"ac_{corner}")
        before = digest(root)
        done = subprocess.run(["signoff", "sim", "signoff/frontend.toml", "zt", "psrr", "--schematic",
                               "--corner", corner, "-j", "1", "--out", str(folder)],
                              cwd=root, env=os.environ, capture_output=True, text=True)
        if done.returncode != 0:
            pytest.fail(f"signoff sim at {corner} exited with {done.returncode}: {(done.stdout + done.stderr)[-800:]}")
        values = {}
        for bench, printed_corner, text in BENCH_LINE.findall(done.stdout):
            if printed_corner != corner:
                continue
            for pair in text.split(", "):
                name, _, value = pair.partition("=")
                try:
                    values[f"{bench}.{name}"] = float(value)
                except ValueError:
                    pytest.fail(f"signoff sim at {corner} printed {pair!r}")
        wanted = [f"zt.ratio_{setting}" for setting in SETTINGS] + [f"psrr.atten_{setting}_db" for setting in SETTINGS]
        for name in wanted:
            if not math.isfinite(values.get(name, math.nan)):
                pytest.fail(f"signoff sim at {corner} printed no finite {name}: {done.stdout[-800:]}")
        figures[corner] = values, before
        return figures[corner]

    return read


def check_unchanged(root, before):
    # the sizer and netlister can rewrite build/ between the AC run and the transient
    if digest(root) != before:
        pytest.fail("the netlists or benches changed while the test ran, so the figures are from different designs")


@pytest.mark.parametrize("corner, setting", CASES)
def test_switched_zt_matches_the_ac_bench(root, cases, tmp_path, ac_figures, corner, setting):
    values, before = ac_figures(corner)
    fres, out, _, level = run_switched(root, cases, tmp_path, corner, setting, input_amplitude=INPUT_AMPLITUDE)
    check_unchanged(root, before)
    ratio = out / INPUT_AMPLITUDE * 2 * math.pi * fres * setting * 1e-15
    ac = values[f"zt.ratio_{setting}"]
    if not math.isfinite(ratio) or ratio <= 0:
        pytest.fail(f"the switched zt ratio is {ratio}")
    assert zt_agrees(ratio, ac), f"zt ratio {ratio:.5f} switched, {ac:.5f} AC, out at {level:.4f} V"


@pytest.mark.parametrize("corner, setting", CASES)
def test_switched_psrr_matches_the_ac_bench(root, cases, tmp_path, ac_figures, corner, setting):
    values, before = ac_figures(corner)
    _, out, supply, level = run_switched(root, cases, tmp_path, corner, setting, supply_amplitude=SUPPLY_AMPLITUDE)
    check_unchanged(root, before)
    if not (math.isfinite(out) and out > 0 and supply == pytest.approx(SUPPLY_AMPLITUDE, rel=1e-3)):
        pytest.fail(f"the switched run gives {out} V on out for {supply} V on vdd")
    attenuation = 20 * math.log10(supply / out)
    ac = values[f"psrr.atten_{setting}_db"]
    assert psrr_agrees(attenuation, ac), f"psrr {attenuation:.2f} dB switched, {ac:.2f} dB AC, out at {level:.4f} V"


@pytest.mark.parametrize("sign", [1, -1])
def test_zt_comparison_holds_at_its_tolerance(sign):
    assert zt_agrees(0.9 * (1 + sign * 0.0499), 0.9)
    assert not zt_agrees(0.9 * (1 + sign * 0.0501), 0.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_psrr_comparison_holds_at_its_tolerance(sign):
    assert psrr_agrees(40.0 + sign * 1.99, 40.0)
    assert not psrr_agrees(40.0 + sign * 2.01, 40.0)
