#!/usr/bin/env python3
"""Draw one datasheet figure from the characterisation runs that sim/datasheet.mk keeps under build/characterisation."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = (("tt", "tt, 3.3 V, 27 C"), ("ss_cold", "ss_cold, 3.0 V, -40 C"), ("ff_hot", "ff_hot, 3.6 V, 85 C"))


def transfer(axes, folder):
    found = characterise.runs(folder, "frame")
    for corner, label in CORNERS:
        if corner not in found:
            raise MeasureError(f"{folder} holds no frame run at {corner}")
        currents, outputs = characterise.transfer(characterise.read(found[corner] / "run.log"))
        axes.semilogx(currents, outputs, "o-", markersize=3, label=label)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("out (V)")
    axes.set_title("transfer curve, one frame, extracted column", fontsize=10)
    axes.legend(fontsize=8)


def slope(axes, folder):
    found = {}
    for path in characterise.runs(folder, "slope").values():
        celsius = characterise.temperature(characterise.read(path / "run.log"))
        found[celsius] = measure.slope(path)["log_slope"]
    if len(found) < 2:
        raise MeasureError("the log slope against temperature needs two or more runs")
    temperatures = sorted(found)
    bands = ("1 to 3.16 nA", "3.16 to 10 nA", "10 to 31.6 nA", "31.6 to 100 nA")
    for index, band in enumerate(bands):
        axes.plot(temperatures, [found[celsius][index] for celsius in temperatures], "o-", markersize=4, label=band)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("log slope (mV/decade)")
    axes.set_title("log slope of each half decade, tt, 3.3 V, extracted column", fontsize=10)
    axes.legend(fontsize=8)


def settle(axes, folder):
    found = characterise.runs(folder, "settle")
    if list(found) != ["ss_cold"]:
        raise MeasureError(f"expected one settle run at ss_cold, found {sorted(found)}")
    path = found["ss_cold"]
    step = measure.one(measure.records(characterise.read(path / "run.log"), "step"), "step")
    table = measure.read_table(path / "settle.dat", 2)
    times = [row[0] for row in table]
    values = [row[1] for row in table]
    settled = measure.settle_time(times, values, step["start"], 1e-3, step["final"])
    shown = [(1e6 * (time - step["start"]), value) for time, value in zip(times, values) if time >= step["start"] - 1e-6]
    axes.plot([time for time, _ in shown], [value for _, value in shown], linewidth=1)
    axes.axhspan(step["final"] - 1e-3, step["final"] + 1e-3, color="tab:green", alpha=0.3, label="final value +- 1 mV")
    axes.axvline(1e6 * settled, color="tab:red", linewidth=0.8, label=f"settled after {1e6 * settled:.2f} us")
    axes.set_xlim(-1, 10)
    axes.set_xlabel("time after row select (us)")
    axes.set_ylabel("out (V)")
    axes.set_title("dark row to a row at 1 uA, ss_cold, extracted column", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")


def loop(figure, folder):
    found = characterise.runs(folder, "loop")
    if list(found) != ["tt"]:
        raise MeasureError(f"expected one loop run at tt, found {sorted(found)}")
    table = measure.read_table(found["tt"] / "loop.dat", 3)
    frequencies = [row[0] for row in table]
    gains = [complex(row[1], row[2]) for row in table]
    margin, unity, _ = measure.loop_figures(frequencies, gains)
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    magnitude, phase_axes = figure.subplots(2, 1, sharex=True)
    magnitude.semilogx(frequencies, [20 * math.log10(abs(gain)) for gain in gains], linewidth=1)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.axvline(unity, color="tab:red", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("buffer loop gain with 2 pF, tt, extracted layout", fontsize=10)
    phase_axes.semilogx(frequencies, phases, linewidth=1)
    phase_axes.axvline(unity, color="tab:red", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.5)
    phase_axes.annotate(f"phase margin {margin:.1f} deg at {unity / 1e6:.2f} MHz", xy=(unity, margin - 180),
                        xytext=(0.05, 0.15), textcoords="axes fraction", fontsize=8,
                        arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    phase_axes.plot([unity], [margin - 180], "o", color="tab:red", markersize=4)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)


def dark(axes, folder):
    found = {}
    for path in characterise.runs(folder, "dark_temperature").values():
        text = characterise.read(path / "run.log")
        found[characterise.temperature(text)] = measure.one(measure.records(text, "dark"), "dark")["out"]
    temperatures = sorted(found)
    axes.plot(temperatures, [found[celsius] for celsius in temperatures], "o-", markersize=4)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("dark out (V)")
    axes.set_title("dark output after 1 ms, tt, 3.3 V, extracted column", fontsize=10)


PLOTS = {"transfer": transfer, "slope": slope, "settle": settle, "loop": loop, "dark": dark}


def main(kind, folder, png_path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure = pyplot.figure(figsize=(6, 4), dpi=100)
    if kind == "loop":
        loop(figure, folder)
    else:
        axes = figure.add_subplot()
        PLOTS[kind](axes, folder)
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit(f"usage: plot_datasheet.py {{{','.join(PLOTS)}}} RUN_FOLDER PNG")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")
