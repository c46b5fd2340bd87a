#!/usr/bin/env python3
import numpy as np

from compose import output
from measure import tone_amplitudes


def amplitude(name, frequency):
    time, current = output(name)
    return tone_amplitudes(time, np.real(current), [frequency], 1e6, 4)[0]


product = amplitude("im3.raw", 2e6)
reference = amplitude("im3_reference.raw", 2e6)
print(f"im3_dbc = {20 * np.log10(product / reference):.2f}")
print(f"im3_product_na = {product * 1e9:.2f}")
