#!/usr/bin/env python3
"""Model bench: the model's parameters from block runs at the corner, its -3 dB frequency against
the whole transistor filter's, and at 1.08 V its yield over mismatch."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from compose import command, deck, environment, inputs, run  # noqa: E402
from measure import MeasureError, RawError, f3db, gain_at, least_rejection, passband_deviation, read_raw  # noqa: E402
from model import blocks  # noqa: E402
from model.filter import (ModelError, dc_gain, integrated_noise, output_noise, pole_frequency, q,  # noqa: E402
                          response, w0, zero_frequency)

RESPONSE_HZ = np.logspace(3, np.log10(200e6), 241)
NOISE_HZ = np.logspace(5, np.log10(5e6), 121)
YIELD_VDD = 1.08
YIELD_SAMPLES = 2000
YIELD_SEED = 2000
MISMATCH_SEEDS = range(1, 17)

# the specification's rows that the yield counts
LIMITS = {
    "f3db_mhz": (4.6, 5.4),
    "passband_dev_db": (None, 1.0),
    "rejection_db": (25.0, None),
    "noise_na": (None, 40.0),
}
SPREAD = ("gm1", "gm3", "alpha", "k", "beta", "c1", "c2", "c3", "pole_conductance", "tap_resistance",
          "in_conductance", "gate_conductance")


def figures(frequency, values):
    rejection, _ = least_rejection(frequency, values, 13e6, 100e6)
    return {
        "f3db_mhz": f3db(frequency, values) / 1e6,
        "passband_dev_db": passband_deviation(frequency, values, 1e5, 3.5e6),
        "rejection_db": rejection,
        "dc_gain_db": gain_at(frequency, values, 1e3),
    }


def model_figures(halves, sources):
    result = figures(RESPONSE_HZ, response(halves, RESPONSE_HZ))
    result["noise_na"] = integrated_noise(NOISE_HZ, output_noise(halves, sources, NOISE_HZ)) * 1e9
    return result


def meets(result):
    for name, (low, high) in LIMITS.items():
        if low is not None and result[name] < low:
            return False
        if high is not None and result[name] > high:
            return False
    return True


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and another seed."""
    def section(match):
        name = match.group(2)
        if re.match(r"(mos|res|cap|hbt)_\w+$", name) and not name.endswith("_mismatch"):
            name += "_mismatch"
        return match.group(1) + name

    text = re.sub(r"^(\.lib\s+\S+\s+)(\S+)\s*$", section, header, flags=re.M | re.I)
    if "_mismatch" not in text:
        raise ModelError("the corner's header names no model section to draw mismatch from")
    text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if not count:
        text += f"\n.option seed={seed}\n"
    return text


def block_run(folder, name, header, cells, levels, operating):
    run(folder, name, deck(f"homodyne-pipe model blocks {name}", header, cells,
                           blocks.block_body(levels, operating), fixture=False))
    plot, = read_raw(folder / "blocks.raw")
    (folder / "blocks.raw").rename(folder / f"{name}.raw")
    return blocks.halves(plot, levels, operating)


def spreads(nominal, drawn):
    """Relative sigma of each parameter over the drawn blocks, both halves pooled."""
    result = {}
    for name in SPREAD:
        # a parameter that is zero at nominal has no relative spread
        deviations = [getattr(half, name) / getattr(reference, name) - 1 if getattr(reference, name) else 0.0
                      for sample in drawn for half, reference in zip(sample, nominal)]
        result[name] = float(np.std(deviations, ddof=1))
    return result


def yield_samples(nominal, sigma, sources, count=YIELD_SAMPLES, seed=YIELD_SEED):
    """Each sample draws both halves' parameters independently; the trim code stays as stored."""
    generator = np.random.default_rng(seed)
    results = []
    for _ in range(count):
        halves = [half.scaled({name: 1 + sigma[name] * generator.standard_normal() for name in SPREAD})
                  for half in nominal]
        try:
            results.append(model_figures(halves, sources))
        except (MeasureError, ModelError):
            # a sample whose response has no -3 dB point or no band misses its rows
            results.append(None)
    return results


def main():
    folder, header, cells = inputs()
    temperature = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    found = blocks.devices(cells)
    log = run(folder, "filter", deck("homodyne-pipe model, whole filter", header, cells, blocks.filter_body(found)))
    levels, operating = blocks.rest(log, found)
    plot, = read_raw(folder / "filter.raw")
    transistor = figures(np.real(plot.scale), plot["iout"])

    nominal = block_run(folder, "blocks_nominal", header, cells, levels, operating)
    sources = blocks.noise_sources(levels, operating, temperature)
    model = model_figures(nominal, sources)

    positive = nominal[0]
    for field, value in vars(positive).items():
        print(f"half_p_{field} = {value:.6g}")
    print(f"w0_mhz = {w0(positive) / (2 * np.pi * 1e6):.4f}")
    print(f"q = {q(positive):.4f}")
    print(f"zero_mhz = {zero_frequency(positive) / 1e6:.4f}")
    print(f"pole_mhz = {pole_frequency(positive) / 1e6:.4f}")
    print(f"dc_gain_model = {dc_gain(positive):.4f}")
    for name, value in model.items():
        print(f"model_{name} = {value:.4f}")
    for name, value in transistor.items():
        print(f"transistor_{name} = {value:.4f}")
    error = 100 * abs(model["f3db_mhz"] - transistor["f3db_mhz"]) / transistor["f3db_mhz"]
    print(f"f3db_error_pct = {error:.3f}")

    if abs(vdd - YIELD_VDD) > 1e-6:
        return
    drawn = [block_run(folder, f"blocks_seed_{seed}", mismatch_header(header, seed), cells, levels, operating) for seed in MISMATCH_SEEDS]
    sigma = spreads(nominal, drawn)
    for name, value in sigma.items():
        print(f"sigma_{name}_pct = {100 * value:.4f}")
    results = yield_samples(nominal, sigma, sources)
    passed = sum(1 for result in results if result is not None and meets(result))
    for name in LIMITS:
        values = [result[name] for result in results if result is not None]
        print(f"sample_{name}_min = {min(values):.4f}")
        print(f"sample_{name}_max = {max(values):.4f}")
    print(f"samples = {len(results)}")
    print(f"yield_pct = {100 * passed / len(results):.2f}")


if __name__ == "__main__":
    try:
        command(main)
    except (ModelError, MeasureError, RawError) as error:
        sys.exit(f"model: {error}")
