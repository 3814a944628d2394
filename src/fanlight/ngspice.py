import math
import re
import shutil
import subprocess
from pathlib import Path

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


def run(deck_text, folder, wanted=(), environment=None):
    """Runs one deck in its own folder with one thread and returns its figures."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice: not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    spiceinit = folder / ".spiceinit"
    kept = spiceinit.read_text() if spiceinit.is_file() else ""
    spiceinit.write_text(kept + "set num_threads=1\n")
    output = folder / "ngspice.out"
    with output.open("w") as stream:
        done = subprocess.run([binary, "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    text = output.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{output}: ngspice exited with {done.returncode}")
    trouble = TROUBLE.search(text)
    if trouble:
        raise SimulationError(f"{output}: {trouble.group(0).strip()}")
    return parse_figures(text, output, wanted)
