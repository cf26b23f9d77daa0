import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache

import pytest

from drystac import pdk

LAYER_PROPERTIES = "klayout/tech/sky130A.lyp"
MAGIC_TECH = "magic/sky130A.tech"
KLAYOUT_DECK = "klayout/drc/sky130A_mr.drc"

NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?")
DECK_OUTPUT = re.compile(r"\.output\(\s*[\"'](?P<id>[^\"']+)[\"']")
DECK_VALUE = re.compile(r":\s*(?P<value>\d+(?:\.\d+)?)\s*um(?:²|2|\^2)?\s*[\"']\s*\)")
SPECIAL_DEVICES = re.compile(r"standard cell|SRAM|SONOS|\bMV\b|inside \w+:(?:ce|core)\b")


# KIT FILES

def kit_file(relative):
    path = pdk.kit_tech_dir() / relative
    if not path.is_file():
        raise FileNotFoundError(
            f"kit file {relative} is missing under $PDK_ROOT/{pdk.KIT}/libs.tech"
        )
    return path


@lru_cache(maxsize=None)
def kit_lines(relative):
    return tuple(kit_file(relative).read_text(errors="replace").splitlines())


# LAYERS

@lru_cache(maxsize=None)
def kit_layers():
    root = ElementTree.parse(kit_file(LAYER_PROPERTIES)).getroot()
    layers = {}
    for entry in root.iter("properties"):
        match = re.fullmatch(r"(\S+) - (\d+)/(\d+)", (entry.findtext("name") or "").strip())
        if not match:
            continue
        number = (int(match[2]), int(match[3]))
        source = (entry.findtext("source") or "").strip()
        assert source.startswith(f"{number[0]}/{number[1]}@"), (
            f"{LAYER_PROPERTIES}: '{match[0]}' has source '{source}'"
        )
        layers.setdefault(match[1], set()).add(number)
    return layers


def kit_layer_name(name):
    # The layer properties name a few layers without a purpose, urpm among them.
    if "." in name or name in kit_layers():
        return name
    return f"{name}.drawing"


@pytest.mark.parametrize("name", sorted(pdk.LAYERS))
def test_layer_matches_kit(name):
    kit_name = kit_layer_name(name)
    layers = kit_layers()
    assert kit_name in layers, f"{kit_name} is not in {LAYER_PROPERTIES}"
    assert len(layers[kit_name]) == 1, (
        f"{LAYER_PROPERTIES} gives {kit_name} more than one number: {sorted(layers[kit_name])}"
    )
    assert {pdk.LAYERS[name]} == layers[kit_name], (
        f"{name}: pdk.py has {pdk.LAYERS[name]}, {LAYER_PROPERTIES} has "
        f"{kit_name} as {sorted(layers[kit_name])}"
    )


# RULES

def rule_ids(kit_name):
    # The KLayout deck spells rules difftap.N and m1.N, the Magic file diff/tap.N and met1.N.
    ids = {kit_name}
    for deck_prefix, magic_prefix in (("difftap.", "diff/tap."), ("m1.", "met1."), ("m2.", "met2.")):
        if kit_name.startswith(deck_prefix):
            ids.add(magic_prefix + kit_name[len(deck_prefix):])
    return ids


def id_choices(kit_name):
    return "|".join(re.escape(rule_id) for rule_id in sorted(rule_ids(kit_name)))


def is_special(text):
    # Standard-cell, SRAM, SONOS and MV devices reuse the rule ids with their own
    # values. Drystac draws only the 1.8 V FETs, so their lines prove nothing here.
    return bool(SPECIAL_DEVICES.search(text))


@lru_cache(maxsize=None)
def magic_statements():
    statements = []
    pending = []
    for line in kit_lines(MAGIC_TECH):
        pending.append(line.rstrip())
        if pending[-1].endswith("\\"):
            continue
        statements.append(" ".join(part.rstrip("\\") for part in pending))
        pending = []
    assert not pending, f"{MAGIC_TECH} ends inside a continued line"
    return statements


def magic_numbers(kit_name):
    # Only a message that ends in the bare id counts: ids inside sums such as
    # (via.1a + 2 * via.4a) sit next to derived values.
    message_id = re.compile(rf"\((?:{id_choices(kit_name)})\)")
    found = []
    for statement in magic_statements():
        if statement.lstrip().startswith("#") or not message_id.search(statement):
            continue
        if is_special(statement):
            continue

        # The first number of a Magic rule is its distance, or its area for an area rule.
        numbers = NUMBER.findall(statement.split('"')[0])
        assert numbers, f"{MAGIC_TECH}: no value in '{statement.strip()}'"
        found.append(int(numbers[0]))
    return found


def deck_numbers(kit_name):
    # A deck check names its rule in the output id, alone or as one part of an id
    # such as 791_m1.4 or via.1a_a, and closes its message with the value in um.
    ids = rule_ids(kit_name)
    found = []
    for line in kit_lines(KLAYOUT_DECK):
        if line.lstrip().startswith("#") or is_special(line):
            continue
        output = DECK_OUTPUT.search(line)
        if not output:
            continue
        output_id = output["id"]
        if output_id not in ids and not ids.intersection(output_id.split("_")):
            continue
        value = DECK_VALUE.search(line)
        if value:
            found.append(float(value["value"]))
    return found


def magic_confirms(value, scale, kit_name):
    expected = value * scale
    seen = sorted(set(magic_numbers(kit_name)))
    if abs(expected - round(expected)) > 1e-6:
        return False, seen
    return round(expected) in seen, seen


def deck_confirms(value, kit_name):
    seen = sorted(set(deck_numbers(kit_name)))
    return any(abs(number - value) < 1e-9 for number in seen), seen


def npc_grow_nm():
    # Magic draws NPC itself: the "layer NPC pc" block of its cifoutput section
    # grows each poly contact, and the first grow there is the enclosure.
    inside = False
    in_block = False
    for line in kit_lines(MAGIC_TECH):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "cifoutput":
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] in ("layer", "templayer", "style"):
            in_block = (
                words[0] == "layer"
                and len(words) >= 3
                and words[1] == "NPC"
                and "pc" in words[2].split(",")
            )
            continue
        if in_block and words[0] == "grow":
            return int(words[1])
    raise AssertionError(f"no grow under 'layer NPC pc' in the cifoutput section of {MAGIC_TECH}")


@pytest.mark.parametrize("name", sorted(pdk.RULES))
def test_rule_matches_kit(name):
    rule = pdk.RULES[name]

    # npc from the cif grow
    if rule.kit_name == "NPC":
        grow = npc_grow_nm()
        assert pdk.to_dbu(rule.value) == grow, (
            f"{name}: pdk.py has {rule.value} um, {MAGIC_TECH} grows NPC by {grow} nm"
        )
        return

    # Areas sit in the Magic file as nm2 and in the deck as um2.
    scale = 1e6 if name.endswith("_area") else 1e3
    magic_found, magic_seen = magic_confirms(rule.value, scale, rule.kit_name)
    deck_found, deck_seen = deck_confirms(rule.value, rule.kit_name)
    assert magic_found or deck_found, (
        f"{name} ({rule.kit_name}) = {rule.value}: no check of {rule.kit_name} gives it; "
        f"{MAGIC_TECH} gives {magic_seen} (nm), {KLAYOUT_DECK} gives {deck_seen} (um)"
    )


# KIT AND GRID

def test_unknown_kit_is_refused():
    with pytest.raises(pdk.KitError):
        pdk.check_kit("nokit")


def test_sky130A_is_accepted():
    assert pdk.check_kit("sky130A") == "sky130A"


def test_missing_kit_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pdk.KitError):
        pdk.kit_tech_dir()


def test_unset_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError):
        pdk.kit_tech_dir()


def test_grid():
    assert pdk.to_dbu(0.055) == 55
    assert pdk.on_grid(0.42)
    assert not pdk.on_grid(0.423)


# MATCHING RULES

def test_pair_to_ring_keeps_twice_diff_space():
    diff_space = pdk.to_dbu(pdk.RULES["diff_space"].value)
    assert pdk.to_dbu(pdk.PAIR_TO_RING_UM) >= 2 * diff_space
