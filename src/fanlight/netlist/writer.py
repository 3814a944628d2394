import argparse
import sys
from pathlib import Path

import jinja2

from fanlight.errors import InputError
from fanlight.files import write_text

COMMAND = "python -m fanlight.netlist (make netlist)"
VIEWS = {"spice": "XC", "cdl": "C"}


def environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("fanlight.netlist", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def bank_devices(bank, placement):
    devices = []
    for group in bank.groups:
        devices += [{"top": "top", "bottom": group.pin}] * group.units
    dummies = placement.size ** 2 - bank.active_units
    devices += [{"top": "vss", "bottom": "vss"}] * dummies
    return devices, dummies


def feedback_bank(bank, view):
    from fanlight.layout.tiler import place

    devices, dummies = bank_devices(bank, place(bank))
    template = environment().get_template(f"feedback_bank.{view}.j2")
    return template.render(
        command=COMMAND,
        groups=bank.groups,
        unit_ff=f"{bank.unit_ff:g}",
        dummies=dummies,
        devices=devices,
        side=f"{bank.side_um:g}",
        prefix=VIEWS[view],
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE and CDL views of the project's cells")
    parser.add_argument("--settings", default="inputs/settings.toml")
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)

    from fanlight.bank import plan_bank
    from fanlight.inputs import read_settings

    try:
        bank = plan_bank(read_settings(args.settings))
        texts = {view: feedback_bank(bank, view) for view in VIEWS}
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for view, text in texts.items():
        write_text(Path(args.out) / f"feedback_bank.{view}", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
