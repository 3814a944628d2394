from fanlight.integrator.cells import sized
from fanlight.integrator.cells.hv_mos import alone


def draw(layout, settings, name, sizes_path=None):
    return alone(layout, name, sized(sizes_path, "hold"), drain="sense", gate="hold", source="vref", body="vss")
