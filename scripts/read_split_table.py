#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = ["split_min_mv", "split_mean_mv", "split_sigma_mv", "split_max_mv", "sae_delay_ns"]


def read_run(folder):
    """Figures and the least split's place from one run's post log. A missing figure fails."""
    text = (folder / "post.log").read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    place = re.search(r"^least split at (.+)$", text, re.M)
    missing = [name for name in FIGURES if name not in found]
    if missing or not place:
        raise ValueError(f"{folder}: no {', '.join(missing) or 'least split place'}")
    return place.group(1), [float(found[name]) for name in FIGURES]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("table", type=Path)
    parser.add_argument("--revision", default="")
    arguments = parser.parse_args()

    folders = sorted((arguments.runs / "spec" / "read_split").glob("*_sample_*"),
                     key=lambda path: (path.name.rsplit("_sample_", 1)[0], int(path.name.rsplit("_", 1)[1])))
    if not folders:
        print(f"no read_split samples under {arguments.runs}", file=sys.stderr)
        return 1

    rows, least = [], {}
    for folder in folders:
        corner, sample = folder.name.rsplit("_sample_", 1)
        place, values = read_run(folder)
        rows.append(",".join([corner, sample, place] + [f"{value:g}" for value in values]))
        least.setdefault(corner, []).append(values[0])

    text = (f"# Typed out by scripts/read_split_table.py from the read_split runs in {arguments.runs}"
            f"{', revision ' + arguments.revision if arguments.revision else ''}.\n"
            f"corner,sample,least_at,{','.join(FIGURES)}\n" + "\n".join(rows) + "\n")
    arguments.table.write_text(text)

    # SUMMARY
    for corner, values in least.items():
        print(f"{corner}: {len(values)} samples, least split mean {statistics.mean(values):.1f} mV, "
              f"sigma {statistics.stdev(values):.1f} mV, least {min(values):.1f} mV "
              f"(sample {values.index(min(values)) + 1})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
