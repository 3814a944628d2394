import math
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from fanlight import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses:|no such vector|is not a valid",
                     re.IGNORECASE | re.MULTILINE)

# a guard for a hung run, far above the longest deck of the project (a gm/ID table, under a minute)
LIMIT_SECONDS = 30 * 60


class SimulationError(Exception):
    pass


def parse_figures(text, source, wanted=()):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{source}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{source}: {name} = {value} is not finite")
        if name in figures:
            raise SimulationError(f"{source}: {name} is printed twice")
        figures[name] = number
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SimulationError(f"{source}: {missing[0]} was not printed")
    return figures


def execute(deck_text, folder, binary="ngspice", limit=LIMIT_SECONDS):
    """Runs one deck in its own folder, with the kit's .spiceinit and one thread, and returns the path of its
    output and the seconds it took. A run still going after limit seconds is killed and fails."""
    program = shutil.which(binary)
    if program is None:
        raise SimulationError(f"{binary}: not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(kit.spiceinit() + "set num_threads=1\n")
    output = folder / "ngspice.out"
    start = time.perf_counter()
    # ngspice runs in a group of its own, so that a kill also takes whatever it started
    with output.open("w") as stream:
        process = subprocess.Popen([program, "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   env=kit.spice_environment(), start_new_session=True)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            status = None
        finally:
            if process.returncode is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    seconds = time.perf_counter() - start
    if status is None:
        raise SimulationError(f"{output}: ngspice was still running after {limit:g} s and was killed")
    text = output.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{output}: ngspice exited with {status}: {text[-500:]}")
    trouble = TROUBLE.search(text)
    if trouble:
        raise SimulationError(f"{output}: {trouble.group(0).strip()}")
    return output, seconds


def run(deck_text, folder, wanted=(), binary="ngspice", limit=LIMIT_SECONDS):
    """Runs one deck and returns the figures that it prints."""
    output, _ = execute(deck_text, folder, binary, limit)
    return parse_figures(output.read_text(errors="replace"), output, wanted)
