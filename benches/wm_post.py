import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sram10t import rawfile  # noqa: E402
from sram10t.butterfly import Butterfly, write_margin  # noqa: E402


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "wm.raw"
    plots = rawfile.read(path)
    sweeps = [plot for plot in plots if plot.name.startswith("DC transfer")]
    if len(sweeps) != 2:
        raise rawfile.RawFileError(f"{path} holds {len(sweeps)} sweeps, not the two half-cell curves")
    by_q, by_qb = sweeps
    butterfly = Butterfly.from_curves(by_q["v(write_qsweep_q)"], by_q["v(write_qsweep_qb)"],
                                      by_qb["v(write_qbsweep_qb)"], by_qb["v(write_qbsweep_q)"])
    print(f"wm_mv = {write_margin(butterfly, 0) * 1e3:.2f}")

    print(f"note: the butterfly holds VDDC at {by_q['v(butterfly_vddc)'][0] * 1e3:.0f} mV, its lowest while WWL is up "
          f"in the deciding trial, where its assist sits at the kept code")

if __name__ == "__main__":
    main()
