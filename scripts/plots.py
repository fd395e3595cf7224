import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hopvine import measure  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 5e-9


def lock_transient(run, out):
    """Phase error at the sampler inputs and the loop filter voltage of a settling run."""
    data = measure.read_wrdata(run / "settle.txt", ["v(ref)", "v(div)"])
    tuning = measure.read_wrdata(run / "tuning.txt", ["v(vp)", "v(vref)", "v(itune)"])
    level = 0.5 * max(data["v(ref)"])
    ref = measure.crossings(data["time"], data["v(ref)"], level, +1)
    div = measure.crossings(data["time"], data["v(div)"], level, +1)
    ref, div = ref[ref > FIRST_EDGE - PERIOD / 4], div[div > FIRST_EDGE - PERIOD / 4]
    errors = measure.phase_errors(ref, div, PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(len(errors)), np.array(errors) * 1e12, marker=".")
    top.axhspan(-20, 20, color="0.9")
    top.set_ylabel("phase error (ps)")
    cycles = (tuning["time"] - FIRST_EDGE) / PERIOD
    bottom.plot(cycles, (tuning["v(vp)"] - tuning["v(vref)"]) * 1e3)
    bottom.set_ylabel("vp - vref (mV)")
    bottom.set_xlabel("reference cycle")
    bottom.set_xlim(-1, len(errors))
    figure.suptitle("Settling run at tt (schematic, behavioural ring and divider)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    lock_transient(run / "settle", out / "lock_transient.png")


if __name__ == "__main__":
    main()
