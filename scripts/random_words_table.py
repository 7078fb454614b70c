#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "macro_random.sp"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIGURES = ["bit_errors", "reads_measured", "t_access_ns", "cal_code", "cal_fail", "ready_ns"]
STOPS = ["Timestep too small", "simulation(s) aborted", "simulation interrupted"]


def deck_reads(deck=DECK):
    return int(re.search(r"^\.csparam reads=(\d+)", deck.read_text(), re.M).group(1))


def read_run(folder, reads):
    """One corner's figures, whether it reached its last read, and its verdict.

    The deck prints bit_errors only once every read was found, so a run without it ended early.
    A missing log or figure fails the corner.
    """
    row = {"reached": "no", "verdict": "FAIL", "note": ""}
    log = folder / "run.log"
    if not log.exists():
        row["note"] = "no run"
        return row
    text = log.read_text(errors="replace")
    row.update(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if "ready_ns" not in row:
        # The code of a calibration that never ended is only where it stood at the stop.
        row.pop("cal_code", None)
    stop = next((line.strip() for line in text.splitlines() if any(mark in line for mark in STOPS)), "")
    step = re.search(r"Timestep too small; time = (\S+),", stop)
    if step:
        stop = f"timestep too small at {float(step.group(1)) * 1e9:.1f} ns"

    if "bit_errors" in row:
        row["reached"] = "yes"
    else:
        row["note"] = stop or "ended before its last read"
        return row
    complete = all(name in row for name in FIGURES)
    if complete and int(row["bit_errors"]) == 0 and int(row["reads_measured"]) == reads \
            and int(row["cal_fail"]) == 0:
        row["verdict"] = "pass"
    else:
        missing = [name for name in FIGURES if name not in row]
        row["note"] = f"no {', '.join(missing)}" if missing else stop
    return row


def csv_text(rows, source):
    lines = [f"# Typed out by scripts/random_words_table.py from {source}.",
             "corner,reached_last_read," + ",".join(FIGURES) + ",verdict,note"]
    for corner, row in rows:
        values = [row["reached"]] + [row.get(name, "") for name in FIGURES] + [row["verdict"], row["note"]]
        lines.append(",".join([corner] + [value.replace(",", ";") for value in values]))
    return "\n".join(lines) + "\n"


def table_text(rows, reads, source):
    lines = ["## Results", "",
             f"Typed out by scripts/random_words_table.py from {source}, extracted array with the "
             f"schematic periphery, 0.8 V. Every run must reach its last read and measure all {reads} reads.",
             "",
             "| Corner | Reached last read | Bit errors | Reads measured | Access (ns) | Calibration code | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for corner, row in rows:
        cells = [corner, row["reached"]] + [row.get(name, "none") for name in
                                            ["bit_errors", "reads_measured", "t_access_ns", "cal_code"]]
        verdict = row["verdict"] + (f" ({row['note']})" if row["note"] else "")
        lines.append("| " + " | ".join(cells + [verdict]) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("csv", type=Path)
    parser.add_argument("doc", type=Path, help="its Results section is written anew")
    parser.add_argument("--revision", default="")
    arguments = parser.parse_args()

    reads = deck_reads()
    rows = []
    for corner in CORNERS:
        rows.append((corner, read_run(arguments.runs / "spec" / "macro_random" / corner, reads)))

    source = f"the macro_random runs in {arguments.runs}"
    if arguments.revision:
        source += f" at revision {arguments.revision}"
    arguments.csv.write_text(csv_text(rows, source))
    text = arguments.doc.read_text()
    head = text.split("## Results")[0].rstrip("\n")
    arguments.doc.write_text(head + "\n\n" + table_text(rows, reads, source))

    # SUMMARY
    failed = [corner for corner, row in rows if row["verdict"] != "pass"]
    for corner, row in rows:
        reached = "reached" if row["reached"] == "yes" else "not reached"
        note = f" ({row['note']})" if row["note"] else ""
        print(f"{corner}: {row['verdict']}{note}, last read {reached}, bit_errors {row.get('bit_errors', 'none')}")
    if failed:
        print(f"failed at {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
