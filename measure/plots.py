"""Small PNG plots for the datasheet; matplotlib is needed only here."""

import pathlib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

WIDTH_IN = 5.0
HEIGHT_IN = 3.5
DPI = 100           # 500 x 350 px


def _save(figure, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    # Drop the metadata so that a rerun with the same numbers gives the same file.
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def shmoo(passed, periods, supplies, path, title="Sequence bench, tt, 27 C"):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for (period, supply), good in passed.items():
        column, row = periods.index(period), supplies.index(supply)
        axes.add_patch(plt.Rectangle((column - 0.45, row - 0.45), 0.9, 0.9,
                                     color="#7fbf7f" if good else "#e08080"))
        axes.text(column, row, "pass" if good else "fail", ha="center", va="center", fontsize=8)
    axes.set_xlim(-0.5, len(periods) - 0.5)
    axes.set_ylim(-0.5, len(supplies) - 0.5)
    axes.set_xticks(range(len(periods)), [f"{period:g}" for period in periods])
    axes.set_yticks(range(len(supplies)), [f"{supply:.1f}" for supply in supplies])
    axes.set_xlabel("Clock period (ns)")
    axes.set_ylabel("Supply (V)")
    axes.set_title(title, fontsize=10)
    _save(figure, path)


def access(series, path):
    """series: {label: [(temperature, supply, access ns)]}, one line per label and supply."""
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    styles = [":", "--", "-"]
    colours = ["tab:blue", "tab:red", "tab:green"]
    for colour, (label, points) in zip(colours, series.items()):
        supplies = sorted({supply for _, supply, _ in points}, reverse=True)
        for style, supply in zip(styles, supplies):
            line = sorted((temperature, value) for temperature, level, value in points if level == supply)
            axes.plot([temperature for temperature, _ in line], [value for _, value in line], style,
                      color=colour, marker="o", markersize=3, label=f"{label}, {supply:g} V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Access time (ns)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    _save(figure, path)


def waveforms(times, traces, title, path, window=None, marks=(), origin=0.0):
    """traces: [(label, values)] in volts, over times in seconds, one panel each; times shown from origin."""
    figure, panels = plt.subplots(len(traces), 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN + 1.5))
    shown = [(time - origin) * 1e9 for time in times]
    for axes, (label, values) in zip(panels, traces):
        for name, trace in values:
            axes.plot(shown, trace, linewidth=0.8, label=name)
        for time, _ in marks:
            axes.axvline((time - origin) * 1e9, color="grey", linewidth=0.6, linestyle="--")
        axes.set_ylabel(label, fontsize=7, rotation=0, ha="right", va="center")
        axes.tick_params(labelsize=7)
        if len(values) > 1:
            axes.legend(fontsize=6, loc="right")
    for row, (time, text) in enumerate(marks):
        panels[0].text((time - origin) * 1e9 + 0.05, 0.55 - 0.3 * row, text,
                       transform=panels[0].get_xaxis_transform(), fontsize=6, ha="left", va="center")
    if window is not None:
        panels[-1].set_xlim((window[0] - origin) * 1e9, (window[1] - origin) * 1e9)
    panels[0].set_title(title, fontsize=9)
    panels[-1].set_xlabel("Time from the rising edge (ns)" if origin else "Time (ns)")
    _save(figure, path)


def butterflies(curves, path):
    """curves: {label: (q forced: (q, qb), qb forced: (q, qb))}."""
    figure, axes = plt.subplots(figsize=(HEIGHT_IN + 0.5, HEIGHT_IN + 0.5))
    colours = ["tab:blue", "tab:red", "tab:green"]
    for colour, (label, (first, second)) in zip(colours, curves.items()):
        axes.plot(first[0], first[1], color=colour, linewidth=0.9, label=label)
        axes.plot(second[0], second[1], color=colour, linewidth=0.9)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    _save(figure, path)
