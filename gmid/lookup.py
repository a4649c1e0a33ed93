import math
import pathlib
import sys
import zipfile

import numpy as np
from scipy.interpolate import RegularGridInterpolator

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402

MEASURED = ("id", "gm", "gds", "cgg", "cgd", "cgs", "cdd")
REQUIRED = ("kit", "device", "model", "process", "temperature", "width_um",
            "length_um", "vds", "vgs") + MEASURED
CELL_MEASURED = MEASURED + ("cdg",)   # cdg: drain charge against the gate, the drain's share of the channel
CELL_REQUIRED = ("kit", "device", "model", "process", "temperature", "length_um", "fingers",
                 "width_um", "vsb", "vds", "vgs") + CELL_MEASURED
CELL_QUANTITIES = CELL_MEASURED + ("gmid", "id_w")
LOGARITHMIC = ("id", "gm", "gds")
SMALLEST = 1e-30               # floor under the logarithms, A or S per um
NO_CURRENT = 1e-15             # A per um, below which gm/ID has no value
ROUNDING = 1e-9                # V or um past an axis end taken as the end


class TableError(Exception):
    pass


def table_path(kit, device, process, temperature):
    return ROOT / "build" / "gmid" / kit / f"{device}_{process}_{temperature:g}.npz"


def is_number(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool) \
        and math.isfinite(value)


def rising_axis(path, name, values):
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"table {path}: axis {name} is not a list of numbers") from None
    if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
        raise TableError(f"table {path}: axis {name} is not a rising list")
    return axis


def open_table(path, required):
    if not path.exists():
        raise TableError(f"no table {path}: run make tables")
    try:
        data = np.load(path, allow_pickle=False)
        files = set(data.files)
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise TableError(f"table {path} cannot be read: {error}") from error
    missing = [key for key in required if key not in files]
    if missing:
        raise TableError(f"table {path} lacks {', '.join(missing)}")
    return data


class Table:
    """One device at one corner: values on the grid (L, VDS, VGS), with
    VGS and VDS as magnitudes, so a PMOS reads like an NMOS."""

    def __init__(self, path):
        path = pathlib.Path(path)
        data = open_table(path, REQUIRED)

        # GRID
        self.path = path
        self.lengths = np.asarray(data["length_um"], dtype=float)
        self.vds = np.asarray(data["vds"], dtype=float)
        self.vgs = np.asarray(data["vgs"], dtype=float)
        for name, axis in (("length_um", self.lengths), ("vds", self.vds), ("vgs", self.vgs)):
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"table {path}: axis {name} is not a rising list")
        shape = (len(self.lengths), len(self.vds), len(self.vgs))

        # VALUES
        self.kit = str(data["kit"])
        self.device = str(data["device"])
        self.model = str(data["model"])
        self.process = str(data["process"])
        self.temperature = float(data["temperature"])
        self.width = float(data["width_um"])
        self.arrays = {}
        for name in MEASURED:
            array = np.asarray(data[name], dtype=float)
            if array.shape != shape:
                raise TableError(f"table {path}: {name} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"table {path}: {name} holds values that are not numbers")
            self.arrays[name] = array
        if not (self.width > 0 and np.all(self.arrays["cgg"][:, 1:, :] > 0)):
            raise TableError(f"table {path}: width or gate capacitance is not positive")

        # DERIVED
        current = self.arrays["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            conducting = current > 1e-15
            self.arrays["gmid"] = np.where(conducting, self.arrays["gm"] / current, np.nan)
            self.arrays["id_w"] = current / self.width
            self.arrays["ft"] = self.arrays["gm"] / (2 * math.pi * self.arrays["cgg"])
            self.arrays["va"] = np.where(
                conducting & (self.arrays["gds"] > 0), current / self.arrays["gds"], np.nan)
        self._interpolators = {}

    @classmethod
    def load(cls, kit, device, process, temperature):
        Kit(kit)
        if device not in ("nmos", "pmos"):
            raise TableError(f"device must be nmos or pmos, got '{device}'")
        return cls(table_path(kit, device, process, temperature))

    def _interpolator(self, quantity):
        if quantity not in self.arrays:
            raise TableError(f"unknown quantity '{quantity}': expected one of {', '.join(self.arrays)}")
        if quantity not in self._interpolators:
            self._interpolators[quantity] = RegularGridInterpolator(
                (self.lengths, self.vds, self.vgs), self.arrays[quantity], method="linear")
        return self._interpolators[quantity]

    def _check_inside(self, length=None, vds=None, vgs=None):
        for name, value, axis in (("L", length, self.lengths), ("VDS", vds, self.vds), ("VGS", vgs, self.vgs)):
            if value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{name} must be a number, got {value!r}")
            if value < axis[0] or value > axis[-1]:
                raise TableError(
                    f"{name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g}) of {self.path.name}")

    def value(self, quantity, length, vds, vgs):
        """One quantity at (L in um, VDS, VGS), linear between grid points."""
        self._check_inside(length, vds, vgs)
        result = float(self._interpolator(quantity)([[length, vds, vgs]])[0])
        if not math.isfinite(result):
            raise TableError(f"{quantity} has no value at L {length:g}, VDS {vds:g}, VGS {vgs:g}")
        return result

    def curve(self, quantity, length, vds):
        """One quantity along the VGS grid at (L, VDS)."""
        self._check_inside(length, vds)
        points = np.column_stack([np.full(len(self.vgs), length), np.full(len(self.vgs), vds), self.vgs])
        return self._interpolator(quantity)(points)

    def _branch(self, length, vds):
        curve = self.curve("gmid", length, vds)
        peak = len(curve) - 1
        if not np.isfinite(curve[peak]):
            raise TableError(f"no gm/ID at L {length:g}, VDS {vds:g}")
        while peak > 0 and np.isfinite(curve[peak - 1]) and curve[peak - 1] > curve[peak]:
            peak -= 1
        return curve, peak

    def branch_top(self, length, vds):
        """The highest gm/ID that vgs_at_gmid can reach at (L, VDS)."""
        curve, peak = self._branch(length, vds)
        return float(curve[peak])

    def vgs_at_gmid(self, gmid, length, vds):
        """VGS where gm/ID equals GMID on the monotonic branch that ends at
        the top of the VGS range. SKY130's pfet shows a second hump in
        moderate inversion, so the branch starts at the nearest peak below
        the top, not at the global peak."""
        if not isinstance(gmid, (int, float)) or not math.isfinite(gmid) or gmid <= 0:
            raise TableError(f"gm/ID must be a positive number, got {gmid!r}")
        curve, peak = self._branch(length, vds)
        end = len(curve) - 1
        if gmid > curve[peak]:
            raise TableError(
                f"gm/ID {gmid:g} cannot be reached at L {length:g}, VDS {vds:g}: "
                f"the monotonic branch ends at {curve[peak]:.4g}")
        if gmid < curve[end]:
            raise TableError(
                f"gm/ID {gmid:g} lies below the table at L {length:g}, VDS {vds:g}: the least is {curve[end]:.4g}")
        branch = curve[peak:end + 1]
        index = int(np.nonzero(branch >= gmid)[0][-1])
        if index == len(branch) - 1:
            return float(self.vgs[peak + index])
        high, low = branch[index], branch[index + 1]
        fraction = (high - gmid) / (high - low)
        return float(self.vgs[peak + index] + fraction * (self.vgs[peak + index + 1] - self.vgs[peak + index]))

    def at_gmid(self, quantity, gmid, length, vds):
        return self.value(quantity, length, vds, self.vgs_at_gmid(gmid, length, vds))


class PassTable:
    """Channel conductance per um of a two-finger NMOS gated at VDD (body on
    VSS) and PMOS gated at VSS (body on VDD) against finger width and the
    level of both terminals, at the shortest length of the kit, with the
    body effect included."""

    def __init__(self, path):
        path = pathlib.Path(path)
        data = open_table(path, ("kit", "process", "temperature", "width_um", "fingers", "length_um",
                                 "level", "nmos", "pmos"))
        self.path = path
        self.length = float(data["length_um"])
        self.fingers = int(data["fingers"])
        self.widths = rising_axis(path, "width_um", data["width_um"])
        self.level = rising_axis(path, "level", data["level"])
        self.arrays = {}
        for device in ("nmos", "pmos"):
            array = np.asarray(data[device], dtype=float)
            if array.shape != (len(self.widths), len(self.level)) or not np.all(np.isfinite(array)) \
                    or np.any(array < 0):
                raise TableError(f"table {path}: {device} does not hold one conductance per level and width")
            self.arrays[device] = array

    @classmethod
    def load(cls, kit, process, temperature):
        Kit(kit)
        return cls(table_path(kit, "pass", process, temperature))

    def conductance(self, device, level, width):
        """Siemens per um of the device's whole width, at a terminal LEVEL in
        volts and a finger WIDTH in um."""
        if device not in self.arrays:
            raise TableError(f"pass device must be nmos or pmos, got '{device}'")
        for name, value, axis, unit in (("level", level, self.level, "V"), ("width", width, self.widths, "um")):
            if not is_number(value) or value < axis[0] or value > axis[-1]:
                raise TableError(f"{name} {value!r} is outside the pass table ({axis[0]:g} to {axis[-1]:g} {unit}) "
                                 f"of {self.path.name}")
        index = min(int(np.searchsorted(self.widths, width, side="right")) - 1, len(self.widths) - 2)
        fraction = (width - self.widths[index]) / (self.widths[index + 1] - self.widths[index])
        narrow, wide = (np.interp(level, self.level, self.arrays[device][row]) for row in (index, index + 1))
        return float((1 - fraction) * narrow + fraction * wide)


# CELL TABLES

class CellTable:
    """One device at one length and corner as the cells draw it, two fingers
    on a shared drain strip, with values per um of the device's whole width
    on the grid (finger width, VSB, VDS, VGS). Voltages are magnitudes, so a
    PMOS reads like an NMOS.

    The lookup is multilinear. ID, gm and gds grow by a factor e every 30 to
    40 mV of VGS in weak and moderate inversion, and a VSB step of 0.15 V
    moves them by a factor of two at gm/ID 18, so these three are
    interpolated in their logarithm along width, VSB and VGS, and linearly
    along VDS, where the current starts from zero."""

    def __init__(self, path):
        path = pathlib.Path(path)
        data = open_table(path, CELL_REQUIRED)

        # GRID
        self.path = path
        self.widths = rising_axis(path, "width_um", data["width_um"])
        self.vsb = rising_axis(path, "vsb", data["vsb"])
        self.vds = rising_axis(path, "vds", data["vds"])
        self.vgs = rising_axis(path, "vgs", data["vgs"])
        self._axes = (("width", self.widths), ("VSB", self.vsb), ("VDS", self.vds), ("VGS", self.vgs))
        shape = tuple(len(axis) for _, axis in self._axes)

        # VALUES
        self.kit = str(data["kit"])
        self.device = str(data["device"])
        self.model = str(data["model"])
        self.process = str(data["process"])
        self.temperature = float(data["temperature"])
        self.length = float(data["length_um"])
        self.fingers = int(data["fingers"])
        self._planes = {}
        for name in CELL_MEASURED:
            array = np.asarray(data[name], dtype=float)
            if array.shape != shape:
                raise TableError(f"table {path}: {name} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"table {path}: {name} holds values that are not numbers")
            if name in LOGARITHMIC:
                if np.any(array < 0):
                    raise TableError(f"table {path}: {name} holds negative values")
                array = np.log(np.maximum(array, SMALLEST))
            self._planes[name] = np.ascontiguousarray(array).ravel()
        if not np.all(np.asarray(data["cgg"])[:, :, 1:, :] > 0):
            raise TableError(f"table {path}: gate capacitance is not positive")

        # CORNERS OF A GRID CELL, LOWER VDS PLANE FIRST
        strides = np.cumprod((1,) + shape[:0:-1])[::-1]
        self._strides = strides
        self._offsets = np.array([
            width * strides[0] + vsb * strides[1] + vds * strides[2] + vgs
            for vds in (0, 1) for width in (0, 1) for vsb in (0, 1) for vgs in (0, 1)])

    @classmethod
    def load(cls, kit, device, length, process, temperature):
        Kit(kit)
        if device not in ("nmos", "pmos"):
            raise TableError(f"device must be nmos or pmos, got '{device}'")
        if not is_number(length):
            raise TableError(f"L must be a number, got {length!r}")
        folder = ROOT / "build" / "gmid" / kit
        head, tail = f"cell_{device}_l", f"_{process}_{temperature:g}.npz"
        found = {}
        for path in folder.glob(f"{head}*{tail}"):
            try:
                found[float(path.name[len(head):-len(tail)])] = path
            except ValueError:
                continue
        if not found:
            raise TableError(f"no cell tables of the {kit} {device} at {process} {temperature:g} C in {folder}: "
                             "run make tables")
        for value, path in found.items():
            if abs(value - length) < 1e-9:
                table = cls(path)
                if (table.kit, table.device) != (kit, device) or abs(table.length - length) > 1e-9:
                    raise TableError(f"table {path} holds the {table.kit} {table.device} at L {table.length:g} um")
                return table
        lengths = ", ".join(f"{value:g}" for value in sorted(found))
        raise TableError(f"no cell table of the {kit} {device} at L {length:g} um: the tables hold L {lengths} um")

    def _locate(self, name, axis, values):
        outside = (values < axis[0] - ROUNDING) | (values > axis[-1] + ROUNDING)
        if np.any(outside):
            value = float(values[outside].flat[0])
            raise TableError(f"{name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g}) "
                             f"of {self.path.name}")
        values = np.clip(values, axis[0], axis[-1])
        index = np.minimum(np.searchsorted(axis, values, side="right") - 1, len(axis) - 2)
        return index, (values - axis[index]) / (axis[index + 1] - axis[index])

    def _interpolate(self, quantity, cell, fractions):
        values = self._planes[quantity][cell[..., None] + self._offsets]
        width, vsb, vds, vgs = fractions
        weights = np.stack([
            (width if w else 1 - width) * (vsb if s else 1 - vsb) * (vgs if g else 1 - vgs)
            for w in (0, 1) for s in (0, 1) for g in (0, 1)], axis=-1)
        planes = np.einsum("...ck,...k->...c", values.reshape(values.shape[:-1] + (2, 8)), weights)
        if quantity in LOGARITHMIC:
            planes = np.exp(planes)
        return (1 - vds) * planes[..., 0] + vds * planes[..., 1]

    def value(self, quantity, width, vsb, vds, vgs):
        """QUANTITY per um of the device's whole width at finger WIDTH (one
        number, in um) and VSB, VDS and VGS (numbers or arrays that
        broadcast). ID/W is id_w and gm/ID is gmid."""
        if quantity not in CELL_QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}': expected one of {', '.join(CELL_QUANTITIES)}")
        if not is_number(width):
            raise TableError(f"width must be one number in um, got {width!r}")
        try:
            voltages = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vsb, vds, vgs)))
        except (TypeError, ValueError) as error:
            raise TableError(f"VSB, VDS and VGS must be numbers or arrays that broadcast: {error}") from None
        scalar = voltages[0].ndim == 0
        located = [self._locate("width", self.widths, np.asarray(float(width)))]
        for (name, axis), values in zip(self._axes[1:], voltages):
            if not np.all(np.isfinite(values)):
                raise TableError(f"{name} must be finite, got {values!r}")
            located.append(self._locate(name, axis, values))
        cell = sum(index * stride for (index, _), stride in zip(located, self._strides))
        fractions = [np.broadcast_to(fraction, voltages[0].shape) for _, fraction in located]
        if quantity == "gmid":
            current = self._interpolate("id", cell, fractions)
            if np.any(current < NO_CURRENT):
                where = np.argwhere(np.atleast_1d(current < NO_CURRENT))[0]
                point = [float(np.atleast_1d(values)[tuple(where)]) for values in voltages]
                raise TableError(f"gm/ID has no value at VSB {point[0]:g}, VDS {point[1]:g}, VGS {point[2]:g}: "
                                 f"no drain current in {self.path.name}")
            result = self._interpolate("gm", cell, fractions) / current
        else:
            result = self._interpolate("id" if quantity == "id_w" else quantity, cell, fractions)
        return float(result) if scalar else result
