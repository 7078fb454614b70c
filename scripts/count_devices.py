#!/usr/bin/env python3
"""Counts the kit transistors under a subcircuit, through every level of the hierarchy."""
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        logical = []
        for line in Path(path).read_text().splitlines():
            line = line.split(" $")[0]
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
        for line in logical:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                model = next((word for word in reversed(words) if "=" not in word), None)
                subcircuits[current].append(model.lower())
    return subcircuits


def count(name, subcircuits, memo):
    if name in memo:
        return memo[name]
    if name not in subcircuits:
        raise KeyError(f"subcircuit {name} is not defined")
    total = Counter()
    for model in subcircuits[name]:
        if model in KIT_DEVICES:
            total[model] += 1
        elif model == "cparasitic":
            continue
        else:
            total.update(count(model, subcircuits, memo))
    memo[name] = total
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("top")
    parser.add_argument("netlists", nargs="+")
    arguments = parser.parse_args()
    try:
        totals = count(arguments.top.lower(), read_subcircuits(arguments.netlists), {})
    except KeyError as error:
        sys.exit(str(error))
    for model, number in sorted(totals.items()):
        print(f"{model} = {number}")
    print(f"transistors = {sum(totals.values())}")


if __name__ == "__main__":
    main()
