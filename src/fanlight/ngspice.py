import math
import re
import shutil
import subprocess
import time
from pathlib import Path

from fanlight import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses:|no such vector|is not a valid",
                     re.IGNORECASE | re.MULTILINE)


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


def execute(deck_text, folder, binary="ngspice"):
    """Runs one deck in its own folder, with the kit's .spiceinit and one thread, and returns the path of its
    output and the seconds it took."""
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
    with output.open("w") as stream:
        done = subprocess.run([program, "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=kit.spice_environment())
    seconds = time.perf_counter() - start
    text = output.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{output}: ngspice exited with {done.returncode}: {text[-500:]}")
    trouble = TROUBLE.search(text)
    if trouble:
        raise SimulationError(f"{output}: {trouble.group(0).strip()}")
    return output, seconds


def run(deck_text, folder, wanted=(), binary="ngspice"):
    """Runs one deck and returns the figures that it prints."""
    output, _ = execute(deck_text, folder, binary)
    return parse_figures(output.read_text(errors="replace"), output, wanted)
