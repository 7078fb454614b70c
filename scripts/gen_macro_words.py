#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sram10t import word_table  # noqa: E402

ADDRESSING_SEED = 1
RANDOM_SEED = 2


def function_text(name, operations):
    lines = [f"function automatic logic [20:0] {name}(input int index);", "    case (index)"]
    for index, (write, row, word) in enumerate(operations):
        lines.append(f"        {index}: return {{1'b{int(write)}, 4'd{row}, 16'h{word:04x}}};")
    lines += ["        default: return '0;", "    endcase", "endfunction"]
    return "\n".join(lines)


def include_text():
    addressing = word_table.addressing(ADDRESSING_SEED)
    random_case = word_table.random_case(RANDOM_SEED)
    return "\n".join([
        f"// Typed out by scripts/gen_macro_words.py (addressing seed {ADDRESSING_SEED}, "
        f"random-word seed {RANDOM_SEED}). Each entry is {{write, row, word}}.",
        f"localparam int ADDRESSING_OPS = {len(addressing)};",
        f"localparam int RANDOM_OPS = {len(random_case)};",
        "",
        function_text("addressing_op", addressing),
        "",
        function_text("random_op", random_case),
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path, nargs="?", default=Path("tb/macro_words.svh"))
    arguments = parser.parse_args()
    arguments.out.write_text(include_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
