"""One of the project's benches run from a test at one crossing, with text changes to its flattened body and to the
cells that it instantiates. Every change must find its text."""
from fanlight import ngspice
from fanlight.crossings import Bench
from fanlight.decks import bench_cells, deck, deck_lines
from fanlight.names import BLOCKS


def run_bench(root, folder, name, crossing, changes=(), cell_changes=()):
    """The path of ngspice's output for benches/NAME.sp on the integrator's netlist of build/netlist."""
    path = root / "benches" / f"{name}.sp"
    lines = list(deck_lines(path, root))
    body = "\n".join(lines)
    for old, new in changes:
        assert old in body, old
        body = body.replace(old, new)
    cells = bench_cells(path, name, lines, list(BLOCKS), lambda cell: root / "build" / "netlist" / f"{cell}.spice")
    for old, new in cell_changes:
        assert old in cells, old
        cells = cells.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    output, _ = ngspice.execute(deck(Bench(name, "integrator", body, cells, (), True), crossing), folder)
    return output
