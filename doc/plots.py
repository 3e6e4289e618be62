import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from notis.curves import (CurveError, crossing, interpolate, mean_and_sigma, read_figures, read_limits,
                          read_samples, read_table)

LIMITS = ROOT / "signoff" / "notis.limits.toml"
DOC = ROOT / "doc"
SIZE = (6, 4)
DPI = 100
SHUTDOWN = "tab:red"
WARNING = "tab:orange"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    size = (DOC / name).stat().st_size
    print(f"doc/{name}: {size / 1000:.1f} kB")


# PTAT VOLTAGE AND TAPS

def plot_vptat_taps(runs):
    run = runs / "vptat_taps" / "spec" / "vptat_taps" / "tt"
    table = read_table(run / "vptat_taps.data")
    celsius = table["temperature"]
    vptat = table["vptat"]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(celsius, vptat, color="black", linewidth=1.8, label="VPTAT")
    axes.plot(celsius, table["tsh"], color=SHUTDOWN, label="TSH")
    axes.plot(celsius, table["tsl"], color=SHUTDOWN, linestyle="--", label="TSL")
    axes.plot(celsius, table["twh"], color=WARNING, label="TWH")
    axes.plot(celsius, table["twl"], color=WARNING, linestyle="--", label="TWL")

    # VPTAT against a rising tap, which the comparator selects while its flag is low
    for tap, color in (("tsh", SHUTDOWN), ("twh", WARNING)):
        difference = [ptat - level for ptat, level in zip(vptat, table[tap])]
        trip = crossing(celsius, difference, 0.0)
        volts = interpolate(celsius, vptat, trip)
        axes.axvline(trip, color=color, linewidth=0.8, linestyle=":")
        axes.plot([trip], [volts], marker="o", color=color)
        axes.annotate(f"{trip:.1f} C", (trip, volts), xytext=(-44, 10), textcoords="offset points", color=color)
        print(f"VPTAT crosses {tap.upper()} at {trip:.2f} C")

    axes.set_xlim(-40, 125)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=9)
    save(figure, "vptat_taps.png")


# TRIPS UNDER MISMATCH

def plot_trip_histogram(values, label):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    rows = (("warning_rise_mismatch", "Warning trip, rising (C)", WARNING),
            ("shutdown_rise_mismatch", "Shutdown trip, rising (C)", SHUTDOWN))
    for axes, (row, title, color) in zip(panels, rows):
        samples = read_samples(values, row)
        low, high = read_limits(LIMITS, row)
        mean, sigma = mean_and_sigma(samples)
        edges = [low + 0.5 * step for step in range(int(2 * (high - low)) + 1)]
        axes.hist(samples, bins=edges, color=color, edgecolor="black", linewidth=0.5)
        axes.axvline(low, color="black", linestyle="--", linewidth=0.8)
        axes.axvline(high, color="black", linestyle="--", linewidth=0.8)
        axes.set_xlim(low - 1, high + 1)
        axes.set_xlabel(title)
        axes.text(0.03, 0.97, f"{len(samples)} samples, {label}\nmean {mean:.2f} C\nsigma {sigma:.2f} C",
                  transform=axes.transAxes, va="top", fontsize=8)
        print(f"{row}: {len(samples)} samples, {min(samples):.2f} C to {max(samples):.2f} C, "
              f"mean {mean:.2f} C, sigma {sigma:.2f} C")
    panels[0].set_ylabel("Samples")
    panels[1].text(0.97, 0.6, "dashed: limits", transform=panels[1].transAxes, ha="right", fontsize=8)
    save(figure, "trip_histogram.png")


# START-UP AT THE SLOW CORNER

def plot_startup_slow(runs):
    run = runs / "startup_slow" / "spec" / "startup" / "slow"
    table = read_table(run / "startup.data")
    figures = read_figures(run / "run.log", ["vref_settle_us", "flags_valid_us"])
    micro = [time * 1e6 for time in table["time"]]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2])
    upper.plot(micro, table["v(vddi)"], color="black", label="VDD")
    upper.plot(micro, table["v(xdut.vref)"], color="tab:blue", label="VREF")
    upper.axvline(figures["vref_settle_us"], color="tab:blue", linestyle=":", linewidth=0.8)
    upper.annotate(f"within 1 %\nat {figures['vref_settle_us']:.1f} us", (figures["vref_settle_us"], 1.3),
                   xytext=(-4, 0), textcoords="offset points", ha="right", va="center", color="tab:blue",
                   fontsize=8)
    upper.set_ylabel("Voltage (V)")
    upper.legend(loc="lower right", fontsize=9)

    lower.plot(micro, table["v(shdn)"], color=SHUTDOWN, label="SHDN")
    lower.plot(micro, table["v(warn)"], color=WARNING, linestyle="--", label="WARN")
    lower.plot(micro, table["v(valid)"], color="tab:green", linestyle=":", label="VALID")
    lower.axvline(figures["flags_valid_us"], color="black", linestyle=":", linewidth=0.8)
    lower.annotate(f"valid at {figures['flags_valid_us']:.1f} us", (figures["flags_valid_us"], 1.0),
                   xytext=(4, 0), textcoords="offset points", fontsize=8)
    lower.set_ylim(-0.1, 1.8)
    lower.set_ylabel("Flag (V)")
    lower.set_xlabel("Time from the start of the supply ramp (us)")
    lower.legend(loc="center right", fontsize=9)

    for axes in (upper, lower):
        axes.axvline(50, color="black", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
    lower.annotate("limit", (50, 1.5), xytext=(4, 0), textcoords="offset points", fontsize=8)
    upper.set_xlim(0, micro[-1])
    save(figure, "startup_slow.png")


# LOOP GAIN AT THE TYPICAL CORNER

def plot_loop_gain(runs):
    run = runs / "loop" / "spec" / "loop" / "tt"
    table = read_table(run / "loop_gain.data")
    figures = read_figures(run / "run.log", ["crossover_hz", "phase_margin_deg"])
    frequency = table["frequency"]
    crossover = figures["crossover_hz"]
    margin = figures["phase_margin_deg"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.semilogx(frequency, table["loop_db"], color="black")
    upper.axhline(0, color="black", linewidth=0.8)
    upper.set_ylabel("Magnitude (dB)")

    lower.semilogx(frequency, table["loop_phase"], color="black")
    lower.axhline(-180, color="black", linewidth=0.8)
    lower.annotate("", xy=(crossover, margin - 180), xytext=(crossover, -180),
                   arrowprops={"arrowstyle": "<->", "color": "tab:blue"})
    lower.annotate(f"margin {margin:.1f} deg", (crossover, -180 + margin / 2), xytext=(-6, 0),
                   textcoords="offset points", ha="right", va="center", color="tab:blue", fontsize=9)
    lower.set_yticks(range(-540, 1, 90))
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")

    for axes in (upper, lower):
        axes.axvline(crossover, color="tab:blue", linestyle=":", linewidth=0.8)
        axes.grid(alpha=0.3, which="both")
    upper.annotate(f"{crossover / 1e3:.0f} kHz", (crossover, 0), xytext=(6, 6), textcoords="offset points",
                   color="tab:blue", fontsize=9)
    upper.set_xlim(frequency[0], frequency[-1])
    save(figure, "loop_gain.png")


# HOT POWER-UP AND SUPPLY DIPS

def plot_dip_hot(runs):
    run = runs / "dip" / "spec" / "dip" / "tt"
    table = read_table(run / "dip_hot.data")
    micro = [time * 1e6 for time in table["time"]]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 2])
    upper.plot(micro, table["v(vddi)"], color="black", label="VDD")
    upper.plot(micro, table["v(xdut.vref)"], color="tab:blue", label="VREF")
    upper.axhline(1.2, color="black", linestyle=":", linewidth=0.8)
    upper.set_ylabel("Voltage (V)")
    upper.legend(loc="lower right", fontsize=9)

    lower.plot(micro, table["v(shdn)"], color=SHUTDOWN, label="SHDN")
    lower.plot(micro, table["v(valid)"], color="tab:green", linestyle="--", label="VALID")
    lower.set_ylim(-0.1, 2.0)
    lower.set_ylabel("Output (V)")
    lower.set_xlabel("Time from the start of the supply ramp (us)")
    lower.legend(loc="lower right", fontsize=9)

    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.set_xlim(0, micro[-1])
    save(figure, "dip_hot.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("values", nargs="?", default="build/signoff/notis/spec/values.csv",
                        help="spec/values.csv of a run with the 30-sample trip rows")
    parser.add_argument("--label", default="seed 1", help="the mismatch draw that the values come from")
    parser.add_argument("--runs", default="build/plots", help="folder of the short runs")
    arguments = parser.parse_args(argv)
    runs = ROOT / arguments.runs
    try:
        plot_vptat_taps(runs)
        plot_trip_histogram(ROOT / arguments.values, arguments.label)
        plot_startup_slow(runs)
        plot_loop_gain(runs)
        plot_dip_hot(runs)
    except CurveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
