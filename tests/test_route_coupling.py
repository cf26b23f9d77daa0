import json
import math
import re
import shutil

import klayout.db as kdb
import pytest

import bench_files
from conftest import BUILD, ROOT
from drystac import pdk
from drystac.characterise import mim, pelgrom, route
from drystac.characterise.route import RouteError
from drystac.primitives import shielded_route

REPORT = BUILD / "signoff" / "drystac" / "report.json"
LAYER, WIDTH, SPACING = "met2", 0.3, 0.3
AGREEMENT = 0.20  # hand against sign-off's extraction
SHIELD_CUT = 100  # the shielded coupling must lie at least this far below the bare one
RING_CLEARANCE_UM = 1.0
SIDEWALL_NOMINAL = "defaultsidewall    allm2 metal2      50\t0.3\n"


def bench_script():
    return bench_files.bench_script("shield_benches")


def aggressor_gap():
    return SPACING + shielded_route.shield_minimum(LAYER) + SPACING


def tech_copy(tmp_path, old=None, new=None, count=1):
    """The kit's tech file, with the first count occurrences of old replaced."""
    target = tmp_path / "sky130A.tech"
    shutil.copyfile(route.tech_file(), target)
    if old is not None:
        text = target.read_text()
        assert text.count(old) >= count, old
        target.write_text(text.replace(old, new, count))
    return target


def spec_report(path, rows):
    return bench_files.spec_report(
        path, [(row, value, bench_files.stretch_note(row, value, unit, f"tt; 3 values from {low} to {high}"))
               for row, value, unit, low, high in rows])


# HAND CASES
def test_shielded_met2():
    terms = route.shielded_terms(LAYER, WIDTH, SPACING)
    below = 2 / math.pi * math.atan(0.3 / (2.0061 - (1.3761 + 0.36)))  # met1 top to met2 bottom, 0.27 um
    above = 2 / math.pi * math.atan(0.3 / (2.7861 - (2.0061 + 0.36)))  # met2 top to met3 bottom, 0.42 um
    expected = {
        "area_below": 0.3 * 133.86e-3,
        "area_above": 0.3 * 86.19e-3,
        "fringe_below": 2 * 67.05e-3 * below,
        "fringe_above": 2 * 44.43e-3 * above,
        "sidewall": 2 * 50e-3 / (0.3 + 0.3),
    }
    assert terms == pytest.approx(expected, rel=1e-12)
    assert below == pytest.approx(0.533475, rel=1e-5)
    assert above == pytest.approx(0.394863, rel=1e-5)
    assert route.total(terms) == pytest.approx(0.339308, rel=1e-5)


def test_bare_met2():
    gap = aggressor_gap()
    assert gap == pytest.approx(0.97)
    terms = route.bare_terms(LAYER, WIDTH, gap)
    share = 2 / math.pi * math.atan(0.97 / (2.0061 - 0.2062))  # well top to met2 bottom
    expected = {
        "area_substrate": 0.3 * 17.5e-3,
        "fringe_open": 37.76e-3,
        "fringe_aggressor_side": 37.76e-3 * share,
        "sidewall": 50e-3 / (0.97 + 0.3),
    }
    assert terms == pytest.approx(expected, rel=1e-12)
    assert route.total(terms) == pytest.approx(0.0942623, rel=1e-5)


@pytest.mark.parametrize("layer", shielded_route.LAYERS)
def test_every_signal_layer(layer):
    extract = route.read_extract()
    w = s = shielded_route.METALS[layer].width
    shielded = route.shielded_terms(layer, w, s, extract)
    assert all(value > 0 for value in shielded.values())
    wider = route.shielded_terms(layer, w, 2 * s, extract)
    assert route.total(wider) < route.total(shielded)
    bare = route.bare_terms(layer, w, s + shielded_route.shield_minimum(layer) + s, extract)
    assert route.total(bare) < route.total(shielded)


def test_capacitance_variants_bracket_nominal():
    totals = [route.total(route.shielded_terms(LAYER, WIDTH, SPACING, route.read_extract(variant=variant)))
              for variant in ("(lrlc)", "()", "(lrhc)")]
    assert totals == sorted(totals)


# UNUSABLE INPUTS
@pytest.mark.parametrize("layer", ["met1", "met5", "poly", None])
def test_unknown_layer(layer):
    with pytest.raises(RouteError, match="shielded route runs on"):
        route.shielded_terms(layer, WIDTH, SPACING)


@pytest.mark.parametrize("w, s", [(0, 0.3), (0.3, -0.3), (math.nan, 0.3), (0.3, True), ("0.3", 0.3)])
def test_unusable_size(w, s):
    with pytest.raises(RouteError, match="positive number"):
        route.shielded_terms(LAYER, w, s)
    with pytest.raises(RouteError, match="positive number"):
        route.bare_terms(LAYER, w, s)


def test_unknown_kit():
    with pytest.raises(RouteError, match="nokit"):
        route.tech_file("nokit")
    with pytest.raises(RouteError, match="nokit"):
        route.read_extract(kit="nokit")


def test_unknown_variant():
    with pytest.raises(RouteError, match=r"no variant \(xx\)"):
        route.read_extract(variant="(xx)")


def test_missing_file(tmp_path):
    with pytest.raises(RouteError, match="is missing"):
        route.read_extract(tmp_path / "sky130A.tech")


def test_copy_reads_the_same(tmp_path):
    assert route.read_extract(tech_copy(tmp_path)).lines == route.read_extract().lines


def test_missing_sidewall(tmp_path):
    extract = route.read_extract(tech_copy(tmp_path, SIDEWALL_NOMINAL, ""))
    with pytest.raises(RouteError, match="no 'defaultsidewall allm2 metal2' line"):
        route.shielded_terms(LAYER, WIDTH, SPACING, extract)


def test_missing_height(tmp_path):
    extract = route.read_extract(tech_copy(tmp_path, " height allm3\t     2.7861 0.845\n", ""))
    with pytest.raises(RouteError, match="no 'height allm3' line"):
        route.shielded_terms(LAYER, WIDTH, SPACING, extract)


def test_missing_substrate_height(tmp_path):
    extract = route.read_extract(tech_copy(tmp_path, " height\tnwell,pwell  0.0    0.2062\n", ""))
    with pytest.raises(RouteError, match="no 'height nwell,pwell' line"):
        route.bare_terms(LAYER, WIDTH, aggressor_gap(), extract)


def test_missing_section(tmp_path):
    with pytest.raises(RouteError, match="no extract section"):
        route.read_extract(tech_copy(tmp_path, "\nextract\n", "\nextracted\n"))


def test_garbled_value(tmp_path):
    path = tech_copy(tmp_path, "allm2 metal2 allm1 metal1 133.86", "allm2 metal2 allm1 metal1 133,86")
    with pytest.raises(RouteError, match=r"line \d+: .* has '133,86' where a number belongs"):
        route.read_extract(path)


def test_garbled_fields(tmp_path):
    path = tech_copy(tmp_path, "defaultsideoverlap allm2 metal2 allm1 metal1 67.05",
                     "defaultsideoverlap allm2 metal2 allm1 67.05")
    with pytest.raises(RouteError, match="has 4 fields, not 5"):
        route.read_extract(path)


def test_repeated_line(tmp_path):
    path = tech_copy(tmp_path, SIDEWALL_NOMINAL, SIDEWALL_NOMINAL * 2)
    with pytest.raises(RouteError, match="set twice"):
        route.read_extract(path)


def test_garble_in_another_variant(tmp_path):
    text = route.tech_file().read_text()
    start = text.index("variants (hrhc),(lrhc)\n# Maximum corner capacitances")
    line = re.search(r"defaultareacap +allm2 metal2 [0-9.]+", text[start:]).group(0)
    path = tmp_path / "sky130A.tech"
    path.write_text(text[:start] + text[start:].replace(line, line + "x", 1))
    assert route.read_extract(path).lines == route.read_extract().lines
    with pytest.raises(RouteError, match="where a number belongs"):
        route.read_extract(path, "(hrhc)")


def test_not_in_microns(tmp_path):
    with pytest.raises(RouteError, match="units microns"):
        route.read_extract(tech_copy(tmp_path, " units\tmicrons\n", " units\tlambda\n"))


# TEST CELLS
def test_cells_as_drawn(tmp_path):
    cells = bench_files.load_module("shield_cells", ROOT / "tests" / "cases" / "shield" / "cells.py")
    shielded, bare = cells.build()
    labels = {}
    for cell in (shielded, bare):
        layout = cell.canvas.layout
        texts = set()
        for key in ("met1.label", "met2.label"):
            index = layout.find_layer(*pdk.LAYERS[key])
            texts |= {shape.text_string for shape in cell.canvas.cell.shapes(index).each() if shape.is_text()}
        labels[cell.name] = texts
        ring = [pdk.to_dbu(v) for v in cell.record["rings"][0]["inner"]]
        for key in ("met1", "met2", "met3", "met2.pin"):
            box = (cell.canvas.region(key) & kdb.Region(kdb.Box(*ring))).bbox()  # the ring's own met1 lies outside
            if box.empty():
                continue
            gaps = (box.left - ring[0], box.bottom - ring[1], ring[2] - box.right, ring[3] - box.top)
            assert min(gaps) >= pdk.to_dbu(RING_CLEARANCE_UM), (cell.name, key, gaps)
    assert labels == {cells.SHIELDED: {"A", "SH", "AGG", "VSS"}, cells.BARE: {"A", "AGG", "VSS"}}
    assert shielded.record["aggressor"]["gap_um"] == pytest.approx(aggressor_gap())
    assert bare.record["rings"] == shielded.record["rings"]
    assert bare.canvas.region("met3").is_empty() and bare.canvas.region("via").is_empty()
    route_cell = shielded_route.build(LAYER, WIDTH, SPACING, [(0, 0), (50, 0)])
    signal = shielded_route.path_region([(0, 0), (50, 0)], WIDTH)
    inside = kdb.Region(kdb.Box(*[pdk.to_dbu(v) for v in shielded.record["rings"][0]["inner"]]))
    for key in ("met1", "met3", "via", "via2"):
        assert ((shielded.canvas.region(key) & inside) ^ route_cell.canvas.region(key)).is_empty(), key
    assert ((bare.canvas.region("met2") & signal) ^ signal).is_empty()
    # the cases' signal is one net: neither carries the route's resistor marker
    for cell in (shielded, bare):
        assert cell.canvas.region("met2.res").is_empty(), cell.name
    assert route_cell.canvas.region("met2.res").count() == 1


def test_case_refuses_a_route_without_its_marker():
    cells = bench_files.load_module("shield_cells", ROOT / "tests" / "cases" / "shield" / "cells.py")
    routed = shielded_route.build(LAYER, WIDTH, SPACING, [(0, 0), (50, 0)])
    cells.drop_marker(routed.canvas)
    with pytest.raises(cells.DrawError, match="expected one resistor marker on met2, found 0"):
        cells.drop_marker(routed.canvas)


# BENCH DECKS
@pytest.mark.parametrize("bench", ["shield_shielded", "shield_bare"])
def test_deck_is_written_by_the_script(bench):
    script = bench_script()
    ports = script.cell_ports()
    cell = script.BENCHES[bench]
    assert (ROOT / "benches" / f"{bench}.sp").read_text() == script.deck(cell, ports[cell], script.route_length())


@pytest.mark.parametrize("bench, capacitors, coupling, total", [
    ("shield_shielded", [("A", "SH", 10), ("A", "VSS", 1), ("A", "AGG", 0.25), ("AGG", "SH", 3), ("SH", "VSS", 7)],
     0.25, 11.25),
    ("shield_bare", [("A", "AGG", 2), ("A", "VSS", 3), ("AGG", "VSS", 4)], 2, 5),
])
def test_deck_reads_the_capacitors(tmp_path, bench, capacitors, coupling, total):
    script = bench_script()
    cell = script.BENCHES[bench]
    ports = script.cell_ports()[cell]
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    subcircuit = [f".subckt {cell} {' '.join(ports)}"]
    subcircuit += [f"c{index} {first} {second} {value}f" for index, (first, second, value) in enumerate(capacitors)]
    subcircuit.append(f".ends {cell}")
    text = "\n".join([deck[0], *mim.section_header("tt", mim.kit_folder()), *subcircuit, *deck[1:], ""])
    values = pelgrom.run_ngspice(text, tmp_path, ["coupling_ff", "total_ff", "total_ff_per_um"])
    assert values["coupling_ff"] == pytest.approx(coupling, rel=1e-9)
    assert values["total_ff"] == pytest.approx(total, rel=1e-9)
    assert values["total_ff_per_um"] == pytest.approx(total / script.route_length(), rel=1e-9)


# SIGN-OFF REPORT
def test_report_row(tmp_path):
    report = spec_report(tmp_path / "report.json", [("shield_total_per_um", 0.3179064, "fF/um", 0.31791, 0.31791)])
    assert route.report_row(report, "shield_total_per_um") == {"value": 0.3179064, "corner": "tt", "count": 3,
                                                               "low": 0.31791, "high": 0.31791}


def test_report_missing(tmp_path):
    with pytest.raises(RouteError, match="is missing"):
        route.report_row(tmp_path / "report.json", "shield_coupling")


def test_report_without_row(tmp_path):
    report = spec_report(tmp_path / "report.json", [("shield_total_per_um", 0.3, "fF/um", 0.3, 0.3)])
    with pytest.raises(RouteError, match="no figure spec.shield_coupling"):
        route.report_row(report, "shield_coupling")


def test_report_note_unread(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.shield_coupling": 0},
                                  "checks": {"spec": {"notes": ["stretch row shield_coupling, measured: 0 fF"]}}}))
    with pytest.raises(RouteError, match="can't be read"):
        route.report_row(report, "shield_coupling")


def signed_off(row):
    figure = route.report_row(REPORT, row)
    assert figure["corner"] == "tt", f"{row} is reported at {figure['corner']}"
    return figure


def test_signed_off_total_agrees():
    figure = signed_off("shield_total_per_um")
    hand = route.total(route.shielded_terms(LAYER, WIDTH, SPACING))
    for value in (figure["value"], figure["low"], figure["high"]):
        assert value == pytest.approx(hand, rel=AGREEMENT), f"sign-off {value} fF/um against {hand:.6f} by hand"


def test_signed_off_bare_agrees():
    length = bench_script().route_length()
    terms = route.bare_terms(LAYER, WIDTH, aggressor_gap())
    total = signed_off("shield_bare_total_per_um")
    assert total["value"] == pytest.approx(route.total(terms), rel=AGREEMENT)
    coupling = signed_off("shield_bare_coupling")
    assert coupling["value"] == pytest.approx(terms["sidewall"] * length, rel=AGREEMENT)


def test_shield_cuts_coupling():
    shielded = signed_off("shield_coupling")
    bare = signed_off("shield_bare_coupling")
    assert bare["low"] > 0, f"the bare route couples {bare['low']} fF to its aggressor"
    assert shielded["low"] >= 0
    assert shielded["high"] * SHIELD_CUT <= bare["low"], \
        f"shielded {shielded['high']} fF against bare {bare['low']} fF, less than {SHIELD_CUT} times apart"
