"""Eye plot of a lane run"""
import argparse
import io

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from lane.measure import MeasureError, crossings, read_table  # noqa: E402

DATA = "v(xrx.data)"
CLOCK = "v(cka)"


def fold(time, data, clock, ui, start, level):
    """Traces of the data over one UI either side of every sampler clock edge after start, in seconds from the edge."""
    keep = time >= start
    time, data, clock = time[keep], data[keep], clock[keep]
    if len(time) < 2:
        raise MeasureError(f"the wave ends before {start:g} s")
    edges = crossings(time, clock, level)
    if len(edges) == 0:
        raise MeasureError(f"the sampler clock never crosses {level:g} V after {start:g} s")
    traces = []
    for edge in edges[(edges - ui >= time[0]) & (edges + ui <= time[-1])]:
        inside = (time >= edge - ui) & (time <= edge + ui)
        traces.append((time[inside] - edge, data[inside]))
    if not traces:
        raise MeasureError("no sampler clock edge has a UI of wave on either side")
    return traces


def write_png(figure, output):
    """Save a figure with a palette of 64 colours, which keeps a plot to a few tens of kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def plot(wave, output, title, ui_ps=125.0, start_ns=4.0, note=None):
    """Write the eye of the sampler data input of one lane run; returns the number of clock edges folded."""
    table = read_table(wave, [DATA, CLOCK])
    data = table[DATA]
    level = 0.5 * (float(data.max()) + float(data.min()))
    traces = fold(table["time"], data, table[CLOCK], ui_ps * 1e-12, start_ns * 1e-9, level)

    # Draw every trace against its own clock edge
    figure, axes = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    for time, values in traces:
        axes.plot(time * 1e12, values, color="tab:blue", linewidth=0.6, alpha=0.4)
    axes.axvline(0, color="tab:red", linewidth=0.8, label="sampler clock edge")
    axes.set_xlim(-ui_ps, ui_ps)
    axes.set_xlabel("time from sampler clock edge (ps)")
    axes.set_ylabel("sampler data input (V)")
    axes.set_title(title, fontsize=10)
    if note:
        axes.text(0.01, 0.02, note, transform=axes.transAxes, fontsize=8, va="bottom")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    write_png(figure, output)
    print(f"plot_eye: {len(traces)} clock edges folded, wrote {output}", flush=True)
    return len(traces)


def main():
    parser = argparse.ArgumentParser(description="Fold the sampler data input of a lane run into an eye.")
    parser.add_argument("wave", help="wave.txt of a lane run")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--ui-ps", type=float, default=125.0)
    parser.add_argument("--start-ns", type=float, default=4.0)
    parser.add_argument("--title", default="Sampler data input, 43 um, tt, schematic")
    parser.add_argument("--note", help="line of text at the foot of the plot")
    args = parser.parse_args()
    plot(args.wave, args.output, args.title, args.ui_ps, args.start_ns, args.note)


if __name__ == "__main__":
    main()
