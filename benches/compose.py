"""Decks for the command benches, built from the same pieces that the plain decks include."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# the kit's plain typical sections, with no mismatch
TYPICAL_HEADER = f"""* typical reference: tt, typ, 1.2 V, 27 C, no mismatch
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.option reltol=1e-4 rshunt=1e10 method=gear
.temp 27
.param vdd=1.2
.param skew=0
"""


class SimulationError(RuntimeError):
    pass


def without_includes(path):
    return "".join(line for line in path.read_text().splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def deck(title, header, cells, body, fixture=True):
    """A whole deck: the corner's header, the cells, the top level, the trim code and the fixture.

    Without the fixture the body instantiates the cells itself, as block benches do.
    """
    parts = [
        title,
        header,
        cells,
        without_includes(ROOT / "circuit" / "homodyne_pipe.spice"),
        (ROOT / "trim" / "codes.spice").read_text(),
        # the header's parameters again, so that a code given with --at outlasts the stored one
        "\n".join(line for line in header.splitlines() if line.lower().startswith(".param")),
        (ROOT / "benches" / "fixture.spice").read_text() if fixture else "",
        body,
        ".end",
    ]
    return "\n".join(parts) + "\n"


def run(folder, name, text):
    """Run one deck in its own folder and return its log; a failed run raises."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.I | re.M):
        raise SimulationError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; this command runs under signoff")
    return value


def raw_plot(name):
    """The one plot of a raw file that a deck wrote in its run folder."""
    from measure import read_raw

    plot, = read_raw(pathlib.Path(environment("SIGNOFF_DIR")) / name)
    return plot


def output(name, vector="iout"):
    """The scale and one vector of a raw file that a deck wrote in its run folder."""
    plot = raw_plot(name)
    return np.real(plot.scale), plot[vector]


def inputs():
    """The run folder, the corner's header and the cells that signoff hands a command bench."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    cells = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    return folder, header, cells


def command(main):
    """Run a command bench's main; a failed simulation ends it with a non-zero status."""
    try:
        main()
    except SimulationError as error:
        sys.exit(str(error))
