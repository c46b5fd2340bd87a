#!/usr/bin/env python3
"""Search a trim code at each crossing of crossings/crossings.toml, run the short benches there
with that code and write the results to build/crossings/table.md."""

import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

from store import StoreError, printed, searched  # noqa: E402

CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

# hp_impedance holds no trim capacitor, and signoff refuses a parameter that a deck never uses.
# The operating bench probes devices by name, so it alone runs on the schematic.
CODED_BENCHES = ["ac", "thd"]
SCHEMATIC_BENCHES = ["operating"]
PLAIN_BENCHES = ["hp_impedance"]

# column, bench, figure, format
COLUMNS = [
    ("f3db, MHz", "ac", "f3db_mhz", "{:.3f}"),
    ("passband, dB", "ac", "passband_dev_db", "{:.2f}"),
    ("rejection, dB", "ac", "rejection_db", "{:.1f}"),
    ("THD, dBc", "thd", "thd_dbc", "{:.1f}"),
    ("hp impedance, ohm", "hp_impedance", "hp_impedance_ohm", "{:.0f}"),
    ("dc gain, dB", "ac", "dc_gain_db", "{:.2f}"),
    ("least margin, V", "operating", "least_margin_v", "{:.3f}"),
    ("m1 margin, V", "operating", "m1_margin_v", "{:.3f}"),
    ("m3 margin, V", "operating", "m3_margin_v", "{:.3f}"),
    ("gate source margin, V", "operating", "source_gate_margin_v", "{:.3f}"),
    ("out margin, V", "operating", "out_margin_v", "{:.3f}"),
]

# further settings for signoff sim, such as --schematic
EXTRA = sys.argv[1:]


def sim(benches, corners, folder, at=(), extra=()):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", "3",
               "--out", str(folder.relative_to(ROOT)), *EXTRA, *extra]
    for setting in at:
        command += ["--at", setting]
    print("$ " + " ".join(command), flush=True)
    # a missed row also ends signoff sim with status 1, so every figure is checked below instead
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode not in (0, 1) or "SIGNOFF ERROR" in result.stdout + result.stderr:
        sys.exit("crossings: signoff could not read the configuration or the settings")
    return result.stdout


def missed_rows(output):
    return sorted({match.group(1) for match in
                   re.finditer(r"^row (\w+), (?:missed|not measured)", output, re.M)})


def main():
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    names = [corner["name"] for corner in corners]

    try:
        codes = searched(sim(["trim"], names, OUT / "trim"), names)
    except StoreError as error:
        sys.exit(f"crossings: {error}")

    lines = [
        "| crossing | MOS | passives | vdd, V | temp, C | code | search f3db, MHz | "
        + " | ".join(column for column, *_ in COLUMNS) + " | rows missed |",
        "|" + "---|" * (8 + len(COLUMNS)),
    ]
    failures = 0
    for corner in corners:
        name, temp = corner["name"], corner["temp"]
        code, search_mhz = codes[name]
        output = sim(CODED_BENCHES, [name], OUT / name / "coded", [f"temp={temp}", f"trim_code={code}"])
        output += sim(SCHEMATIC_BENCHES, [name], OUT / name / "schematic", [f"temp={temp}", f"trim_code={code}"],
                      ["--schematic"])
        output += sim(PLAIN_BENCHES, [name], OUT / name / "plain", [f"temp={temp}"])
        figures = {bench: values for bench, where, _, values, _ in printed(output) if where == name}

        cells = []
        for _, bench, figure, form in COLUMNS:
            try:
                cells.append(form.format(float(figures[bench][figure])))
            except (KeyError, ValueError):
                cells.append("no value")
                failures += 1
        lines.append(f"| {name} | {corner['process']} | {corner['res']} | {corner['vdd']} | {temp} | {code} | "
                     f"{search_mhz:.3f} | " + " | ".join(cells) + f" | {', '.join(missed_rows(output)) or 'none'} |")

    table = "\n".join(lines) + "\n"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "table.md").write_text(table)
    print()
    print(table)
    print(f"written to {(OUT / 'table.md').relative_to(ROOT)}")
    if failures:
        sys.exit(f"crossings: {failures} figures gave no value")


if __name__ == "__main__":
    main()
