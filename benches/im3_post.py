#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import read_raw, tone_amplitudes  # noqa: E402

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])


def amplitude(name, frequency):
    plot, = read_raw(folder / name)
    return tone_amplitudes(np.real(plot.scale), np.real(plot["iout"]), [frequency], 1e6, 4)[0]


product = amplitude("im3.raw", 2e6)
reference = amplitude("im3_reference.raw", 2e6)
print(f"im3_dbc = {20 * np.log10(product / reference):.2f}")
print(f"im3_product_na = {product * 1e9:.2f}")
