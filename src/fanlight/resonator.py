import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fanlight.errors import InputError
from fanlight.inputs import check_keys, positive, read_toml
from fanlight.files import RESONATOR, write_text

COMMAND = "python -m fanlight.resonator (make resonator)"
ELEMENT_KEYS = ("rm_ohm", "lm_h", "cm_f", "cp_f")
STATED_KEYS = ("fres_hz", "q")
RESONATOR_KEYS = set(ELEMENT_KEYS + STATED_KEYS)
STATED_TOLERANCE = 0.005


@dataclass(frozen=True)
class Resonator:
    path: Path
    rm_ohm: float
    lm_h: float
    cm_f: float
    cp_f: float
    stated_fres_hz: float
    stated_q: float
    fres_hz: float = field(init=False)
    q: float = field(init=False)

    def __post_init__(self):
        for key, value in zip(ELEMENT_KEYS + STATED_KEYS, (self.rm_ohm, self.lm_h, self.cm_f, self.cp_f,
                                                           self.stated_fres_hz, self.stated_q)):
            positive(self.path, {key: value}, key)
        # divided one root at a time, so that absurd values end as 0 or inf for check_stated instead of raising
        root_l, root_c = math.sqrt(self.lm_h), math.sqrt(self.cm_f)
        object.__setattr__(self, "fres_hz", 1 / (2 * math.pi) / root_l / root_c)
        object.__setattr__(self, "q", root_l / root_c / self.rm_ohm)
        check_stated(self.path, "fres_hz", self.stated_fres_hz, self.fres_hz, "1/(2 pi sqrt(lm_h cm_f))")
        check_stated(self.path, "q", self.stated_q, self.q, "sqrt(lm_h/cm_f)/rm_ohm")

    def motional_current_a(self, drive_v):
        return drive_v / self.rm_ohm


def check_stated(path, key, stated, recomputed, formula):
    if not 0 < recomputed < math.inf:
        raise InputError(path, key, f"cannot be checked because {formula} = {recomputed:g}")
    error = abs(stated - recomputed) / recomputed
    if error > STATED_TOLERANCE:
        raise InputError(path, key, f"stated {stated:g} differs from {formula} = {recomputed:.6g} "
                                    f"by {100 * error:.2f} %, more than {100 * STATED_TOLERANCE:g} %")


def read_resonator(path=RESONATOR):
    path = Path(path)
    table = read_toml(path)
    check_keys(path, table, RESONATOR_KEYS)
    values = {key: positive(path, table, key) for key in ELEMENT_KEYS + STATED_KEYS}

    return Resonator(
        path=path,
        rm_ohm=values["rm_ohm"],
        lm_h=values["lm_h"],
        cm_f=values["cm_f"],
        cp_f=values["cp_f"],
        stated_fres_hz=values["fres_hz"],
        stated_q=values["q"],
    )


def number(value):
    return f"{value:.12g}"


def include_text(resonator):
    return (
        f"* written by {COMMAND}; generated, do not edit\n"
        f".param resonator_fres = {number(resonator.fres_hz)}\n"
        f".param resonator_q = {number(resonator.q)}\n"
        f".param resonator_cp = {number(resonator.cp_f)}\n"
        f".param resonator_rm = {number(resonator.rm_ohm)} resonator_lm = {number(resonator.lm_h)} "
        f"resonator_cm = {number(resonator.cm_f)}\n"
        ".subckt resonator drive sense\n"
        f"rm drive motional1 {number(resonator.rm_ohm)}\n"
        f"cm motional1 motional2 {number(resonator.cm_f)}\n"
        f"lm motional2 sense {number(resonator.lm_h)}\n"
        f"cp drive sense {number(resonator.cp_f)}\n"
        ".ends resonator\n"
    )


def write_include(resonator, path):
    write_text(path, include_text(resonator))


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE include of the resonator model for testbenches")
    parser.add_argument("--resonator", default=RESONATOR)
    parser.add_argument("--out", default="build/benches/resonator.inc")
    args = parser.parse_args(argv)

    try:
        resonator = read_resonator(args.resonator)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write_include(resonator, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
