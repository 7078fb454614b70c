"""List-scheduling model of a sign-off run: each bench's core-minutes and the wall time on N cores."""
import argparse
from collections import defaultdict

from sram10t.schedule import makespan, runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="the build folder of a whole sign-off run")
    parser.add_argument("--cores", type=int, nargs="+", default=[8, 4, 2])
    args = parser.parse_args()

    found = runs(args.build)
    per_bench = defaultdict(lambda: [0, 0.0])
    for _, seconds, bench in found:
        per_bench[bench][0] += 1
        per_bench[bench][1] += seconds
    for bench, (count, seconds) in sorted(per_bench.items(), key=lambda item: -item[1][1]):
        print(f"{bench}: {count} runs, {seconds / 60:.1f} core-minutes")
    print(f"all benches: {sum(seconds for _, seconds, _ in found) / 60:.1f} core-minutes")
    for cores in args.cores:
        print(f"{cores} cores: {makespan([seconds for _, seconds, _ in found], cores) / 60:.1f} minutes")


if __name__ == "__main__":
    main()
