import copy
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import simpson

from fanlight.calibrate import TOP_FIGURE, bottom_figure, group_figure
from fanlight.gmid.tables import QUANTITIES
from fanlight.network import Network
from fanlight.integrator.sizes import NMOS
from fanlight.kit import mim
from fanlight.limits import Corner
from fanlight.names import IBIAS_SCALES, TRIM_TEMP, TRIM_VDD, corner_label

KELVIN = 273.15
ROOM_K = 27 + KELVIN
TERMS = ("bias", "load", "out")
# no element carries these until the extracted couplings from vdd to sense and gate are fed in
UNMODELLED_TERMS = ("sense", "gate")
STATES = ("integrate", "reset", "autozero")
NODES = ("out", "sense", "gate", "cascode", "source2", "pbias", "bias", "port", "receive", "sink")
MARGIN_FREQUENCIES = np.geomspace(1e5, 2e9, 4)
NOISE_BAND_HZ = (1e4, 2e7)
# simpson's rule in log frequency; 17 points keep the integral within 0.02 % of one on 4001
NOISE_FREQUENCIES = np.geomspace(*NOISE_BAND_HZ, 17)
REFINEMENTS = 5
SCALED_BY_WIDTH = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "sid", "sfl", "cgsol", "cgdol", "cjs",
                   "cjd")
SATURATION_FLOOR_V = 0.1

# the release edge of the timing logic, for the turn-off delay of the reset switch
CONTROL_EDGE_S = 1e-9
TRIM_STEP_S = 0.25e-9
# low enough that the loop gain has reached its DC value
LOOP_GAIN_HZ = np.array([10.0])


# the auto-zero switch joins gate and out, which auto-zero holds at M1's VGS
NODE_OF_AUTOZERO_V = 0.65

# junction leakage of an off switch per um of width at 85 C, from one-device runs of the kit (leakage_per_um)
LEAKAGE_A_PER_UM = {"single": 5.9e-15, "fingered": 2.4e-15, "gate": 2.6e-15}

# the share of the channel charge that a falling gate leaves on the released node, from the reset switch's transient
# of design review I-2; once the channel is off, the overlap alone couples the rest of the edge
ON_SHARE = 0.6


@dataclass(frozen=True)
class Conditions:
    """What the model needs besides the sizes: the resonator, the settings, the bank and the corners."""
    fres_hz: float
    drive_v: float
    rm_ohm: float
    lm_h: float
    cp_f: float
    vref_v: float
    reset_gate_v: float
    load_f: float
    port_f: float
    settings_ff: tuple
    group_units: tuple
    unit_side_um: float
    bank: dict
    corners: tuple
    cap_constants: dict
    switches: dict
    flicker_exponents: dict


def ptat(temp_c):
    return (np.asarray(temp_c) + KELVIN) / ROOM_K


def groups_at_corners(conditions):
    """Each group's capacitance at each corner: the schematic units at the corner's CAP constants and the
    extracted wiring on top, which does not follow the CAP corner."""
    constants = conditions.cap_constants
    carea = np.array([constants[corner.cap]["carea"] for corner in conditions.corners])
    cperi = np.array([constants[corner.cap]["cperi"] for corner in conditions.corners])
    unit = mim(conditions.unit_side_um, carea, cperi)
    typical = mim(conditions.unit_side_um, constants["typ"]["carea"], constants["typ"]["cperi"])
    result = []
    for setting, units in zip(conditions.settings_ff, conditions.group_units):
        wiring = conditions.bank[group_figure(setting)] * 1e-15 - units * typical
        result.append(units * unit + max(wiring, 0.0))
    return result


def ringdown_amplitude(conditions):
    """A0 = I0/(2 pi fres Cf), the output's amplitude as the ring-down starts, for each setting at each corner."""
    current = conditions.drive_v / conditions.rm_ohm
    omega = 2 * math.pi * conditions.fres_hz
    return {value: current / (omega * groups) for value, groups in zip(conditions.settings_ff,
                                                                       groups_at_corners(conditions))}


def gate_bulk(point):
    return np.maximum(point["cgg"] - point["cgs"] - point["cgd"], 0.0)


def saturation(point):
    """A drain-source voltage that keeps a device in saturation, 2 ID/gm with a floor."""
    return np.maximum(2.0 / point["gmid"], SATURATION_FLOOR_V)


def trim_twin(corner):
    return Corner(corner_label(corner.process, corner.cap, TRIM_VDD, TRIM_TEMP), corner.process, corner.cap, TRIM_VDD,
                  TRIM_TEMP)


def with_trim_corners(corners):
    """The 3.3 V, 27 C corner of each process and CAP corner, where dies are trimmed, and for each locked corner
    the index of its own among them."""
    twins, references = [], []
    for corner in corners:
        twin = trim_twin(corner)
        key = (twin.process, twin.cap)
        keys = [(other.process, other.cap) for other in twins]
        if key not in keys:
            twins.append(twin)
            keys.append(key)
        references.append(keys.index(key))
    return tuple(twins), references


def switch_figures(tables, corners, vref, lengths, reset_gate_v, shifts=None):
    """On-resistance, off overlap and junction capacitance per terminal, channel capacitance and charge, turn-off
    delay and leakage of each switch at each corner for 1 um of width, from the tables at VDS = 0. The reset
    switch's gate is driven from a regulated level and the others' from vdd. A shift raises a switch's threshold
    by that many volts, looked up as the same fall of its gate-source voltage."""
    shifts = shifts or {}
    answers = {}
    quantities = ("vth", "gds", "cgg", "cgsol", "cgdol", "cjd")

    def answer(kind, length, vgs, vsb):
        key = (kind, length, round(vgs, 6), round(vsb, 6))
        if key not in answers:
            answers[key] = tables.at(kind, length, vgs, 0.0, vsb, quantities=quantities)
        return answers[key]

    result = {}
    scale = 1.0 / tables.width
    for name, length in lengths.items():
        kind = "nmos" if name in NMOS else "pmos"
        node = NODE_OF_AUTOZERO_V if name == "autozero" else vref
        per_corner = {}
        for corner in corners:
            index = tables.names.index(corner.table)
            high = reset_gate_v if name == "reset" else corner.vdd
            shift = shifts.get(name, 0.0)
            bulk = node if kind == "nmos" else corner.vdd - node
            on = answer(kind, length, (high - node if kind == "nmos" else node) - shift, bulk)
            off = answer(kind, length, 0.0, bulk)
            threshold = float(on["vth"][index]) + shift
            drive = high - node - threshold
            per_corner[corner.name] = {
                "resistance": 1 / (float(on["gds"][index]) * scale),
                "overlap": abs(float(off["cgdol"][index])) * scale,
                "junction": abs(float(off["cjd"][index])) * scale,
                "channel": abs(float(on["cgg"][index])) * scale,
                "charge": (ON_SHARE * (abs(float(on["cgg"][index])) + abs(float(on["cgsol"][index]))
                                       + abs(float(on["cgdol"][index]))) * max(drive, 0.0)
                           + abs(float(off["cgsol"][index])) * (node + threshold)) * scale,
                "turn_off": CONTROL_EDGE_S * max(drive, 0.0) / high,
                "leakage": leakage_per_um(name, corner.temp),
            }
        result[name] = per_corner
    # the single-point path keeps an interpolator of every quantity it was asked for, in float64
    tables.interpolators.clear()
    return result


def level_budget(evaluation, trimmed, references, setting):
    """Scheme 2: each level term's drift between a corner and its trim twin, summed as absolute values, the share
    of the twin's level that the code misses because the corner's release slope is not the I0/Cf it was taken
    from, and half the trim step times that slope; with each of them."""
    terms, slope = evaluation.level_terms(setting)
    at_trim, trim_slope = trimmed.level_terms(setting)
    drift = {name: np.abs(term - at_trim[name][:, references]) for name, term in terms.items()}
    twin = sum(LEVEL_SIGNS[name] * term for name, term in at_trim.items())[:, references]
    held = evaluation.release_slope(setting)
    drift["release_slope"] = np.abs((1 - held / trim_slope[:, references]) * twin)
    return sum(drift.values()) + 0.5 * TRIM_STEP_S * held, drift


# the sense of each level term at a release on the peak of the current into sense: the OTA in unity gain holds
# sense and the switch's drop against the current, the falling gate pushes electrons onto sense and a later
# turn-off lets more charge onto Cf. M1's drain sits higher in unity gain than in auto-zero, so M1 draws more
# current and its gate, and with it sense, settles lower. The junctions on sense and gate leak to vss, which raises out
LEVEL_SIGNS = {"offset": -1, "autozero": 1, "gm": -1, "switch_r": -1, "injection": 1, "turn_off": 1, "leakage": 1}


def level_after_trim(evaluation, trimmed, references, setting):
    """The signed level at each corner after the trim: the code is taken from the level at the trim twin and the
    slope I0/Cf, rounded to the step, and held at the corner, where a later release raises the level by the
    corner's own release slope."""
    terms, _ = evaluation.level_terms(setting)
    at_trim, trim_slope = trimmed.level_terms(setting)
    level = sum(LEVEL_SIGNS[name] * term for name, term in terms.items())
    twin = sum(LEVEL_SIGNS[name] * term for name, term in at_trim.items())[:, references]
    code = np.floor(-twin / (trim_slope[:, references] * TRIM_STEP_S) + 0.5)
    return level + evaluation.release_slope(setting) * code * TRIM_STEP_S, code


class Evaluation:
    """Every figure of a set of candidate designs at every corner and bias scale, as arrays of shape
    (candidates, corners, scales)."""

    def __init__(self, tables, conditions, design, scales=IBIAS_SCALES, bias_law="ptat"):
        self.tables = tables
        self.conditions = conditions
        self.design = design
        corners = conditions.corners
        candidates = np.asarray(design["ibias_a"]).shape[0]
        self.shape = (candidates, len(corners), len(scales))
        self.scales = np.asarray(scales, dtype=float)
        self.vdd = self.grid([corner.vdd for corner in corners], axis=1)
        self.temp = self.grid([corner.temp for corner in corners], axis=1)
        self.corner_index = self.grid([tables.names.index(corner.table) for corner in corners], axis=1).astype(int)
        law = ptat(self.temp) if bias_law == "ptat" else np.ones(self.shape)
        self.reference = self.candidate("ibias_a") * self.grid(self.scales, axis=2) * law
        self.mirror = self.candidate("mirror")
        self.current = self.mirror * self.reference
        self.senses = {}
        self.releases = {}
        self.devices = {}
        self.operating_points()

    def at_scale(self, scale):
        """The same evaluation at one of its bias scales, sliced rather than looked up again."""
        index = list(self.scales).index(scale)
        shape = self.shape

        def cut(value):
            if isinstance(value, np.ndarray) and value.shape == shape:
                return value[..., index:index + 1]
            if isinstance(value, dict):
                return {key: cut(item) for key, item in value.items()}
            if isinstance(value, tuple):
                return tuple(cut(item) for item in value)
            return value

        other = copy.copy(self)
        for name, value in vars(self).items():
            if name not in ("tables", "conditions", "design"):
                setattr(other, name, cut(value))
        other.shape = shape[:2] + (1,)
        other.scales = self.scales[index:index + 1]
        other.senses, other.releases, other.devices = {}, {}, {}
        return other

    # shapes

    def grid(self, values, axis):
        shape = [1, 1, 1]
        shape[axis] = len(values)
        return np.broadcast_to(np.asarray(values, dtype=float).reshape(shape), self.shape)

    def candidate(self, name):
        return np.broadcast_to(np.asarray(self.design[name], dtype=float).reshape(-1, 1, 1), self.shape)

    def device(self, name, key):
        return self.candidate(f"{name}_{key}")

    # operating points

    def lookup(self, kind, name, current, vds, vsb, full=True):
        """The operating point of a device, or with full false its VGS alone, for the iterations."""
        width = self.device(name, "w")
        point = self.tables.by_density_vector(kind, current / width, self.device(name, "l"),
                                              *self.tables.clip(vds, vsb),
                                              corner=self.corner_index, quantities=QUANTITIES if full else ())
        if not full:
            return point
        scale = width / self.tables.width
        result = dict(point)
        for quantity in SCALED_BY_WIDTH:
            result[quantity] = np.abs(point[quantity]) * scale
        return result

    def diode_point(self, kind, name, vsb):
        """The operating point of a diode-connected device at ibias, whose drain-source voltage is its own VGS."""
        vgs = np.full(self.shape, 0.8)
        for _ in range(3):
            vgs = self.lookup(kind, name, self.reference, vgs, vsb, full=False)["vgs"]
        return self.lookup(kind, name, self.reference, vgs, vsb)

    def operating_points(self):
        vref = self.conditions.vref_v
        vdd = self.vdd

        # nmos side, the cascode's gate on vref
        drain1 = np.full(self.shape, 0.8)
        for step in range(4):
            cascode = self.lookup("nmos", "cascoden", self.current, vref - drain1, drain1, full=step == 3)
            drain1 = np.clip(vref - cascode["vgs"], 0.05, vref - 0.05)
        self.m1 = self.lookup("nmos", "m1", self.current, drain1, 0.0)
        self.cascoden = cascode
        self.drain1 = drain1

        # cascoded nmos mirror that receives ibias and sinks it from the pmos stack
        receiver = self.diode_point("nmos", "receiver", 0.0)
        receiver_cascode = self.diode_point("nmos", "receiver_cascode", receiver["vgs"])
        self.receiver, self.receiver_cascode = receiver, receiver_cascode
        self.port_v = receiver["vgs"] + receiver_cascode["vgs"]

        # pmos bias stack and load
        diode = self.diode_point("pmos", "diode", 0.0)
        diode_vsg = diode["vgs"]
        stack = self.diode_point("pmos", "stack", diode_vsg)
        stack_vsg = stack["vgs"]
        load_vsd = np.full(self.shape, 0.5)
        for step in range(4):
            cascodep = self.lookup("pmos", "cascodep", self.current, vdd - vref - load_vsd, load_vsd,
                                   full=step == 3)
            load_vsd = np.clip(diode_vsg + stack_vsg - cascodep["vgs"], 0.05, 2.0)
        self.diode, self.stack, self.cascodep = diode, stack, cascodep
        sink_v = np.full(self.shape, 0.7)
        for step in range(4):
            sink_cascode = self.lookup("nmos", "sink_cascode", self.reference, vdd - diode_vsg - stack_vsg - sink_v,
                                       sink_v, full=step == 3)
            sink_v = np.clip(self.port_v - sink_cascode["vgs"], 0.05, 1.5)
        self.sink_cascode = sink_cascode
        self.sink = self.lookup("nmos", "sink", self.reference, sink_v, 0.0)
        self.load = self.lookup("pmos", "load", self.current, load_vsd, 0.0)
        self.load_vsd = load_vsd
        self.bias_node_v = vdd - diode_vsg - stack_vsg

        # headroom in the integrate state, out at vref
        self.headroom = {
            "m1": drain1 - saturation(self.m1),
            "cascoden": vref - drain1 - saturation(cascode),
            "load": load_vsd - saturation(self.load),
            "cascodep": vdd - vref - load_vsd - saturation(cascodep),
        }
        self.swing = (drain1 + saturation(cascode), vdd - load_vsd - saturation(cascodep))

    # capacitances at the corner

    def cap_corner(self, name):
        return np.array([self.conditions.cap_constants[corner.cap][name] for corner in self.conditions.corners])

    def groups_f(self):
        return [self.grid(values, axis=1) for values in groups_at_corners(self.conditions)]

    def capacitor(self, name):
        return mim(self.candidate(name), self.grid(self.cap_corner("carea"), axis=1),
                   self.grid(self.cap_corner("cperi"), axis=1))

    # small-signal network

    def switch(self, name, key):
        """A switch's figure at each corner, from its figure per um of width and the candidate's width."""
        per_um = self.grid([self.conditions.switches[name][corner.name][key] for corner in self.conditions.corners],
                           axis=1)
        if key == "turn_off":
            return per_um
        width = self.device(name, "w")
        return per_um / width if key == "resistance" else per_um * width

    def network(self, state, setting, supply=None, broken=False):
        """The small-signal network in a state, at a setting, with the supply excitation and, with broken, M1's
        transconductance left out."""
        key = (broken, tuple(sorted((supply or {}).items())))
        if key not in self.devices:
            self.devices[key] = self.device_network(supply, broken)
        network = self.devices[key].copy()
        self.add_bank_and_switches(network, state, setting)
        return network

    def device_network(self, supply, broken):
        """The transistors and the decoupling capacitor, which no state or setting changes."""
        conditions = self.conditions
        network = Network(NODES, self.shape, supply)
        m1, load, diode, stack = self.m1, self.load, self.diode, self.stack
        nmos_cascode, pmos_cascode = self.cascoden, self.cascodep

        # gain device, broken at its transconductance for the return ratio
        if not broken:
            network.transconductance("cascode", "ground", "gate", "ground", m1["gm"])
        network.conductance("cascode", "ground", m1["gds"])
        network.capacitance("gate", "ground", m1["cgg"] - m1["cgd"] + m1["cgsol"])
        network.capacitance("gate", "cascode", m1["cgd"] + m1["cgdol"])
        network.capacitance("cascode", "ground", m1["cdb"] + m1["cjd"])

        # nmos cascode, gate on vref
        network.transconductance("out", "cascode", "ground", "cascode", nmos_cascode["gm"] + nmos_cascode["gmb"])
        network.conductance("out", "cascode", nmos_cascode["gds"])
        network.capacitance("cascode", "ground", nmos_cascode["cgs"] + nmos_cascode["cgsol"] + nmos_cascode["cjs"])
        network.capacitance("out", "ground", nmos_cascode["cgd"] + nmos_cascode["cgdol"] + nmos_cascode["cdb"]
                            + nmos_cascode["cjd"])

        # ibias into the cascoded nmos receiver, with the wire of the port, and the mirror into the pmos stack
        receiver, upper = self.receiver, self.receiver_cascode
        sink, lower_cascode = self.sink, self.sink_cascode
        network.conductance("receive", "ground", receiver["gm"] + receiver["gds"])
        network.capacitance("receive", "ground",
                            receiver["cgg"] + receiver["cgsol"] + receiver["cdb"] + receiver["cjd"])
        network.conductance("port", "receive", upper["gm"] + upper["gds"])
        network.transconductance("port", "receive", "ground", "receive", upper["gmb"])
        network.capacitance("port", "receive", upper["cgs"] + upper["cgsol"])
        network.capacitance("port", "ground", gate_bulk(upper) + upper["cdb"] + upper["cjd"] + conditions.port_f)
        network.capacitance("receive", "ground", upper["cjs"])
        network.transconductance("sink", "ground", "receive", "ground", sink["gm"])
        network.conductance("sink", "ground", sink["gds"])
        network.capacitance("receive", "ground", sink["cgs"] + sink["cgsol"] + gate_bulk(sink))
        network.capacitance("receive", "sink", sink["cgd"] + sink["cgdol"])
        network.capacitance("sink", "ground", sink["cdb"] + sink["cjd"])
        network.transconductance("bias", "sink", "port", "sink", lower_cascode["gm"])
        network.transconductance("bias", "sink", "ground", "sink", lower_cascode["gmb"])
        network.conductance("bias", "sink", lower_cascode["gds"])
        network.capacitance("port", "sink", lower_cascode["cgs"] + lower_cascode["cgsol"])
        network.capacitance("port", "bias", lower_cascode["cgd"] + lower_cascode["cgdol"])
        network.capacitance("port", "ground", gate_bulk(lower_cascode))
        network.capacitance("bias", "ground", lower_cascode["cdb"] + lower_cascode["cjd"])
        network.capacitance("sink", "ground", lower_cascode["cjs"])

        # pmos bias stack
        network.conductance("vdd", "pbias", diode["gm"] + diode["gds"], term="bias")
        network.capacitance("pbias", "vdd", diode["cgg"] + diode["cgsol"] + diode["cdb"] + diode["cjd"], term="bias")
        network.conductance("pbias", "bias", stack["gm"] + stack["gds"])
        network.transconductance("pbias", "bias", "pbias", "vdd", stack["gmb"], term="bias")
        network.capacitance("bias", "pbias", stack["cgs"] + stack["cgsol"])
        network.capacitance("bias", "vdd", gate_bulk(stack) + stack["cdb"] + stack["cjd"], term="bias")
        network.capacitance("pbias", "vdd", stack["cjs"], term="bias")
        network.capacitance("pbias", "vdd", self.capacitor("decouple"), term="bias")

        # pmos load and cascode
        network.transconductance("vdd", "source2", "vdd", "pbias", load["gm"], term="load")
        network.conductance("vdd", "source2", load["gds"], term="load")
        network.capacitance("pbias", "vdd", load["cgs"] + load["cgsol"] + gate_bulk(load), term="bias")
        network.capacitance("pbias", "source2", load["cgd"] + load["cgdol"])
        network.capacitance("source2", "vdd", load["cdb"] + load["cjd"], term="load")
        network.transconductance("source2", "out", "source2", "bias", pmos_cascode["gm"])
        network.transconductance("source2", "out", "source2", "vdd", pmos_cascode["gmb"], term="load")
        network.conductance("source2", "out", pmos_cascode["gds"])
        network.capacitance("bias", "source2", pmos_cascode["cgs"] + pmos_cascode["cgsol"])
        network.capacitance("bias", "out", pmos_cascode["cgd"] + pmos_cascode["cgdol"])
        network.capacitance("bias", "vdd", gate_bulk(pmos_cascode), term="bias")
        network.capacitance("out", "vdd", pmos_cascode["cdb"] + pmos_cascode["cjd"], term="out")
        network.capacitance("source2", "vdd", pmos_cascode["cjs"], term="load")
        return network

    def add_bank_and_switches(self, network, state, setting):
        conditions = self.conditions

        # resonator, bank, offset storage and load
        groups = self.groups_f()
        bank = conditions.bank
        network.capacitance("sense", "ground", conditions.cp_f + bank[TOP_FIGURE] * 1e-15)
        for index, (value, capacitance) in enumerate(zip(conditions.settings_ff, groups)):
            if value == setting:
                network.capacitance("sense", "out", capacitance)
                network.capacitance("out", "ground", bank[bottom_figure(value)] * 1e-15)
            else:
                network.capacitance("sense", "ground", capacitance)
        network.capacitance("gate", "sense", self.capacitor("caz"))
        network.capacitance("out", "ground", conditions.load_f)

        # switches: off-state overlap and junction, and the on-resistance of those that the state closes
        closed = {"integrate": (), "reset": ("reset",), "autozero": ("autozero", "hold")}[state]
        ends = {"reset": ("out", "sense"), "autozero": ("gate", "out"), "hold": ("sense", "ground")}
        for name, (first, second) in ends.items():
            if name in closed:
                network.conductance(first, second, 1 / self.switch(name, "resistance"))
            for end in (first, second):
                if end != "ground":
                    network.capacitance(end, "ground", self.switch(name, "overlap") + self.switch(name, "junction"))

        # bank gates on out, the selected pair on and the others off, with the open nmos switch to vref on the
        # selected group's bottom plate
        for value in conditions.settings_ff:
            n_junction, p_junction = self.switch("bank_n", "junction"), self.switch("bank_p", "junction")
            n_overlap, p_overlap = self.switch("bank_n", "overlap"), self.switch("bank_p", "overlap")
            if value == setting:
                network.capacitance("out", "vdd", 0.5 * self.switch("bank_n", "channel") + n_overlap + p_junction,
                                    term="out")
                network.capacitance("out", "ground", 0.5 * self.switch("bank_p", "channel") + p_overlap + n_overlap
                                    + 2 * n_junction)
            else:
                network.capacitance("out", "ground", n_overlap + n_junction)
                network.capacitance("out", "vdd", p_overlap + p_junction, term="out")

    def solve(self, frequencies, state, setting, supply=None, broken=False, inject=None):
        """With broken, M1's transconductance is replaced by the current it gives at 1 V on the gate."""
        network = self.network(state, setting, supply, broken)
        if broken:
            network.inject("cascode", -self.m1["gm"])
        if inject:
            network.inject(*inject)
        return network.solve(frequencies)

    def return_ratio(self, frequencies, state, setting):
        """The loop gain at M1's transconductance, on a last axis of frequencies."""
        return -self.solve(frequencies, state, setting, broken=True)["gate"]

    # figures

    def transimpedance(self):
        """|Zt(fres)| 2 pi fres Cf_nominal for every setting from the closed loop, with the return ratio T at M1
        and the figure that T/(1+T)/(j w Cf) alone gives."""
        conditions = self.conditions
        closed = self.direct_transimpedance()
        loop, ideal_only = {}, {}
        for value, capacitance in zip(conditions.settings_ff, self.groups_f()):
            ratio = self.return_ratio(conditions.fres_hz, "integrate", value)[..., 0]
            loop[value] = ratio
            ideal_only[value] = np.abs(ratio / (1 + ratio)) * value * 1e-15 / capacitance
        return closed, loop, ideal_only

    def direct_transimpedance(self):
        """The same from a current injected into sense with the loop closed, for the model's own check."""
        conditions = self.conditions
        omega = 2 * math.pi * conditions.fres_hz
        result = {}
        for value in conditions.settings_ff:
            out = self.solve(conditions.fres_hz, "integrate", value, inject=("sense", 1.0))["out"][..., 0]
            result[value] = np.abs(out) * omega * value * 1e-15
        return result

    def phase_margin(self, state, setting):
        """Phase margin and crossover frequency of one state and setting."""
        margins, crossovers = self.phase_margins([(state, setting)])
        return margins[0], crossovers[0]

    def phase_margins(self, pairs):
        """Phase margin and crossover frequency of each (state, setting) pair along a new first axis, from the
        return ratio on a coarse grid and the falling crossing of |T| = 1 refined by the Illinois method in
        log |T| against log f, which is close to a straight line there."""
        networks = [self.network(state, setting, broken=True) for state, setting in pairs]
        for network in networks:
            network.inject("cascode", -self.m1["gm"])
        conductances = np.stack([network.conductances for network in networks])
        capacitances = np.stack([network.capacitances for network in networks])
        resistive = np.stack([network.resistive_currents for network in networks])
        capacitive = np.stack([network.capacitive_currents for network in networks])
        gate = NODES.index("gate")

        def ratio_at(frequencies):
            omegas = 2 * np.pi * frequencies
            matrices = conductances[..., None, :, :] + 1j * omegas[..., None, None] * capacitances[..., None, :, :]
            currents = resistive[..., None, :] + 1j * omegas[..., None] * capacitive[..., None, :]
            return -np.linalg.solve(matrices, currents[..., None])[..., gate, 0]

        # first falling crossing on the grid
        grid = np.log(MARGIN_FREQUENCIES)
        levels = np.log(np.abs(ratio_at(np.broadcast_to(MARGIN_FREQUENCIES, conductances.shape[:-2] + grid.shape))))
        falls = (levels[..., :-1] > 0) & (levels[..., 1:] <= 0)
        found = np.any(falls, axis=-1)
        crossing = np.argmax(falls, axis=-1)
        low, high = grid[crossing], grid[np.minimum(crossing + 1, len(grid) - 1)]
        upper = np.take_along_axis(levels, crossing[..., None], axis=-1)[..., 0]
        lower = np.take_along_axis(levels, np.minimum(crossing + 1, len(grid) - 1)[..., None], axis=-1)[..., 0]
        upper, lower = np.where(found, upper, 1.0), np.where(found, lower, -1.0)

        # illinois refinement, halving the level of an end that is kept twice in a row
        kept = np.zeros(low.shape, dtype=int)
        for _ in range(REFINEMENTS):
            middle = (low * lower - high * upper) / (lower - upper)
            ratio = ratio_at(np.exp(middle)[..., None])[..., 0]
            level = np.log(np.abs(ratio))
            rises = level > 0
            low, upper = np.where(rises, middle, low), np.where(rises, level, upper)
            high, lower = np.where(rises, high, middle), np.where(rises, lower, level)
            kept = np.where(rises, np.minimum(kept, 0) - 1, np.maximum(kept, 0) + 1)
            lower = np.where(kept <= -2, 0.5 * lower, lower)
            upper = np.where(kept >= 2, 0.5 * upper, upper)
        crossover = np.exp(middle)
        margin = 180.0 + np.degrees(np.angle(ratio))
        margin = np.where(margin > 180.0, margin - 360.0, margin)
        return np.where(found, margin, np.nan), np.where(found, crossover, np.nan)

    def supply_rejection(self, detail=True):
        """20 log |v(vdd)/v(out)| at fres per setting, and with detail each term's share of v(out) alone."""
        conditions = self.conditions
        result, terms = {}, {}
        every = {term: 1.0 for term in TERMS}
        for value in conditions.settings_ff:
            total = self.solve(conditions.fres_hz, "integrate", value, supply=every)["out"][..., 0]
            result[value] = -20 * np.log10(np.abs(total))
            if detail:
                shares = {term: self.solve(conditions.fres_hz, "integrate", value, supply={term: 1.0})["out"][..., 0]
                          for term in TERMS}
                # the load's gm and the ripple on its gate cancel all but their difference, so they stand as one
                shares["load current"] = shares.pop("bias") + shares.pop("load")
                terms[value] = {term: -20 * np.log10(np.maximum(np.abs(share), 1e-30))
                                for term, share in shares.items()}
                terms[value]["complex shares"] = shares
        return result, terms

    def noise_sources(self):
        """Each device's drain noise current as the nodes it flows between, with its white density and its flicker
        density at 1 Hz, in A2/Hz."""
        return {
            "m1": (("cascode", "ground"), self.m1, "nmos"),
            "cascoden": (("out", "cascode"), self.cascoden, "nmos"),
            "cascodep": (("source2", "out"), self.cascodep, "pmos"),
            "load": (("vdd", "source2"), self.load, "pmos"),
            "diode": (("vdd", "pbias"), self.diode, "pmos"),
            "stack": (("pbias", "bias"), self.stack, "pmos"),
            "receiver": (("receive", "ground"), self.receiver, "nmos"),
            "receiver_cascode": (("port", "receive"), self.receiver_cascode, "nmos"),
            "sink": (("sink", "ground"), self.sink, "nmos"),
            "sink_cascode": (("bias", "sink"), self.sink_cascode, "nmos"),
        }

    def noise_density(self, setting, frequencies):
        """Output noise density in V2/Hz in the integrate state, by device, from each device's white and 1/f
        drain current noise through the closed loop, on a last axis of frequencies."""
        network = self.network("integrate", setting)
        omegas = 2 * np.pi * frequencies
        matrices = (network.conductances[..., None, :, :]
                    + 1j * omegas[:, None, None] * network.capacitances[..., None, :, :])

        # the out row of the inverse, from the transposed system, gives every source's transfer at once
        unit = np.zeros(len(NODES))
        unit[NODES.index("out")] = 1.0
        rows = np.linalg.solve(np.swapaxes(matrices, -1, -2),
                               np.broadcast_to(unit[:, None], matrices.shape[:-1] + (1,)))[..., 0]
        result = {}
        for name, ((drain, source), point, kind) in self.noise_sources().items():
            transfer = sum(sign * rows[..., NODES.index(node)] for node, sign in ((drain, -1.0), (source, 1.0))
                           if node not in ("ground", "vdd"))
            transfer = np.abs(transfer) ** 2
            white = transfer * point["sid"][..., None]
            flicker = transfer * point["sfl"][..., None] / frequencies ** self.conditions.flicker_exponents[kind]
            result[name] = (white, flicker)
        return result

    def output_noise(self, setting, frequencies=NOISE_FREQUENCIES):
        """Output noise in V rms over the band of frequencies, in total and by device, by Simpson's rule in log
        frequency."""
        result = {name: np.sqrt(simpson((white + flicker) * frequencies, x=np.log(frequencies), axis=-1))
                  for name, (white, flicker) in self.noise_density(setting, frequencies).items()}
        total = np.sqrt(sum(value ** 2 for value in result.values()))
        return total, result

    def supply_current(self):
        """ibias pushed into the port, its mirror into the pmos stack and the load."""
        return 2 * self.reference + self.current

    def sense_capacitance(self, setting):
        """Everything on sense but Cf, with out held, as beta sees it."""
        if setting not in self.senses:
            self.senses[setting] = self.solve_sense_capacitance(setting)
        return self.senses[setting]

    def solve_sense_capacitance(self, setting):
        conditions = self.conditions
        omega = 2 * math.pi * conditions.fres_hz
        network = self.network("integrate", setting)
        network.conductance("out", "ground", 1e6)
        network.inject("sense", 1.0)
        admittance = 1 / network.solve(conditions.fres_hz)["sense"][..., 0]
        groups = dict(zip(conditions.settings_ff, self.groups_f()))
        return admittance.imag / omega - groups[setting]

    def feedback_factor(self, setting):
        groups = dict(zip(self.conditions.settings_ff, self.groups_f()))
        cf = groups[setting]
        return cf / (cf + self.sense_capacitance(setting))

    def gate_share(self):
        """v(gate)/v(sense) through CAZ against M1's input and the switch on the gate."""
        caz = self.capacitor("caz")
        gate = (self.m1["cgg"] + self.m1["cgsol"] + self.m1["cgdol"] + self.switch("autozero", "overlap")
                + self.switch("autozero", "junction"))
        return caz / (caz + gate)

    # output level after ring-down

    def offset(self):
        """The sense offset that integration starts from: auto-zero stores the gate voltage with out at M1's
        gate-source voltage, and at vref M1's drain and the load's output have moved."""
        m1, pmos_cascode, load = self.m1, self.cascodep, self.load
        autozero_out = m1["vgs"]
        load_conductance = (pmos_cascode["gds"] * load["gds"]
                            / (pmos_cascode["gm"] + pmos_cascode["gmb"] + pmos_cascode["gds"] + load["gds"]))
        current = m1["gds"] * (self.drain1 - autozero_out) + load_conductance * (self.conditions.vref_v - autozero_out)
        return current / (m1["gm"] * self.gate_share())

    def release(self, setting):
        """The release state at fres: the impedances of sense and of out to a current into sense with the reset
        closed, the capacitance on sense and the share of a charge on sense that reaches out through the finite
        loop gain, cached per setting."""
        if setting not in self.releases:
            conditions = self.conditions
            solved = self.solve(conditions.fres_hz, "reset", setting, inject=("sense", 1.0))
            ratio = np.abs(self.return_ratio(LOOP_GAIN_HZ, "integrate", setting)[..., 0])
            self.releases[setting] = (solved["sense"][..., 0], solved["out"][..., 0], ratio / (1 + ratio))
        return self.releases[setting]

    def release_slope(self, setting):
        """The level's rise per second of release delay: the charge I0/Cf less the turn of the sense error, whose
        phase lags the current, and less the share that the finite loop gain keeps on sense."""
        conditions = self.conditions
        groups = dict(zip(conditions.settings_ff, self.groups_f()))
        cf = groups[setting]
        sense, out, reaching = self.release(setting)
        error = (out - sense) - self.sense_capacitance(setting) / cf * sense
        omega = 2 * math.pi * conditions.fres_hz
        return reaching * conditions.drive_v / conditions.rm_ohm / cf * (1 - cf * omega * error.imag)

    def level_terms(self, setting):
        """The terms of the level that move with the corner, in V, before the trim takes their sum out, and the
        slope I0/Cf from which the trim takes its code."""
        conditions = self.conditions
        groups = dict(zip(conditions.settings_ff, self.groups_f()))
        cf = groups[setting]
        current = conditions.drive_v / conditions.rm_ohm
        sense, out, reaching = self.release(setting)
        slope = current / cf
        return {
            "offset": self.offset(),
            "autozero": self.switch("autozero", "charge") / (self.capacitor("caz") * self.gate_share()),
            # the sense error at the current's peak, held on everything on sense but Cf, moves onto Cf at release
            "gm": reaching * current * self.sense_capacitance(setting) * sense.real / cf,
            "switch_r": reaching * current * (sense - out).real,
            "injection": reaching * self.switch("reset", "charge") / cf,
            "turn_off": reaching * slope * self.switch("reset", "turn_off"),
            "leakage": self.leakage(setting),
        }, slope

    def leakage(self, setting):
        """The rise of out from the junctions that leak out of sense and gate during integration, up to the middle of
        the ringdown bench's read, where a steady drift sits in the mean over the window."""
        conditions = self.conditions
        groups = dict(zip(conditions.settings_ff, self.groups_f()))
        cf = groups[setting]
        reaching = self.release(setting)[2]
        window = read_time(conditions) - 0.5 * READ_CYCLES / conditions.fres_hz
        sense = self.switch("hold", "leakage") + self.switch("reset", "leakage")
        # the loop holds the gate, so the charge that the gate loses moves sense by that charge over CAZ; sense then
        # charges all of CAZ and not the series path through M1 that beta counts, which adds the share s over Cf
        gate = (self.switch("autozero", "leakage") * gate_junction_scale(self.m1["vgs"])
                * (1 / (self.feedback_factor(setting) * self.capacitor("caz")) + self.gate_share() / cf))
        return reaching * window * (sense / cf + gate)


def scheme_one(tables, conditions, design, scales):
    """The level budget with one release delay for every die, set at tt with nominal ibias, and a constant
    ibias of +/-10 %: the first scheme, kept as a record of why it was left."""
    constant = Evaluation(tables, conditions, design, scales, bias_law="constant")
    result = {}
    for value in conditions.settings_ff:
        terms, slope = constant.level_terms(value)
        # the delay is set on the typical corner, which the lock lists first, at nominal ibias
        nominal = list(scales).index(1.0)
        drift = {name: np.abs(term - term[:, :1, nominal:nominal + 1]) for name, term in terms.items()}
        result[value] = (sum(drift.values()) + 0.5 * TRIM_STEP_S * slope, drift)
    return result


# leakage

# the kit's junctions double their leakage every 18 to 24 C between 27 and 85 C
LEAKAGE_DOUBLING_C = 20.0
# one-device runs of the auto-zero switch at 85 C leak in proportion to the drain's voltage plus this much between
# 0.35 and 0.65 V, every process within 2 %
GATE_JUNCTION_OFFSET_V = 0.22
# the ringdown bench reads the level as the mean of out over this many whole cycles, ending two decay times and as
# many cycles again after the release
READ_CYCLES = 10


def leakage_per_um(name, temp_c):
    """A switch's junction leakage on sense or gate per um of width, from the largest of the five processes at 85 C
    in one-device runs of sg13_hv_nmos at L 0.45 um with gate and body on vss. The hold switch shows sense the shared
    inner drain of its 10 um fingers, the auto-zero switch sits at the gate node's 0.65 V, and the others are single
    fingers at vref."""
    junction = {"autozero": "gate", "hold": "fingered"}.get(name, "single")
    return LEAKAGE_A_PER_UM[junction] * 2 ** ((temp_c - 85) / LEAKAGE_DOUBLING_C)


def gate_junction_scale(vgs):
    """The auto-zero switch's junction leakage with the gate node at M1's VGS, against its figure at
    NODE_OF_AUTOZERO_V. The junction leaks in proportion to its voltage plus GATE_JUNCTION_OFFSET_V. The off
    channel, which carries a little of out's current back onto the gate, is left out, so the figure reads high."""
    return (vgs + GATE_JUNCTION_OFFSET_V) / (NODE_OF_AUTOZERO_V + GATE_JUNCTION_OFFSET_V)


def read_time(conditions):
    """The time after the release at which the ringdown bench's read ends, two decay times of 2 Lm/Rm rounded up to
    whole cycles and READ_CYCLES cycles more."""
    period = 1 / conditions.fres_hz
    return (math.ceil(2 * 2 * conditions.lm_h / conditions.rm_ohm / period) + READ_CYCLES) * period
