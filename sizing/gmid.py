import math
import os
import pickle
import re
import tempfile
from pathlib import Path

import numpy as np
from pygmid import Lookup

BUILD = Path(__file__).resolve().parents[1] / "build" / "sizing"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)\s*$", re.IGNORECASE)


def spice_number(text):
    if isinstance(text, (int, float)):
        return float(text)
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, letters = float(match.group(1)), match.group(2).lower()

    # as in SPICE, m is milli and any letters after the scale are a unit name
    for suffix in ("meg", "mil"):
        if letters.startswith(suffix):
            return value * SCALES[suffix]
    if letters and letters[0] in SCALES:
        return value * SCALES[letters[0]]
    return value


def engineering(value, unit="", digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}".strip()
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.9995:
            break
    return f"{value / scale:.{digits}g} {prefix}{unit}".strip()


class Table:
    def __init__(self, data):
        self.device = str(data.get("device", "synthetic"))
        self.corner = str(data.get("corner", "synthetic"))
        self.temp = float(data.get("temp", 27.0))
        self.l = np.asarray(data["l"], dtype=float)
        self.vgs_grid = np.asarray(data["vgs"], dtype=float)
        self.vds_grid = np.asarray(data["vds"], dtype=float)
        self.lookup = self._pygmid(data)

    @classmethod
    def load(cls, device, corner, folder=BUILD):
        path = Path(folder) / f"{device}_{corner}.npz"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run python3 sizing/sweep.py first")
        with np.load(path) as archive:
            return cls({key: archive[key] for key in archive.files})

    def _pygmid(self, data):
        # pygmid reads only .mat files or a pickled dict, with axes L, VGS, VDS, VSB
        def grid(name):
            return np.transpose(np.asarray(data[name], dtype=float), (0, 2, 1))[..., None]

        names = {"ID": "id", "GM": "gm", "GDS": "gds", "GMB": "gmbs", "VT": "vth", "VDSAT": "vdsat"}
        tables = {key: grid(name) for key, name in names.items()}

        # BSIM4's cgg leaves out the overlap capacitances
        tables["CGG"] = grid("cgg") + grid("cgso") + grid("cgdo")
        tables.update(L=self.l, VGS=self.vgs_grid, VDS=self.vds_grid, VSB=np.array([0.0]), W=1.0,
                      TEMP=self.temp + 273.15)

        handle, path = tempfile.mkstemp(suffix=".pkl", prefix="weyreg-gmid-")
        try:
            with os.fdopen(handle, "wb") as stream:
                pickle.dump(tables, stream)
            return Lookup(path)
        finally:
            os.unlink(path)

    def __repr__(self):
        return f"Table({self.device}, {self.corner})"

    def _check(self, l, vds):
        if not self.l.min() - 1e-9 <= l <= self.l.max() + 1e-9:
            raise ValueError(f"{self}: L {l} um outside {self.l.min()} to {self.l.max()} um")
        if not self.vds_grid.min() - 1e-9 <= vds <= self.vds_grid.max() + 1e-9:
            raise ValueError(f"{self}: VDS {vds} V outside {self.vds_grid.min()} to {self.vds_grid.max()} V")

    def _finite(self, value, what):
        value = float(np.squeeze(value))
        if not math.isfinite(value):
            raise ValueError(f"{self}: {what} has no value")
        return value

    def gmid_curve(self, l, vds):
        self._check(l, vds)
        return np.asarray(self.lookup.look_up("GM_ID", VGS=self.vgs_grid, L=l, VDS=vds), dtype=float)

    def _check_gmid(self, gmid, l, vds):
        curve = self.gmid_curve(l, vds)
        top = curve.max()
        low = curve[np.argmax(curve):].min()
        if not low <= gmid <= top:
            raise ValueError(f"{self}: gm/ID {gmid:.3g} outside {low:.3g} to {top:.3g} at L {l} um, VDS {vds} V")

    def id_w(self, gmid, l, vds):
        self._check_gmid(gmid, l, vds)
        return self._finite(self.lookup.look_up("ID_W", GM_ID=gmid, L=l, VDS=vds), "ID/W")

    def at(self, name, vgs, l, vds):
        self._check(l, vds)
        if not self.vgs_grid.min() <= vgs <= self.vgs_grid.max():
            raise ValueError(f"{self}: VGS {vgs} V outside the swept range")
        key = {"id": "ID", "gm": "GM", "gds": "GDS", "gmbs": "GMB", "cgg": "CGG", "vth": "VT",
               "vdsat": "VDSAT", "gm_id": "GM_ID"}[name]
        return self._finite(self.lookup.look_up(key, VGS=vgs, L=l, VDS=vds), name)

    def vgs_at_density(self, id_w, l, vds):
        self._check(l, vds)
        density = np.asarray(self.lookup.look_up("ID_W", VGS=self.vgs_grid, L=l, VDS=vds), dtype=float)

        # leakage can make ID/W fall with VGS near 0 V, so use the rising branch only
        falls = np.flatnonzero((np.diff(density) <= 0) | (density[:-1] <= 0))
        start = falls[-1] + 1 if falls.size else 0
        density, vgs = density[start:], self.vgs_grid[start:]
        if not density[0] <= id_w <= density[-1]:
            raise ValueError(f"{self}: ID/W {id_w:.3g} A/um outside {density[0]:.3g} to {density[-1]:.3g} "
                             f"at L {l} um, VDS {vds} V")
        return float(np.interp(math.log(id_w), np.log(density), vgs))


def load(device, corner, folder=BUILD):
    return Table.load(device, corner, folder)
