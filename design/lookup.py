"""Read the gm/ID tables that design/gmid.py writes, and interpolate them."""

import csv
import pathlib

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent / "tables"


class Device:
    def __init__(self, device, corner, length_um):
        path = TABLES / f"{device}_{corner}.csv"
        with path.open() as handle:
            rows = [r for r in csv.DictReader(line for line in handle if not line.startswith("#"))]
        rows = [r for r in rows if abs(float(r["l_um"]) - length_um) < 1e-6]
        if not rows:
            raise ValueError(f"no rows for L={length_um} um in {path}")
        self.length_um = length_um
        self.columns = {k: np.array([float(r[k]) for r in rows]) for k in rows[0]}
        # keep the monotonic side of gm/ID, from its peak into strong inversion
        peak = int(np.argmax(self.columns["gm_id"]))
        self.columns = {k: v[peak:] for k, v in self.columns.items()}

    def at_gm_id(self, gm_id):
        """Every column at the given gm/ID, interpolated on the falling side of the curve."""
        g = self.columns["gm_id"][::-1]
        return {k: float(np.interp(gm_id, g, v[::-1])) for k, v in self.columns.items()}

    def at_vgs(self, vgs):
        v = self.columns["vgs"]
        return {k: float(np.interp(vgs, v, c)) for k, c in self.columns.items()}

    def width_um(self, current_a, gm_id):
        return current_a * 1e6 / self.at_gm_id(gm_id)["id_per_w_ua_um"]
