import argparse
import re
import subprocess
import sys
from pathlib import Path

from fanlight.files import write_text

STATUS = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")


class LvsError(Exception):
    pass


def verdict(text, source):
    found = STATUS.findall(text)
    if not found:
        raise LvsError(f"{source}: no 'Status' line in the summary of run_lvs.py")
    if len(found) > 1:
        raise LvsError(f"{source}: {len(found)} 'Status' lines in the summary of run_lvs.py, expected one")
    return found[0]


def run(lvs, python, layout, netlist, cell, run_dir, options=()):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in (lvs, layout, netlist):
        if path is not None and not Path(path).is_file():
            raise LvsError(f"{path}: not found")
    command = [python, str(lvs), f"--layout={layout}", f"--topcell={cell}", f"--run_dir={run_dir}", *options]
    if netlist is not None:
        command.append(f"--netlist={netlist}")
    output = run_dir / "run_lvs.out"
    with output.open("w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    text = output.read_text(errors="replace")
    if done.returncode != 0:
        raise LvsError(f"{output}: run_lvs.py exited with {done.returncode}")
    return verdict(text, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the kit's KLayout LVS, judged by its summary's Status line")
    parser.add_argument("--lvs", required=True)
    parser.add_argument("--python", required=True)
    parser.add_argument("--layout", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--verdict", required=True, help="written with PASS only when the summary says PASS")
    args = parser.parse_args(argv)
    verdict_file = Path(args.verdict)
    verdict_file.unlink(missing_ok=True)
    try:
        status = run(args.lvs, args.python, args.layout, args.netlist, args.cell, args.run_dir)
    except LvsError as error:
        print(f"klvs {args.cell}: FAIL: {error}", file=sys.stderr)
        return 1
    if status != "PASS":
        print(f"klvs {args.cell}: FAIL: Status {status} in {Path(args.run_dir) / 'run_lvs.out'}", file=sys.stderr)
        return 1
    write_text(verdict_file, "PASS\n")
    print(f"klvs {args.cell}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
