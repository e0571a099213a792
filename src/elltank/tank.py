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


def differential_l(model, freq):
    return zd_from_z(model.z_matrix([freq])[0]).imag / (2 * math.pi * freq)


def size(stack, target=TARGET_L, freq=TARGET_FREQ, turns=2, width=8.0, spacing=2.1,
         shape="octagon", metals=None):
    """Inner diameter for the target differential inductance at freq, at the typical corner."""
    if not target > 0:
        raise spiral.GeometryError(f"target inductance {target} H must be positive")
    metals = metals or spiral.CORNERS["tt"]
    least = spiral.minimum_inner(width, spacing, turns)

    # the closed form keeps every step of the search to milliseconds
    def error(inner):
        g = spiral.Geometry(turns, width, spacing, round(inner / spiral.GRID) * spiral.GRID, shape)
        return differential_l(spiral.model(g, stack, metals, freq, spiral.CLOSED), freq) - target

    high = least
    while error(high) < 0:
        high *= 1.5
        if high > 2000:
            raise spiral.GeometryError(f"{target * 1e9:.3g} nH needs an inner diameter above 2 mm")
    if error(least) > 0:
        raise spiral.GeometryError(f"{target * 1e9:.3g} nH is below the smallest drawable spiral "
                                   f"of {turns} turns (d = {least} um)")
    inner = brentq(error, least, high, xtol=1e-4)
    inner = max(least, round(inner / ROUND) * ROUND)
    return spiral.Geometry(turns, width, spacing, round(inner, 3), shape)


def params_text(g, command, target=TARGET_L, freq=TARGET_FREQ):
    return (f"# written by `{command}`\n"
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
        g = spiral.Geometry(int(block["turns"]), float(block["width_um"]),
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


def write_design(folder, command, stack):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    g = size(stack)
    (folder / "params.toml").write_text(params_text(g, command))
    model = spiral.model(g, stack)
    (folder / "spiral.spice").write_text(spice.schematic(model, f"written by `{command}`"))
    return g


def write_views(params, folder, command, stack):
    g, freq = read_params(params)
    model = spiral.model(g, stack, spiral.CORNERS["tt"], freq)
    return spice.write_tank_views(model, stack, folder, f"written by `{command}`")


def corner_table(g, stack, freq=TARGET_FREQ):
    rows = []
    for name, metals in spiral.CORNERS.items():
        m = spiral.model(g, stack, metals, freq)
        z = m.z_matrix([freq])[0]
        zd = zd_from_z(z)
        rows.append(dict(corner=name, l_nh=m.l * 1e9, r_dc=m.r_dc, r=m.r,
                         l_diff_nh=zd.imag / (2 * math.pi * freq) * 1e9,
                         q_diff=q_factor(zd), q_se=q_factor(zse_from_z(z))))
    return rows
