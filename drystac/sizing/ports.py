"""Hand figures of the CCII's Y and Z port capacitances, to hold the yport and zport benches to."""

import math

from drystac.characterise.pelgrom import PelgromError
from drystac.sizing import gmid, headroom

THERMAL_VOLTAGE_V = 0.025852  # kT/q at 27 C


class PortError(PelgromError):
    pass


def point_of(table, name, keys):
    point = table.get(name)
    if point is None:
        raise PortError(f"the operating point has no {name}")
    missing = [key for key in keys if not isinstance(point.get(key), (int, float))]
    if missing:
        raise PortError(f"{name} lacks {', '.join(missing)} in the operating point")
    return point


def slope_factor(device, corner, length, folder=None):
    """n from the table's peak gm/ID, which weak inversion holds at 1 / (n kT/q)."""
    peak = float(max(gmid.curve(device, corner, length, folder=folder)["gm_id_per_v"]))
    if not (math.isfinite(peak) and peak > 0):
        raise PortError(f"the {device} {corner} table at L = {length:g} um has no positive gm/ID")
    return 1 / (THERMAL_VOLTAGE_V * peak)


def cy_ff(table, mos, corner, folder=None):
    """Cy of the gate of M2, whose source follows Y by 1/n while X follows Y.

    The gate capacitance comes from the gm/ID tables at M2's current density. In saturation its share to the
    source is 2n / (3n - 1) (two thirds of the oxide against the depletion share (n - 1) / 3n); that share moves
    with the source and so carries only 1 - 1/n of Vy. The gate-drain overlap, with F2 held by the cascode,
    carries all of it.
    """
    point = point_of(table, mos.name, ("current_ua", "cgdo_ff"))
    density = point["current_ua"] / mos.w
    vgs = headroom.table_vgs(mos.device, corner, mos.l, density, folder=folder)
    gate = gmid.lookup(mos.device, corner, mos.l, "cgg_w", vgs=vgs, folder=folder) * mos.w
    n = slope_factor(mos.device, corner, mos.l, folder)
    source_share = 2 * n / (3 * n - 1)
    return gate * (1 - source_share / n) + point["cgdo_ff"]


def on_node(devices, node):
    """The devices whose drain is the node."""
    return tuple(mos.name for mos in devices if mos.drain == node)


def cz_ff(table, names):
    """Cz of the drains on Z: each drain junction and gate-drain overlap at the operating point."""
    if not names:
        raise PortError("no device has its drain on Z")
    total = 0.0
    for name in names:
        point = point_of(table, name, ("capbd_ff", "cgdo_ff", "cdd_ff"))
        total += point["capbd_ff"] + point["cgdo_ff"] + abs(point["cdd_ff"])
    return total
