import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from fanlight.gmid.tables import QUANTITIES, TableError

LOGARITHMIC = {"ids", "gm", "gds", "gmb", "cgg", "sid", "sfl"}
FLOOR = 1e-30
KEYS = ("values", "quantities", "devices", "lengths_um", "source_bulk_v", "drain_v", "gate_v", "width_um", "process",
        "temperature")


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


def check_range(name, value, axis):
    low, high = float(np.min(axis)), float(np.max(axis))
    if not low <= value <= high:
        raise RangeError(f"{name} = {value:g} is outside the table's {low:g} to {high:g}")


class Tables:
    """Tables of several corners on one grid, queried together."""

    def __init__(self, names, folder="build/gmid"):
        if not names:
            raise TableError("no table was named")
        self.names = list(names)
        paths = [Path(folder) / f"{name}.npz" for name in self.names]
        self.tables = [load(path) for path in paths]
        first = self.tables[0]
        for name, path, table in zip(self.names, paths, self.tables):
            stored = f"{table['process']}_{table['temperature']}"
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
        if share < 1e-12:
            return [(index, 1.0)]
        if share > 1 - 1e-12:
            return [(index + 1, 1.0)]
        return [(index, 1 - share), (index + 1, share)]

    def quadratic(self, axis, value):
        exact = np.flatnonzero(np.abs(axis - value) < 1e-12)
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

    def node(self, corner, device, length, bulk, vds, target, kind):
        points = np.column_stack([np.full(self.gate.shape, np.log(length)), np.full(self.gate.shape, bulk),
                                  np.full(self.gate.shape, vds), self.gate])
        ids = np.maximum(self.evaluate(corner, device, "ids", points), FLOOR)
        gm = self.evaluate(corner, device, "gm", points)
        if kind == "gmid":
            # search on log gm/ID, which the log interpolation of gm and ID makes linear between gate nodes,
            # as a linear search missed the target by up to 0.2 %
            measure = np.log(gm / ids)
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
        result = {quantity: np.array(values) for quantity, values in result.items()}
        result["id_per_um"] = result["ids"] / self.width
        result["gmid"] = result["gm"] / result["ids"]
        result["ft"] = result["gm"] / (2 * np.pi * result["cgg"])
        return result

    def by_gmid(self, device, gmid, l_um, vds, vsb):
        if not gmid > 0:
            raise RangeError(f"gm/ID (1/V) = {gmid:g} must be positive")
        return self.solve(device, l_um, vds, vsb, gmid, "gmid")

    def by_density(self, device, id_per_um, l_um, vds, vsb):
        if not id_per_um > 0:
            raise RangeError(f"ID/W (A/um) = {id_per_um:g} must be positive")
        return self.solve(device, l_um, vds, vsb, id_per_um, "density")
