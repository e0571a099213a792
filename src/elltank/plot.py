"""Q against frequency as PNG figures, drawn with matplotlib when it is installed."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spiral, table2, twoport
from .twoport import DIFFERENTIAL, SINGLE_ENDED

SIZE = (7.2, 4.5)  # inches
DPI = 100
POINTS = 400
TANK_SPAN = (0.1e9, 50e9)
Q_NAMES = {SINGLE_ENDED: "Qse", DIFFERENTIAL: "Qd"}
LINES = {SINGLE_ENDED: "--", DIFFERENTIAL: "-"}
MARKERS = {"measured": "x", "simulated": "+"}


class PlotError(RuntimeError):
    pass


@dataclass(frozen=True)
class Curve:
    name: str
    colour: str
    excitation: str
    freq: np.ndarray
    q: np.ndarray
    peak: tuple

    @property
    def label(self):
        freq, q = self.peak
        return f"{self.name} {Q_NAMES[self.excitation]}, peak {q:.2f} at {freq / 1e9:.2f} GHz"


@dataclass(frozen=True)
class Mark:
    label: str
    colour: str
    marker: str
    freq: float
    q: float


@dataclass(frozen=True)
class Chart:
    title: str
    span: tuple
    curves: tuple
    marks: tuple = ()


# what the figures show
def tank_chart(g, layers, stack, at):
    """Qse and Qd of the spiral at every corner, with the peaks that `elltank tank` reports."""
    freq = np.geomspace(*TANK_SPAN, POINTS)
    curves = []
    for k, (corner, metals) in enumerate(spiral.CORNERS.items()):
        model = spiral.layered_model(g, layers, stack, metals, at)
        sweep = twoport.TwoPort.from_model(model, freq)
        landmarks = twoport.model_landmarks(model)
        curves.append(Curve(corner, f"C{k}", SINGLE_ENDED, freq, sweep.q_se, landmarks.peak_se))
        curves.append(Curve(corner, f"C{k}", DIFFERENTIAL, freq, sweep.q_d, landmarks.peak_d))
    title = (f"{g.shape}, {g.turns} turns, w {g.width} um, s {g.spacing} um, d {g.inner} um, "
             f"{layers.winding} over {layers.underpass}, {stack.substrate_ohm_cm:g} ohm cm")
    return Chart(title, TANK_SPAN, tuple(curves))


def table2_chart(comparison):
    """The rebuilt Table 2 model against the peaks that the paper quotes."""
    freq = np.geomspace(*table2.SPAN, POINTS)
    curves, marks = [], []
    for k, (excitation, (fit, peak_freq, peak_q)) in enumerate(comparison.items()):
        colour = f"C{k}"
        curves.append(Curve("rebuild", colour, excitation, freq,
                            twoport.q_factor(table2.impedance(fit, freq)), (peak_freq, peak_q)))
        for how, q, quoted_freq in fit.quoted:
            marks.append(Mark(f"paper {Q_NAMES[excitation]} {how}, {q:g} at "
                              f"{quoted_freq / 1e9:g} GHz", colour, MARKERS[how], quoted_freq, q))
    title = (f"Table 2 rebuild, L {table2.L * 1e9:g} nH and r {table2.R:g} ohm "
             "with each excitation's C1, C2 and R1")
    return Chart(title, table2.SPAN, tuple(curves), tuple(marks))


# drawing
def _matplotlib():
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        from matplotlib.ticker import FuncFormatter
    except ImportError:
        raise PlotError("a plot needs matplotlib, the optional extra 'plot' "
                        "(pip install -e .[plot])") from None
    return Figure, FigureCanvasAgg, FuncFormatter


def check(path):
    """Refuse a plot file that cannot be written, before the sweeps are run."""
    path = Path(path)
    if path.suffix.lower() != ".png":
        raise PlotError(f"{path}: a plot is written as PNG, so its name must end in .png")
    if not path.parent.is_dir():
        raise PlotError(f"cannot write {path}: there is no folder {path.parent}")
    _matplotlib()
    return path


def write(chart, path, command):
    """Draw the chart into a PNG file whose metadata names the command."""
    path = check(path)
    Figure, FigureCanvasAgg, FuncFormatter = _matplotlib()
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    figure.subplots_adjust(left=0.08, right=0.98, top=0.93, bottom=0.15)

    for curve in chart.curves:
        axes.plot(curve.freq / 1e9, curve.q, LINES[curve.excitation], color=curve.colour,
                  linewidth=1.4, label=curve.label)
        axes.plot(curve.peak[0] / 1e9, curve.peak[1], "o", color=curve.colour, markersize=5)
    for mark in chart.marks:
        axes.plot(mark.freq / 1e9, mark.q, mark.marker, color=mark.colour, markersize=9,
                  markeredgewidth=1.8, label=mark.label)

    # Q turns negative above each self-resonance, so the axis stops at zero
    top = max([curve.peak[1] for curve in chart.curves] + [mark.q for mark in chart.marks])
    axes.set_xscale("log")
    axes.set_xlim(chart.span[0] / 1e9, chart.span[1] / 1e9)
    axes.set_ylim(0, 1.15 * top)
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.grid(True, which="major", color="0.85")
    axes.grid(True, which="minor", color="0.93")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Q = Im(Z) / Re(Z)")
    axes.set_title(chart.title, fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    figure.text(0.99, 0.01, command, ha="right", va="bottom", fontsize=7, color="0.4")

    try:
        figure.savefig(path, format="png",
                       metadata={"Title": chart.title, "Description": f"written by `{command}`"})
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error.strerror}") from None
    return path
