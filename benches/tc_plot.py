"""Plot Vref(T) from the tc bench's curve (tc_curve.csv) as a small PNG.

usage: tc_plot.py CURVE.csv OUT.png
Reads the header line the tc bench writes (corner, supply, code) for the title;
fails on a missing or garbled file, or a sweep that is not -40..125 C in 5 C steps.
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import gotref_meas as gm  # noqa: E402


def main(src, out):
    with open(src) as f:
        head = f.readline().strip()
        if not head.startswith("# tc bench") or f.readline().strip() != "temp_c,vref_v":
            raise gm.BadDataError(f"{src}: not a tc bench curve")
        rows = [line.split(",") for line in f if line.strip()]
    try:
        t = np.array([float(r[0]) for r in rows])
        v = np.array([float(r[1]) for r in rows])
    except (ValueError, IndexError):
        raise gm.BadDataError(f"{src}: garbled row") from None
    gm.check_sweep(t)
    tc = gm.box_tc_ppm(t, v)
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    ax.plot(t, v * 1e3, "o-", ms=3, lw=1.2)
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("Vref (mV)")
    ax.set_title(f"Gotref Vref(T), schematic, {head[len('# tc bench, '):]}\n"
                 f"box method {tc:.1f} ppm/°C", fontsize=8)
    ax.grid(True, lw=0.4)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (gm.MeasureError, OSError) as e:
        sys.exit(f"tc_plot: {e}")
