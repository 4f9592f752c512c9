#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_leaves.py   power of each leaf with 10 MHz counts
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from nwr import model_decks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("ready", "bias_uw", "dac_uw", "input_uw", "amp_uw", "servo_uw", "comp_uw",
           "latch_uw", "delay_uw", "dac_supply_uw", "uw")


def read(path):
    with open(path) as handle:
        return handle.read()


def main():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"power_leaves: {error.args[0]} is not set", file=sys.stderr)
        return 1

    top = read(os.path.join(ROOT, "spice", "nwr_top.spice"))
    try:
        deck = model_decks.render(read(os.path.join(ROOT, "bench", "power_leaves.spice")),
                                  header, netlist, ROOT, model_decks.wire_loads(top),
                                  model_decks.top_blocks(top), model_decks.top_header(top))
    except ValueError as error:
        print(f"power_leaves: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(work, "power_leaves.spice"), "w") as handle:
        handle.write(deck)

    result = subprocess.run(["ngspice", "-b", "power_leaves.spice"], cwd=work,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(work, "power_leaves.log"), "w") as handle:
        handle.write(text)
    problems = model_decks.failures(text)
    if result.returncode != 0 or problems:
        print(f"power_leaves: ngspice failed ({result.returncode}): {problems[:3]}",
              file=sys.stderr)
        return 1
    try:
        found = model_decks.require(model_decks.figures(text), FIGURES, "power_leaves")
    except ValueError as error:
        print(f"power_leaves: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
