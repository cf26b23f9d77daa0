import ast
import json
import math
import os
import re
import subprocess
from pathlib import Path

from drystac import pdk

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
GLOBAL_TERM = re.compile(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s*(?:;.*)?$")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
GAUSS = re.compile(r"AGAUSS\s*\([^)]*\)", re.IGNORECASE)
CORNER_SHIFT = re.compile(r"sw_vth0_\w+")  # process corner shifts, no part of mismatch
VDD_PARAMETER = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SIZE = re.compile(r"\b(w|l|mult|m)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class PelgromError(RuntimeError):
    pass


# KIT MODELS
def models_folder(kit=pdk.KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PelgromError("PDK_ROOT is not set, so the kit's combined models can't be found")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise PelgromError(f"{folder} holds no sky130.lib.spice: no combined models for kit '{kit}'")
    return folder


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"model file {path} is missing")
    return path.read_text(errors="replace").splitlines()


def matching_terms(path):
    """Numeric sw_mm_* constants of models_global.spice, one sigma of one device times sqrt(W L), in V um."""
    terms = {}
    for line in read_model(path):
        match = GLOBAL_TERM.match(line.strip())
        if match:
            terms[match.group(1)] = float(match.group(2))
    if not terms:
        raise PelgromError(f"{path} holds no numeric sw_mm_ matching constant")
    return terms


def subckt_parameters(path, model):
    """The .param assignments of a kit subcircuit and those of its device line (delvto among them)."""
    lines = read_model(path)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == model:
            start = index
            break
    if start is None:
        raise PelgromError(f"{path} has no subcircuit {model}")

    parameters, device, on_device = {}, {}, False
    for line in lines[start + 1:]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.lower().startswith((".model", ".ends", ".subckt")):
            break
        if text.lower().startswith("m"):
            on_device = True
            continue
        if text.startswith("+") or text.lower().startswith(".param"):
            target = device if on_device else parameters
            body = text[1:] if text.startswith("+") else text[len(".param"):]
            for name, value in ASSIGNMENT.findall(body):
                target[name] = value.strip("{}'")
        elif on_device:
            break
    if "delvto" not in device:
        raise PelgromError(f"the device line of {model} in {path} sets no delvto")
    return parameters, device["delvto"]


def evaluate(expression, names, where, functions=None):
    """A model expression of numbers, names, + - * / ** and the named functions (sqrt alone by default)."""
    functions = functions or {"sqrt": math.sqrt}
    try:
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
    except SyntaxError as error:
        raise PelgromError(f"{where}: can't read '{expression}': {error.msg}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions
                and node.args and not node.keywords):
            return float(functions[node.func.id](*(value(argument) for argument in node.args)))
        raise PelgromError(f"{where}: unexpected form in '{expression}'")

    try:
        return value(tree)
    except (ValueError, ZeroDivisionError, OverflowError, TypeError) as error:
        raise PelgromError(f"{where}: '{expression}' can't be evaluated ({error})") from None


def threshold_sigma(device, w, l, folder=None):
    """One sigma of a single finger's threshold shift in V, from the kit's delvto at W and L in um.

    The shift is linear in the AGAUSS draw, so its sigma is delvto at a draw of one less delvto at zero,
    with every corner shift at zero.
    """
    folder = Path(folder) if folder else models_folder()
    model = pdk.MOS_MODELS[device]
    terms = matching_terms(folder / "continuous" / "models_global.spice")
    parameters, delvto = subckt_parameters(folder / "continuous" / "models_fet.spice", model)
    where = f"{model} delvto"

    def shift(draw):
        fixed = {"w": float(w), "l": float(l), "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0,
                 "mismatch_draw": draw}
        stack = []

        def names(name):
            if name in fixed:
                return fixed[name]
            if name in terms:
                return terms[name]
            if CORNER_SHIFT.fullmatch(name):
                return 0.0
            if name in parameters and name not in stack:
                stack.append(name)
                result = evaluate(GAUSS.sub("mismatch_draw", parameters[name]), names, where)
                stack.pop()
                return result
            raise PelgromError(f"{where}: '{name}' is defined nowhere in the combined models read")

        return evaluate(GAUSS.sub("mismatch_draw", delvto), names, where)

    if not GAUSS.search(delvto) and not any(GAUSS.search(parameters.get(name, "")) for name in parameters):
        raise PelgromError(f"{where}: no AGAUSS mismatch draw found")
    sigma = shift(1.0) - shift(0.0)
    if not sigma > 0:
        raise PelgromError(f"{where}: a mismatch draw moves the threshold by {sigma} V")
    return sigma


def pelgrom_constant(device, w, l, folder=None):
    """A_VT in V um: sigma of the threshold difference of two W/L devices times sqrt(W L)."""
    return math.sqrt(2) * threshold_sigma(device, w, l, folder) * math.sqrt(w * l)


# HAND FIGURE
def ratio_sigma_pct(gm_over_id, avt, area_reference, area_output):
    """sigma(dI/I) in % for gm/ID in 1/V, A_VT in V um and total gate areas in um2."""
    for name, value in (("gm/ID", gm_over_id), ("A_VT", avt), ("reference area", area_reference),
                        ("output area", area_output)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PelgromError(f"{name} must be a positive number, not {value!r}")
    threshold = avt / math.sqrt(2) * math.sqrt(1 / area_reference + 1 / area_output)
    return 100 * gm_over_id * threshold


def gate_areas(netlist, cell):
    """Total W L of the kit devices of a subcircuit, by drain net, in um2."""
    path = Path(netlist)
    if not path.is_file():
        raise PelgromError(f"netlist {path} is missing")
    areas, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx" and any(word in pdk.MOS_MODELS.values() for word in words):
            sizes = {key.lower(): float(value) for key, value in SIZE.findall(line)}
            if "w" not in sizes or "l" not in sizes:
                raise PelgromError(f"{path}: no W and L in '{line}'")
            count = sizes.get("mult", 1.0) * sizes.get("m", 1.0)
            areas[words[1]] = areas.get(words[1], 0.0) + sizes["w"] * sizes["l"] * count
    if not areas:
        raise PelgromError(f"{path} has no kit devices in subcircuit {cell}")
    return areas


def hand_sigma(deck, netlist, cell, device, w, l, folder, corner="tt", reference="DR", output="DO",
               instance="xdut.xr1"):
    """Pelgrom's sigma of a mirror's ratio at a bench's bias, with the A_VT of its W/L finger."""
    areas = gate_areas(netlist, cell)
    for net in (reference, output):
        if net not in areas:
            raise PelgromError(f"no device of {cell} in {netlist} has its drain on {net}")
    bias = gm_over_id(deck, netlist, device, instance, folder, corner)
    avt = pelgrom_constant(device, w, l)
    return {"avt_v_um": avt, "gm_over_id": bias["gm_over_id"], "area_reference_um2": areas[reference],
            "area_output_um2": areas[output],
            "sigma_pct": ratio_sigma_pct(bias["gm_over_id"], avt, areas[reference], areas[output])}


# NGSPICE
def printed_values(text, names):
    """Values that ngspice printed as 'name = number'; a missing, repeated or non-finite one is an error."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise PelgromError(f"ngspice printed {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PelgromError(f"ngspice printed '{line.strip()}', which is no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PelgromError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise PelgromError(f"ngspice printed {', '.join(f'{name} = {found[name]}' for name in bad)}")
    return found


def run_ngspice(deck_text, folder, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise PelgromError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise PelgromError(f"ngspice failed in {folder}: {first}")
    return printed_values(output, names)


def bench_circuit(deck):
    """The circuit lines of a bench deck, without its title, control block, models and cells."""
    path = Path(deck)
    if not path.is_file():
        raise PelgromError(f"bench deck {path} is missing")
    lines, control = [], False
    for line in path.read_text().splitlines()[1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word not in (".end", ".lib", ".include", ".temp") and not VDD_PARAMETER.match(line):
            lines.append(line)
    return lines


def gm_over_id(deck, netlist, device, instance, folder, corner="tt", vdd=1.8, temp=27, kit=pdk.KIT):
    """gm/ID of one kit device at the bias of a bench, on the schematic netlist and the combined models."""
    model = pdk.MOS_MODELS[device]
    probe = f"@m.{instance}.m{model}"
    text = "\n".join([
        f"gm/ID of {instance} at the bench bias, {corner}",
        f".lib {models_folder(kit) / 'sky130.lib.spice'} {corner}",
        f".include {Path(netlist).resolve()}",
        f".temp {temp}",
        f".param vdd={vdd}",
        *bench_circuit(deck),
        ".control",
        "op",
        f"let drain_current = abs({probe}[id])",
        f"let gm_over_id = {probe}[gm] / drain_current",
        "print drain_current gm_over_id",
        ".endc",
        ".end",
        "",
    ])
    values = run_ngspice(text, folder, ["drain_current", "gm_over_id"])
    if not values["gm_over_id"] > 0:
        raise PelgromError(f"gm/ID of {instance} came out as {values['gm_over_id']}")
    return values


def pair_threshold_sigma(device, w, l, samples, folder, corner="tt", kit=pdk.KIT):
    """sigma of the threshold difference of two W/L devices over samples with fixed seeds, in V."""
    model = pdk.MOS_MODELS[device]
    if device == "nfet":
        supplies = ["vg g 0 0.9", "vd d 0 0.9", "xa d g 0 0 {m} w={w} l={l}", "xb d g 0 0 {m} w={w} l={l}"]
    else:
        supplies = ["vg g 0 0.9", "vd d 0 0.9", "vs s 0 1.8", "xa d g s s {m} w={w} l={l}",
                    "xb d g s s {m} w={w} l={l}"]
    text = "\n".join([
        f"Threshold difference of two {model} W={w} L={l}, {samples} samples",
        f".lib {models_folder(kit) / 'sky130.lib.spice'} {corner}_mm",
        *[line.format(m=model, w=w, l=l) for line in supplies],
        ".control",
        f"let samples = {samples}",
        "let difference = vector(samples)",
        "let n = 0",
        "while n < samples",
        "  let seed = n + 1",
        "  setseed $&seed",
        "  reset",
        "  op",
        f"  let difference[n] = @m.xa.m{model}[vth] - @m.xb.m{model}[vth]",
        "  let n = n + 1",
        "end",
        "let average = mean(difference)",
        "let sigma_difference = sqrt(mean((difference - average) * (difference - average)) * samples / (samples - 1))",
        "print sigma_difference",
        ".endc",
        ".end",
        "",
    ])
    return run_ngspice(text, folder, ["sigma_difference"])["sigma_difference"]


# SEEDED MONTE CARLO
def sample_count(seeds, copies, error=PelgromError):
    """seeds x copies, refused unless both are positive whole numbers and give at least two samples."""
    for label, count in (("seeds", seeds), ("copies", copies)):
        if isinstance(count, bool) or not (isinstance(count, int) and count > 0):
            raise error(f"{label} must be a positive whole number, not {count!r}")
    if seeds * copies < 2:
        raise error("a sigma needs at least two samples")
    return seeds * copies


def seeded_loop(first_seed, seeds, analysis, body):
    """Control lines that redraw every mismatch once per seed, run the analysis and then the body lines.

    .option seed would reseed every reset and undo setseed, so the seed is set before each reset instead,
    and the unseeded draw of the first load is never read.
    """
    return [f"let seed = {first_seed}", f"while seed < {first_seed + seeds}", "  setseed $&seed", "  reset",
            f"  {analysis}", *body, "  let seed = seed + 1", "end"]


def sigma_lines(errors, mean, sigma):
    """Control lines that set mean and the sample sigma (n - 1) of the vector errors of samples entries."""
    return [f"let {mean} = mean({errors})",
            f"let {sigma} = sqrt(mean(({errors} - {mean}) * ({errors} - {mean})) * samples / (samples - 1))"]


def check_filled(values, samples, sigmas, error=PelgromError):
    """Refuses a run whose sample_count is not samples or whose named sigmas are not all above zero."""
    if round(values["sample_count"]) != samples:
        raise error(f"the Monte Carlo filled {values['sample_count']} samples of {samples}")
    flat = [name for name in sigmas if not values[name] > 0]
    if flat:
        raise error(f"the Monte Carlo gave {flat[0]} = {values[flat[0]]}: no mismatch was drawn")


# SIGN-OFF REPORT
def report_entry(report, row):
    """A row's figure in report.json and the note that sign-off wrote for it."""
    path = Path(report)
    if not path.is_file():
        raise PelgromError(f"sign-off report {path} is missing")
    try:
        data = json.loads(path.read_text())
        figures = data["figures"]
        notes = data["checks"]["spec"]["notes"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PelgromError(f"{path} is no sign-off report with a spec section ({error})") from None
    key = f"spec.{row}"
    if key not in figures:
        raise PelgromError(f"{path} has no figure {key}")
    value = figures[key]
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise PelgromError(f"{path}: {key} is {value!r}")
    note = next((text for text in notes if re.search(rf"\brow {re.escape(row)},", text)), None)
    if note is None:
        raise PelgromError(f"{path} has no note for row {row}, so its corner is unknown")
    return value, note


def report_figure(report, row, corner="tt"):
    """The figure of a stretch sample row in report.json, held to the corner that its note names."""
    path = Path(report)
    value, note = report_entry(report, row)
    where = re.search(r"\) at (\w+), sigma of (\d+) samples", note)
    if not where:
        raise PelgromError(f"{path}: the note of row {row} names no corner and sample count: '{note}'")
    if where.group(1) != corner:
        raise PelgromError(f"{path}: row {row} is reported at {where.group(1)}, not {corner}")
    return value, int(where.group(2))
