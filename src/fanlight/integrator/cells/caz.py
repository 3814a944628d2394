from fanlight.integrator.cells import sized_capacitor
from fanlight.layout.mim import plates


def draw(layout, settings, name, sizes_path=None):
    return plates(layout, name, sized_capacitor(sizes_path, "caz"), top="gate", bottom="sense")
