#!/usr/bin/env python3
"""One mismatch sample of the whole filter against the typical DC current gain."""

import re

import numpy as np

from compose import TYPICAL_HEADER, SimulationError, command, deck, inputs, run
from measure import f3db, gain_at, least_rejection, passband_deviation, read_raw

# the datasheet's typical DC current gain (tt, 1.2 V, 27 C, extracted core). A reference run on the
# kit's plain typical sections checks it in every sample, so a stale value or a gain slip that
# moves every sample alike still fails.
TYPICAL_DC_GAIN_DB = -6.34

AC_BODY = """vdd vdd 0 {vdd}
iin in_n in_p dc 0 ac 1

.control
op
let offset_ua = (i(vsensep) - i(vsensen)) / 2 * 1e6
print offset_ua
ac SWEEP
let iout = (i(vsensep) - i(vsensen)) / 2
write RAWFILE iout
.endc
"""

# the reference gives the DC gain alone, so three points from 1 kHz serve
SAMPLE_SWEEP = "dec 40 1k 200Meg"
REFERENCE_SWEEP = "dec 2 1k 10k"


class OffsetError(SimulationError):
    pass


def offset(log):
    """The differential output current at rest that the sample's deck printed, in uA."""
    found = re.findall(r"^offset_ua\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise OffsetError(f"expected one offset_ua line in the log, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise OffsetError(f"offset_ua {found[0]!r} is not a number") from None


def response(folder, name, header, cells, sweep):
    log = run(folder, name, deck(f"homodyne-pipe mismatch run {name}", header, cells,
                                 AC_BODY.replace("RAWFILE", f"{name}.raw").replace("SWEEP", sweep)))
    plot, = read_raw(folder / f"{name}.raw")
    return np.real(plot.scale), plot["iout"], log


def main():
    folder, header, cells = inputs()

    frequency, sample, log = response(folder, "sample", header, cells, SAMPLE_SWEEP)
    reference_frequency, reference, _ = response(folder, "reference", TYPICAL_HEADER, cells, REFERENCE_SWEEP)

    gain = gain_at(frequency, sample, 1e3)
    typical = gain_at(reference_frequency, reference, 1e3)
    rejection, _ = least_rejection(frequency, sample, 13e6, 100e6)
    print(f"dc_gain_shift_db = {gain - TYPICAL_DC_GAIN_DB:.4f}")
    print(f"typical_error_db = {typical - TYPICAL_DC_GAIN_DB:.4f}")
    print(f"rejection_db = {rejection:.3f}")
    print(f"dc_gain_db = {gain:.4f}")
    print(f"f3db_mhz = {f3db(frequency, sample) / 1e6:.4f}")
    print(f"passband_dev_db = {passband_deviation(frequency, sample, 1e5, 3.5e6):.4f}")

    # differential output current at rest, and referred to the input through the sample's dc gain
    output_offset = offset(log)
    print(f"offset_ua = {output_offset:.4f}")
    print(f"input_offset_ua = {output_offset / 10 ** (gain / 20):.4f}")


if __name__ == "__main__":
    command(main)
