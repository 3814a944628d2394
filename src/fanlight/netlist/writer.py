import argparse
import importlib
import sys
from pathlib import Path

import jinja2

from fanlight.errors import InputError
from fanlight import files
from fanlight.files import write_text
from fanlight.names import check_block

COMMAND = "python -m fanlight.netlist (make netlist)"
VIEWS = ("spice", "cdl")


def environment(block):
    return jinja2.Environment(
        loader=jinja2.PackageLoader(f"fanlight.{block}", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(block, view, **context):
    template = environment(block).get_template(f"{block}.{view}.j2")
    return template.render(command=COMMAND, view=view, **context)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fanlight.netlist",
                                     description="the simulation and LVS views of a block")
    parser.add_argument("block", help="for example feedback_bank")
    parser.add_argument("--settings", default=files.SETTINGS)
    parser.add_argument("--sizes", help="the sizing JSON of a sized block, for example build/sizing/integrator.json")
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)

    from fanlight.inputs import read_settings

    try:
        module = importlib.import_module(f"fanlight.{check_block(args.block)}.netlist")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        settings = read_settings(args.settings)
        texts = module.views(settings, args.sizes)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for view, text in texts.items():
        write_text(Path(args.out) / f"{args.block}.{view}", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
