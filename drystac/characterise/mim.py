import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

from drystac import pdk
from drystac.characterise import pelgrom
from drystac.characterise.pelgrom import PelgromError, evaluate, matching_terms, models_folder, run_ngspice

FREQUENCY = 1e6
M_TO_UM = 1e6
CORNERS = ("tt", "ss", "ff")
# Sign-off loads parameters_cap_nom at tt, _high at ss and _low at ff (its run decks name them). The kit's
# own sections with the same capacitor file are tt, hh and ll, without and with mismatch.
CAPACITOR_FILES = {"tt": "continuous/parameters_cap_nom.spice", "ss": "continuous/parameters_cap_high.spice",
                   "ff": "continuous/parameters_cap_low.spice"}
SECTIONS = {"tt": ("tt", "tt_mm"), "ss": ("hh", "hh_mm"), "ff": ("ll", "ll_mm")}
AREA_TERM = "sw_cap_mim_ca"
EDGE_TERM = "sw_cap_mim_dw"
MATCHING_TERM = "sw_mm_cmim"
# The hand figure holds only while the kit's subcircuit has exactly this form.
MODEL_FORM = {
    "wc": "w+sw_cap_mim_dw*1e6",
    "lc": "l+sw_cap_mim_dw*1e6",
    "carea": "sw_cap_mim_ca*wc*lc*(1+mismatch_factor*mc_mm_switch*agauss(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))",
}
DRAW = re.compile(r"\bA?GAUSS\s*\([^)]*\)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE)
SIZE = re.compile(r"\b(w|l|m|mult)\s*=\s*(\S+)", re.IGNORECASE)
NOTE = re.compile(r"measured: \S+(?: \S+)? \(no limit\) at (?P<corner>\w+)(?:, sigma of (?P<samples>\d+) samples)?"
                  r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+))?")


class MimError(PelgromError):
    pass


# KIT FILES
def kit_folder(kit=pdk.KIT):
    try:
        pdk.check_kit(kit)
    except pdk.KitError as error:
        raise MimError(str(error)) from None
    return models_folder(kit)


def check_corner(corner):
    if corner not in CORNERS:
        raise MimError(f"no capacitor corner '{corner}': sign-off's corners are {', '.join(CORNERS)}")


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MimError(f"model file {path} is missing")
    return path.read_text(errors="replace").splitlines()


def library_section(folder, section):
    """The .param values and the .include files, in order, of one section of the kit's sky130.lib.spice."""
    path = Path(folder) / "sky130.lib.spice"

    def undefined(name):
        raise MimError(f"section {section} of {path} uses '{name}', which it does not set")

    parameters, includes, inside, closed = {}, [], False, False
    for line in read_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif inside and keyword == ".endl":
            closed = True
            break
        elif inside and keyword == ".param":
            for name, value in ASSIGNMENT.findall(line.split(None, 1)[1]):
                parameters[name.lower()] = evaluate(value.strip("{}"), undefined, f"{path} {name}")
        elif inside and keyword == ".include" and len(words) == 2:
            include = Path(folder) / words[1].strip("'\"")
            if not include.is_file():
                raise MimError(f"section {section} of {path} includes {include}, which is missing")
            includes.append(include)
    if not inside:
        raise MimError(f"{path} has no section {section}")
    if not closed:
        raise MimError(f"section {section} of {path} has no .endl")
    return parameters, includes


def section_header(section, folder):
    """A section spelled out as .param and .include lines, in the way that sign-off writes its decks.

    ngspice's .lib reads the files of every section of the library, which takes about 6 s against 0.2 s.
    """
    parameters, includes = library_section(folder, section)
    return ([f".param {name}={value:g}" for name, value in parameters.items()]
            + [f".include {path}" for path in includes])


def parameter_terms(path, names):
    """The expressions of named .param lines of a kit parameter file; a missing or repeated name is an error."""
    found = {}
    for line in read_lines(path):
        match = PARAMETER.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MimError(f"{path} sets {match.group(1)} twice")
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise MimError(f"{path} holds no {', '.join(missing)}")
    return found


def check_model_form(path):
    """The kit's cap_mim_m3_1 subcircuit must compute its value as the hand figure assumes."""
    lines = read_lines(path)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", pdk.MIM_MODEL]), None)
    if start is None:
        raise MimError(f"{path} has no subcircuit {pdk.MIM_MODEL}")
    assignments = {}
    for line in lines[start + 1:]:
        text = line.strip()
        if text.lower().startswith(".ends"):
            break
        if text.startswith("+") or text.lower().startswith(".param"):
            body = text[1:] if text.startswith("+") else text[len(".param"):]
            for name, value in re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", body):
                assignments[name.lower()] = re.sub(r"\s+", "", value).lower()
    for name, form in MODEL_FORM.items():
        if assignments.get(name) != form:
            raise MimError(f"{pdk.MIM_MODEL} in {path} sets {name} = {assignments.get(name)!r}, not {form!r}, "
                           "so the hand figure does not apply")


# HAND FIGURES
@dataclass(frozen=True)
class UnitModel:
    corner: str
    area_ff_per_um2: float  # sw_cap_mim_ca
    edge_um: float  # sw_cap_mim_dw
    matching_um: float  # sw_mm_cmim, sigma(C)/C times sqrt(wc lc)
    mismatch_factor: float

    def parts_ff(self, w, l):
        """Area, edge and corner parts of ca (W + dw)(L + dw) in fF."""
        check_size(w, l)
        ca, dw = self.area_ff_per_um2, self.edge_um
        return {"area": ca * w * l, "edge": ca * dw * (w + l), "corner": ca * dw * dw}

    def capacitance_ff(self, w, l):
        return sum(self.parts_ff(w, l).values())

    def sigma_pct(self, w, l, mult=1):
        """sigma(C)/C of one unit in %."""
        check_size(w, l)
        wc, lc = w + self.edge_um, l + self.edge_um
        return 100 * self.mismatch_factor * self.matching_um / math.sqrt(wc * lc * mult)


def check_size(w, l):
    for label, value in (("W", w), ("L", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MimError(f"unit {label} must be a positive number of um, not {value!r}")


def unit_model(corner="tt", folder=None, kit=pdk.KIT):
    check_corner(corner)
    folder = Path(folder) if folder else kit_folder(kit)
    nominal, mismatch = SECTIONS[corner]
    parameters, includes = library_section(folder, nominal)
    expected = folder / CAPACITOR_FILES[corner]
    if expected not in includes:
        raise MimError(f"section {nominal} of the kit loads no {CAPACITOR_FILES[corner]}, which sign-off loads at "
                       f"{corner}")
    mismatch_parameters, _ = library_section(folder, mismatch)
    for name, section, values in (("corner_factor", nominal, parameters),
                                  ("mismatch_factor", mismatch, mismatch_parameters)):
        if name not in values:
            raise MimError(f"section {section} of the kit sets no {name}")

    def names(name):
        if name == "process_draw":
            return 0.0
        if name in parameters:
            return parameters[name]
        raise MimError(f"{expected}: '{name}' is defined nowhere in the file or in section {nominal}")

    terms = parameter_terms(expected, (AREA_TERM, EDGE_TERM))
    values = {name: evaluate(DRAW.sub("process_draw", text.replace("{", "").replace("}", "")).lower(), names,
                             f"{expected} {name}")
              for name, text in terms.items()}
    check_model_form(folder / "continuous" / "models_capacitors.spice")
    matching = matching_terms(folder / "continuous" / "models_global.spice")
    if MATCHING_TERM not in matching:
        raise MimError(f"{folder / 'continuous' / 'models_global.spice'} holds no numeric {MATCHING_TERM}")
    model = UnitModel(corner, values[AREA_TERM] * 1e15, values[EDGE_TERM] * M_TO_UM, matching[MATCHING_TERM],
                      mismatch_parameters["mismatch_factor"])
    for label, value in (("area term", model.area_ff_per_um2), ("edge term", model.edge_um),
                         ("matching term", model.matching_um)):
        if not (math.isfinite(value) and value > 0):
            raise MimError(f"the kit's {label} at {corner} came out as {value}")
    return model


def ratio_sigma_pct(unit_sigma_pct, first_units, other_units):
    """sigma in % of (C_k / n_k) / (C_1 / n_1) - 1 for n_1 and n_k units of one size."""
    for label, count in (("first", first_units), ("other", other_units)):
        if not (isinstance(count, int) and count > 0):
            raise MimError(f"the {label} capacitor's unit count must be a positive whole number, not {count!r}")
    if not (isinstance(unit_sigma_pct, (int, float)) and math.isfinite(unit_sigma_pct) and unit_sigma_pct > 0):
        raise MimError(f"unit sigma must be a positive number of %, not {unit_sigma_pct!r}")
    return unit_sigma_pct * math.sqrt(1 / first_units + 1 / other_units)


def wired_ratio_sigma_pct(unit_sigma_pct, unit_ff, first, other):
    """The same sigma when each capacitor also carries fixed wiring; first and other are (units, total fF).

    Only the units' share f = n u / C of each total moves, and the nominal ratio R scales the error:
    sigma = R sigma_unit sqrt(f_k^2 / n_k + f_1^2 / n_1).
    """
    ratio_sigma_pct(unit_sigma_pct, first[0], other[0])
    shares = []
    for units, total in (first, other):
        if not (isinstance(total, (int, float)) and math.isfinite(total) and total >= units * unit_ff * (1 - 1e-6)):
            raise MimError(f"a capacitor of {units} units of {unit_ff:.4g} fF can't total {total!r} fF")
        shares.append(units * unit_ff / total)
    ratio = (other[1] / other[0]) / (first[1] / first[0])
    return ratio * unit_sigma_pct * math.sqrt(shares[1] ** 2 / other[0] + shares[0] ** 2 / first[0])


# ARRAY NETLISTS
def array_units(netlist, cell):
    """Unit W and L and the units of each capacitor port, in port order; dummies (top on BOT) are left out."""
    path = Path(netlist)
    if not path.is_file():
        raise MimError(f"netlist {path} is missing")
    ports, counts, sizes, inside = None, {}, set(), False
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
        if not (inside and words[0][0] in "Xx" and pdk.MIM_MODEL in words):
            continue
        found = {key.lower(): value for key, value in SIZE.findall(line)}
        if "m" in found or "mult" in found:
            raise MimError(f"{path}: '{line.strip()}' has a multiplier, and a unit must be one instance")
        try:
            sizes.add((float(found["w"]), float(found["l"])))
        except (KeyError, ValueError):
            raise MimError(f"{path}: no W and L in '{line.strip()}'") from None
        top, bottom = words[1], words[2]
        if top != bottom:
            counts[top] = counts.get(top, 0) + 1
    if ports is None:
        raise MimError(f"{path} has no subcircuit {cell}")
    if len(sizes) != 1:
        raise MimError(f"{path}: {cell} has units of {len(sizes)} sizes, not one")
    capacitors = [port for port in ports if port in counts]
    if len(capacitors) < 2:
        raise MimError(f"{path}: {cell} has fewer than two capacitor ports with units")
    w, l = sizes.pop()
    return w, l, {port: counts[port] for port in capacitors}, ports


def hand_figures(netlist, cell, first, other, corner="tt", folder=None, kit=pdk.KIT):
    """Unit capacitance and the Pelgrom sigma of capacitor other against capacitor first of an array."""
    w, l, units, _ = array_units(netlist, cell)
    for name in (first, other):
        if name not in units:
            raise MimError(f"{cell} has no capacitor {name} in {netlist}")
    model = unit_model(corner, folder, kit)
    unit_sigma = model.sigma_pct(w, l)
    return {"w_um": w, "l_um": l, "units": units, "unit_ff": model.capacitance_ff(w, l),
            "unit_sigma_pct": unit_sigma,
            "sigma_pct": ratio_sigma_pct(unit_sigma, units[first], units[other])}


# NGSPICE
def run_timed(text, folder, names):
    """run_ngspice, and the core-seconds of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = run_ngspice(text, folder, names)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return values, seconds


def simulated_units(sizes, corner, folder, kit=pdk.KIT):
    """The capacitance in fF of one kit capacitor of each (W, L), each driven alone by AC 1 V at 1 MHz."""
    check_corner(corner)
    models = kit_folder(kit)
    for w, l in sizes:
        check_size(w, l)
    names = [f"unit{index}_ff" for index in range(len(sizes))]
    lines = [f"Capacitance of single {pdk.MIM_MODEL} units at {corner}",
             *section_header(SECTIONS[corner][0], models)]
    for index, (w, l) in enumerate(sizes):
        lines += [f"x{index} top{index} 0 {pdk.MIM_MODEL} w={w:g} l={l:g}", f"v{index} top{index} 0 dc 0 ac 1"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let {name} = abs(i(v{index})) / (2 * pi * {FREQUENCY:g}) * 1e15" for index, name in enumerate(names)]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    values, seconds = run_timed("\n".join(lines), folder, names)
    return [values[name] for name in names], seconds


def ratio_monte_carlo(netlist, cell, first, other, seeds, copies, folder, corner="tt", first_seed=1, kit=pdk.KIT):
    """Mean and sigma in % of the ratio error of capacitor other against first, over seeds x copies arrays.

    Each seed redraws every unit of copies independent arrays, so one ngspice process holds every sample.
    """
    check_corner(corner)
    samples = pelgrom.sample_count(seeds, copies, MimError)
    _, _, units, ports = array_units(netlist, cell)
    for name in (first, other):
        if name not in units:
            raise MimError(f"{cell} has no capacitor {name} in {netlist}")
    models = kit_folder(kit)

    lines = [f"Ratio of {other} to {first} in {cell}, {corner} with mismatch, {samples} samples",
             *section_header(SECTIONS[corner][1], models),
             f".include {Path(netlist).resolve()}"]
    for copy in range(copies):
        nodes = [f"{port.lower()}_{copy}" if port in (first, other) else "0" for port in ports]
        lines.append(f"x{copy} {' '.join(nodes)} {cell}")
        lines += [f"v{name.lower()}_{copy} {name.lower()}_{copy} 0 dc 0 ac 1" for name in (first, other)]

    body = []
    for copy in range(copies):
        body += [f"  let errors[n] = ((abs(i(v{other.lower()}_{copy})) / {units[other]}) / "
                 f"(abs(i(v{first.lower()}_{copy})) / {units[first]}) - 1) * 100",
                 "  let n = n + 1"]
    lines += [".control",
              f"let samples = {samples}",
              "let errors = vector(samples)",
              "let n = 0",
              *pelgrom.seeded_loop(first_seed, seeds, f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", body),
              *pelgrom.sigma_lines("errors", "average_error", "sigma_error"),
              "let sample_count = n",
              "print average_error sigma_error sample_count",
              ".endc", ".end", ""]
    values, seconds = run_timed("\n".join(lines), folder, ["average_error", "sigma_error", "sample_count"])
    pelgrom.check_filled(values, samples, ["sigma_error"], MimError)
    return {"samples": samples, "mean_pct": values["average_error"], "sigma_pct": values["sigma_error"],
            "seconds": seconds}


# SIGN-OFF REPORT
def report_row(report, row):
    """A stretch row's figure, corner, sample count and the range over its corners from report.json."""
    path = Path(report)
    try:
        value, note = pelgrom.report_entry(path, row)
    except PelgromError as error:
        raise MimError(str(error)) from None
    match = NOTE.search(note)
    if not match:
        raise MimError(f"{path}: the note of row {row} can't be read: '{note}'")
    result = {"value": value, "corner": match.group("corner"),
              "samples": int(match.group("samples")) if match.group("samples") else None}
    if match.group("count"):
        try:
            result.update(count=int(match.group("count")), low=float(match.group("low")),
                          high=float(match.group("high")))
        except ValueError:
            raise MimError(f"{path}: the range in the note of row {row} is no pair of numbers: '{note}'") from None
    return result
