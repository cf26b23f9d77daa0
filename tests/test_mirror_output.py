import json

import pytest

import bench_files
from conftest import BUILD, ROOT
from drystac.characterise import mirror_output, pelgrom
from drystac.characterise.mirror_output import BiasError, MirrorOutputError

SCRIPT = bench_files.bench_script("mirror_output_benches")
RECORDS = BUILD / "records"
VALUES = BUILD / "signoff" / "drystac" / "spec" / "values.csv"
SIMPLE = "mirror_simple_nfet_w2_l1_r1to4"
CASCODE = "mirror_cascode_nfet_w2_l1_r1to4"
SAME_UNIT = [("mirror_simple_nfet_w0p42_l0p15_r1to1", "mirror_cascode_nfet_w0p42_l0p15_r1to1"),
             (SIMPLE, CASCODE),
             ("mirror_simple_pfet_w5_l2_r1to1_f4_rows2", "mirror_cascode_pfet_w5_l2_r1to1_f4_rows2")]
AGREEMENT = 0.3  # the issue's 30 % against a hand calculation


def mirror(cell):
    return mirror_output.from_record(RECORDS / f"{cell}.json")


def row(cell, figure):
    return f"{mirror_output.bench_name(cell)}_{figure}"


# DECKS
def test_every_listed_mirror_has_a_deck():
    cells = SCRIPT.listed_mirrors()
    assert len(cells) == 13
    assert {cell.split("_")[1] for cell in cells} == {"simple", "cascode"}
    assert {cell.split("_")[2] for cell in cells} == {"nfet", "pfet"}


@pytest.mark.parametrize("cell", SCRIPT.listed_mirrors())
def test_committed_deck_is_the_generators(built, cell):
    name, text, _ = SCRIPT.bench(cell)
    assert (ROOT / "benches" / f"{name}.sp").read_text() == text


def test_deck_prints_every_figure_and_the_bias():
    cascode = mirror(CASCODE)
    text = mirror_output.deck(cascode, 9.55, 1.069)
    for line in ("print ratio_error_pct", "print rout_kohm", "print gc_v", "vgc gc 0 1.069"):
        assert line in text
    assert "meas dc compliance_v when iout=target cross=last from=0 to=0.9" in text
    pfet = mirror_output.deck(mirror("mirror_cascode_pfet_w5_l2_r1to1_f4_rows2"), 2.0, 1.487)
    assert "vgc vdd gc 1.487" in pfet and "cross=1 from=0.9 to=1.8" in pfet and "iref dr 0 2u" in pfet


def test_sweep_that_never_drops_one_percent_prints_no_compliance(built, tmp_path):
    cascode = mirror(CASCODE)
    text = mirror_output.deck(cascode, 9.55, 1.069).replace("dc vdo 0 1.8", "dc vdo 0.85 1.8")
    lines = text.splitlines()
    lines[1:1] = [".lib " + str(pelgrom.models_folder() / "sky130.lib.spice") + " tt", ".param vdd=1.8",
                  f".include {BUILD / 'spice' / f'{CASCODE}.spice'}"]
    with pytest.raises(pelgrom.PelgromError, match="compliance_v"):
        pelgrom.run_ngspice("\n".join(lines), tmp_path, ["compliance_v"])
    assert "failed" in (tmp_path / "run.log").read_text()


# CASCODE BIAS RULE
def corner_points(cell):
    cascode = mirror(cell)
    current = mirror_output.reference_current_ua(cascode)
    return cascode, current, [mirror_output.corner_bias(cascode, current, corner) for corner in mirror_output.CORNERS]


@pytest.mark.parametrize("cell", [cell for cell in SCRIPT.listed_mirrors() if "cascode" in cell])
def test_bias_keeps_every_corner_margin_over_vdsat(built, cell):
    cascode, current, points = corner_points(cell)
    bias, _ = mirror_output.cascode_bias(cascode, current)
    for point in points:
        assert bias - point.vgs_cascode >= point.vdsat_lower + mirror_output.MARGIN_V - 0.0005
        assert point.reference_cascode_vds(bias) >= point.vdsat_cascode


def threshold(points):
    """The margin at which the reference cascode just reaches VDSAT at its worst corner."""
    base = max(point.vgs_cascode + point.vdsat_lower for point in points)
    return min(point.vgs_lower + point.vgs_cascode - point.vdsat_cascode for point in points) - base


def test_margin_just_under_the_limit_is_biased(built):
    cascode, current, points = corner_points(CASCODE)
    mirror_output.cascode_bias(cascode, current, margin=threshold(points) - 0.002)


def test_margin_just_past_the_limit_is_refused(built):
    cascode, current, points = corner_points(CASCODE)
    with pytest.raises(BiasError, match="can't be biased at nfet (tt|ss|ff): .* under its VDSAT"):
        mirror_output.cascode_bias(cascode, current, margin=threshold(points) + 0.002)


def test_bias_beyond_the_supply_is_refused(built):
    cascode, current, _ = corner_points(CASCODE)
    with pytest.raises(BiasError, match="outside the supply"):
        mirror_output.cascode_bias(cascode, current, margin=1.5)


def test_simple_mirror_has_no_bias(built):
    with pytest.raises(BiasError, match="no cascode"):
        mirror_output.cascode_bias(mirror(SIMPLE), 10)


# RECORDS
def test_pair_record_is_refused(built):
    with pytest.raises(MirrorOutputError, match="not a simple or cascode mirror"):
        mirror_output.from_record(RECORDS / "diffpair_centroid_nfet_w5_l1_f6.json")


def test_missing_record_fails(tmp_path):
    with pytest.raises(Exception, match="absent"):
        mirror_output.from_record(tmp_path / "absent.json")


def test_garbled_record_fails(built, tmp_path):
    path = tmp_path / f"{SIMPLE}.json"
    data = json.loads((RECORDS / f"{SIMPLE}.json").read_text())
    data["units_per_device"] = {"output": 4}
    path.write_text(json.dumps(data))
    with pytest.raises(MirrorOutputError, match="no reference or output"):
        mirror_output.from_record(path)


# SIGN-OFF VALUES
def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},V,layout\n" for r, w, v in rows))
    return path


def test_values_per_corner(tmp_path):
    path = values_file(tmp_path, [("a", "tt", 1), ("a", "ss", 2), ("a", "ff", 3), ("b", "tt", 9)])
    assert mirror_output.corner_values(path, "a") == {"tt": 1, "ss": 2, "ff": 3}


@pytest.mark.parametrize("rows, message", [
    ([("a", "tt", 1), ("a", "ss", 2)], "no a at ff"),
    ([("a", "tt", 1), ("a", "tt", 1), ("a", "ss", 2), ("a", "ff", 3)], "twice"),
    ([("a", "tt", "x1"), ("a", "ss", 2), ("a", "ff", 3)], "'x1'"),
    ([("a", "tt", "nan"), ("a", "ss", 2), ("a", "ff", 3)], "nan"),
])
def test_bad_values_fail(tmp_path, rows, message):
    with pytest.raises(MirrorOutputError, match=message):
        mirror_output.corner_values(values_file(tmp_path, rows), "a")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MirrorOutputError, match="missing"):
        mirror_output.corner_values(tmp_path / "values.csv", "a")


def test_values_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;value\na;1\n")
    with pytest.raises(MirrorOutputError, match="no row, where and value columns"):
        mirror_output.corner_values(path, "a")


@pytest.mark.parametrize("values", [{"tt": 0.70, "ss": 0.72, "ff": 0.68}, {"tt": 0.70, "ss": 0.68, "ff": 0.72}])
def test_worst_pick_in_either_order(values):
    assert mirror_output.worst(values, "high") == max(values.items(), key=lambda item: item[1])
    assert mirror_output.worst(values, "low") == min(values.items(), key=lambda item: item[1])


def test_worst_needs_a_sense_and_values():
    with pytest.raises(MirrorOutputError):
        mirror_output.worst({"tt": 1}, "middle")
    with pytest.raises(MirrorOutputError):
        mirror_output.worst({}, "low")


def test_compliance_sense_leaves_the_least_swing():
    assert mirror_output.compliance_sense("nfet") == "high"
    assert mirror_output.compliance_sense("pfet") == "low"


# AGAINST A HAND CALCULATION
@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_output")
    found = {}
    for cell in (SIMPLE, CASCODE):
        found[cell] = mirror_output.operating_point(
            mirror(cell), ROOT / "benches" / f"{mirror_output.bench_name(cell)}.sp",
            BUILD / "spice" / f"{cell}.spice", folder / cell)
    return found


def test_simple_rout_is_one_over_gds(built, points):
    measured = mirror_output.corner_values(VALUES, row(SIMPLE, "rout"))["tt"]
    hand = mirror_output.hand_rout_kohm(points[SIMPLE])
    assert abs(measured / hand - 1) <= AGREEMENT, f"{measured:.1f} kohm against 1/gds = {hand:.1f} kohm"


def test_cascode_rout_is_gm_ro_ro(built, points):
    measured = mirror_output.corner_values(VALUES, row(CASCODE, "rout"))["tt"]
    hand = mirror_output.hand_rout_kohm(points[CASCODE])
    assert abs(measured / hand - 1) <= AGREEMENT, f"{measured:.1f} kohm against gm ro1 ro2 = {hand:.1f} kohm"


@pytest.mark.xfail(strict=True, reason="the 1 % drop of a simple mirror is set by its output resistance: the "
                                       "current falls 1 % about 0.13 V below 0.9 V, far above VDSAT")
def test_simple_compliance_lies_within_0p15_v_over_vdsat(built, points):
    compliance = mirror_output.corner_values(VALUES, row(SIMPLE, "compliance"))["tt"]
    vdsat = points[SIMPLE]["vdsat_lower"]
    assert vdsat < compliance < vdsat + 0.15, f"compliance {compliance:.3f} V, VDSAT {vdsat:.3f} V"


def test_simple_compliance_follows_its_output_resistance(built, points):
    compliance = mirror_output.corner_values(VALUES, row(SIMPLE, "compliance"))["tt"]
    rout = mirror_output.corner_values(VALUES, row(SIMPLE, "rout"))["tt"]
    line = mirror_output.early_compliance("nfet", points[SIMPLE]["drain_current"], rout)
    assert compliance > points[SIMPLE]["vdsat_lower"]
    assert abs(compliance - line) <= 0.03, f"compliance {compliance:.3f} V against {line:.3f} V from Rout"


@pytest.mark.parametrize("simple, cascode", SAME_UNIT)
def test_cascode_rout_is_five_times_the_simple_mirrors(built, simple, cascode):
    low = mirror_output.corner_values(VALUES, row(simple, "rout"))["tt"]
    high = mirror_output.corner_values(VALUES, row(cascode, "rout"))["tt"]
    assert high >= 5 * low, f"{cascode} {high:.0f} kohm against {simple} {low:.0f} kohm"


# THE BIAS SWEEP OF doc/mirror_output.md
def test_sweep_at_the_rule_repeats_sign_offs_figures(built, tmp_path):
    # our own run of the sweep deck against sign-off's run of the committed bench, both extracted, at tt
    cascode = mirror(CASCODE)
    current = mirror_output.reference_current_ua(cascode)
    bias, _ = mirror_output.cascode_bias(cascode, current)
    netlist = BUILD / "signoff" / "drystac" / "netlists" / f"{CASCODE}.spice"
    (result,) = mirror_output.bias_sweep(cascode, current, [bias], netlist, tmp_path)
    for figure in ("rout", "compliance"):
        signed = mirror_output.corner_values(VALUES, row(CASCODE, figure))["tt"]
        assert result[f"{figure}_kohm" if figure == "rout" else "compliance_v"] == pytest.approx(signed, rel=0.01)


def test_sweep_of_a_simple_mirror_is_refused(built, tmp_path):
    with pytest.raises(BiasError, match="no cascode"):
        mirror_output.bias_sweep(mirror(SIMPLE), 10, [1.0], BUILD / "spice" / f"{SIMPLE}.spice", tmp_path)


def test_sweep_on_a_missing_netlist_fails(built, tmp_path):
    with pytest.raises(MirrorOutputError, match="1.069"):
        mirror_output.bias_sweep(mirror(CASCODE), 9.55, [1.069], tmp_path / "absent.spice", tmp_path)
