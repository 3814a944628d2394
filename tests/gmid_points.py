from fanlight import kit, ngspice
from fanlight.gmid.tables import QUANTITIES, WIDTH_UM

COMPARED = ("ids", "gm", "gds", "gmb", "cgg", "sid", "sfl")

# device, L (um), ID/W (A/um), VDS, VSB
POINTS = {
    "nmos-1.0um": ("nmos", 1.0, 0.3e-6, 1.6, 0.0),
    "nmos-1.1um": ("nmos", 1.1, 1e-6, 1.65, 0.0),
    "nmos-0.9um": ("nmos", 0.9, 0.5e-6, 0.85, 1.1),
    "pmos-2.0um": ("pmos", 2.0, 0.1e-6, 1.6, 0.0),
    "pmos-1.1um": ("pmos", 1.1, 0.3e-6, 1.2, 0.0),
    "pmos-3.5um": ("pmos", 3.5, 0.2e-6, 0.75, 0.35),
    "nmos-2.5um-weak": ("nmos", 2.5, 0.02e-6, 1.0, 1.25),
}
MISSES = {
    ("nmos-2.5um-weak", "gm"): "the 25 mV VGS step leaves gm 1.2 % low in weak inversion at VSB 1.25 V",
    ("nmos-2.5um-weak", "gds"): "the 25 mV VGS step leaves gds 1.1 % low in weak inversion at VSB 1.25 V",
    ("nmos-2.5um-weak", "gmb"): "the 25 mV VGS step leaves gmb 1.2 % low in weak inversion at VSB 1.25 V",
    ("nmos-2.5um-weak", "sid"): "the 25 mV VGS step leaves sid 1.1 % low in weak inversion at VSB 1.25 V",
    ("nmos-2.5um-weak", "sfl"): "the 25 mV VGS step leaves sfl 2.2 % low in weak inversion at VSB 1.25 V",
}


def operating_deck(devices, process, temperature):
    """devices holds (device, L, VGS, VDS, VSB) as magnitudes; every one gets its own nodes."""
    lines = [f"direct operating points, {process}, {temperature} C",
             *kit.model_lines(process), f".temp {temperature}"]
    for index, (device, length, vgs, vds, vsb) in enumerate(devices):
        sign = -1 if device == "pmos" else 1
        lines += [
            f"x{index} d{index} g{index} 0 b{index} sg13_hv_{device} w={WIDTH_UM:g}u l={length:g}u ng=1",
            f"vg{index} g{index} 0 {sign * vgs:.9g}",
            f"vd{index} d{index} 0 {sign * vds:.9g}",
            f"vb{index} b{index} 0 {-sign * vsb:.9g}",
        ]
    lines += [".control", "op"]
    for index, (device, *_) in enumerate(devices):
        for quantity in QUANTITIES:
            lines.append(f"let x{index}_{quantity} = @n.x{index}.nsg13_hv_{device}[{quantity}]")
            lines.append(f"print x{index}_{quantity}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(folder, devices, process="tt", temperature=27):
    wanted = [f"x{index}_{quantity}" for index in range(len(devices)) for quantity in QUANTITIES]
    figures = ngspice.run(operating_deck(devices, process, temperature), folder, wanted)
    return [{quantity: figures[f"x{index}_{quantity}"] for quantity in QUANTITIES} for index in range(len(devices))]
