import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from fanlight.files import TABLES
from fanlight.gmid.tables import QUANTITIES, TableError, table_file
from fanlight.names import table_name

LOGARITHMIC = {"ids", "gm", "gds", "gmb", "cgg", "sid", "sfl"}
FLOOR = 1e-30
KEYS = ("values", "quantities", "devices", "lengths_um", "source_bulk_v", "drain_v", "gate_v", "width_um", "process",
        "temperature")
SCALED = [QUANTITIES.index(quantity) for quantity in QUANTITIES if quantity in LOGARITHMIC]
SNAP = 1e-12
# level steps of the search windows, in log ID and log gm/ID
LEVEL_STEPS = {"density": 0.25, "gmid": 0.05}


class RangeError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; build it with make tables")
    try:
        data = np.load(path)
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table: {error}") from None
    if not isinstance(data, np.lib.npyio.NpzFile):
        raise TableError(f"{path}: not an npz table")
    try:
        with data:
            missing = [key for key in KEYS if key not in data]
            if missing:
                raise TableError(f"{path}: the table has no {missing[0]}")
            table = {key: data[key] for key in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table: {error}") from None
    if list(table["quantities"]) != list(QUANTITIES):
        raise TableError(f"{path}: its quantities are not {', '.join(QUANTITIES)}")
    expected = (len(table["devices"]), len(table["lengths_um"]), len(table["source_bulk_v"]),
                len(table["drain_v"]), len(table["gate_v"]), len(QUANTITIES))
    if table["values"].shape != expected:
        raise TableError(f"{path}: values of shape {table['values'].shape}, expected {expected}")
    return table


def derive(result, width):
    """Adds ID/W, gm/ID and fT to a lookup's answer, each where the quantities it takes are there."""
    if "ids" in result:
        result["id_per_um"] = result["ids"] / width
    if {"ids", "gm"} <= set(result):
        result["gmid"] = result["gm"] / result["ids"]
    if {"gm", "cgg"} <= set(result):
        result["ft"] = result["gm"] / (2 * np.pi * result["cgg"])
    return result


def check_range(name, value, axis):
    low, high = float(np.min(axis)), float(np.max(axis))
    if not low <= value <= high:
        raise RangeError(f"{name} = {value:g} is outside the table's {low:g} to {high:g}")


@dataclass
class Windows:
    """For a target between two levels, the gate nodes that bracket it on the blend of a curve and the next VDS's."""

    start: float
    step: float
    bounds: np.ndarray

    @property
    def count(self):
        return self.bounds.shape[1]


@dataclass
class Curves:
    """One device made ready for the vector path; a row is the VGS curve at one L, VSB and VDS node, and the
    corners follow one another, block rows each."""

    block: int
    measures: dict
    peaks: np.ndarray
    windows: dict
    values: np.ndarray

    @property
    def nbytes(self):
        arrays = [*self.measures.values(), self.peaks, *(window.bounds for window in self.windows.values()),
                  self.values]
        return sum(array.nbytes for array in arrays)


def refuse(label, bad, axes, text):
    if np.any(bad):
        node = np.unravel_index(np.argmax(bad), bad.shape)
        length, bulk, drain = (axis[index] for axis, index in zip(axes, node))
        raise TableError(f"{label}: the curve at L {length:g} um, VSB {bulk:g} V, VDS {drain:g} V {text}, "
                         f"which the vector lookup cannot take")


def windows(measure, first, step, falling, ranged):
    """Counts on each row, from its first searched node, the nodes on the near side of every level, and keeps
    for each row and level the bracket that holds the crossing of the row, the next row and any blend of the two."""
    rows, gates = measure.shape
    searched = np.arange(gates) >= first[:, None]
    spanned = measure[searched & ranged[:, None]] if np.any(ranged) else measure[searched]
    start = spanned.min()
    count = int(np.ceil((spanned.max() - start) / step)) + 2
    levels = start + step * np.arange(count)
    places = np.searchsorted(levels, measure, side="right") + (count + 1) * np.arange(rows)[:, None]
    tally = np.bincount(places[searched], minlength=rows * (count + 1)).reshape(rows, count + 1)
    passed = np.cumsum(tally, axis=1)[:, :count]
    if falling:
        near = first[:, None] + (searched.sum(axis=1)[:, None] - passed)
    else:
        near = first[:, None] + passed
    following = np.vstack([near[1:], near[-1:]])
    low = np.maximum(np.minimum(near, following) - 1, 0)
    high = np.minimum(np.maximum(near, following), gates - 1)
    if falling:
        low, high = low[:, 1:], high[:, :-1]
    else:
        low, high = low[:, :-1], high[:, 1:]
    dtype = np.uint8 if gates <= np.iinfo(np.uint8).max else np.uint16
    return Windows(start=float(start), step=step, bounds=np.stack([low, high], axis=-1).astype(dtype))


def corner_curves(values, label, axes):
    """The measures, gm/ID peaks, currentless curves and stored values of one corner and device, checked."""
    if not np.all(np.isfinite(values)):
        raise TableError(f"{label}: the table holds values that are not finite")

    # logarithms in float64 column by column, to keep a float64 copy of the whole table out of memory
    stored = np.array(values, dtype=np.float32)
    logarithms = {}
    for column in SCALED:
        logarithm = np.log(np.maximum(np.abs(values[..., column].astype(np.float64)), FLOOR))
        stored[..., column] = logarithm
        logarithms[column] = logarithm
    density = np.ascontiguousarray(logarithms[QUANTITIES.index("ids")])
    gmid = logarithms[QUANTITIES.index("gm")] - density
    del logarithms
    nodes = np.arange(density.shape[-1] - 1)

    # current along VGS
    steps = np.diff(density, axis=-1)
    flat = np.all(steps == 0, axis=-1)
    refuse(label, ~flat & np.any(steps <= 0, axis=-1), axes, "has a current that does not rise with VGS")

    # gm/ID peaks
    # the pmos gm turns negative in leakage at low VGS, where |gm|/ID can top the true peak, so it is left out
    valid = values[..., QUANTITIES.index("gm")] >= 0
    refuse(label, ~np.any(valid, axis=-1), axes, "has no positive gm")
    refuse(label, np.any(np.diff(valid.astype(np.int8), axis=-1) < 0, axis=-1), axes,
           "has a negative gm above a positive one")
    first = np.argmax(valid, axis=-1)
    peaks = np.argmax(np.where(valid, gmid, -np.inf), axis=-1)
    # the currentless curve at VDS 0 takes the peak of the next, where their blend peaks
    constant = np.all(gmid == gmid[..., :1], axis=-1)
    for drain in range(constant.shape[-1] - 2, -1, -1):
        peaks[..., drain] = np.where(constant[..., drain], peaks[..., drain + 1], peaks[..., drain])
    steps = np.diff(gmid, axis=-1)
    rising = (nodes >= first[..., None]) & (nodes < peaks[..., None])
    bad = np.any(rising & (steps <= 0), axis=-1) | np.any((nodes >= peaks[..., None]) & (steps > 0), axis=-1)
    refuse(label, ~constant & bad, axes, "has more than one gm/ID peak")

    # neighbours in VDS, whose blend peaks at one of the two when their peaks are one gate node apart
    lower, upper = peaks[..., :-1], peaks[..., 1:]
    bad = (np.abs(upper - lower) > 1) | (lower < first[..., 1:]) | (upper < first[..., :-1])
    refuse(label, np.pad(bad, [(0, 0), (0, 0), (0, 1)]), axes, "peaks in gm/ID far from the curve at the next VDS")

    gates = density.shape[-1]
    return (density.reshape(-1, gates), gmid.reshape(-1, gates), peaks.reshape(-1), flat.reshape(-1),
            stored.reshape(-1, len(QUANTITIES)))


def prepare_curves(tables, labels, axes):
    """One device at every corner, the corners stacked along the rows."""
    block = int(np.prod([len(axis) for axis in axes]))
    size = block * tables[0].shape[-2]
    values = np.empty((len(tables) * size, len(QUANTITIES)), dtype=np.float32)
    parts = []
    for number, (table, label) in enumerate(zip(tables, labels)):
        *part, stored = corner_curves(table, label, axes)
        values[number * size:(number + 1) * size] = stored
        parts.append(part)
    density, gmid, peaks, flat = (np.concatenate(arrays) for arrays in zip(*parts))

    # search windows, without the currentless curves, which would double the level range
    ranged = ~flat
    return Curves(
        block=block,
        measures={"density": density.reshape(-1), "gmid": gmid.reshape(-1)},
        peaks=peaks.astype(np.intp),
        windows={"density": windows(density, np.zeros_like(peaks), LEVEL_STEPS["density"], False, ranged),
                 "gmid": windows(gmid, peaks, LEVEL_STEPS["gmid"], True, ranged)},
        values=values,
    )


def numbers(name, value):
    try:
        return np.asarray(value, dtype=np.float64)
    except (TypeError, ValueError):
        raise RangeError(f"{name} = {value!r} is not a number") from None


class Tables:
    """Tables of several corners on one grid, queried together."""

    def __init__(self, names, folder=TABLES):
        if not names:
            raise TableError("no table was named")
        self.names = list(names)
        paths = [table_file(folder, name) for name in self.names]
        self.tables = [load(path) for path in paths]
        first = self.tables[0]
        for name, path, table in zip(self.names, paths, self.tables):
            stored = table_name(table["process"], table["temperature"])
            if stored != name:
                raise TableError(f"{path}: holds {stored}, not {name}")
            for key in ("devices", "lengths_um", "source_bulk_v", "drain_v", "gate_v", "width_um"):
                if not np.array_equal(table[key], first[key]):
                    raise TableError(f"{path}: its {key} differ from those of {paths[0]}")
        self.devices = [str(device) for device in first["devices"]]
        self.lengths = first["lengths_um"]
        self.bulk = first["source_bulk_v"]
        self.drain = first["drain_v"]
        self.gate = first["gate_v"]
        self.width = float(first["width_um"])
        self.axes = (np.log(self.lengths), self.bulk, self.drain, self.gate)
        self.interpolators = {}
        self.prepared = {}

    def device_index(self, device):
        if device not in self.devices:
            raise RangeError(f"device {device!r} is not one of {', '.join(self.devices)}")
        return self.devices.index(device)

    def interpolator(self, corner, device, quantity):
        key = (corner, device, quantity)
        if key not in self.interpolators:
            values = self.tables[corner]["values"][self.device_index(device), ..., QUANTITIES.index(quantity)]
            values = values.astype(np.float64)
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(np.abs(values), FLOOR))
            self.interpolators[key] = RegularGridInterpolator(self.axes, values, bounds_error=True)
        return self.interpolators[key]

    def clip(self, vds, vsb):
        """VDS and VSB held to the grid, for estimates that may stray past its edges."""
        return np.clip(vds, self.drain.min(), self.drain.max()), np.clip(vsb, self.bulk.min(), self.bulk.max())

    def check(self, l_um, vsb, vds, vgs=None):
        check_range("L (um)", l_um, self.lengths)
        check_range("VSB (V)", vsb, self.bulk)
        check_range("VDS (V)", vds, self.drain)
        if vgs is not None:
            check_range("VGS (V)", vgs, self.gate)

    def evaluate(self, corner, device, quantity, points):
        if quantity not in QUANTITIES:
            raise RangeError(f"quantity {quantity!r} is not one of {', '.join(QUANTITIES)}")
        result = self.interpolator(corner, device, quantity)(points)
        return np.exp(result) if quantity in LOGARITHMIC else result

    def at(self, device, l_um, vgs, vds, vsb, quantities=QUANTITIES):
        """Quantities at one bias, an array over corners each; currents, noise and charges scale with width."""
        self.device_index(device)
        self.check(l_um, vsb, vds, vgs)
        result = {}
        for quantity in quantities:
            values = []
            for corner in range(len(self.tables)):
                total = 0.0
                for index, weight in self.quadratic(self.bulk, vsb):
                    point = np.array([[np.log(l_um), self.bulk[index], vds, vgs]])
                    value = self.evaluate(corner, device, quantity, point)[0]
                    total += weight * (np.log(max(abs(value), FLOOR)) if quantity in LOGARITHMIC else value)
                values.append(np.exp(total) if quantity in LOGARITHMIC else total)
            result[quantity] = np.array(values)
        return result

    def brackets(self, axis, value):
        index = int(np.searchsorted(axis, value, side="right")) - 1
        index = min(max(index, 0), len(axis) - 2)
        low, high = axis[index], axis[index + 1]
        share = (value - low) / (high - low)
        if share < SNAP:
            return [(index, 1.0)]
        if share > 1 - SNAP:
            return [(index + 1, 1.0)]
        return [(index, 1 - share), (index + 1, share)]

    def quadratic(self, axis, value):
        exact = np.flatnonzero(np.abs(axis - value) < SNAP)
        if exact.size:
            return [(int(exact[0]), 1.0)]
        nearest = int(np.argmin(np.abs(axis - value)))
        first = min(max(nearest - 1, 0), len(axis) - 3)
        nodes = list(range(first, first + 3))
        weights = []
        for node in nodes:
            others = [axis[other] for other in nodes if other != node]
            weights.append(float(np.prod([(value - other) / (axis[node] - other) for other in others])))
        return list(zip(nodes, weights))

    def raw_gm(self, corner, device, length, bulk, vds):
        """The stored gm along the gate axis at grid L and VSB, linear between the two VDS nodes."""
        values = self.tables[corner]["values"][self.device_index(device), int(np.argmin(np.abs(self.lengths - length))),
                                               int(np.argmin(np.abs(self.bulk - bulk))), :, :,
                                               QUANTITIES.index("gm")]
        index = min(max(int(np.searchsorted(self.drain, vds, side="right")) - 1, 0), len(self.drain) - 2)
        share = (vds - self.drain[index]) / (self.drain[index + 1] - self.drain[index])
        return (1 - share) * values[index].astype(np.float64) + share * values[index + 1].astype(np.float64)

    def node(self, corner, device, length, bulk, vds, target, kind):
        points = np.column_stack([np.full(self.gate.shape, np.log(length)), np.full(self.gate.shape, bulk),
                                  np.full(self.gate.shape, vds), self.gate])
        ids = np.maximum(self.evaluate(corner, device, "ids", points), FLOOR)
        gm = self.evaluate(corner, device, "gm", points)
        if kind == "gmid":
            # log gm/ID is linear between gate nodes, where gm/ID itself missed by up to 0.2 %; the stored sign
            # keeps the search out of the pmos leakage, where gm turns negative
            measure = np.where(self.raw_gm(corner, device, length, bulk, vds) > 0, np.log(gm / ids), -np.inf)
            start = int(np.argmax(measure))
            rising = np.diff(measure[start:]) > 0
            stop = start + (int(np.argmax(rising)) + 1 if np.any(rising) else len(measure) - start)
            gate, measure = self.gate[start:stop][::-1], measure[start:stop][::-1]
            value, name = np.log(target), "gm/ID (1/V)"
            shown = (float(np.exp(measure.min())), float(np.exp(measure.max())))
        else:
            gate, measure = self.gate, np.log(ids / self.width)
            value, name = np.log(target), "ID/W (A/um)"
            shown = (float(np.exp(measure.min())), float(np.exp(measure.max())))
        if not measure.min() <= value <= measure.max():
            raise RangeError(f"{name} = {target:g} is outside {shown[0]:g} to {shown[1]:g} at {self.names[corner]}, "
                             f"L {length:g} um, VDS {vds:g} V, VSB {bulk:g} V")
        vgs = float(np.interp(value, measure, gate))
        point = np.array([[np.log(length), bulk, vds, vgs]])
        result = {quantity: self.evaluate(corner, device, quantity, point)[0] for quantity in QUANTITIES}
        result["vgs"] = vgs
        return result

    def solve(self, device, l_um, vds, vsb, target, kind):
        """Solves on the grid's own L and VSB around the query and blends the results, which keeps the body
        effect out of the interpolation."""
        self.device_index(device)
        self.check(l_um, vsb, vds)
        lengths = [(self.lengths[index], weight) for index, weight in self.brackets(np.log(self.lengths), np.log(l_um))]
        # the body effect bends every quantity along VSB, so three nodes are blended there
        bulks = [(self.bulk[index], weight) for index, weight in self.quadratic(self.bulk, vsb)]
        result = {}
        for corner in range(len(self.tables)):
            blended = {}
            for length, length_weight in lengths:
                for bulk, bulk_weight in bulks:
                    values = self.node(corner, device, length, bulk, vds, target, kind)
                    for quantity, value in values.items():
                        logarithmic = quantity in LOGARITHMIC
                        term = np.log(max(abs(value), FLOOR)) if logarithmic else value
                        blended[quantity] = blended.get(quantity, 0.0) + length_weight * bulk_weight * term
            for quantity, value in blended.items():
                result.setdefault(quantity, []).append(np.exp(value) if quantity in LOGARITHMIC else value)
        return derive({quantity: np.array(values) for quantity, values in result.items()}, self.width)

    def by_gmid(self, device, gmid, l_um, vds, vsb):
        if not gmid > 0:
            raise RangeError(f"gm/ID (1/V) = {gmid:g} must be positive")
        return self.solve(device, l_um, vds, vsb, gmid, "gmid")

    def by_density(self, device, id_per_um, l_um, vds, vsb):
        if not id_per_um > 0:
            raise RangeError(f"ID/W (A/um) = {id_per_um:g} must be positive")
        return self.solve(device, l_um, vds, vsb, id_per_um, "density")

    def curves(self, device):
        if device not in self.prepared:
            index = self.device_index(device)
            tables = [table["values"][index] for table in self.tables]
            labels = [f"{name} {device}" for name in self.names]
            self.prepared[device] = prepare_curves(tables, labels, (self.lengths, self.bulk, self.drain))
        return self.prepared[device]

    def prepare(self, device=None):
        """Makes the vector path ready at every corner, for one device or for both, and returns the bytes that
        the named device, or both, hold."""
        names = [device] if device else self.devices
        return sum(self.curves(name).nbytes for name in names)

    def stencil(self, l_um, vsb, vds):
        """Rows and weights of the two L by three VSB nodes around each point, with the share of the upper VDS node;
        the nodes and weights are those of solve."""
        axis = self.axes[0]
        position = np.log(l_um)
        lower = np.clip(np.searchsorted(axis, position, side="right") - 1, 0, len(axis) - 2)
        share = (position - axis[lower]) / (axis[lower + 1] - axis[lower])
        share[share < SNAP] = 0.0
        share[share > 1 - SNAP] = 1.0

        axis = self.bulk
        above = np.clip(np.searchsorted(axis, vsb), 1, len(axis) - 1)
        nearest = np.where(vsb - axis[above - 1] <= axis[above] - vsb, above - 1, above)
        first = np.clip(nearest - 1, 0, len(axis) - 3)
        triples = np.arange(len(axis) - 2)[:, None] + np.arange(3)
        spots = axis[triples]
        scales = np.prod([spots - np.roll(spots, shift, axis=1) for shift in (1, 2)], axis=0)
        offsets = vsb[:, None] - spots[first]
        bulk_weights = np.column_stack([offsets[:, 1] * offsets[:, 2], offsets[:, 0] * offsets[:, 2],
                                        offsets[:, 0] * offsets[:, 1]]) / scales[first]
        exact = np.abs(axis[nearest] - vsb) < SNAP
        if np.any(exact):
            bulk_weights[exact] = triples[first[exact]] == nearest[exact, None]

        axis = self.drain
        drain = np.clip(np.searchsorted(axis, vds, side="right") - 1, 0, len(axis) - 2)
        drain_share = (vds - axis[drain]) / (axis[drain + 1] - axis[drain])

        steps = (np.repeat([0, 1], 3) * len(self.bulk) + np.tile(np.arange(3), 2)) * len(self.drain)
        rows = ((lower * len(self.bulk) + first) * len(self.drain) + drain)[:, None] + steps
        weights = np.empty(rows.shape)
        weights[:, :3] = bulk_weights * (1 - share[:, None])
        weights[:, 3:] = bulk_weights * share[:, None]
        return rows, weights, drain_share

    def answer(self, curves, kind, goal, rows, weights, drain_share, columns):
        """Solves every point at its six nodes, as node does on the curve blended between two VDS nodes, and
        blends what they give; goal is the target's logarithm, and the rows are those of the point's corner."""
        gates = len(self.gate)
        points, nodes = rows.shape
        measures = curves.measures[kind]
        window = curves.windows[kind]
        falling = kind == "gmid"
        flat_rows = rows.reshape(-1)
        starts = flat_rows * gates
        shares = np.repeat(drain_share, nodes)
        targets = np.repeat(goal, nodes)

        def measure(places, share):
            low = np.take(measures, places)
            return low + share * (np.take(measures, places + gates) - low)

        # reach
        last = measure(starts + gates - 1, shares)
        if falling:
            first, second = np.take(curves.peaks, flat_rows), np.take(curves.peaks, flat_rows + 1)
            early, late = np.minimum(first, second), np.maximum(first, second)
            top, later = measure(starts + early, shares), measure(starts + late, shares)
            peak = np.where(later > top, late, early)
            top = np.maximum(top, later)
            bottom = last
        else:
            peak = np.zeros_like(starts)
            bottom, top = measure(starts, shares), last
        reached = (bottom <= targets) & (targets <= top)

        # bracket between two levels
        level = np.floor((goal - window.start) / window.step)
        inside = np.repeat((level >= 0) & (level < window.count), nodes)
        level = np.repeat(np.where(inside[::nodes], level, 0).astype(np.intp), nodes)
        bounds = np.take(window.bounds.reshape(-1, 2), flat_rows * window.count + level, axis=0)
        low = np.where(inside, np.maximum(bounds[:, 0], peak), peak)
        high = np.where(inside, bounds[:, 1], gates - 1)

        # bisection within it
        for _ in range((gates - 1).bit_length()):
            active = np.flatnonzero(high - low > 1)
            if not active.size:
                break
            middle = (low[active] + high[active]) >> 1
            value = measure(starts[active] + middle, shares[active])
            beyond = value >= targets[active] if falling else value <= targets[active]
            low[active] = np.where(beyond, middle, low[active])
            high[active] = np.where(beyond, high[active], middle)

        low = np.minimum(low, gates - 2)
        below, above = measure(starts + low, shares), measure(starts + low + 1, shares)
        used = weights.reshape(-1) != 0
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = (targets - below) / (above - below)
        fraction = np.where(reached & used & np.isfinite(fraction), np.clip(fraction, 0.0, 1.0), 0.0)
        vgs = self.gate[low] + fraction * (self.gate[low + 1] - self.gate[low])

        # bilinear in VDS and VGS, blended over the nodes
        values = np.empty((points, 0))
        if len(columns):
            lower = weights.reshape(-1) * (1 - shares)
            upper = weights.reshape(-1) * shares
            blend = np.column_stack([lower * (1 - fraction), lower * fraction, upper * (1 - fraction),
                                     upper * fraction])
            places = (starts + low)[:, None] + np.array([0, 1, gates, gates + 1])
            picked = np.take(curves.values, places.reshape(-1), axis=0)
            if len(columns) < len(QUANTITIES):
                picked = picked[:, columns]
            picked = picked.astype(np.float64).reshape(points, 4 * nodes, len(columns))
            values = np.matmul(blend.reshape(points, 1, 4 * nodes), picked)[:, 0]
        vgs = (weights.reshape(-1) * vgs).reshape(points, nodes).sum(axis=1)
        missed = (~reached & used).reshape(points, nodes)
        return values, vgs, missed, np.stack([bottom, top], axis=-1).reshape(points, nodes, 2)

    def vector(self, device, kind, target, l_um, vds, vsb, corner, quantities=QUANTITIES):
        names = ("ID/W (A/um)" if kind == "density" else "gm/ID (1/V)", "L (um)", "VDS (V)", "VSB (V)")
        self.device_index(device)
        least = {"L": (self.lengths, 2), "VSB": (self.bulk, 3), "VDS": (self.drain, 2), "VGS": (self.gate, 2)}
        for name, (axis, nodes) in least.items():
            if len(axis) < nodes:
                raise TableError(f"{', '.join(self.names)}: the vector lookup needs {nodes} {name} nodes or more, "
                                 f"the table has {len(axis)}")
        arrays = [numbers(name, value) for name, value in zip(names, (target, l_um, vds, vsb))]
        if corner is not None:
            arrays.append(np.asarray(corner))
            if not np.issubdtype(arrays[-1].dtype, np.integer):
                raise RangeError(f"corner {corner!r} is not an index or an array of indices into the corners")
        try:
            shape = np.broadcast_shapes(*(array.shape for array in arrays))
        except ValueError:
            shapes = ", ".join(str(array.shape) for array in arrays)
            raise RangeError(f"the shapes {shapes} do not broadcast together") from None
        flat = [np.broadcast_to(array, shape).reshape(-1) for array in arrays]
        target, l_um, vds, vsb = flat[:4]
        count = target.size

        def located(point):
            return f" (index {tuple(int(index) for index in np.unravel_index(point, shape))})" if shape else ""

        # inputs, first offending point first
        limits = [(0.0, np.inf), (self.lengths.min(), self.lengths.max()), (self.drain.min(), self.drain.max()),
                  (self.bulk.min(), self.bulk.max())]
        bad = [~((values >= low) & (values <= high)) for values, (low, high) in zip(flat, limits)]
        bad[0] |= target == 0
        if corner is not None:
            bad.append((flat[4] < 0) | (flat[4] >= len(self.tables)))
        bad = np.stack(bad)
        if np.any(bad):
            point = int(np.argmax(np.any(bad, axis=0)))
            which = int(np.argmax(bad[:, point]))
            if which == 0:
                raise RangeError(f"{names[0]} = {target[point]:g} must be positive{located(point)}")
            if which == 4:
                raise RangeError(f"corner {flat[4][point]} is not one of 0 to {len(self.tables) - 1} "
                                 f"({', '.join(self.names)}){located(point)}")
            low, high = limits[which]
            raise RangeError(f"{names[which]} = {flat[which][point]:g} is outside the table's {low:g} to {high:g}"
                             f"{located(point)}")

        # every corner named, its rows a block further on
        scale = self.width if kind == "density" else 1.0
        goal = np.log(target * scale)
        rows, weights, drain_share = self.stencil(l_um, vsb, vds)
        curves = self.curves(device)
        if corner is None:
            every = len(self.tables)
            chosen = np.arange(every).repeat(count)
            rows, weights = np.tile(rows, (every, 1)), np.tile(weights, (every, 1))
            drain_share, goal = np.tile(drain_share, every), np.tile(goal, every)
        else:
            chosen = flat[4]
        rows = rows + curves.block * chosen[:, None]
        unknown = [quantity for quantity in quantities if quantity not in QUANTITIES]
        if unknown:
            raise RangeError(f"{unknown[0]!r} is not a quantity of the tables")
        columns = [QUANTITIES.index(quantity) for quantity in quantities]
        values, vgs, missed, spans = self.answer(curves, kind, goal, rows, weights, drain_share, columns)
        if np.any(missed):
            place = int(np.argmax(np.any(missed, axis=1)))
            node = int(np.argmax(missed[place]))
            point = place % count
            length, bulk, _ = np.unravel_index(rows[place, node] % curves.block,
                                               (len(self.lengths), len(self.bulk), len(self.drain)))
            low, high = np.sort(np.exp(spans[place, node])) / scale
            raise RangeError(f"{names[0]} = {target[point]:g} is outside {low:g} to {high:g} at "
                             f"{self.names[chosen[place]]}, L {self.lengths[length]:g} um, VDS {vds[point]:g} V, "
                             f"VSB {self.bulk[bulk]:g} V{located(point)}")

        scaled = [place for place, column in enumerate(columns) if column in SCALED]
        values[:, scaled] = np.exp(values[:, scaled])
        values = np.ascontiguousarray(values.T)
        shape = ((len(self.tables),) + shape) if corner is None else shape
        result = {quantity: values[index].reshape(shape) for index, quantity in enumerate(quantities)}
        result["vgs"] = vgs.reshape(shape)
        return derive(result, self.width)

    def by_gmid_vector(self, device, gmid, l_um, vds, vsb, corner=None, quantities=QUANTITIES):
        """The quantities and VGS at each point of arrays that broadcast together with corner, which holds indices
        into names; with no corner, every corner answers along a new first axis. Currents, conductances, charges and
        noise are for the table's width, and a point off the grid or beyond its curve raises RangeError."""
        return self.vector(device, "gmid", gmid, l_um, vds, vsb, corner, quantities)

    def by_density_vector(self, device, id_per_um, l_um, vds, vsb, corner=None, quantities=QUANTITIES):
        """As by_gmid_vector, for a drain current per um of width."""
        return self.vector(device, "density", id_per_um, l_um, vds, vsb, corner, quantities)
