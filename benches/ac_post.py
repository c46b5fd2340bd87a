#!/usr/bin/env python3
import numpy as np

from compose import output
from measure import f3db, least_rejection, passband_deviation

frequency, response = output("ac.raw")

rejection, where = least_rejection(frequency, response, 13e6, 100e6)
print(f"f3db_mhz = {f3db(frequency, response) / 1e6:.4f}")
print(f"passband_dev_db = {passband_deviation(frequency, response, 1e5, 3.5e6):.4f}")
print(f"rejection_db = {rejection:.3f}")
print(f"dc_gain_db = {20 * np.log10(abs(response[0])):.4f}")
print(f"rejection_at_mhz = {where / 1e6:.2f}")
