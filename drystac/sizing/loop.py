"""The CCII's small-signal loop, built from its operating point: follower bandwidth, step overshoot and settling.

Every device of the schematic enters as its gm, gds and gmbs with its intrinsic capacitance matrix (charge
derivatives, not reciprocal in saturation), its drain and source junctions and its gate overlaps, as ngspice
reports them at the operating point.
Every resistor takes the kit's resistance at the corner and C1 the kit's capacitance. VDD, VSS and Z (held by a
source in every bench) are AC ground, Y is the input and X carries the bench's load. The model answers the
follower's -3 dB bandwidth from a frequency sweep and the 10 mV step from the loop's natural modes, checked by a
trapezoidal integration, so that the compensation can be chosen before a transient is run.
"""

import functools
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.linalg import lu_factor, lu_solve

from drystac.characterise import mim, res
from drystac.characterise.pelgrom import PelgromError

GROUNDS = ("VDD", "VSS", "Z")
INPUT = "Y"
OUTPUT = "X"
STEP_V = 0.01
RISE_S = 50e-12  # the step bench's edge
SPAN_S = 100e-9  # the step bench's record after the step
TIME_STEP_S = 10e-12
BAND = 0.01  # settling band, a fraction of the step
# the step bench's xload cases, and the third of the plan's reference (both at once): (0.5 pF, RC) at X
LOADS = {1: ("0.5 pF at X", True, False), 2: ("2.7 pF in series with 25 kohm at X", False, True),
         3: ("0.5 pF and 2.7 pF in series with 25 kohm at X", True, True)}
PLAIN_LOAD_F = 0.5e-12
FILTER_LOAD = (25e3, 2.7e-12)


class LoopError(PelgromError):
    pass


@dataclass(frozen=True)
class Network:
    nodes: tuple
    conductance: np.ndarray  # S, over the nodes with Y included
    capacitance: np.ndarray  # F

    def index(self, node):
        return self.nodes.index(node)


@functools.lru_cache(maxsize=None)
def kit_models(corner, folder):
    """The kit's MIM and res_xhigh_po models at a corner, read once."""
    return mim.unit_model(corner, folder), res.segment_model(corner, folder)


@functools.lru_cache(maxsize=4096)
def passive_value(part, corner, folder=None):
    """A kit resistor's resistance in ohm or the MIM capacitor's capacitance in F, at one corner."""
    sizes = dict(re.findall(r"\b([WL])=([0-9.]+)", part.size))
    capacitor, resistor = kit_models(corner, folder)
    if part.model.endswith("cap_mim_m3_1"):
        if set(sizes) != {"W", "L"}:
            raise LoopError(f"{part.name}: '{part.size}' gives no W and L")
        return capacitor.capacitance_ff(float(sizes["W"]), float(sizes["L"])) * 1e-15
    match = res.SEGMENT.match(part.model)
    if match and "L" in sizes:
        width = float(match.group(1).replace("p", "."))
        return resistor.resistance_ohm(width, float(sizes["L"]))
    raise LoopError(f"{part.name}: no small-signal form for {part.model} {part.size}")


CHARGE_KEYS = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs", "capbd", "capbs", "cgdo", "cgso")


def charge_matrix(q):
    """The intrinsic capacitance matrix, dQ_row / dV_column, over the terminals g, d, s and b.

    ngspice gives the gate, drain and body rows without their body column; each row sums to zero over its
    columns (a common shift moves no charge), and the source's charge is the negative of the other three.
    """
    rows = {}
    for row in "gdb":
        entries = {column: q[f"c{row}{column}"] for column in "gds"}
        entries["b"] = -sum(entries.values())
        rows[row] = entries
    rows["s"] = {column: -(rows["g"][column] + rows["d"][column] + rows["b"][column]) for column in "gdsb"}
    return [(row, column, rows[row][column]) for row in "gdsb" for column in "gdsb"]


def network(table, devices, passives, corner, load=1, folder=None, values=None, route_f=0.0):
    """The conductance and capacitance matrices of the loop at one operating point, with the bench's X load.

    values gives a passive's value by name in place of the kit's, so that a compensation can be tried, and
    route_f adds a route's capacitance at X.
    """
    if load not in LOADS:
        raise LoopError(f"load {load!r} is not one of {sorted(LOADS)}")
    values = dict(values or {})
    nets = []
    for mos in devices:
        nets += [mos.drain, mos.gate, mos.source]
    for part in passives:
        nets += list(part.nodes)
    nodes = [net for net in dict.fromkeys(nets) if net not in GROUNDS]
    _, plain, filtered = LOADS[load]
    if filtered:
        nodes.append("XL")
    for needed in (INPUT, OUTPUT):
        if needed not in nodes:
            raise LoopError(f"the schematic has no node {needed}")
    size = len(nodes)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    where = {node: index for index, node in enumerate(nodes)}

    def stamp(matrix, a, b, value):
        for one, other in ((a, b), (b, a)):
            if one in where:
                matrix[where[one], where[one]] += value
                if other in where:
                    matrix[where[one], where[other]] -= value

    def current(out_of, into, control_plus, control_minus, value):
        """A current value (v(plus) - v(minus)) leaving node out_of and entering node into."""
        for node, sign in ((out_of, 1), (into, -1)):
            if node not in where:
                continue
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                if control in where:
                    g[where[node], where[control]] += sign * polarity * value

    for mos in devices:
        point = table.get(mos.name)
        if point is None:
            raise LoopError(f"the operating point has no {mos.name}")
        try:
            gm, gds, gmbs = (point[key] * 1e-6 for key in ("gm_us", "gds_us", "gmbs_us"))
            q = {key: point[f"{key}_ff"] * 1e-15 for key in CHARGE_KEYS}
        except (KeyError, TypeError) as error:
            raise LoopError(f"{mos.name}: the operating point lacks {error}") from None
        body = "VSS" if mos.device == "nfet" else "VDD"
        terminals = {"g": mos.gate, "d": mos.drain, "s": mos.source, "b": body}
        current(mos.drain, mos.source, mos.gate, mos.source, gm)
        current(mos.drain, mos.source, body, mos.source, gmbs)
        stamp(g, mos.drain, mos.source, gds)
        for row, column, value in charge_matrix(q):
            if terminals[row] in where and terminals[column] in where:
                c[where[terminals[row]], where[terminals[column]]] += value
        for a, b, value in ((mos.drain, body, q["capbd"]), (mos.source, body, q["capbs"]),
                            (mos.gate, mos.drain, q["cgdo"]), (mos.gate, mos.source, q["cgso"])):
            stamp(c, a, b, value)
    for part in passives:
        value = values.get(part.name)
        if value is None:
            value = passive_value(part, corner, folder)
        if part.model.endswith("cap_mim_m3_1"):
            stamp(c, part.nodes[0], part.nodes[1], value)
        else:
            stamp(g, part.nodes[0], part.nodes[1], 1 / value)
    if plain:
        stamp(c, OUTPUT, "VSS", PLAIN_LOAD_F)
    if filtered:
        stamp(g, OUTPUT, "XL", 1 / FILTER_LOAD[0])
        stamp(c, "XL", "VSS", FILTER_LOAD[1])
    if route_f < 0:
        raise LoopError(f"a route of {route_f:g} F at X")
    stamp(c, OUTPUT, "VSS", route_f)
    return Network(tuple(nodes), g, c)


def split(net):
    """The matrices without the input's row and column, and the input's column of each."""
    keep = [index for index, node in enumerate(net.nodes) if node != INPUT]
    column = net.index(INPUT)
    return (net.conductance[np.ix_(keep, keep)], net.capacitance[np.ix_(keep, keep)],
            net.conductance[keep, column], net.capacitance[keep, column], keep.index(net.index(OUTPUT)))


def response(net, frequencies_hz):
    """Vx / Vy at each frequency."""
    g, c, g_in, c_in, out = split(net)
    gains = []
    for f in frequencies_hz:
        s = 2j * math.pi * f
        matrix = g + s * c
        try:
            gains.append(np.linalg.solve(matrix, -(g_in + s * c_in))[out])
        except np.linalg.LinAlgError:
            raise LoopError(f"the loop's matrix is singular at {f:g} Hz") from None
    return np.array(gains)


def bandwidth_hz(net, low_hz=1e3, high_hz=1e10, per_decade=10):
    """The gain at low_hz and the first frequency where the gain falls through it over sqrt(2).

    The bench measures beta0 at 1 kHz and the first falling crossing of beta0 / sqrt(2), and so does this: a
    scan at per_decade points finds the first bracket, and bisection in log frequency closes it to 0.01 %.
    """
    count = int(round(math.log10(high_hz / low_hz) * per_decade)) + 1
    frequencies = np.logspace(math.log10(low_hz), math.log10(high_hz), count)
    gain = np.abs(response(net, frequencies))
    beta0 = gain[0]
    corner = beta0 / math.sqrt(2)
    for index in range(1, count):
        if gain[index - 1] >= corner > gain[index]:
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            for _ in range(40):
                if high - low < 4e-5:
                    break
                middle = (low + high) / 2
                if abs(response(net, [10 ** middle])[0]) >= corner:
                    low = middle
                else:
                    high = middle
            return beta0, 10 ** ((low + high) / 2)
    raise LoopError(f"the gain never falls below {corner:.4g} up to {high_hz:g} Hz")


def step(net, span_s=SPAN_S, time_step_s=TIME_STEP_S, rise_s=RISE_S):
    """Times from the start of the step and Vx - its start for a 10 mV step at Y with the bench's 50 ps edge."""
    if time_step_s <= 0 or span_s <= time_step_s:
        raise LoopError(f"a step of {time_step_s:g} s over {span_s:g} s can't be integrated")
    g, c, g_in, c_in, out = split(net)
    h = time_step_s
    left = c / h + g / 2
    right = c / h - g / 2
    try:
        factors = lu_factor(left, check_finite=True)
    except (ValueError, np.linalg.LinAlgError):
        raise LoopError("the loop's matrix can't be factored") from None
    count = int(round(span_s / h))
    times = np.arange(count + 1) * h
    drive = STEP_V * np.clip(times / rise_s, 0, 1)
    v = np.zeros(len(g))
    x = np.zeros(count + 1)
    for k in range(1, count + 1):
        # trapezoidal on d(C v + c_in vy)/dt = -(G v + g_in vy), so the input's charge enters whole
        source = -c_in * (drive[k] - drive[k - 1]) / h - g_in * (drive[k] + drive[k - 1]) / 2
        v = lu_solve(factors, right @ v + source)
        x[k] = v[out]
    if not np.all(np.isfinite(x)):
        raise LoopError("the step response diverged")
    return times, x


def step_figures(times, x, settled_after_s=60e-9):
    """overshoot in % of the step and the 1 % settling time in s, as the step bench measures them.

    The final value is the mean over the last 20 ns. None stands for a settling time when Vx has left the band
    within the last settled_after_s, as the bench prints no figure then.
    """
    times = np.asarray(times)
    x = np.asarray(x)
    if len(times) < 2 or len(times) != len(x):
        raise LoopError("a step record needs at least two points, one value for each time")
    if not np.all(np.isfinite(x)):
        return math.inf, None  # a loop that runs away
    final = float(np.mean(x[times >= times[-1] - 20e-9]))
    overshoot = max(0.0, (float(np.max(x)) - final) / STEP_V * 100)
    outside = np.nonzero(np.abs(x - final) > BAND * STEP_V)[0]
    if len(outside) == 0:
        return overshoot, 0.0
    last = outside[-1]
    if last == len(x) - 1 or times[last] > times[-1] - settled_after_s:
        return overshoot, None
    return overshoot, float(times[last + 1])


def step_modal(net, times):
    """Vx - its start at the given times after an ideal 10 mV step at Y, from the loop's natural modes.

    With C invertible, C x' + G x = -g_in u - c_in u' gives x(0+) = -C^-1 c_in V for the step's jump, x(inf) =
    -G^-1 g_in V, and x(t) = x(inf) + expm(A t) (x(0+) - x(inf)) with A = -C^-1 G. The integration in step()
    holds the bench's 50 ps edge; this form serves the search over compensations, where it is 100 times faster.
    """
    g, c, g_in, c_in, out = split(net)
    if np.linalg.cond(c) > 1e12:
        raise LoopError("the loop's capacitance matrix is singular, so its modes can't be formed")
    a = -np.linalg.solve(c, g)
    start = -np.linalg.solve(c, c_in) * STEP_V
    final = -np.linalg.solve(g, g_in) * STEP_V
    poles, vectors = np.linalg.eig(a)
    if np.any(poles.real >= 0):
        return np.full(len(times), np.inf)  # an unstable loop never settles
    weights = np.linalg.solve(vectors, (start - final).astype(complex))
    modes = vectors[out, :] * weights
    return final[out] + (np.exp(np.outer(np.asarray(times), poles)) @ modes).real


def poles_hz(net):
    """The loop's natural frequencies in Hz, as complex numbers."""
    g, c, _, _, _ = split(net)
    return np.linalg.eigvals(-np.linalg.solve(c, g)) / (2 * math.pi)
