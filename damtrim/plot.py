"""PNG of a step bench's record: python3 -m damtrim.plot step2 RUN_FOLDER OUT.png"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from damtrim import measure
from damtrim.post import read_scalars


def step(folder, out):
    t, vout, vin, vcm = measure.read_table(folder / "step.txt", ["time", "vout", "vin", "vcm"])
    t0 = read_scalars(folder / "step_t0.txt", ["t0"])["t0"]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot((t - t0) * 1e9, vout * 1e3, label="outp - outn")
    axis.plot((t - t0) * 1e9, 2 * vin * 1e3, "--", label="2 (inp - inn)")
    axis.plot((t - t0) * 1e9, (vcm - 0.45) * 1e3, label="output common mode - 0.45 V")
    axis.set_xlim(-100, 1000)
    axis.set_xlabel("time from the input step (ns)")
    axis.set_ylabel("mV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "step2":
        sys.exit("usage: python3 -m damtrim.plot step2 RUN_FOLDER OUT.png")
    step(Path(sys.argv[2]), sys.argv[3])
