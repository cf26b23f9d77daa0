import json

import pytest

from drystac import cli, pdk
from drystac.devices import ParameterError
from drystac.primitives import diffpair_centroid, diffpair_interdigitated, guard_ring, mos

SMALL = dict(device="nfet", w=0.42, l=0.15)


# LIMITS
@pytest.mark.parametrize("build, good, bad", [
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, w=0.415, fingers=2)),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, l=0.145, fingers=2)),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, fingers=3)),
    (diffpair_interdigitated.build, dict(SMALL, fingers=1, pattern="ABAB"), dict(SMALL, fingers=0, pattern="ABAB")),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2, dummies=1), dict(SMALL, fingers=2, dummies=0)),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2, pitch=0.36), dict(SMALL, fingers=2, pitch=0.355)),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, w=0.425 - 0.002, fingers=2)),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, fingers=2, pattern="AABB")),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, fingers=2, kit="nokit")),
    (diffpair_interdigitated.build, dict(SMALL, fingers=2), dict(SMALL, device="nmos", fingers=2)),
    (diffpair_centroid.build, dict(SMALL, fingers=2), dict(SMALL, fingers=1)),
    (diffpair_centroid.build, dict(SMALL, fingers=2), dict(SMALL, w=0.415, fingers=2)),
    (diffpair_centroid.build, dict(SMALL, fingers=2), dict(SMALL, l=0.145, fingers=2)),
    (diffpair_centroid.build, dict(SMALL, fingers=2), dict(SMALL, fingers=2, kit="nokit")),
    (diffpair_centroid.build, dict(SMALL, device="pfet", fingers=2), dict(SMALL, device="pmos", fingers=2)),
    (mos.build, dict(SMALL, fingers=1), dict(SMALL, fingers=0)),
    (mos.build, dict(SMALL, fingers=1), dict(SMALL, w=0.415, fingers=1)),
    (mos.build, dict(SMALL, device="pfet", fingers=1), dict(SMALL, device="pfet", l=0.145, fingers=1)),
    (mos.build, dict(SMALL, fingers=1), dict(SMALL, fingers=1, kit="nokit")),
    (guard_ring.build, dict(kind="sub", w=1, h=1), dict(kind="sub", w=0.995, h=1)),
    (guard_ring.build, dict(kind="nwell", w=1, h=1), dict(kind="nwell", w=1, h=0.995)),
    (guard_ring.build, dict(kind="sub", w=1, h=1, pitch=0.36), dict(kind="sub", w=1, h=1, pitch=0.355)),
    (guard_ring.build, dict(kind="sub", w=1, h=1), dict(kind="ptap", w=1, h=1)),
    (guard_ring.build, dict(kind="sub", w=1, h=1), dict(kind="sub", w=1, h=1, kit="nokit")),
])
def test_limit_just_past_is_refused(build, good, bad):
    assert build(**good).record["cell"]
    with pytest.raises((ParameterError, pdk.KitError)):
        build(**bad)


def test_pfet_pair_sits_in_an_nwell_ring():
    cell = diffpair_centroid.build("pfet", 0.42, 0.15, 2)
    assert cell.record["rings"][0]["kind"] == "nwell"
    assert cell.record["rings"][0]["net"] == "VDD"
    assert not cell.canvas.region("nwell").is_empty()
    assert "sky130_fd_pr__pfet_01v8" in cell.spice


# NAMES AND CLI
@pytest.mark.parametrize("name", [
    "diffpair_centroid_nfet_w4_l1_f4",
    "diffpair_interdigitated_abab_pfet_w0p42_l0p15_f1_d2",
    "guard_ring_nwell_w5_h3_p1",
    "mos_pfet_w1_l0p5_f2",
])
def test_name_builds_the_cell_it_names(name):
    assert cli.from_name(name).name == name


@pytest.mark.parametrize("name, says", [
    ("diffpair_centroid_nfet_w4_l1_f3", "odd"),
    ("diffpair_centroid_nfet_w4p0_l1_f4", "canonical"),
    ("diffpair_centroid_nfet_w0p4_l1_f4", "minimum"),
    ("diffpair_interdigitated_abba_nfet_w1_l0p1_f2", "minimum"),
    ("diffpair_interdigitated_abba_xfet_w1_l1_f2", "unknown device"),
    ("mirror_simple_nfet_w1_l1", "names no primitive"),
    ("diffpair_centroid_nfet_wxx_l1_f4", "names no primitive"),
])
def test_cli_refuses_and_writes_nothing(tmp_path, capsys, name, says):
    assert cli.main(["build", "--build", str(tmp_path), "diffpair_centroid_nfet_w2_l0p5_f4", name]) == 2
    assert says in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_cli_refuses_the_kit_nokit(tmp_path, capsys):
    code = cli.main(["build", "--build", str(tmp_path), "--primitive", "guard_ring", "--w", "2", "--h", "2", "--kit", "nokit"])
    assert code == 2
    assert "nokit" in capsys.readouterr().err


def test_cli_needs_every_size(tmp_path, capsys):
    code = cli.main(["build", "--build", str(tmp_path), "--primitive", "diffpair_centroid", "--w", "2", "--fingers", "2"])
    assert code == 2
    assert "length" in capsys.readouterr().err


def test_cli_writes_three_files(tmp_path):
    assert cli.main(["build", "--build", str(tmp_path), "--primitive", "diffpair_interdigitated", "--device", "pfet",
                     "--w", "0.42", "--l", "0.15", "--fingers", "1", "--pattern", "ABAB"]) == 0
    name = "diffpair_interdigitated_abab_pfet_w0p42_l0p15_f1"
    for folder, suffix in (("gds", "gds"), ("spice", "spice"), ("records", "json")):
        assert (tmp_path / folder / f"{name}.{suffix}").is_file()
    assert json.loads((tmp_path / "records" / f"{name}.json").read_text())["cell"] == name


def test_cli_refuses_a_garbled_config(tmp_path, capsys):
    config = tmp_path / "bad.toml"
    config.write_text("[library\ncells = [")
    assert cli.main(["build", "--build", str(tmp_path), "--config", str(config)]) == 2
    assert "not TOML" in capsys.readouterr().err
    assert cli.main(["build", "--build", str(tmp_path), "--config", str(tmp_path / "none.toml")]) == 2


# SCHEMATIC
def test_schematic_gives_each_device_its_fingers():
    cell = diffpair_interdigitated.build("nfet", 5, 1, 6)
    lines = [line.split() for line in cell.spice.splitlines() if line.startswith("X")]
    assert [line[:5] for line in lines] == [[f"X{side}{index}", f"D{side}", f"G{side}", "S", "VSS"]
                                            for side in "AB" for index in range(1, 7)]
    assert all(line[-2:] == ["W=5", "L=1"] for line in lines)
    assert cell.spice.splitlines()[1].split()[2:] == ["DA", "DB", "GA", "GB", "S", "VSS"]
