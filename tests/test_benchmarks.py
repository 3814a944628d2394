import json
import os
import re
import subprocess
import sys
import tracemalloc

import pytest

from fanlight import files
from fanlight.gmid.lookup import Tables

from conftest import CASES, ROOT

FOLDER = ROOT / files.TABLES
RATE_CORNERS = ("tt_27", "ss_85")


def run_module(module, folder, *arguments, **environment):
    paths = [str(ROOT / "src"), os.environ.get("PYTHONPATH", "")]
    settings = dict(os.environ, PYTHONPATH=os.pathsep.join(path for path in paths if path), **environment)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=folder, capture_output=True, text=True,
                          env=settings)


# lookup rate

def run_rate(folder, *arguments):
    return run_module("fanlight.gmid.lookup_rate", folder, *arguments)


@pytest.fixture(scope="module")
def rate(tmp_path_factory):
    done = run_rate(tmp_path_factory.mktemp("rate"), "--queries", "40", "--single-queries", "2", "--repeats", "2",
                    "--corners", ",".join(RATE_CORNERS), "--folder", str(FOLDER))
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_rate_command(rate):
    assert rate[0].startswith("lookup of nmos at tt_27, ss_85: 20 points at 2 corners = 40 queries")
    for start in ("warm-up", "vector ID/W", "vector gm/ID", "single ID/W", "single gm/ID"):
        assert any(line.startswith(start) for line in rate), start


def test_rate_summary_sets_the_vector_path_against_the_single_path(rate):
    figure = r"vector \d+\.\d{4} s against single \d+ s, [\d,]+ times faster"
    assert re.fullmatch(rf"10,000 queries: ID/W {figure}; gm/ID {figure}", rate[-1]), rate[-1]


def test_rate_memory_against_tracemalloc(rate):
    line = next(line for line in rate if line.startswith("warm-up"))
    match = re.search(r"([\d.]+) MB held for nmos, ([\d.]+) MB a corner$", line)
    assert match, line
    held_mb, corner_mb = (float(value) for value in match.groups())

    # what the prepared arrays take, counted by the allocator rather than by the lookup's own sum
    tables = Tables(list(RATE_CORNERS), folder=FOLDER)
    tracemalloc.start()
    try:
        before = tracemalloc.get_traced_memory()[0]
        tables.prepare("nmos")
        traced_mb = (tracemalloc.get_traced_memory()[0] - before) / 1e6
    finally:
        tracemalloc.stop()
    assert traced_mb > 10
    assert held_mb == pytest.approx(traced_mb, rel=0.05)
    assert corner_mb == pytest.approx(traced_mb / len(RATE_CORNERS), rel=0.05)


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "nokit_27"], "nokit_27"),
    (["--corners", ""], "no corner"),
    (["--queries", "0"], "not a positive count"),
    (["--queries", "many"], "invalid count value"),
    (["--device", "cmos"], "cmos"),
])
def test_rate_command_with_bad_arguments(tmp_path, arguments, message):
    done = run_rate(tmp_path, *arguments, "--folder", str(FOLDER))
    assert done.returncode == 2
    assert message in done.stderr, done.stderr


def test_rate_command_without_tables(tmp_path):
    done = run_rate(tmp_path, "--queries", "4", "--folder", str(tmp_path / "none"))
    assert done.returncode == 1
    assert "lookup_rate" in done.stderr and str(tmp_path / "none" / "tt_27.npz") in done.stderr, done.stderr


# table throughput, with make replaced so that no table is built

def run_throughput(tmp_path, *arguments, **environment):
    programs = tmp_path / "bin"
    programs.mkdir(exist_ok=True)
    make = programs / "make"
    make.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "benchmarks" / "fake_make.py"}" "$@"\n')
    make.chmod(0o755)
    record = tmp_path / "make.json"
    path = os.pathsep.join([str(programs), os.environ.get("PATH", "")])
    done = run_module("fanlight.gmid.throughput", tmp_path, *arguments, PATH=path, FAKE_MAKE_RECORD=str(record),
                      **environment)
    called = json.loads(record.read_text()) if record.exists() else None
    return done, called


def test_throughput_help(tmp_path):
    done, called = run_throughput(tmp_path, "--help")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage:") and "--jobs" in done.stdout and "--folder" in done.stdout
    assert called is None


@pytest.mark.parametrize("arguments, message", [
    (["--jobs", "many"], "invalid positive_count value"),
    (["--jobs", "0"], "0 is not a positive count"),
    (["--tables", "tt_27"], "unrecognized arguments"),
])
def test_throughput_with_bad_arguments(tmp_path, arguments, message):
    done, called = run_throughput(tmp_path, *arguments)
    assert done.returncode == 2
    assert message in done.stderr, done.stderr
    assert called is None


def test_throughput_small_run(tmp_path):
    folder = tmp_path / "tables"
    done, called = run_throughput(tmp_path, "--jobs", "3", "--folder", str(folder), FAKE_MAKE_SECONDS="20")
    assert done.returncode == 0, done.stderr
    assert called == ["--no-print-directory", "-j3", "tables", f"GMID={folder}"]
    lines = done.stdout.splitlines()
    assert re.fullmatch(r"grid: 2 devices x 15 L x 9 VSB x 34 VDS x 133 VGS = 1220940 points a table", lines[0])
    tables = [line for line in lines if line.startswith("table ")]
    assert len(tables) == 15
    assert tables[0] == "table tt_0: 20.0 s of ngspice, 61047 points/s"
    assert lines[-1].startswith("set of 15 tables with make -j3: ") and lines[-1].endswith("300.0 s of ngspice in all")
    assert not folder.exists()


def test_throughput_when_make_fails(tmp_path):
    folder = tmp_path / "tables"
    done, called = run_throughput(tmp_path, "--folder", str(folder), FAKE_MAKE_EXIT="2")
    assert done.returncode == 1
    assert "make tables failed with 2" in done.stderr
    assert called is not None and not folder.exists()


def test_throughput_refuses_a_folder_that_holds_files(tmp_path):
    folder = tmp_path / "gmid"
    folder.mkdir()
    (folder / "tt_27.npz").write_text("kept")
    done, called = run_throughput(tmp_path, "--folder", str(folder))
    assert done.returncode == 2
    assert str(folder) in done.stderr and "not an empty folder" in done.stderr
    assert called is None and (folder / "tt_27.npz").read_text() == "kept"


def test_throughput_with_a_time_that_is_not_positive(tmp_path):
    folder = tmp_path / "tables"
    done, _ = run_throughput(tmp_path, "--folder", str(folder), FAKE_MAKE_SECONDS="0")
    assert done.returncode == 1
    assert str(folder / "tt_0.npz") in done.stderr and "not a positive time" in done.stderr
    assert not folder.exists()
