import argparse
import sys

from fanlight.errors import InputError


def main(draw, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--settings", default="inputs/settings.toml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        from fanlight.bank import plan_bank
        from fanlight.inputs import read_settings

        bank = plan_bank(read_settings(args.settings))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    from fanlight.layout.draw import new_layout, write

    layout = new_layout()
    draw(layout, bank)
    write(layout, args.out)
    return 0
