import sys

import pytest

from fanlight.integrator import search_rate

ALLOCATE = "import time; block = bytearray(200 * 2 ** 20); block[::4096] = b'x' * len(block[::4096]); time.sleep(0.05)"


def test_the_peak_is_that_of_the_run_alone():
    small = search_rate.single_run([sys.executable, "-c", "pass"])
    large = search_rate.single_run([sys.executable, "-c", ALLOCATE])
    assert 200 * 2 ** 20 < large["peak_bytes"] < 300 * 2 ** 20
    assert small["peak_bytes"] < 100 * 2 ** 20
    assert large["wall_s"] >= 0.05 and large["cpu_s"] > 0


def test_a_failing_run_is_an_error_not_a_figure():
    with pytest.raises(RuntimeError, match="exited with 3"):
        search_rate.single_run([sys.executable, "-c", "import sys; sys.exit(3)"])


@pytest.mark.parametrize("argument", ["--runs=0", "--runs=two", "--generations=-1", "--bogus"])
def test_bad_arguments_stop_the_command(argument):
    with pytest.raises(SystemExit) as stopped:
        search_rate.main([argument])
    assert stopped.value.code == 2


def test_a_missing_table_folder_fails_the_command(tmp_path, capsys):
    assert search_rate.main(["--tables", str(tmp_path / "none"), "--generations", "1"]) == 1
    assert "search_rate:" in capsys.readouterr().err
