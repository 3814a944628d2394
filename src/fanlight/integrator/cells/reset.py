from fanlight.integrator.cells import sized
from fanlight.integrator.cells.hv_mos import alone


def draw(layout, settings, name, sizes_path=None):
    return alone(layout, name, sized(sizes_path, "reset"), drain="out", gate="rst", source="sense", body="vss")
