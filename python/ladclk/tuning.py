import argparse
import os
import sys

import numpy as np

from ladclk import measure
from ladclk.blocks import Setup, view_name
from ladclk.loop import ICP_TYPICAL, tuning_curve
from ladclk.spicerun import LoopError


def main():
    parser = argparse.ArgumentParser(description="tuning curves of the eight bands with real loads on CKV")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="PNG of the curves")
    args = parser.parse_args()
    os.environ["LADCLK_CORNER"] = args.corner
    try:
        setup = Setup()
        curves = {band: tuning_curve(setup, band, ICP_TYPICAL, 16) for band in range(8)}
    except (LoopError, measure.MeasurementError) as error:
        sys.exit(f"tuning: {error}")

    for band, (points, frequencies) in curves.items():
        for point, frequency in zip(points, frequencies):
            print(f"f_band{band}_{point:.3f}v_mhz = {frequency / 1e6:.2f}")
        print(f"span_band{band} = {frequencies[-1] / frequencies[0]:.4f}")
    for band in range(7):
        step = curves[band + 1][1][2] / curves[band][1][2]
        overlap = curves[band][1][-1] / curves[band + 1][1][0] - 1
        print(f"step_band{band}_to_{band + 1} = {step:.4f}")
        print(f"overlap_band{band}_to_{band + 1}_pct = {100 * overlap:.1f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        fig, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
        for band, (points, frequencies) in curves.items():
            axis.plot(points, frequencies / 1e6, "o-", ms=3, label=f"band {band}")
        for edge in (480, 720):
            axis.axhline(edge, color="grey", lw=0.6, ls="--")
        axis.set_xlabel("VCTRL (V)")
        axis.set_ylabel("CKOUT frequency (MHz)")
        axis.set_title(f"ladclk_vco tuning curves, {args.corner}, {view_name(setup)}")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, ncol=2)
        fig.tight_layout()
        fig.savefig(args.plot)


if __name__ == "__main__":
    main()
