import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.stats import chi2

from drystac import pdk
from drystac.characterise import mim
from drystac.characterise import pelgrom
from drystac.characterise.pelgrom import PelgromError, matching_terms

CORNERS = ("tt", "ss", "ff")
# The signed-off arrays and the ratio that the note's Monte Carlo takes of each
ARRAYS = {
    "res_filter": ("res_array_w1p41_l16p89_R2x2_R3x2_R5x4", "R2", "R5"),
    "res_quad": ("res_array_w0p69_l3p17_RAx1_RBx4", "RA", "RB"),
    "res_small": ("res_array_w0p35_l0p51_RAx1_RBx1", "RA", "RB"),
}
DRIVE = 0.05  # V across the resistor under test, as in the benches
TEMP = 27
SHEET_TERM = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_TERM = "sw_poly_head_res"
POLYCD_TERM = "sw_polycd"
BODY_MATCHING = "sw_mm_sky130_fd_pr__res_xhigh_po"
HEAD_MATCHING = "sw_mm_sky130_fd_pr__res_generic_po_head"
WRAPPERS = "rescap/sky130_fd_pr__model__res.model.spice"
PARASITIC = "sky130_fd_pr__model__parasitic__cap_p2ps"
PARASITIC_FORM = "c0 r0 sub c={l*w*crpf_precision*1e-12*sw_fox_poly_cap}"

# Sign-off's header at each corner, as its run decks write it: the switches of the kit's tt section (tt_mm
# with mismatch), then these files. The kit has no section with the ss or ff fet file beside the high or low
# resistor file, so the header is put together here.
HEADER_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_{rescap}__cap_{rescap}.spice",
    "rescap/res_{rescap}__cap_{rescap}__lin.spice",
)
CORNER_FILES = {
    "tt": {"process": "tt", "res": "nom", "cap": "nom", "rescap": "typical"},
    "ss": {"process": "ss", "res": "high", "cap": "high", "rescap": "high"},
    "ff": {"process": "ff", "res": "low", "cap": "low", "rescap": "low"},
}

# The hand figure holds only while the segment is two heads of rhead around a body of rbody.
DEVICE_FORM = {
    "rend1": re.compile(r"rend1 r0 t1 reshead r=\{rhead\}"),
    "rend2": re.compile(r"rend2 t2 r1 reshead r=\{rhead\}"),
    "rbody": re.compile(r"rbody t1 t2 resbody r=\{rbody\*(?P<factor>.+)\}"),
}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
DRAW = re.compile(r"\b(A?GAUSS)\s*\(([^()]*)\)", re.IGNORECASE)
VOLTAGE = re.compile(r"\bv\(\s*(\w+)\s*,\s*(\w+)\s*\)", re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "log": math.log, "exp": math.exp, "tanh": math.tanh, "abs": abs, "max": max,
             "min": min}
SEGMENT = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+p\d+)$")
LENGTH = re.compile(r"\bl\s*=\s*(\S+)", re.IGNORECASE)
CELL = re.compile(r"res_array_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)(?P<resistors>(?:_[A-Z][A-Z0-9]*x\d+(?:x\d+)?)+)")
RESISTOR = re.compile(r"_([A-Z][A-Z0-9]*)x(\d+)(?:x(\d+))?")


class ResistorError(PelgromError):
    pass


def from_mim(function, *arguments):
    try:
        return function(*arguments)
    except PelgromError as error:
        raise ResistorError(str(error)) from None


# KIT FILES
def kit_folder(kit=pdk.KIT):
    return from_mim(mim.kit_folder, kit)


def check_corner(corner):
    if corner not in CORNERS:
        raise ResistorError(f"no resistor corner '{corner}': sign-off's corners are {', '.join(CORNERS)}")


def corner_files(corner, folder):
    check_corner(corner)
    files = [Path(folder) / name.format(**CORNER_FILES[corner]) for name in HEADER_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResistorError(f"the kit lacks {', '.join(missing)}, which sign-off loads at {corner}")
    return files


def switches(folder, mismatch):
    parameters, _ = from_mim(mim.library_section, folder, "tt_mm" if mismatch else "tt")
    for name in ("corner_factor", "mismatch_factor", "mc_mm_switch", "mc_pr_switch", "process_mc_factor"):
        if name not in parameters:
            raise ResistorError(f"section {'tt_mm' if mismatch else 'tt'} of the kit sets no {name}")
    return parameters


def header(corner, folder, mismatch=False):
    """The .param and .include lines that sign-off writes at a corner, with or without mismatch."""
    files = corner_files(corner, folder)
    spelled = {"mc_mm_switch": "MC_MM_SWITCH", "mc_pr_switch": "MC_PR_SWITCH"}
    return ([f".param {spelled.get(name, name)}={value:g}" for name, value in switches(folder, mismatch).items()]
            + [f".include {path}" for path in files])


def logical_lines(path, start, end):
    """Lines from the one that starts with start to the one that starts with end, continuations joined."""
    lines = from_mim(mim.read_lines, path)
    first = next((index for index, line in enumerate(lines) if line.split()[:2] == start.split()), None)
    if first is None:
        raise ResistorError(f"{path} has no '{start}'")
    joined = []
    for line in lines[first:]:
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            joined[-1] += " " + text[1:].strip()
            continue
        if text.lower().startswith(end):
            return joined
        joined.append(text)
    raise ResistorError(f"{path}: '{start}' has no {end}")


def compact(text):
    """One space between words, none around = or inside braces, all lower case."""
    text = re.sub(r"\s*=\s*", "=", " ".join(text.split()).lower())
    return re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), text)


def model_subcircuit(path):
    """Parameters, device lines and .model parameters of the kit's res_xhigh_po subcircuit."""
    lines = logical_lines(path, f".subckt {pdk.RES_XHIGH_MODEL}", ".ends")
    parameters, devices, models = {}, {}, {}
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            for name, value in ASSIGNMENT.findall(line[len(".param"):]):
                parameters[name.lower()] = value.strip("{}").lower()
        elif keyword == ".model" and len(words) > 2:
            models[words[1].lower()] = {name.lower(): value.strip("{}").lower()
                                        for name, value in ASSIGNMENT.findall(" ".join(words[3:]))}
        else:
            devices[keyword] = compact(line)
    for name, form in DEVICE_FORM.items():
        if name not in devices or not form.fullmatch(devices[name]):
            raise ResistorError(f"{pdk.RES_XHIGH_MODEL} in {path} has '{devices.get(name)}' for {name}, so the hand "
                                "figure does not apply")
    for name in ("leff", "weff", "rbody0", "rhead0", "rbody", "rhead"):
        if name not in parameters:
            raise ResistorError(f"{pdk.RES_XHIGH_MODEL} in {path} sets no {name}")
    for name in ("resbody", "reshead"):
        if name not in models or not {"tc1", "tc2", "tnom"} <= models[name].keys():
            raise ResistorError(f"{pdk.RES_XHIGH_MODEL} in {path} gives no tc1, tc2 and tnom for model {name}")
    parameters["body_factor"] = DEVICE_FORM["rbody"].fullmatch(devices["rbody"]).group("factor")
    parasitic = [devices[name] for name in ("xc0", "xc1") if name in devices]
    return parameters, models, parasitic


def wrapper_width(w, folder):
    """The width that the kit's fixed-width subcircuit of W hands to res_xhigh_po."""
    model = wrapper_name(w)
    lines = logical_lines(Path(folder) / WRAPPERS, f".subckt {model}", ".ends")
    for line in lines[1:]:
        if pdk.RES_XHIGH_MODEL in line.split():
            found = dict((name.lower(), value) for name, value in ASSIGNMENT.findall(line))
            try:
                return float(found["w"])
            except (KeyError, ValueError):
                raise ResistorError(f"{WRAPPERS}: {model} gives no numeric w in '{line}'") from None
    raise ResistorError(f"{WRAPPERS}: {model} holds no {pdk.RES_XHIGH_MODEL}")


def wrapper_name(w):
    check_width(w)
    return f"{pdk.RES_XHIGH_MODEL}_{f'{w:.2f}'.replace('.', 'p')}"


def corner_terms(path, names, section, where):
    """Named .param values of a kit parameter file at a corner, with every process draw at zero."""
    texts = from_mim(mim.parameter_terms, path, names)

    def lookup(name):
        if name == "process_draw":
            return 0.0
        if name in section:
            return section[name]
        raise ResistorError(f"{path}: '{name}' is defined nowhere in the file or in section {where}")

    return {name: evaluate(DRAW.sub("process_draw", text.replace("{", "").replace("}", "")).lower(), lookup,
                           f"{path} {name}")
            for name, text in texts.items()}


def evaluate(expression, names, where):
    """A model expression of numbers, names, + - * / ** and the kit's functions; any other form is refused."""
    try:
        return pelgrom.evaluate(expression, names, where, FUNCTIONS)
    except ResistorError:
        raise
    except PelgromError as error:
        raise ResistorError(str(error)) from None


def spelled_draws(text):
    """AGAUSS(mean, spread, n) as mean + spread / n times a unit draw."""
    def replace(match):
        try:
            mean, spread, count = (float(part) for part in match.group(2).split(","))
        except ValueError:
            raise ResistorError(f"can't read the draw '{match.group(0)}'") from None
        return f"({mean!r}+{spread / count!r}*mismatch_draw)"
    return DRAW.sub(replace, text)


# HAND FIGURES
def check_width(w):
    if not (isinstance(w, (int, float)) and not isinstance(w, bool)
            and any(abs(w - width) < 1e-9 for width in pdk.RES_XHIGH_WIDTHS_UM)):
        raise ResistorError(f"segment width {w!r} um is not one of the kit's res_xhigh_po widths "
                            f"({', '.join(str(width) for width in pdk.RES_XHIGH_WIDTHS_UM)} um)")


def check_length(l):
    if not (isinstance(l, (int, float)) and not isinstance(l, bool) and math.isfinite(l) and l > 0):
        raise ResistorError(f"segment length must be a positive number of um, not {l!r}")


@dataclass(frozen=True)
class SegmentModel:
    corner: str
    terms: dict  # the corner's parameter values, the sw_mm terms and the section's factors
    parameters: dict  # expressions of the kit's subcircuit
    models: dict  # tc1, tc2 and tnom of the body and head models
    parasitic: tuple  # the poly-to-substrate capacitor lines

    def value(self, name, w, l, draw=0.0, volts=None, extra=None):
        """A parameter of the kit's subcircuit at W and L, or one of extra, an expression of them."""
        check_width(w)
        check_length(l)
        fixed = {"w": float(w), "l": float(l), "mult": 1.0, "mismatch_draw": draw, "mc_mm_switch": 1.0}
        fixed.update(volts or {})
        expressions = {**self.parameters, **(extra or {})}
        stack = []

        def names(key):
            key = key.lower()
            if key in fixed:
                return fixed[key]
            if key in self.terms:
                return self.terms[key]
            if key in expressions and key not in stack:
                stack.append(key)
                result = evaluate(spelled_draws(expressions[key]), names, f"{pdk.RES_XHIGH_MODEL} {key}")
                stack.pop()
                return result
            raise ResistorError(f"{pdk.RES_XHIGH_MODEL} {name}: '{key}' is defined nowhere in the combined models "
                                f"read at {self.corner}")

        return names(name)

    def parts_ohm(self, w, l):
        """Body and one head in ohm, with no mismatch draw."""
        return {"body": self.value("rbody", w, l), "head": self.value("rhead", w, l)}

    def resistance_ohm(self, w, l):
        parts = self.parts_ohm(w, l)
        return parts["body"] + 2 * parts["head"]

    def part_sigma_pct(self, part, w, l):
        """sigma of the body or of one head over its value in %, a unit draw with the mismatch switch on."""
        name = {"body": "rbody", "head": "rhead"}[part]
        return 100 * (self.value(name, w, l, draw=1.0) / self.value(name, w, l) - 1)

    def sigma_pct(self, w, l):
        """sigma of one segment's total over its value in %, body and both heads drawn on their own."""
        parts = self.parts_ohm(w, l)
        body = parts["body"] * self.part_sigma_pct("body", w, l)
        head = parts["head"] * self.part_sigma_pct("head", w, l)
        return math.sqrt(body ** 2 + 2 * head ** 2) / (parts["body"] + 2 * parts["head"])

    def length_um(self, w, target_ohm):
        """Body length that gives a segment of target_ohm; the body is linear in L and the heads don't move."""
        if not (isinstance(target_ohm, (int, float)) and math.isfinite(target_ohm) and target_ohm > 0):
            raise ResistorError(f"target resistance must be a positive number of ohm, not {target_ohm!r}")
        short, long = 1.0, 2.0
        slope = self.resistance_ohm(w, long) - self.resistance_ohm(w, short)
        length = short + (target_ohm - self.resistance_ohm(w, short)) / slope
        if length < pdk.RES_MIN_L_UM:
            raise ResistorError(f"{target_ohm} ohm on {w} um needs L = {length:.4f} um, below the least "
                                f"legal length of {pdk.RES_MIN_L_UM} um")
        if abs(self.resistance_ohm(w, length) / target_ohm - 1) > 1e-9:
            raise ResistorError(f"the body of {pdk.RES_XHIGH_MODEL} is not linear in L at {self.corner}")
        return length

    def body_factor(self, w, l, body_volts, substrate_volts):
        """The body's voltage and substrate factor of the kit at v(t1,t2) and v(sub,r1), 1 at zero bias."""
        text = VOLTAGE.sub(lambda match: f"v_{match.group(1)}_{match.group(2)}".lower(),
                           self.parameters["body_factor"])
        return self.value("factor", w, l, volts={"v_t1_t2": body_volts, "v_sub_r1": substrate_volts},
                          extra={"factor": text})

    def temperature_factor(self, part, temp):
        """1 + tc1 dT + tc2 dT^2 of the body's or a head's kit model."""
        model = {"body": "resbody", "head": "reshead"}[part]

        def names(key):
            if key.lower() in self.terms:
                return self.terms[key.lower()]
            raise ResistorError(f"model {model}: '{key}' is defined nowhere in the combined models read")

        terms = {name: evaluate(self.models[model][name], names, f"model {model} {name}")
                 for name in ("tc1", "tc2", "tnom")}
        delta = temp - terms["tnom"]
        return 1 + terms["tc1"] * delta + terms["tc2"] * delta ** 2

    def parasitic_ff(self, w, l):
        """Poly-to-substrate capacitance of one segment, both ends together, in fF."""
        total = 0.0
        for line in self.parasitic:
            found = dict(ASSIGNMENT.findall(line.split(PARASITIC, 1)[-1]))
            missing = [key for key in ("w", "l", "m") if key not in found]
            if missing:
                raise ResistorError(f"the parasitic capacitor line '{line}' gives no {', '.join(missing)}")
            area = math.prod(self.value(f"parasitic_{key}", w, l, extra={f"parasitic_{key}": found[key].strip("{}")})
                             for key in ("w", "l", "m"))
            total += area * self.terms["crpf_precision"] * 1e-12 * self.terms["sw_fox_poly_cap"] * 1e15
        return total


def segment_model(corner="tt", folder=None, kit=pdk.KIT):
    check_corner(corner)
    folder = Path(folder) if folder else kit_folder(kit)
    files = corner_files(corner, folder)
    section = switches(folder, mismatch=True)
    terms = {"corner_factor": section["corner_factor"], "mismatch_factor": section["mismatch_factor"]}
    terms.update(corner_terms(files[1], (SHEET_TERM, HEAD_TERM), section, "tt_mm"))
    terms.update(corner_terms(files[0], (POLYCD_TERM,), section, "tt_mm"))
    terms.update(corner_terms(files[2], ("sw_fox_poly_cap",), section, "tt_mm"))
    global_file = folder / "continuous" / "models_global.spice"
    matching = {name.lower(): value for name, value in from_mim(matching_terms, global_file).items()}
    for name in (BODY_MATCHING, HEAD_MATCHING):
        if name not in matching:
            raise ResistorError(f"{global_file} holds no numeric {name}")
        terms[name] = matching[name]
    parameters, models, parasitic = model_subcircuit(folder / "continuous" / "models_resistors.spice")
    capacitor = logical_lines(folder / "continuous" / "models_capacitors.spice", f".subckt {PARASITIC}", ".ends")
    if PARASITIC_FORM not in [compact(line) for line in capacitor]:
        raise ResistorError(f"{PARASITIC} in the kit has no line '{PARASITIC_FORM}'")
    found = {name.lower(): value for line in capacitor for name, value in ASSIGNMENT.findall(line)}
    try:
        terms["crpf_precision"] = float(found["crpf_precision"])
    except (KeyError, ValueError):
        raise ResistorError(f"the kit's {PARASITIC} gives no numeric crpf_precision") from None

    model = SegmentModel(corner, terms, parameters, models, tuple(parasitic))
    for w in pdk.RES_XHIGH_WIDTHS_UM:
        if abs(wrapper_width(w, folder) - w) > 1e-9:
            raise ResistorError(f"{wrapper_name(w)} in {folder / WRAPPERS} does not set w = {w}")
    for label, value in (("sheet term", terms[SHEET_TERM]), ("head term", terms[HEAD_TERM]),
                         ("body matching term", terms[BODY_MATCHING]), ("head matching term", terms[HEAD_MATCHING]),
                         ("segment of 1.41 x 10 um", model.resistance_ohm(1.41, 10))):
        if not (math.isfinite(value) and value > 0):
            raise ResistorError(f"the kit's {label} at {corner} came out as {value}")
    return model


def counts_product(counts, label):
    if not (isinstance(counts, tuple) and len(counts) == 2
            and all(isinstance(count, int) and not isinstance(count, bool) and count > 0 for count in counts)):
        raise ResistorError(f"the {label} resistor is (series, parallel) in positive whole numbers, not {counts!r}")
    return counts[0] * counts[1]


def check_sigma(segment_sigma_pct):
    if not (isinstance(segment_sigma_pct, (int, float)) and math.isfinite(segment_sigma_pct)
            and segment_sigma_pct > 0):
        raise ResistorError(f"segment sigma must be a positive number of %, not {segment_sigma_pct!r}")


def ratio_sigma_pct(segment_sigma_pct, first, other):
    """sigma in % of (R_k p_k / s_k) / (R_1 p_1 / s_1) - 1 for resistors of (series, parallel) segments."""
    check_sigma(segment_sigma_pct)
    return segment_sigma_pct * math.sqrt(1 / counts_product(first, "first") + 1 / counts_product(other, "other"))


def largest_error_sigma_pct(segment_sigma_pct, counts, draws=200000, seed=1):
    """sigma in % of the error of largest magnitude against the first resistor, from normal draws.

    Every segment of resistor k moves by its own draw, so R_k moves by sigma / sqrt(s_k p_k).
    """
    check_sigma(segment_sigma_pct)
    if len(counts) < 2:
        raise ResistorError("the largest error needs at least two resistors")
    spreads = [segment_sigma_pct / 100 / math.sqrt(counts_product(entry, f"number {index + 1}"))
               for index, entry in enumerate(counts)]
    generator = numpy.random.default_rng(seed)
    moves = generator.standard_normal((draws, len(counts))) * numpy.array(spreads)
    errors = ((1 + moves[:, 1:]) / (1 + moves[:, :1]) - 1) * 100
    largest = errors[numpy.arange(draws), numpy.abs(errors).argmax(axis=1)]
    return float(largest.std(ddof=1))


def sigma_band(samples, probability=0.99):
    """The interval of a sample sigma over its true value that holds with the given probability."""
    if not (isinstance(samples, int) and samples > 1):
        raise ResistorError(f"a sigma needs at least two samples, not {samples!r}")
    tail = (1 - probability) / 2
    return tuple(math.sqrt(chi2.ppf(p, samples - 1) / (samples - 1)) for p in (tail, 1 - tail))


# ARRAY NETLISTS
def cell_resistors(cell):
    """Segment width and length and each resistor's (series, parallel) as the cell's name gives them."""
    match = CELL.fullmatch(cell or "")
    if not match:
        raise ResistorError(f"'{cell}' is no resistor array name such as res_array_w1p41_l16p9_R2x2_R3x2_R5x4")
    counts = {name: (int(series), int(parallel or 1)) for name, series, parallel in RESISTOR.findall(
        match.group("resistors"))}
    return float(match.group("w").replace("p", ".")), float(match.group("l").replace("p", ".")), counts


def array_segments(netlist, cell):
    """Segment W and L and each resistor's drawn (series, parallel), in port order, from a schematic netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise ResistorError(f"netlist {path} is missing")
    ports, segments, sizes, inside = None, [], set(), False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not (inside and words[0][0] in "Xx"):
            continue
        match = next((SEGMENT.match(word) for word in words if SEGMENT.match(word)), None)
        length = LENGTH.search(line)
        if not match or not length or len(words) < 5:
            raise ResistorError(f"{path}: '{line.strip()}' is no res_xhigh_po segment with its L")
        if re.search(r"\b(m|mult)\s*=", line, re.IGNORECASE):
            raise ResistorError(f"{path}: '{line.strip()}' has a multiplier, and a segment must be one instance")
        try:
            sizes.add((float(match.group(1).replace("p", ".")), float(length.group(1))))
        except ValueError:
            raise ResistorError(f"{path}: no numeric L in '{line.strip()}'") from None
        segments.append(words[1:4])
    if ports is None:
        raise ResistorError(f"{path} has no subcircuit {cell}")
    if len(sizes) != 1:
        raise ResistorError(f"{path}: {cell} has segments of {len(sizes)} sizes, not one")
    names = [port[:-2] for port in ports if port.endswith("_A")]
    counts = {}
    for name in names:
        mine = [nodes for nodes in segments if re.fullmatch(rf"{name}_(A|B|\d+)", nodes[0])]
        strings = sum(1 for nodes in mine if f"{name}_A" in nodes[:2])
        if not mine or not strings or len(mine) % strings:
            raise ResistorError(f"{path}: resistor {name} of {cell} has {len(mine)} segments in {strings} strings")
        counts[name] = (len(mine) // strings, strings)
    if len(counts) < 2:
        raise ResistorError(f"{path}: {cell} has fewer than two resistors")
    w, l = sizes.pop()
    return w, l, counts, ports


def hand_figures(netlist, cell, first, other, corner="tt", folder=None, kit=pdk.KIT):
    """Segment value and sigma and the Pelgrom sigma of resistor other against resistor first of an array."""
    w, l, counts, _ = array_segments(netlist, cell)
    for name in (first, other):
        if name not in counts:
            raise ResistorError(f"{cell} has no resistor {name} in {netlist}")
    model = segment_model(corner, folder, kit)
    segment_sigma = model.sigma_pct(w, l)
    return {"w_um": w, "l_um": l, "counts": counts, "segment_ohm": model.resistance_ohm(w, l),
            "segment_sigma_pct": segment_sigma,
            "sigma_pct": ratio_sigma_pct(segment_sigma, counts[first], counts[other])}


# NGSPICE
def simulated_segments(sizes, corner, folder, temp=TEMP, kit=pdk.KIT):
    """The resistance in ohm of one kit segment of each (W, L), each with DRIVE across it, and core-seconds."""
    models = kit_folder(kit)
    for w, l in sizes:
        check_width(w)
        check_length(l)
    names = [f"segment{index}_ohm" for index in range(len(sizes))]
    lines = [f"Resistance of single {pdk.RES_XHIGH_MODEL} segments at {corner}", *header(corner, models),
             f".temp {temp:g}"]
    for index, (w, l) in enumerate(sizes):
        lines += [f"x{index} a{index} 0 0 {wrapper_name(w)} l={l:g}", f"v{index} a{index} 0 dc {DRIVE:g}"]
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"let {name} = {DRIVE:g} / -i(v{index})" for index, name in enumerate(names)]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    values, seconds = from_mim(mim.run_timed, "\n".join(lines), folder, names)
    return [values[name] for name in names], seconds


def ratio_monte_carlo(netlist, cell, first, other, seeds, copies, folder, corner="tt", first_seed=1, kit=pdk.KIT):
    """Mean and sigma in % of the per-segment error of resistor other against first, over seeds x copies arrays.

    Each seed redraws every segment of copies independent arrays, so one ngspice process holds every sample.
    """
    check_corner(corner)
    samples = pelgrom.sample_count(seeds, copies, ResistorError)
    _, _, counts, ports = array_segments(netlist, cell)
    for name in (first, other):
        if name not in counts:
            raise ResistorError(f"{cell} has no resistor {name} in {netlist}")
    models = kit_folder(kit)
    scale = (counts[other][1] / counts[other][0]) / (counts[first][1] / counts[first][0])

    lines = [f"Ratio of {other} to {first} in {cell}, {corner} with mismatch, {samples} samples",
             *header(corner, models, mismatch=True), f".temp {TEMP}", f".include {Path(netlist).resolve()}"]
    for copy in range(copies):
        nodes = [f"{port.lower()}_{copy}" if port in (f"{first}_A", f"{other}_A") else "0" for port in ports]
        lines.append(f"x{copy} {' '.join(nodes)} {cell}")
        lines += [f"v{name.lower()}_{copy} {name.lower()}_a_{copy} 0 dc {DRIVE:g}" for name in (first, other)]

    body = []
    for copy in range(copies):
        body += [f"  let errors[n] = (i(v{first.lower()}_{copy}) / i(v{other.lower()}_{copy}) * {scale!r} - 1) * 100",
                 "  let n = n + 1"]
    lines += [".control",
              "set numdgt=10",
              f"let samples = {samples}",
              "let errors = vector(samples)",
              "let n = 0",
              *pelgrom.seeded_loop(first_seed, seeds, "op", body),
              *pelgrom.sigma_lines("errors", "average_error", "sigma_error"),
              "let sample_count = n",
              "print average_error sigma_error sample_count",
              ".endc", ".end", ""]
    values, seconds = from_mim(mim.run_timed, "\n".join(lines), folder,
                               ["average_error", "sigma_error", "sample_count"])
    pelgrom.check_filled(values, samples, ["sigma_error"], ResistorError)
    return {"samples": samples, "mean_pct": values["average_error"], "sigma_pct": values["sigma_error"],
            "seconds": seconds}


# SIGN-OFF REPORT
def report_row(report, row):
    """A stretch row's figure, corner, sample count and the range over its corners from report.json."""
    return from_mim(mim.report_row, report, row)


# FIGURES FOR THE NOTE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drystac.characterise.res")
    parser.add_argument("what", choices=("hand", "segments", "monte-carlo"))
    parser.add_argument("--netlists", default="build/spice", help="folder of the schematic netlists")
    parser.add_argument("--folder", default="build/res_mc", help="where the ngspice runs go")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--copies", type=int, default=50)
    args = parser.parse_args(argv)
    sizes = [cell_resistors(cell)[:2] for cell, _, _ in ARRAYS.values()]
    for corner in CORNERS:
        if args.what == "hand":
            model = segment_model(corner)
            for w, l in sizes:
                print(json.dumps({"corner": corner, "w_um": w, "l_um": l, **model.parts_ohm(w, l),
                                  "segment_ohm": model.resistance_ohm(w, l),
                                  "body_sigma_pct": model.part_sigma_pct("body", w, l),
                                  "head_sigma_pct": model.part_sigma_pct("head", w, l),
                                  "segment_sigma_pct": model.sigma_pct(w, l)}), flush=True)
        elif args.what == "segments":
            values, seconds = simulated_segments(sizes, corner, Path(args.folder) / f"segments_{corner}")
            print(json.dumps({"corner": corner, "sizes": sizes, "ohm": values, "seconds": seconds}), flush=True)
        else:
            for bench, (cell, first, other) in ARRAYS.items():
                netlist = Path(args.netlists) / f"{cell}.spice"
                hand = hand_figures(netlist, cell, first, other, corner)
                run = ratio_monte_carlo(netlist, cell, first, other, args.seeds, args.copies,
                                        Path(args.folder) / f"{bench}_{corner}", corner)
                print(json.dumps({"bench": bench, "corner": corner, "hand_pct": hand["sigma_pct"], **run,
                                  "ratio": run["sigma_pct"] / hand["sigma_pct"]}), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
