#!/usr/bin/env python3
"""Icarus bench of the trim register, checked against a model of the register in every cycle.

Under signoff the vectors and results stay in $SIGNOFF_DIR. Run by hand, they go to a temporary
folder that is removed afterwards.
"""

import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_register_bench.sv", ROOT / "rtl" / "trim_register.sv"]
CODES = ROOT / "trim" / "codes.spice"

SEED = 7
CYCLES = 3000

# times in ps
PERIOD = 20000
INPUT_DELAY = 2000
SAMPLE_AHEAD = 1500
# a release closer than this to a rising edge is a recovery or removal case, left to timing
RELEASE_GUARD = 1000
FLOATING = -2


class BenchError(Exception):
    pass


def typical_code():
    match = re.search(r"(?m)^\.param\s+trim_code_typical\s*=\s*(\d+)\s*$", CODES.read_text())
    if not match:
        raise BenchError(f"no trim_code_typical in {CODES}")
    return int(match[1])


class Stimulus:
    def __init__(self):
        self.events = []

    def drive(self, time, signal, value):
        self.events.append((time, signal, value))

    def sample(self, time):
        self.events.append((time, "s", 0))

    def clock(self, start, cycles):
        for cycle in range(cycles):
            self.drive(start + cycle * PERIOD, "c", 1)
            self.drive(start + cycle * PERIOD + PERIOD // 2, "c", 0)

    def ordered(self):
        events = sorted(self.events, key=lambda event: event[0])
        times = [event[0] for event in events]
        if len(set(times)) != len(times):
            raise BenchError("two stimulus events share a time, so their order would be the simulator's choice")
        return events


def reset_test(stimulus):
    """Reset from an undriven start, then again from an unknown code with the inputs floating."""
    # every input and the clock start as x
    stimulus.drive(1370, "r", 0)
    stimulus.sample(1570)
    stimulus.drive(5000, "c", 0)
    stimulus.clock(10000, 3)
    for cycle in range(3):
        stimulus.sample(10000 + cycle * PERIOD + 15000)

    # load an unknown code, then float the inputs and reset mid-cycle
    start = 10000 + 3 * PERIOD
    stimulus.drive(start - 4000, "l", 1)
    stimulus.drive(start - 3000, "r", 1)
    stimulus.clock(start, 2)
    stimulus.drive(start + 2 * PERIOD + 1000, "c", FLOATING)
    stimulus.drive(start + 2 * PERIOD + 2000, "l", FLOATING)
    stimulus.drive(start + 2 * PERIOD + 3000, "d", FLOATING)
    stimulus.drive(start + 2 * PERIOD + 7331, "r", 0)
    stimulus.sample(start + 2 * PERIOD + 7481)
    stimulus.sample(start + 3 * PERIOD + 5000)
    return start + 4 * PERIOD


def random_test(stimulus, start, generator):
    """Random loads, stretches with the strobe held low, and resets asserted and released at odd times."""
    stimulus.drive(start, "c", 0)
    stimulus.drive(start + 200, "l", 0)
    stimulus.drive(start + 400, "d", 0)
    first = start + PERIOD
    stimulus.drive(first - 3001, "r", 1)
    stimulus.clock(first, CYCLES)

    quiet = 0
    reset_free = first
    for cycle in range(CYCLES):
        edge = first + cycle * PERIOD
        if quiet:
            quiet -= 1
            load = 0
        elif generator.random() < 0.05:
            quiet = generator.randint(8, 40)
            load = 0
        else:
            load = int(generator.random() < 0.35)
        stimulus.drive(edge + INPUT_DELAY, "l", load)
        stimulus.drive(edge + INPUT_DELAY + 100, "d", generator.randrange(8))
        stimulus.sample(edge + PERIOD - SAMPLE_AHEAD)

        if edge >= reset_free and cycle < CYCLES - 4 and generator.random() < 0.04:
            assert_at = edge + 2 * generator.randint(150, PERIOD // 2 - 150) + 1
            release = assert_at + 2 * generator.randint(1, 3 * PERIOD // 2)
            nearest = first + round((release - first) / PERIOD) * PERIOD
            if abs(release - nearest) < RELEASE_GUARD:
                release = nearest + RELEASE_GUARD + 1
            stimulus.drive(assert_at, "r", 0)
            # checked before the next edge, so the reset alone changed the outputs
            stimulus.sample(assert_at + 150)
            stimulus.drive(release, "r", 1)
            reset_free = release + 2 * PERIOD


class Model:
    """The register as the design notes state it, with None for an unknown value."""

    def __init__(self, reset_code):
        self.reset_code = reset_code
        self.inputs = {"c": None, "r": None, "l": None, "d": None}
        self.code = None

    def apply(self, signal, value):
        known = value if value >= 0 else None
        before = self.inputs[signal]
        self.inputs[signal] = known
        if self.inputs["r"] == 0:
            self.code = self.reset_code
        elif self.inputs["r"] is None:
            self.code = None
        elif signal == "c" and before != known and before != 1 and known != 0:
            # 0 to 1 is an edge; 0 to x, x to 1 and x to z may be one
            if before == 0 and known == 1 and self.inputs["l"] == 1:
                self.code = self.inputs["d"]
            elif self.inputs["l"] != 0:
                self.code = None


def simulate(folder, events):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    vectors, results, program = folder / "vectors.txt", folder / "results.txt", folder / "trim_register_bench.vvp"
    lines, now = [], 0
    for time, signal, value in events:
        lines.append(f"{time - now} {signal} {value}")
        now = time
    vectors.write_text("\n".join(lines) + "\n")
    results.unlink(missing_ok=True)

    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *map(str, SOURCES)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors}", f"+results={results}"],
                         capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^(error|fatal)", run.stdout + run.stderr):
        raise BenchError(f"vvp failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    if not results.exists():
        raise BenchError("vvp wrote no results")
    return results.read_text().splitlines()


def compare(events, lines, reset_code):
    samples = [line.split() for line in lines]
    if not samples or samples[-1][0] != "end":
        raise BenchError("the results file has no end line, so the run stopped early")
    samples, told = samples[:-1], int(samples[-1][1])
    wanted = sum(signal == "s" for _, signal, _ in events)
    if told != wanted or len(samples) != wanted:
        raise BenchError(f"{len(samples)} samples came back of the {wanted} asked for")

    model, failures, unknown, index = Model(reset_code), 0, 0, 0
    for time, signal, value in events:
        if signal != "s":
            model.apply(signal, value)
            continue
        at, bits = samples[index]
        index += 1
        if int(at) != time or not re.fullmatch(r"[01xXzZ]{3}", bits):
            raise BenchError(f"unreadable sample '{at} {bits}' where time {time} was asked for")
        if model.code is None:
            raise BenchError(f"the stimulus samples at {time} ps where the model knows no code")
        unknown += sum(bit in "xXzZ" for bit in bits)
        if bits != format(model.code, "03b"):
            failures += 1
            if failures <= 10:
                print(f"mismatch at {time} ps: trim2..0 {bits}, model {model.code:03b}", file=sys.stderr)
    return wanted, failures, unknown


def main():
    reset_code = typical_code()
    generator = random.Random(SEED)
    stimulus = Stimulus()
    random_test(stimulus, reset_test(stimulus), generator)
    events = stimulus.ordered()

    given = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic-") as scratch:
        folder = Path(given) if given else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        lines = simulate(folder, events)
    checks, failures, unknown = compare(events, lines, reset_code)

    print(f"cycles = {CYCLES}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
