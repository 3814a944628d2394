from fanlight.integrator.cells import sized
from fanlight.integrator.cells.hv_mos import alone


def draw(layout, settings, name, sizes_path=None):
    return alone(layout, name, sized(sizes_path, "autozero"), drain="gate", gate="az", source="out", body="vss")
