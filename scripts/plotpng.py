"""Small PNG plots for the datasheet: one axes, several curves, linear or log axes."""

import math
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402

WIDTH_IN = 6.0
HEIGHT_IN = 3.6
DPI = 100


@dataclass
class Curve:
    x: object
    y: object
    label: str = ""
    style: str = "-"


def check_curve(curve, logx, logy):
    x = np.asarray(curve.x, dtype=float)
    y = np.asarray(curve.y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ValueError(f"curve {curve.label!r}: x and y must be equal vectors of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"curve {curve.label!r}: a value is not finite")
    if logx and np.any(x <= 0):
        raise ValueError(f"curve {curve.label!r}: log x needs positive x")
    if logy and np.any(y <= 0):
        raise ValueError(f"curve {curve.label!r}: log y needs positive y")
    return x, y


def save_plot(path, curves, *, xlabel, ylabel, title=None, logx=False, logy=False, xlim=None, ylim=None,
              note=None, engineering_x=False):
    """Writes curves on one axes to a PNG of WIDTH_IN by HEIGHT_IN inches at DPI."""
    if not curves:
        raise ValueError("no curves to plot")
    checked = [check_curve(curve, logx, logy) for curve in curves]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    try:
        for curve, (x, y) in zip(curves, checked):
            axes.plot(x, y, curve.style, label=curve.label or None, linewidth=1.2)
        if logx:
            axes.set_xscale("log")
        if logy:
            axes.set_yscale("log")
        if engineering_x:
            axes.xaxis.set_major_formatter(EngFormatter())
        if xlim is not None:
            axes.set_xlim(*xlim)
        if ylim is not None:
            axes.set_ylim(*ylim)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        if title:
            axes.set_title(title, fontsize=10)
        axes.grid(True, which="major", linewidth=0.5, alpha=0.6)
        if logx or logy:
            axes.grid(True, which="minor", linewidth=0.3, alpha=0.3)
        if any(curve.label for curve in curves):
            axes.legend(fontsize=8)
        if note:
            figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
        figure.tight_layout(rect=(0, 0.04 if note else 0, 1, 1))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=DPI)
    finally:
        plt.close(figure)
    return Path(path)


def decades(low, high):
    """Axis limits at whole decades around low and high."""
    return 10 ** math.floor(math.log10(low)), 10 ** math.ceil(math.log10(high))


def labelled(items):
    """LABEL=FOLDER arguments as (label, path) pairs, in order."""
    pairs = []
    for item in items:
        label, separator, folder = item.partition("=")
        if not separator or not label or not folder:
            raise ValueError(f"{item!r} is not LABEL=FOLDER")
        pairs.append((label, Path(folder)))
    return pairs
