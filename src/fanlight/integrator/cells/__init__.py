from fanlight.errors import InputError
from fanlight.integrator.sizes import devices_of, read_sizes


def sizes_of(sizes_path):
    if sizes_path is None:
        raise InputError("--sizes", "(missing)", "the integrator's cells are drawn from the sizes file that make size writes")
    return read_sizes(sizes_path)


def sized(sizes_path, name):
    return devices_of(sizes_of(sizes_path), sizes_path)[name]


def sized_capacitor(sizes_path, name):
    return sizes_of(sizes_path)["capacitors"][name]
