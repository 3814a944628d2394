import math
import re
from dataclasses import dataclass

import numpy as np

from fanlight import kit, ngspice
from fanlight.errors import InputError

LIBRARY = "sg13g2_moshv_mismatch.lib"


@dataclass(frozen=True)
class Mismatch:
    device: str
    avt_mv_um: float
    abeta_pct_um: float
    dw_nm: float
    dl_nm: float

    def sigma_vt_mv(self, w_um, l_um):
        return self.avt_mv_um / math.sqrt(w_um * l_um)

    def sigma_beta_pct(self, w_um, l_um):
        area = self.abeta_pct_um / math.sqrt(w_um * l_um)
        return math.sqrt(area ** 2 + (100 * self.dw_nm * 1e-3 / w_um) ** 2 + (100 * self.dl_nm * 1e-3 / l_um) ** 2)


def coefficients(device):
    """Single-device Pelgrom coefficients of the kit's mismatch library; a pair's difference is sqrt(2) larger."""
    path = kit.models() / LIBRARY
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, "(file)", "not found") from None
    values = {}
    for key in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        name = f"sg13g2_hv_{device}_{key}"
        match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise InputError(path, name, "not found")
        try:
            values[key] = float(match.group(1))
        except ValueError:
            raise InputError(path, name, f"{match.group(1)!r} is not a number") from None
    return Mismatch(device, avt_mv_um=values["delvto_mm"] * 1e3, abeta_pct_um=values["factuo_mm"] * 100,
                    dw_nm=values["dw_mm"] * 1e9, dl_nm=values["dl_mm"] * 1e9)


def monte_carlo(device, folder, w_um=10.0, l_um=1.0, samples=30, seed=1):
    """Threshold and current factor of one device over fixed-seed samples, as independent copies in one run."""
    sign = -1 if device == "pmos" else 1
    lines = [
        f"mismatch of sg13_hv_{device}, {samples} samples, seed {seed}",
        f".options seed={seed}",
        *kit.model_lines("tt", mismatch=True),
        f"vg g 0 {sign * 1.2:g}",
        f"vd d 0 {sign * 1.6:g}",
    ]
    lines += [f"x{index} d g 0 0 sg13_hv_{device} w={w_um:g}u l={l_um:g}u ng=1" for index in range(samples)]
    lines += [".control", "op"]
    for index in range(samples):
        lines.append(f"let vth_{index} = @n.x{index}.nsg13_hv_{device}[vth]")
        lines.append(f"let beta_{index} = @n.x{index}.nsg13_hv_{device}[beff]")
        lines.append(f"print vth_{index} beta_{index}")
    lines += [".endc", ".end", ""]
    wanted = [f"{kind}_{index}" for index in range(samples) for kind in ("vth", "beta")]
    figures = ngspice.run("\n".join(lines), folder, wanted)
    vth = np.array([figures[f"vth_{index}"] for index in range(samples)])
    beta = np.array([figures[f"beta_{index}"] for index in range(samples)])
    return vth, beta
