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


class TableError(Exception):
    pass


def table_path(kit, device, process, temperature):
    return ROOT / "build" / "gmid" / kit / f"{device}_{process}_{temperature:g}.npz"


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
    """Channel conductance per um of an NMOS gated at VDD (body on VSS) and
    a PMOS gated at VSS (body on VDD) against the level of both terminals,
    at the shortest length of the kit, with the body effect included."""

    def __init__(self, path):
        path = pathlib.Path(path)
        data = open_table(path, ("kit", "process", "temperature", "width_um", "length_um", "level", "nmos", "pmos"))
        self.path = path
        self.length = float(data["length_um"])
        self.width = float(data["width_um"])
        self.level = np.asarray(data["level"], dtype=float)
        if self.level.ndim != 1 or len(self.level) < 2 or not np.all(np.diff(self.level) > 0):
            raise TableError(f"table {path}: axis level is not a rising list")
        self.arrays = {}
        for device in ("nmos", "pmos"):
            array = np.asarray(data[device], dtype=float)
            if array.shape != self.level.shape or not np.all(np.isfinite(array)) or np.any(array < 0):
                raise TableError(f"table {path}: {device} does not hold one conductance per level")
            self.arrays[device] = array

    @classmethod
    def load(cls, kit, process, temperature):
        Kit(kit)
        return cls(table_path(kit, "pass", process, temperature))

    def conductance(self, device, level):
        """Siemens per um of width at a terminal LEVEL in volts."""
        if device not in self.arrays:
            raise TableError(f"pass device must be nmos or pmos, got '{device}'")
        if not isinstance(level, (int, float)) or not math.isfinite(level) \
                or level < self.level[0] or level > self.level[-1]:
            raise TableError(f"level {level!r} is outside the pass table of {self.path.name}")
        return float(np.interp(level, self.level, self.arrays[device])) / self.width
