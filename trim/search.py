#!/usr/bin/env python3
"""Trim search: the 3-bit code whose -3 dB frequency is nearest 5.0 MHz at 1.2 V and 27 C."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from compose import SimulationError, command, deck, inputs, run  # noqa: E402
from measure import MeasureError, RawError, f3db, read_raw  # noqa: E402

TARGET_HZ = 5.0e6
CODES = range(8)
SEARCH_TEMP = 27
SEARCH_VDD = 1.2

# the stored code is echoed before the first alterparam, so that it comes through the same
# mapping of skew as in every plain deck
START = """vdd vdd 0 {vdd}
iin in_n in_p dc 0 ac 1
vstoredcode storedcode 0 {trim_code}
rstoredcode storedcode 0 1meg

.control
let stored = @vstoredcode[dc]
echo "stored_code = $&stored"
"""

SWEEP = """alterparam trim_code = CODE
reset
ac dec 40 10k 200Meg
let iout = (i(vsensep) - i(vsensen)) / 2
write code_CODE.raw iout
"""


class TrimError(ValueError):
    pass


def nearest_code(frequencies, target=TARGET_HZ):
    """The code (index) whose frequency is nearest the target; a tie goes to the lower code."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise TrimError("no frequencies to pick from")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError(f"frequencies must be positive and finite: {values.tolist()}")
    return int(np.argmin(np.abs(values - target)))


def stored_code(log):
    """The stored code that the search deck echoed before its first alterparam."""
    found = re.findall(r"^stored_code = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise TrimError(f"expected one stored_code line in the log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"stored_code {found[0]!r} is not a number") from None
    if value not in range(8):
        raise TrimError(f"stored_code {found[0]} is not a code from 0 to 7")
    return int(value)


def search_header(header):
    """The corner's header with the search's temperature and supply in place of the corner's."""
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {SEARCH_TEMP}"),
                          (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={SEARCH_VDD}")):
        header, count = re.subn(pattern, line, header, flags=re.M | re.I)
        if count != 1:
            raise SimulationError(f"the corner's header holds {count} lines matching {pattern!r}, expected one")
    return header


def main():
    folder, header, cells = inputs()

    # every code in one run, so that a mismatch sample stays the same across the codes
    body = "\n".join([START] + [SWEEP.replace("CODE", str(code)) for code in CODES] + [".endc"])
    log = run(folder, "search", deck("homodyne-pipe trim search", search_header(header), cells, body))
    stored = stored_code(log)

    frequencies = []
    for code in CODES:
        plot, = read_raw(folder / f"code_{code}.raw")
        frequencies.append(f3db(np.real(plot.scale), plot["iout"]))
    code = nearest_code(frequencies)

    print(f"trim_code = {code}")
    print(f"f3db_mhz = {frequencies[code] / 1e6:.4f}")
    print(f"code_error = {abs(code - stored)}")
    print(f"stored_code = {stored}")
    print(f"f3db_code0_mhz = {frequencies[0] / 1e6:.4f}")
    print(f"f3db_code7_mhz = {frequencies[-1] / 1e6:.4f}")


if __name__ == "__main__":
    try:
        command(main)
    except (TrimError, MeasureError, RawError, OSError) as error:
        sys.exit(f"trim search: {error}")
