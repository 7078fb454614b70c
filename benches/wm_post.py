import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sram10t import rawfile  # noqa: E402
from sram10t.butterfly import Butterfly, write_margin  # noqa: E402


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "wm.raw"
    plots = rawfile.read(path)
    sweeps = [plot for plot in plots if plot.name.startswith("DC transfer")]
    if len(sweeps) != 1:
        raise rawfile.RawFileError(f"{path} holds {len(sweeps)} sweeps, not the one that holds both half-cell curves")
    sweep = sweeps[0]
    # The sweep forces Q first and QB after it, and write_qb_forced marks the second curve.
    second = np.asarray(sweep["write_qb_forced"]) > 0.5
    q, qb = np.asarray(sweep["v(write_q)"]), np.asarray(sweep["v(write_qb)"])
    if second.all() or not second.any() or not second[np.argmax(second):].all():
        raise rawfile.RawFileError(f"{path}: the sweep does not force Q over its first part and QB over the rest")
    butterfly = Butterfly.from_curves(q[~second], qb[~second], qb[second], q[second])
    print(f"wm_mv = {write_margin(butterfly, 0) * 1e3:.2f}")

    # The low bitline with Q forced to 0, where the access device carries no current. Raw files
    # written before the deck saved it have no such vector and give no figure.
    if "v(butterfly_wbl)" in sweep:
        wbl = np.asarray(sweep["v(butterfly_wbl)"])[~second]
        print(f"wbl_mv = {wbl[0] * 1e3:.2f}")

    print(f"note: the butterfly holds VDDC at {sweep['v(butterfly_vddc)'][0] * 1e3:.0f} mV, its lowest while WWL is up "
          f"in the deciding trial, where its assist sits at the kept code")

if __name__ == "__main__":
    main()
