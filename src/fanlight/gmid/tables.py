import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from fanlight import kit, ngspice
from fanlight.errors import InputError
from fanlight.files import TABLES
from fanlight.names import PROCESSES, TEMPERATURES, table_name, table_names

DEVICES = ("nmos", "pmos")
WIDTH_UM = 10.0
LENGTHS_UM = (0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0)
SOURCE_BULK_V = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
GATE_STEP_V = 0.025
DRAIN_STEP_V = 0.1
SPAN_V = 3.3
# the PSP's intrinsic capacitances leave out the overlaps and the junctions, which are saved apart
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "vth", "sid", "sfl", "cgsol", "cgdol", "cjs", "cjd")


class TableError(Exception):
    pass


def gate_axis():
    return np.round(np.arange(0, SPAN_V + GATE_STEP_V / 2, GATE_STEP_V), 6)


def drain_axis():
    return np.round(np.arange(0, SPAN_V + DRAIN_STEP_V / 2, DRAIN_STEP_V), 6)


def points_per_table():
    return len(DEVICES) * len(LENGTHS_UM) * len(SOURCE_BULK_V) * len(drain_axis()) * len(gate_axis())


def table_file(folder, name):
    return Path(folder) / f"{name}.npz"


def instance(device):
    return f"@n.x{device[0]}.nsg13_hv_{device}"


def deck(process, temperature):
    vectors = " ".join(f"{instance(device)}[{quantity}]" for device in DEVICES for quantity in QUANTITIES)
    lines = [
        f"gm/id table of sg13_hv_nmos and sg13_hv_pmos, {process}, {temperature} C",
        *kit.model_lines(process),
        f".temp {temperature}",
        f"xn dn gn 0 bn sg13_hv_nmos w={WIDTH_UM:g}u l=1u ng=1",
        f"xp dp gp 0 bp sg13_hv_pmos w={WIDTH_UM:g}u l=1u ng=1",
        "vg gn 0 0",
        "vd dn 0 0",
        "* the pmos sees the same magnitudes with the opposite sign",
        "eg gp 0 gn 0 -1",
        "ed dp 0 dn 0 -1",
        "vbn bn 0 0",
        "vbp bp 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {vectors}",
    ]
    for length_index, length in enumerate(LENGTHS_UM):
        lines.append(f"alter {instance('nmos')}[l] = {length:g}e-6")
        lines.append(f"alter {instance('pmos')}[l] = {length:g}e-6")
        for bulk_index, bulk in enumerate(SOURCE_BULK_V):
            lines.append(f"alter vbn dc = {-bulk:g}")
            lines.append(f"alter vbp dc = {bulk:g}")
            lines.append(f"dc vg 0 {SPAN_V:g} {GATE_STEP_V:g} vd 0 {SPAN_V:g} {DRAIN_STEP_V:g}")
            lines.append(f"wrdata sweep_{length_index}_{bulk_index}.txt {vectors}")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, gates, drains):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: cannot be read as a table: {error}") from None
    columns = 1 + len(DEVICES) * len(QUANTITIES)
    rows = len(gates) * len(drains)
    if data.shape != (rows, columns):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} of {columns}")
    if not np.allclose(data[: len(gates), 0], gates, atol=1e-9):
        raise TableError(f"{path}: the gate sweep is not the expected axis")
    values = data[:, 1:].reshape(len(drains), len(gates), len(DEVICES), len(QUANTITIES))
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: holds values that are not finite")
    return values.transpose(2, 0, 1, 3)


def build(process, temperature, out_dir, binary="ngspice", scratch=None):
    """Writes out_dir/PROCESS_TEMP.npz from one ngspice run, or nothing at all."""
    if process not in PROCESSES:
        raise TableError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if temperature not in TEMPERATURES:
        raise TableError(f"temperature {temperature!r} is not one of {', '.join(map(str, TEMPERATURES))}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = table_file(out_dir, table_name(process, temperature))
    folder = Path(tempfile.mkdtemp(prefix=f"gmid-{target.stem}-", dir=scratch))
    try:
        try:
            output, seconds = ngspice.execute(deck(process, temperature), folder, binary=binary)
        except ngspice.SimulationError as error:
            raise TableError(f"{target.name}: {error}") from None
        log = output.read_text(errors="replace")
        gates, drains = gate_axis(), drain_axis()
        shape = (len(DEVICES), len(LENGTHS_UM), len(SOURCE_BULK_V), len(drains), len(gates), len(QUANTITIES))
        values = np.empty(shape, dtype=np.float32)
        for length_index in range(len(LENGTHS_UM)):
            for bulk_index in range(len(SOURCE_BULK_V)):
                sweep = folder / f"sweep_{length_index}_{bulk_index}.txt"
                if not sweep.is_file():
                    raise TableError(f"{target.name}: ngspice wrote no {sweep.name}: {log[-500:]}")
                values[:, length_index, bulk_index] = read_sweep(sweep, gates, drains)
                sweep.unlink()
        partial = out_dir / f".{target.stem}.part.npz"
        # stored uncompressed, as the sizer reads eleven tables and inflating them took longer than its search
        np.savez(
            partial, values=values, quantities=np.array(QUANTITIES), devices=np.array(DEVICES),
            lengths_um=np.array(LENGTHS_UM), source_bulk_v=np.array(SOURCE_BULK_V), drain_v=drains, gate_v=gates,
            width_um=np.array(WIDTH_UM), process=np.array(process), temperature=np.array(temperature),
            seconds=np.array(seconds),
        )
        partial.replace(target)
        return target, seconds
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def parse_name(text):
    """The process and temperature of a table's name, tt_27 say."""
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            if table_name(process, temperature) == text:
                return process, temperature
    raise TableError(f"{text!r} is not the name of a table; the tables are {', '.join(table_names())}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID table of the hv devices at one process and temperature")
    parser.add_argument("table", help="PROCESS_TEMP, for example tt_27")
    parser.add_argument("--out", default=TABLES)
    args = parser.parse_args(argv)
    try:
        target, seconds = build(*parse_name(args.table), args.out)
    except (TableError, InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    points = points_per_table()
    print(f"table {target.stem}: {points} points in {seconds:.1f} s, {points / seconds:.0f} points/s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
