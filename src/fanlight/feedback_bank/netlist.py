from fanlight.errors import InputError
from fanlight.feedback_bank.plan import plan_bank
from fanlight.netlist.writer import VIEWS, render

# ngspice needs the kit's cap_cmim subcircuit, and the kit's KLayout LVS reads it only as a device element
PREFIX = {"spice": "XC", "cdl": "C"}


def devices(bank):
    result = []
    for group in bank.groups:
        result += [{"top": "top", "bottom": group.pin}] * group.units
    result += [{"top": "vss", "bottom": "vss"}] * bank.dummies
    return result


def view(bank, name):
    return render("feedback_bank", name, groups=bank.groups, unit_ff=f"{bank.unit_ff:g}", dummies=bank.dummies,
                  devices=devices(bank), side=f"{bank.side_um:g}", prefix=PREFIX[name])


def views(settings, sizes_path=None):
    if sizes_path is not None:
        raise InputError(sizes_path, "(file)", "the feedback bank is not sized; its views follow the settings alone")
    bank = plan_bank(settings)
    return {name: view(bank, name) for name in VIEWS}
