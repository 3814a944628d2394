from fanlight.errors import InputError
from fanlight.feedback_bank.plan import plan_groups
from fanlight.integrator.sizes import read_sizes
from fanlight.netlist.writer import VIEWS, render

PREFIX = {"spice": {"mos": "x", "mim": "x"}, "cdl": {"mos": "M", "mim": "C"}}


def number(value):
    return f"{value:.6g}"


def context(settings, sizes, sizes_file):
    _, groups = plan_groups(settings)
    devices = {name: dict(device, w=number(device["w"]), l=number(device["l"]))
               for name, device in sizes["devices"].items()}
    return {
        "groups": [{"name": group.name, "select": f"sel{group.name}", "bottom": f"bottom{group.name}"}
                   for group in groups],
        "devices": devices,
        "capacitors": {name: number(side) for name, side in sizes["capacitors"].items()},
        "mirror": sizes["mirror"],
        "ibias_ua": number(sizes["ibias_ua"]),
        "m1_current_ua": number(sizes["ibias_ua"] * sizes["mirror"]),
        "sizes_file": sizes_file,
    }


def views(settings, sizes_path=None):
    if sizes_path is None:
        raise InputError("--sizes", "(missing)", "the integrator is sized; give the sizes file that make size writes")
    sizes = read_sizes(sizes_path)
    values = context(settings, sizes, str(sizes_path))
    return {name: render("integrator", name, prefix=PREFIX[name], **values) for name in VIEWS}
