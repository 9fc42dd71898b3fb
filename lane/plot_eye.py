"""Eye plot of a lane run"""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lane.measure import read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Fold the sampler data input of a lane run into an eye.")
    parser.add_argument("wave", help="wave.txt of a lane run")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--ui-ps", type=float, default=125.0)
    parser.add_argument("--start-ns", type=float, default=4.0)
    parser.add_argument("--title", default="Sampler data input, 43 um, tt, schematic")
    args = parser.parse_args()

    # Fold two unit intervals per trace, centred on the sampler clock
    table = read_table(args.wave, ["v(xrx.data)", "v(cka)"])
    time, data = table["time"], table["v(xrx.data)"]
    ui = args.ui_ps * 1e-12
    keep = time >= args.start_ns * 1e-9
    time, data, clock = time[keep], data[keep], table["v(cka)"][keep]
    level = 0.5 * (data.max() + data.min())
    edges = time[1:][(clock[1:] > level) & (clock[:-1] <= level)]
    phase = np.mod(edges[0], ui) if len(edges) else 0.0
    folded = np.mod(time - phase + ui, 2 * ui) - ui
    jumps = np.nonzero(np.diff(folded) < 0)[0] + 1

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    for segment_time, segment_data in zip(np.split(folded, jumps), np.split(data, jumps)):
        axes.plot(segment_time * 1e12, segment_data, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.axvline(0, color="tab:red", linewidth=0.8, label="sampler clock")
    axes.set_xlabel("time from sampler clock edge (ps)")
    axes.set_ylabel("volts")
    axes.set_title(args.title, fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_eye: wrote {args.output}")


if __name__ == "__main__":
    main()
