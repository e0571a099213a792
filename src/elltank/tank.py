"""Sizing of the tank spiral and its design files."""

import math
import tomllib
from pathlib import Path

from scipy.optimize import brentq

from . import spiral, spice
from .twoport import q_factor, zd_from_z, zse_from_z

TARGET_L = 1.0e-9
TARGET_FREQ = 5.2e9
ROUND = 0.1  # um, for the inner diameter

# Above the largest inner diameter, or where the differential self-resonance falls under
# SRF_MARGIN times the target frequency, L rises steeply with frequency and the target means
# little, so the sizing goes no further.
INNER_MAX = 2000.0  # um
SRF_MARGIN = 2.0


def corner_metals(stack):
    """The corners of the thick metals, with the stack file's own RPSQ at tt."""
    corners = dict(spiral.CORNERS)
    typical = {field: stack.conductors[name].rpsq if name in stack.conductors
               else getattr(corners["tt"], field) for name, field in spiral.LAYER_SHEETS.items()}
    corners["tt"] = spiral.Metals(**typical, temp=corners["tt"].temp)
    return corners


def differential_reactance(model, freq):
    return zd_from_z(model.z_matrix([freq])[0]).imag


def differential_l(model, freq):
    return differential_reactance(model, freq) / (2 * math.pi * freq)


def size(stack, target=TARGET_L, freq=TARGET_FREQ, turns=2, width=8.0, spacing=2.1,
         shape="octagon", metals=None, layers=spiral.DRAWN):
    """Inner diameter for the target differential inductance at freq, at the typical corner."""
    if not (target > 0 and math.isfinite(target)):
        raise spiral.GeometryError(f"target inductance {target} H must be positive")
    if not (freq > 0 and math.isfinite(freq)):
        raise spiral.GeometryError(f"target frequency {freq} Hz must be positive")
    metals = metals or corner_metals(stack)["tt"]
    least = spiral.minimum_inner(width, spacing, turns)
    spiral.Geometry(turns, width, spacing, least, shape)

    def geometry(inner):
        return spiral.Geometry(turns, width, spacing, round(inner / spiral.GRID) * spiral.GRID,
                               shape)

    def model(inner):
        return spiral.layered_model(geometry(inner), layers, stack, metals, freq)

    # the closed form keeps every step of the search to milliseconds
    def error(inner):
        g = spiral.Geometry(turns, width, spacing, round(inner / spiral.GRID) * spiral.GRID, shape)
        return differential_l(spiral.model(g, stack, metals, freq, spiral.CLOSED), freq) - target

    # largest spiral: inner diameter capped, differential self-resonance kept above SRF_MARGIN f
    def margin(inner):
        return differential_reactance(model(inner), SRF_MARGIN * freq)

    if margin(least) <= 0:
        raise spiral.GeometryError(
            f"no spiral of {turns} turns of {width:g} um at {spacing:g} um spacing keeps its "
            f"differential self-resonance above {SRF_MARGIN * freq / 1e9:g} GHz, "
            f"{SRF_MARGIN:g} times the target frequency")
    most = INNER_MAX
    if margin(most) <= 0:
        most = brentq(margin, least, most, xtol=1e-3)
        most = max(least, math.floor(most / ROUND) * ROUND)
    lowest = differential_l(model(least), freq)
    highest = differential_l(model(most), freq)
    if not lowest <= target <= highest:
        raise spiral.GeometryError(
            f"{target * 1e9:.4g} nH at {freq / 1e9:g} GHz cannot be drawn with {turns} turns of "
            f"{width:g} um at {spacing:g} um spacing: inductor3 reaches {lowest * 1e9:.4g} nH "
            f"(d = {least:g} um) to {highest * 1e9:.4g} nH (d = {most:g} um)")
    inner = brentq(error, least, most, xtol=1e-4)
    inner = min(most, max(least, round(inner / ROUND) * ROUND))
    return spiral.Geometry(turns, width, spacing, round(inner, 3), shape)


def params_text(g, header, target=TARGET_L, freq=TARGET_FREQ):
    return (f"# {header}\n"
            "[spiral]\n"
            f'shape = "{g.shape}"\n'
            f"turns = {g.turns}\n"
            f"width_um = {g.width!r}\n"
            f"spacing_um = {g.spacing!r}\n"
            f"inner_um = {g.inner!r}\n"
            "\n[target]\n"
            f"l_diff_nh = {target * 1e9!r}\n"
            f"freq_ghz = {freq / 1e9!r}\n")


def read_params(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        block = data["spiral"]
        if isinstance(block["turns"], bool) or not isinstance(block["turns"], int):
            raise spiral.GeometryError(f"{path}: turns = {block['turns']!r} is not a whole "
                                       "number")
        g = spiral.Geometry(block["turns"], float(block["width_um"]),
                            float(block["spacing_um"]), float(block["inner_um"]),
                            block.get("shape", "octagon"))
        freq = float(data.get("target", {}).get("freq_ghz", TARGET_FREQ / 1e9)) * 1e9
    except OSError as error:
        raise spiral.GeometryError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        if isinstance(error, spiral.GeometryError):
            raise
        raise spiral.GeometryError(f"{path}: not a spiral parameter file ({error})") from None
    return g, freq


def read_target(path):
    """Target differential inductance in H and its frequency in Hz of a parameter file."""
    path = Path(path)
    try:
        block = tomllib.loads(path.read_text()).get("target", {})
        return (float(block.get("l_diff_nh", TARGET_L * 1e9)) * 1e-9,
                float(block.get("freq_ghz", TARGET_FREQ / 1e9)) * 1e9)
    except OSError as error:
        raise spiral.GeometryError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, AttributeError, TypeError, ValueError) as error:
        raise spiral.GeometryError(f"{path}: not a spiral parameter file ({error})") from None


def write_design(folder, header, stack, target=TARGET_L, freq=TARGET_FREQ, **geometry):
    folder = Path(folder)
    g = size(stack, target, freq, **geometry)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.toml").write_text(params_text(g, header, target, freq))
    model = spiral.model(g, stack)
    (folder / "spiral.spice").write_text(spice.schematic(model, header))
    return g


def write_views(params, folder, header, stack):
    g, freq = read_params(params)
    model = spiral.model(g, stack, corner_metals(stack)["tt"], freq)
    return spice.write_tank_views(model, stack, folder, header)


def corner_table(g, stack, freq=TARGET_FREQ):
    rows = []
    for name, metals in corner_metals(stack).items():
        m = spiral.model(g, stack, metals, freq)
        z = m.z_matrix([freq])[0]
        zd = zd_from_z(z)
        rows.append(dict(corner=name, l_nh=m.l * 1e9, r_dc=m.r_dc, r=m.r,
                         l_diff_nh=zd.imag / (2 * math.pi * freq) * 1e9,
                         q_diff=q_factor(zd), q_se=q_factor(zse_from_z(z))))
    return rows
