#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py   Datasheet plots from a stage bench run
# ----------------------------------------------------------------------
"""Draws doc/plots/transfer_tt.png from the stage bench record of a run.

usage: python doc/plots.py [RUN_FOLDER [VDD]]   (default: the folder of `make stage`, 1.8 V)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.stage import analyse  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

DEFAULT = ROOT / "build/signoff/hebline.sim.stage/spec/stage/tt"


def main(argv):
    folder = Path(argv[0]) if argv else DEFAULT
    try:
        samples, result, _ = analyse(folder / "stage.dat", vdd=float(argv[1]) if len(argv) > 1 else 1.8)
    except MeasureError as error:
        sys.exit(f"plots.py: {error}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    vin = 1e3 * samples["vin"]
    for sign, marker in ((1, "o"), (-1, "s")):
        keep = result["sign"] == sign
        top.plot(vin[keep], 1e3 * result["residue"][keep], marker, ms=4, label=f"t = {sign:+d}")
    top.axhline(500, color="grey", lw=0.8)
    top.axhline(-500, color="grey", lw=0.8)
    top.set_ylabel("residue (mV)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(vin, 1024 * result["error"], "o", ms=4)
    bottom.set_xlabel("differential input (mV)")
    bottom.set_ylabel("error (LSB, 10 bit)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Stage transfer, extracted amp_core, tt, stage bench (gain {result['gain']:.3f})", fontsize=10)
    figure.tight_layout()
    out = ROOT / "doc/plots/transfer_tt.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
