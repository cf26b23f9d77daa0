"""Types out the multi-output mirror testbenches: python3 benches/mirror_multi_benches.py writes the decks."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drystac import pdk  # noqa: E402
from drystac.characterise import mim, pelgrom, res  # noqa: E402
from drystac.characterise.pelgrom import PelgromError  # noqa: E402
from drystac.sizing import gmid  # noqa: E402

# The reference currents are the tt currents of M8 (nfet, 20/2) and M15 (pfet, 8/4) in the CCII's reference
# sizing. The nfet cell is drawn doubled (4:26:2 units of 10/2), so its 8 uA flows in twice M8's width.
BENCHES = {
    "mirror_multi_n": ("mirror_multi_nfet_w10_l2_r2to13to1_rows2", "8u"),
    "mirror_multi_p": ("mirror_multi_pfet_w8_l4_r1to12to12", "4u"),
}
CELL = re.compile(r"mirror_multi_(?P<device>nfet|pfet)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_r(?P<ratio>\d+(?:to\d+)+)"
                  r"(?:_f\d+)?(?:_rows2)?(?:_d\d+)?(?:_p[0-9p]+)?")
OUTPUT_VOLTAGE = "0.9"
CORNERS = ("tt", "ss", "ff")
VDD = 1.8
TEMP = 27


class MirrorBenchError(PelgromError):
    pass


def cell_size(cell):
    """Device, unit W and L in um and the unit counts (reference first) from a multi-output mirror's name."""
    match = CELL.fullmatch(cell)
    if not match:
        raise MirrorBenchError(f"'{cell}' is no multi-output mirror name")
    counts = tuple(int(count) for count in match["ratio"].split("to"))
    return (match["device"], float(match["w"].replace("p", ".")), float(match["l"].replace("p", ".")), counts)


def outputs(cell):
    return [f"do{index}" for index in range(1, len(cell_size(cell)[3]))]


def circuit(cell, current, suffix=""):
    """One mirror in its bench, every node and source name ending in suffix."""
    device = cell_size(cell)[0]

    def name(text):
        return text + suffix

    ports = [name(port) for port in outputs(cell)]
    lines = [f"{name('vdd')} {name('vdd')} 0 {{vdd}}",
             f"{name('vhold')} {name('hold')} 0 {OUTPUT_VOLTAGE}"]
    if device == "nfet":
        lines.append(f"{name('iref')} {name('vdd')} {name('dr')} {current}")
        lines += [f"v{port} {name('hold')} {port} 0" for port in ports]
        rail = "0"
    else:
        lines.append(f"{name('iref')} {name('dr')} 0 {current}")
        lines += [f"v{port} {port} {name('hold')} 0" for port in ports]
        rail = name("vdd")
    lines.append(f"{name('xdut')} {name('dr')} {' '.join(ports)} {rail} {rail} {cell}")
    return lines


def error_expression(cell, current, port, suffix=""):
    counts = cell_size(cell)[3]
    units = counts[int(port[2:])]
    return f"(i(v{port}{suffix}) / ({units} / {counts[0]} * {current}) - 1) * 100"


def deck(cell, current):
    device = cell_size(cell)[0]
    ports = outputs(cell)
    direction = "from VDD into DR" if device == "nfet" else "out of DR to ground"
    lines = [f"{cell} ratio error of each output with {current[:-1]} uA {direction} and the outputs at "
             f"{OUTPUT_VOLTAGE} V",
             "* Written by benches/mirror_multi_benches.py.",
             f"* Every output is held at {OUTPUT_VOLTAGE} V by vhold through its own 0 V reader, so its VDS differs "
             "from the diode's.",
             "",
             *circuit(cell, current),
             "",
             ".control",
             "op"]
    lines += [f"let error_{port}_pct = {error_expression(cell, current, port)}" for port in ports]
    lines.append(f"let ratio_error_pct = error_{ports[0]}_pct")
    for port in ports[1:]:
        lines += [f"if abs(error_{port}_pct) > abs(ratio_error_pct)",
                  f"  let ratio_error_pct = error_{port}_pct",
                  "end"]
    lines += ["let dr_v = v(dr)",
              "print " + " ".join([f"error_{port}_pct" for port in ports] + ["ratio_error_pct", "dr_v"]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# NOMINAL ERROR
def check_corner(corner):
    if corner not in CORNERS:
        raise MirrorBenchError(f"no corner '{corner}': sign-off's corners are {', '.join(CORNERS)}")


def nominal(bench, netlist, folder, corner="tt", kit=pdk.KIT):
    """Each output's ratio error and V(DR) of a bench on a netlist, sign-off's header without mismatch."""
    check_corner(corner)
    cell, current = BENCHES[bench]
    ports = outputs(cell)
    lines = [f"Nominal current ratios of {cell}, {corner}", *res.header(corner, res.kit_folder(kit)),
             f".temp {TEMP}", f".param vdd={VDD:g}", f".include {Path(netlist).resolve()}",
             *circuit(cell, current),
             ".control", "set numdgt=10", "op"]
    lines += [f"let error_{port}_pct = {error_expression(cell, current, port)}" for port in ports]
    names = [f"error_{port}_pct" for port in ports] + ["dr_v"]
    lines += ["let dr_v = v(dr)", "print " + " ".join(names), ".endc", ".end", ""]
    values, _ = mim.run_timed("\n".join(lines), folder, names)
    return values


def hand_nominal(bench, dr_v, corner="tt", tables=None):
    """Each output's error in % from gds/ID at the diode's VGS and the outputs' extra VDS, from the gm/ID tables.

    The tables hold gds/ID at VDS = 0.9 V only near the outputs' bias, so the figure is the slope at the output's
    end of the interval and reads low where gds/ID rises towards the diode's lower VDS.
    """
    cell = BENCHES[bench][0]
    device, _, l, _ = cell_size(cell)
    vgs = dr_v if device == "nfet" else VDD - dr_v
    output_vds = float(OUTPUT_VOLTAGE) if device == "nfet" else VDD - float(OUTPUT_VOLTAGE)
    gds_id = gmid.lookup(device, corner, l, "gds_id", vgs=vgs, vds=0.9, folder=tables)
    return {"vgs_v": vgs, "gds_id_per_v": gds_id, "error_pct": 100 * gds_id * (output_vds - vgs)}


# PELGROM
def hand_sigmas(bench, deck_path, netlist, folder, corner="tt"):
    """Pelgrom's sigma of each output's ratio error, at the gm/ID of the first reference finger in the bench."""
    cell = BENCHES[bench][0]
    device, w, l, counts = cell_size(cell)
    areas = pelgrom.gate_areas(netlist, cell)
    ports = ["DR"] + [port.upper() for port in outputs(cell)]
    missing = [port for port in ports if port not in areas]
    if missing:
        raise MirrorBenchError(f"{netlist}: no device of {cell} has its drain on {', '.join(missing)}")

    # gate_areas groups by the first terminal, which holds only on a schematic netlist: extracted dummies
    # with every terminal on the rail would count as devices of that net.
    unit = areas["DR"] / counts[0]
    for port, count in zip(ports[1:], counts[1:]):
        if abs(areas[port] / unit - count) > 1e-9 * count:
            raise MirrorBenchError(f"{netlist}: {port} has {areas[port]:g} um2 against {unit * count:g} um2 for "
                                   f"{count} units of the reference's size")

    bias = pelgrom.gm_over_id(deck_path, netlist, device, "xdut.xr1", folder, corner)
    avt = pelgrom.pelgrom_constant(device, w, l)
    sigmas = {port.lower(): pelgrom.ratio_sigma_pct(bias["gm_over_id"], avt, areas["DR"], areas[port])
              for port in ports[1:]}
    return {"avt_v_um": avt, "gm_over_id": bias["gm_over_id"], "drain_current": bias["drain_current"],
            "areas_um2": areas, "sigma_pct": sigmas}


# MONTE CARLO
def ratio_monte_carlo(bench, netlist, seeds, copies, folder, corner="tt", first_seed=1, kit=pdk.KIT):
    """Mean and sigma in % of each output's ratio error over seeds x copies benches, with mismatch.

    Each seed redraws every finger of copies independent benches, so one ngspice process holds every sample.
    """
    check_corner(corner)
    samples = pelgrom.sample_count(seeds, copies, MirrorBenchError)
    cell, current = BENCHES[bench]
    ports = outputs(cell)

    lines = [f"Current ratios of {cell}, {corner} with mismatch, {samples} samples",
             *res.header(corner, res.kit_folder(kit), mismatch=True), f".temp {TEMP}", f".param vdd={VDD:g}",
             f".include {Path(netlist).resolve()}"]
    for copy in range(copies):
        lines += circuit(cell, current, f"_{copy}")

    body = []
    for copy in range(copies):
        body += [f"  let errors_{port}[n] = {error_expression(cell, current, port, f'_{copy}')}" for port in ports]
        body.append("  let n = n + 1")
    lines += [".control",
              "set numdgt=10",
              f"let samples = {samples}",
              *[f"let errors_{port} = vector(samples)" for port in ports],
              "let n = 0",
              *pelgrom.seeded_loop(first_seed, seeds, "op", body)]
    names = ["sample_count"]
    for port in ports:
        lines += pelgrom.sigma_lines(f"errors_{port}", f"mean_{port}", f"sigma_{port}")
        names += [f"mean_{port}", f"sigma_{port}"]
    lines += ["let sample_count = n", "print " + " ".join(names), ".endc", ".end", ""]

    values, seconds = mim.run_timed("\n".join(lines), folder, names)
    pelgrom.check_filled(values, samples, [f"sigma_{port}" for port in ports], MirrorBenchError)
    return {"samples": samples, "seconds": seconds,
            "mean_pct": {port: values[f"mean_{port}"] for port in ports},
            "sigma_pct": {port: values[f"sigma_{port}"] for port in ports}}


def main():
    folder = Path(__file__).resolve().parent
    for bench, (cell, current) in BENCHES.items():
        (folder / f"{bench}.sp").write_text(deck(cell, current))


if __name__ == "__main__":
    main()
