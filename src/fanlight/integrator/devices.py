import argparse
import sys
from pathlib import Path

from fanlight.errors import InputError
from fanlight.files import write_text
from fanlight.integrator.cells.hv_mos import alone
from fanlight.integrator.sizes import MOS, devices_of, read_sizes
from fanlight.layout.draw import new_layout, write


def cell_name(device):
    return f"integrator_device_{device.name}"


def one_device(device):
    """A layout of the device alone in its tie ring, labelled d g s b, and its LVS netlist."""
    name = cell_name(device)
    layout = new_layout()
    alone(layout, name, device)
    netlist = (f".subckt {name} d g s b\n"
               f"M1 d g s b {device.model} w={device.w:.6g}u l={device.l:.6g}u ng={device.ng}\n"
               f".ends {name}\n")
    return layout, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="every transistor of the sizes file drawn alone, for drc and lvs")
    parser.add_argument("--sizes", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        devices = devices_of(read_sizes(args.sizes), args.sizes)
        drawn = [(devices[name], one_device(devices[name])) for name in MOS]
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for device, (layout, netlist) in drawn:
        write(layout, Path(args.out) / f"{cell_name(device)}.gds")
        write_text(Path(args.out) / f"{cell_name(device)}.cdl", netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
