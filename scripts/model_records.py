#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "model" / "records_tb.sv", ROOT / "rtl" / "sram10t_model.sv"]
PARAMS = ROOT / "doc" / "model"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RECORDS = ["drift", "boundary", "leakage", "failure"]


def run_record(image, params, record, dies):
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+record={record}", f"+dies={dies}"],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    header = [line for line in lines if line.startswith("record,")]
    rows = [line for line in lines if line.startswith("row,")]
    if result.returncode != 0 or len(header) != 1 or not rows:
        raise RuntimeError(f"{record} at {params.stem}: exit {result.returncode}\n{result.stdout[-2000:]}{result.stderr}")
    return header[0].split(",", 1)[1], [row.split(",", 1)[1] for row in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dies", type=int, default=200)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model")
    arguments = parser.parse_args()

    build = ROOT / "build" / "model_records"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "records.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(source) for source in SOURCES], check=True)

    # Every record is run at every corner, and a record that fails at one corner is written down
    # in its file and fails the target, while the others are still kept.
    failed = []
    for record in RECORDS:
        lines, columns = [], None
        for corner in CORNERS:
            params = PARAMS / f"params_{corner}.txt"
            try:
                header, rows = run_record(image, params, record, arguments.dies)
            except (RuntimeError, OSError) as error:
                failed.append(f"{record} at {corner}")
                lines.append(f"# {corner}: failed: {str(error).splitlines()[0]}")
                continue
            columns = columns or header
            if header != columns:
                raise RuntimeError(f"{record}: the columns changed at {corner}")
            lines += [f"{corner},{row}" for row in rows]
        text = (f"# Typed out by scripts/model_records.py from the model (rtl/sram10t_model.sv) with the parameter\n"
                f"# files doc/model/params_CORNER.txt, {arguments.dies} dies where dies are drawn.\n")
        text += f"corner,{columns or 'no corner ran'}\n" + "\n".join(lines) + "\n"
        (arguments.out / f"{record}.csv").write_text(text)

    if failed:
        print("failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
