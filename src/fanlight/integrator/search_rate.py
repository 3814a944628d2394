import argparse
import json
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from fanlight import files
from fanlight.gmid.lookup_rate import count


def measure(command):
    """Wall and CPU seconds and peak resident bytes of one finished child process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    done = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited with {done.returncode}: {done.stderr[-500:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # ru_maxrss is in kB on Linux and holds the largest child so far, so each run gets a fresh process above it
    return {"wall_s": wall, "cpu_s": cpu, "peak_bytes": after.ru_maxrss * 1024}


def single_run(command):
    """Runs command in a fresh interpreter, so that the peak memory is that of this run alone."""
    script = ("import json, sys\nfrom fanlight.integrator.search_rate import measure\n"
              "print(json.dumps(measure(json.loads(sys.argv[1]))))\n")
    done = subprocess.run([sys.executable, "-c", script, json.dumps([str(part) for part in command])],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "the run failed")
    return json.loads(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="times the integrator's sizer as a whole process")
    parser.add_argument("--runs", type=count, default=1)
    parser.add_argument("--generations", type=count, default=None, help="the search's generations, as the sizer's own")
    parser.add_argument("--tables", default=files.TABLES)
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="search_rate.") as folder:
        out = Path(folder) / "integrator.json"
        command = [sys.executable, "-m", "fanlight.integrator.sizer", "--tables", args.tables, "--out", out,
                   "--bench", Path(folder) / "integrator.inc"]
        if args.generations:
            command += ["--generations", args.generations]
        runs = []
        for number in range(args.runs):
            try:
                figures = single_run(command)
            except RuntimeError as error:
                print(f"search_rate: {error}", file=sys.stderr)
                return 1
            written = json.loads(out.read_text())
            runs.append(figures)
            print(f"run {number + 1}: {figures['wall_s']:.1f} s wall, {figures['cpu_s']:.1f} s cpu, "
                  f"{figures['peak_bytes'] / 1e9:.2f} GB peak, {written['candidates']} candidates in "
                  f"{written['generations']} generations")
    print(f"sizer, median of {len(runs)}: {statistics.median(run['wall_s'] for run in runs):.1f} s wall, "
          f"{statistics.median(run['cpu_s'] for run in runs):.1f} s cpu, "
          f"{statistics.median(run['peak_bytes'] for run in runs) / 1e9:.2f} GB peak")
    return 0


if __name__ == "__main__":
    sys.exit(main())
