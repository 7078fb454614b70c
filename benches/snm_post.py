import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sram10t import rawfile  # noqa: E402
from sram10t.butterfly import Butterfly, lobes  # noqa: E402
from sram10t.worst import least  # noqa: E402

HALF_SELECTS = ("precharged", "wbl_low", "wblb_low")


def curves(path):
    """Every vector that the deck named, over all its sweeps."""
    found = {}
    for plot in rawfile.read(path):
        if not plot.name.startswith("DC transfer"):
            continue
        for name in plot.variables[1:]:
            if name in found:
                raise rawfile.RawFileError(f"{path}: {name} is written twice")
            found[name] = plot[name]
    return found


def butterfly(found, condition):
    def vector(sweep, node):
        return found[f"v({condition}_{sweep}_{node})"]

    return Butterfly.from_curves(vector("qsweep", "q"), vector("qsweep", "qb"), vector("qbsweep", "qb"), vector("qbsweep", "q"))


def main():
    found = curves(Path(os.environ["SIGNOFF_DIR"]) / "snm.raw")

    hold = lobes(butterfly(found, "hold"))
    print(f"hold_zero_mv = {hold.zero * 1e3:.2f}")
    print(f"hold_one_mv = {hold.one * 1e3:.2f}")
    print(f"hold_snm_mv = {hold.smaller * 1e3:.2f}")

    retention = lobes(butterfly(found, "retention"))
    print(f"retention_snm_mv = {retention.smaller * 1e3:.2f}")

    # Each half-select condition gives its smaller lobe, and the worst condition is the figure.
    parts = {condition: lobes(butterfly(found, condition)).smaller for condition in HALF_SELECTS}
    for condition, value in parts.items():
        print(f"hs_{condition}_mv = {value * 1e3:.2f}")
    print(f"hs_snm_mv = {least(parts)[1] * 1e3:.2f}")


if __name__ == "__main__":
    main()
