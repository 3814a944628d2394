import argparse
import math
import subprocess
import sys
from pathlib import Path

from fanlight import kit, ngspice
from fanlight.errors import InputError
from fanlight.feedback_bank.plan import plan_bank
from fanlight.files import CONFIG, PARASITICS, SETTINGS, write_text
from fanlight.inputs import read_settings, read_toml

COMMAND = "python -m fanlight.calibrate (make calibrate)"
TOLERANCE = 0.02
TOP_FIGURE = "top_ff"


class CalibrationError(Exception):
    pass


def extract(config, cell, root="."):
    done = subprocess.run(["signoff", "extract", str(config), cell], cwd=root, capture_output=True, text=True)
    netlist = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise CalibrationError(f"signoff extract {config} {cell} failed with {done.returncode}: "
                               f"{(done.stdout + done.stderr)[-500:]}")
    return netlist


def group_figure(cf_ff):
    return f"c{cf_ff:g}_ff"


def bottom_figure(cf_ff):
    return f"bottom{cf_ff:g}_ff"


def figure_names(bank):
    """Each group's capacitance between its plates, each bottom plate's to the rest and the top plate's, in fF."""
    return ([group_figure(group.cf_ff) for group in bank.groups] + [bottom_figure(group.cf_ff) for group in bank.groups]
            + [TOP_FIGURE])


def bank_figures(bench, netlist, folder, bank):
    lines = Path(bench).read_text().splitlines(keepends=True)
    header = [*kit.model_lines(cap="typ"), f".include {Path(netlist).resolve()}"]
    deck = lines[0] + "".join(f"{line}\n" for line in header) + "".join(lines[1:])
    names = figure_names(bank)
    figures = ngspice.run(deck, folder, names)
    return {name: figures[name] for name in names}


def text(figures, cell):
    lines = [f"# written by {COMMAND} from the extracted {cell} at CAP typ; generated, do not edit", f"[{cell}]"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def read_parasitics(path, bank=None, cell="feedback_bank"):
    """The figures of every group of the bank, by default the bank of the default settings."""
    if bank is None:
        bank = plan_bank(read_settings(SETTINGS))
    table = read_toml(path)
    if cell not in table or not isinstance(table[cell], dict):
        raise InputError(path, cell, "no table of that name")
    names = figure_names(bank)
    unknown = sorted(set(table[cell]) - set(names))
    if unknown:
        raise InputError(path, f"{cell}.{unknown[0]}", "is not a figure of the bank that the settings plan")
    values = {}
    for name in names:
        if name not in table[cell]:
            raise InputError(path, f"{cell}.{name}", "missing")
        value = table[cell][name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise InputError(path, f"{cell}.{name}", f"must be a capacitance of at least 0 fF, not {value!r}")
        values[name] = float(value)
    return values


def moved(committed, fresh, tolerance=TOLERANCE):
    faults = []
    for name, old in committed.items():
        new = fresh[name]
        change = abs(new - old) / max(abs(old), 1e-12)
        if change > tolerance:
            faults.append(f"{name} moved from {old:g} to {new:g} fF ({100 * change:.1f} % > {100 * tolerance:g} %)")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="bank parasitics from the extracted layout into inputs/parasitics.toml")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--settings", default=SETTINGS)
    parser.add_argument("--bench", default="benches/bank.sp")
    parser.add_argument("--out", default=PARASITICS)
    parser.add_argument("--run-dir", default="build/calibrate")
    parser.add_argument("--check", action="store_true", help="extract again and fail if a value moved by over 2 %")
    args = parser.parse_args(argv)

    try:
        bank = plan_bank(read_settings(args.settings))
        netlist = extract(args.config, "feedback_bank")
        fresh = bank_figures(args.bench, netlist, Path(args.run_dir) / "feedback_bank", bank)
        if args.check:
            faults = moved(read_parasitics(args.out, bank), fresh)
            if faults:
                print(f"calibrate: {args.out} is stale: " + "; ".join(faults), file=sys.stderr)
                return 1
            print(f"calibrate: {args.out} agrees with a fresh extraction within {100 * TOLERANCE:g} %")
            return 0
    except (CalibrationError, ngspice.SimulationError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write_text(args.out, text(fresh, "feedback_bank"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
