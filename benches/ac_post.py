#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import f3db, least_rejection, passband_deviation, read_raw  # noqa: E402

plot, = read_raw(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "ac.raw")
frequency = np.real(plot.scale)
response = plot["iout"]

rejection, where = least_rejection(frequency, response, 13e6, 100e6)
print(f"f3db_mhz = {f3db(frequency, response) / 1e6:.4f}")
print(f"passband_dev_db = {passband_deviation(frequency, response, 1e5, 3.5e6):.4f}")
print(f"rejection_db = {rejection:.3f}")
print(f"dc_gain_db = {20 * np.log10(abs(response[0])):.4f}")
print(f"rejection_at_mhz = {where / 1e6:.2f}")
