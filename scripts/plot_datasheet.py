"""Draw the datasheet's curves from the runs that `make plot-data` and `make model-records` leave in build/."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
AC_DRIVE = 1e-9
SIZE = (5.2, 3.2)
DPI = 100
THD_PEAK = 500e-9
FULL_SCALE = {"tt": 1.0e-6, "slow": 0.9e-6, "fast": 1.1e-6}


class PlotError(Exception):
    """An input that a plot needs is missing or unreadable."""


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plain_numbers():
    from matplotlib.ticker import FormatStrFormatter
    return FormatStrFormatter("%g")


def read_csv(path, columns):
    """Rows of a record as dictionaries, with the named columns as floats."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise PlotError(f"{path} has no rows")
    for row in rows:
        for column in columns:
            try:
                row[column] = float(row[column])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: column {column} is missing or not a number") from None
    return rows


def table(path):
    try:
        return measure.read_wrdata(str(path))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def response(plt, sources, out):
    runs = sources.runs
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(runs / "trim" / "spec" / "trim" / corner / "trim_b.txt")
        for column, style in (("i(vbp)", "-"), ("i(vlp)", "--")):
            gain = 20 * np.log10(np.abs(data.columns[column]) / AC_DRIVE)
            label = f"{corner} {'band-pass' if column == 'i(vbp)' else 'low-pass'}"
            axis.semilogx(data.scale, gain, style, color=COLOURS[corner], label=label, linewidth=1)
    axis.set_xlim(10, 10e3)
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    save(plt, figure, out)


def code_of(data):
    bits = [data.columns[f"v(code{bit})"] > data.columns["v(rst_n)"].max() / 2 for bit in range(5, -1, -1)]
    return sum(bit.astype(int) << (5 - index) for index, bit in enumerate(bits))


def trim_waveform(plt, sources, out):
    runs = sources.runs
    data = table(runs / "trim" / "spec" / "trim" / "tt" / "trim_a.txt")
    time = data.scale * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, data.columns["v(xdut.rampf)"], color="black", linewidth=0.8, label="ramp (follower output)")
    top.plot(time, data.columns["v(xdut.vhi)"], color="tab:red", linewidth=0.8, label="vhi")
    top.set_ylabel("V")
    top.set_ylim(0, None)
    top.legend(fontsize=7, loc="upper right")
    top.grid(True, linewidth=0.3)
    bottom.step(time, code_of(data), where="post", color="black", linewidth=0.8, label="code")
    bottom.plot(time, data.columns["v(done)"] / data.columns["v(rst_n)"].max() * 63, color="tab:blue",
                linewidth=0.8, label="done")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ms)")
    bottom.set_ylim(-2, 66)
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(True, linewidth=0.3)
    save(plt, figure, out)


def noise(plt, sources, out):
    runs = sources.runs
    data = table(runs / "noise" / "spec" / "noise" / "tt" / "noise.txt")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(data.scale, data.real("onoise_spectrum") * 1e12, color="black", linewidth=1)
    axis.axvspan(100, 10e3, color="0.92")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("low-pass output noise (pA/√Hz)")
    axis.yaxis.set_major_formatter(plain_numbers())
    axis.yaxis.set_minor_formatter(plain_numbers())
    axis.grid(True, which="both", linewidth=0.3)
    save(plt, figure, out)


def temperature(plt, sources, out):
    records = sources.records
    rows = read_csv(records / "model_temperature.csv", ("temperature_c", "f0_bp_hz", "f0_lp_hz"))
    figure, axis = plt.subplots(figsize=SIZE)
    celsius = [row["temperature_c"] for row in rows]
    axis.plot(celsius, [row["f0_bp_hz"] for row in rows], "o-", color="black", markersize=3, label="band-pass peak")
    axis.plot(celsius, [row["f0_lp_hz"] for row in rows], "s--", color="tab:blue", markersize=3,
              label="low-pass −90°")
    axis.axhspan(950, 1050, color="0.92")
    axis.set_ylim(940, 1060)
    axis.set_xlabel("temperature (°C), trimmed at 27 °C")
    axis.set_ylabel("f0 (Hz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, out)


def thd(plt, sources, out):
    rows = read_csv(sources.records / "model_thd.csv", ("share_of_full_scale", "thd_pct"))
    circuit = read_csv(sources.runs / "thd" / "spec" / "values.csv", ("value",))
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted((row["share_of_full_scale"], row["thd_pct"]) for row in rows if row["corner"] == corner)
        if not points:
            raise PlotError(f"no THD rows at {corner}")
        share, value = zip(*points)
        axis.semilogy(share, np.maximum(value, 1e-6), "o-", color=COLOURS[corner], markersize=3,
                      label=f"{corner}, model")
        measured = [row["value"] for row in circuit if row["row"] == "thd" and row["where"] == corner]
        if len(measured) != 1:
            raise PlotError(f"the thd run holds {len(measured)} figures at {corner}")
        axis.semilogy([THD_PEAK / FULL_SCALE[corner]], measured, "D", color=COLOURS[corner], markersize=6,
                      fillstyle="none", label=f"{corner}, transistors")
    axis.axhline(1.0, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input peak / ibias")
    axis.set_ylabel("THD at the low-pass output (%)")
    axis.set_ylim(1e-6, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(plt, figure, out)


def mismatch(plt, sources, out):
    records = sources.records
    rows = read_csv(records / "model_mismatch.csv", ("f0_hz", "f0_untrimmed_hz"))
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(900, 1100.1, 4)
    axis.hist([row["f0_untrimmed_hz"] for row in rows], bins=bins, color="0.7", label="before trim (code 25)")
    axis.hist([row["f0_hz"] for row in rows], bins=bins, histtype="step", color="black", linewidth=1.2,
              label="after trim")
    axis.axvspan(950, 1050, color="tab:green", alpha=0.12)
    axis.set_xlabel("f0 (Hz)")
    axis.set_ylabel(f"samples of {len(rows)}")
    axis.legend(fontsize=7)
    save(plt, figure, out)


def save(plt, figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


PLOTS = {
    "response": (response, "datasheet_response.png"),
    "trim": (trim_waveform, "datasheet_trim.png"),
    "noise": (noise, "datasheet_noise.png"),
    "temperature": (temperature, "datasheet_temperature.png"),
    "thd": (thd, "datasheet_thd.png"),
    "mismatch": (mismatch, "datasheet_mismatch.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots",
                        help="folder of the signoff sim runs of make plot-data")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records",
                        help="folder of the model's records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown}")
    plt = pyplot()
    arguments.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in arguments.plots or PLOTS:
        draw, file_name = PLOTS[name]
        try:
            draw(plt, arguments, arguments.out / file_name)
        except PlotError as error:
            failed.append(f"{name}: {error}")
    for line in failed:
        print(f"plot failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
