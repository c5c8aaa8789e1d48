#!/usr/bin/env python3
"""Decimator bench: the RTL in Verilator against the Python sinc3 over fixed bitstreams, then the Icarus reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, sinc3  # noqa: E402

RTL = ROOT / "rtl/sinc3_decimator.sv"
HARNESS = ROOT / "tb/sinc3_tb.cpp"
RESET_TEST = ROOT / "tb/sinc3_reset_tb.sv"

# Word k's last bit is taken at clock 128 k + 128 after reset, and valid rises four clocks later, once the
# bit has passed the input register and the three integrators.
OUTPUT_DELAY = 4
FIRST_VALID = sinc3.first_full_word()

# loop model streams
ACCELERATIONS_G = (-4.0, -2.0, -0.5, 0.0, 0.7, 2.0, 4.0, 5.9)
CYCLES = 128 * 24
OVERLOAD_G = 8.0
OVERLOAD_CYCLES = 128 * 16
RECOVERY_CYCLES = 128 * 16


class LogError(ValueError):
    pass


def fail(message):
    print(f"decimator bench: {message}", file=sys.stderr)
    sys.exit(1)


def streams():
    """Fixed bitstreams by name, in the order they are played. Each starts with a reset from the state the
    last one left; the short one stops before the first valid word."""
    simulator = loop.Simulator(loop.Loop())
    _, trace = simulator.run(np.array(ACCELERATIONS_G), CYCLES)
    played = {f"loop_{accel:+.1f}g": trace["bit"][:, index] for index, accel in enumerate(ACCELERATIONS_G)}

    # +8 g and -8 g, then back to rest from where the overload left the loop
    overload = np.array([OVERLOAD_G, -OVERLOAD_G])
    state, held = simulator.run(overload, OVERLOAD_CYCLES)
    _, released = simulator.run(np.zeros(2), RECOVERY_CYCLES, state=state)
    for index, accel in enumerate(overload):
        played[f"overload_{accel:+.0f}g"] = np.concatenate([held["bit"][:, index], released["bit"][:, index]])

    played["ones"] = np.ones(128 * 12, dtype=bool)
    played["short"] = played["loop_+2.0g"][:300]
    played["zeros"] = np.zeros(128 * 12, dtype=bool)
    return played


def word_edge(index):
    return sinc3.DECIMATION * index + sinc3.FRAME_END + 1 + OUTPUT_DELAY


def expected_words(bits):
    """{clock after reset: word} for every full word that the stream's clocks reach."""
    words = sinc3.decimate(bits)
    return {word_edge(index): int(words[index]) for index in range(FIRST_VALID, words.size)
            if word_edge(index) <= len(bits)}


def read_log(text, lengths):
    """The testbench's log as {stream: {clock: word}}; each stream must close with its own clock count."""
    seen = {}
    ended = set()
    for line in text.splitlines():
        match = re.fullmatch(r"(\S+) (?:(\d+) (-?\d+)|end (\d+))", line)
        if match is None:
            raise LogError(f"unreadable line: {line!r}")
        name = match[1]
        if name not in lengths or name in ended:
            raise LogError(f"unexpected stream {name}")
        words = seen.setdefault(name, {})
        if match[4] is not None:
            if int(match[4]) != lengths[name]:
                raise LogError(f"{name} ran {match[4]} clocks of {lengths[name]}")
            ended.add(name)
            continue
        edge, word = int(match[2]), int(match[3])
        if edge in words or not 0 < edge <= lengths[name]:
            raise LogError(f"{name}: clock {edge} out of order")
        if not -(2**21) <= word < 2**21:
            raise LogError(f"{name}: word {word} is not 22 bits")
        words[edge] = word
    missing = set(lengths) - ended
    if missing:
        raise LogError(f"streams never finished: {', '.join(sorted(missing))}")
    return seen


def count_mismatches(expected, seen):
    """Clocks at which the words differ, a word is missing or valid rose where no word was due."""
    return sum(1 for edge in expected.keys() | seen.keys() if expected.get(edge) != seen.get(edge))


def early_valids(seen):
    return sum(1 for edge in seen if edge < word_edge(FIRST_VALID))


def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        fail(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        fail(f"the reset test printed {len(found)} lines '{name} = N'")
    return int(found[0])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "make", "g++", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # Verilator against the reference
    played = streams()
    (folder / "stimulus.txt").write_text(
        "".join(f"{name} {''.join('1' if bit else '0' for bit in bits)}\n" for name, bits in played.items()))
    run(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", "sinc3_decimator",
         "-Mdir", "obj", "-o", "sinc3_tb", str(RTL), str(HARNESS)], folder, "verilator")
    run(["obj/sinc3_tb", "stimulus.txt", "words.txt"], folder, "testbench")
    try:
        seen = read_log((folder / "words.txt").read_text(), {name: len(bits) for name, bits in played.items()})
    except (OSError, LogError) as error:
        fail(f"testbench log: {error}")

    mismatches = early = compared = 0
    for name, bits in played.items():
        expected = expected_words(bits)
        mismatches += count_mismatches(expected, seen[name])
        early += early_valids(seen[name])
        compared += len(expected)
    if compared == 0:
        fail("no stream reached a valid word")

    # Icarus reset test
    run(["iverilog", "-g2012", "-Wall", "-o", "reset.vvp", str(RTL), str(RESET_TEST)], folder, "iverilog")
    output = run(["vvp", "-n", "reset.vvp"], folder, "reset")
    unknowns = figure(output, "reset_unknowns")
    checks = figure(output, "reset_checks")
    if checks == 0:
        fail("the reset test checked no clock")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"words = {compared}")
    print(f"early_valid = {early}")
    print(f"mismatches = {mismatches}")
    print(f"reset_checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
