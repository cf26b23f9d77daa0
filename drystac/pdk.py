"""sky130A layers, grid and the drawing rules that the generators draw to."""

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
DBU_UM = 0.001
GRID_UM = 0.005


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': Drystac draws for {KIT} only")
    return name


def kit_tech_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech"
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


# LAYERS (GDS layer, datatype), as named in the kit's KLayout layer properties
LAYERS = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "met2.res": (69, 13),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "met3.res": (70, 13),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "met4.res": (71, 13),
    "capm": (89, 44),
    "via4": (71, 44),
    "met5": (72, 20),
    "poly.res": (66, 13),
    "urpm": (79, 20),
}


@dataclass(frozen=True)
class Rule:
    value: float  # um, or um2 for areas
    kit_name: str
    meaning: str


# KIT RULES
# Each value is the kit's own: tests/test_pdk.py reads it back from the Magic
# tech file and the KLayout deck under libs.tech.
RULES = {
    "diff_width": Rule(0.15, "difftap.1_a", "diffusion or tap width"),
    "diff_space": Rule(0.27, "difftap.3", "diffusion or tap spacing"),
    "mos_width": Rule(0.42, "difftap.2", "transistor width"),
    "nwell_enc_pdiff": Rule(0.18, "difftap.8", "n-well enclosure of p+ diffusion"),
    "ndiff_to_nwell": Rule(0.34, "difftap.9", "n+ diffusion to n-well spacing"),
    "nwell_enc_ntap": Rule(0.18, "difftap.10", "n-well enclosure of n+ tap"),
    "ptap_to_nwell": Rule(0.13, "difftap.11", "p+ tap to n-well spacing"),
    "nwell_width": Rule(0.84, "nwell.1", "n-well width"),
    "poly_width": Rule(0.15, "poly.1a", "poly width, the shortest gate"),
    "poly_space": Rule(0.21, "poly.2", "poly spacing"),
    "poly_to_diff": Rule(0.075, "poly.4", "field poly to diffusion spacing"),
    "diff_ext_gate": Rule(0.25, "poly.7", "diffusion extension beyond a gate"),
    "poly_ext_gate": Rule(0.13, "poly.8", "poly extension beyond a gate"),
    "licon_size": Rule(0.17, "licon.1", "licon width and length"),
    "licon_space": Rule(0.17, "licon.2", "licon spacing"),
    "diff_enc_licon": Rule(0.04, "licon.5a", "diffusion enclosure of licon"),
    "diff_enc_licon_dir": Rule(0.06, "licon.5c", "diffusion enclosure of licon, one direction"),
    "tap_enc_licon_dir": Rule(0.12, "licon.7", "tap enclosure of licon, one direction"),
    "poly_enc_licon": Rule(0.05, "licon.8", "poly enclosure of licon"),
    "poly_enc_licon_dir": Rule(0.08, "licon.8a", "poly enclosure of licon, one direction"),
    "licon_to_gate": Rule(0.055, "licon.11", "diffusion licon to gate spacing"),
    "polycon_to_diff": Rule(0.19, "licon.14", "poly licon to diffusion spacing"),
    "npc_enc_polycon": Rule(0.1, "NPC", "npc grown around a poly licon by the tech file"),
    "npc_width": Rule(0.27, "npc.1", "npc width"),
    "npc_space": Rule(0.27, "npc.2", "npc spacing"),
    "implant_enc_diff": Rule(0.125, "nsd.5a", "n+ or p+ implant enclosure of diffusion"),
    "implant_width": Rule(0.38, "nsdm.2", "n+ or p+ implant width and spacing"),
    "li_width": Rule(0.17, "li.1", "li1 width"),
    "li_space": Rule(0.17, "li.3", "li1 spacing"),
    "li_enc_licon_dir": Rule(0.08, "li.5", "li1 enclosure of licon, one direction"),
    "li_area": Rule(0.0561, "li.6", "li1 area"),
    "mcon_size": Rule(0.17, "ct.1_a", "mcon width and length"),
    "mcon_space": Rule(0.19, "ct.2", "mcon spacing"),
    "m1_width": Rule(0.14, "m1.1", "met1 width"),
    "m1_space": Rule(0.14, "m1.2", "met1 spacing"),
    "m1_enc_mcon": Rule(0.03, "m1.4", "met1 enclosure of mcon"),
    "m1_enc_mcon_dir": Rule(0.06, "m1.5", "met1 enclosure of mcon, two adjacent edges"),
    "m1_area": Rule(0.083, "m1.6", "met1 area"),
    "via_size": Rule(0.15, "via.1a", "via width and length"),
    "via_space": Rule(0.17, "via.2", "via spacing"),
    "m1_enc_via": Rule(0.055, "via.4a", "met1 enclosure of via"),
    "m1_enc_via_dir": Rule(0.085, "via.5a", "met1 enclosure of via, two adjacent edges"),
    "m2_width": Rule(0.14, "m2.1", "met2 width"),
    "m2_space": Rule(0.14, "m2.2", "met2 spacing"),
    "m2_enc_via": Rule(0.055, "m2.4", "met2 enclosure of via"),
    "m2_enc_via_dir": Rule(0.085, "m2.5", "met2 enclosure of via, two adjacent edges"),
    "m2_area": Rule(0.0676, "m2.6", "met2 area"),
    "m3_width": Rule(0.3, "m3.1", "met3 width"),
    "m3_space": Rule(0.3, "m3.2", "met3 spacing"),
    "via3_size": Rule(0.2, "via3.1", "via3 width and length"),
    "via3_space": Rule(0.2, "via3.2", "via3 spacing"),
    "m3_enc_via3": Rule(0.06, "via3.4", "met3 enclosure of via3"),
    "m3_enc_via3_dir": Rule(0.09, "via3.5", "met3 enclosure of via3, two adjacent edges"),
    "m4_width": Rule(0.3, "m4.1", "met4 width"),
    "m4_space": Rule(0.3, "m4.2", "met4 spacing"),
    "m4_enc_via3": Rule(0.065, "m4.3", "met4 enclosure of via3"),
    "capm_width": Rule(1.0, "capm.1", "MIM capacitor width"),
    "capm_space": Rule(0.84, "capm.2a", "MIM capacitor spacing"),
    "m3_enc_capm": Rule(0.14, "capm.3", "met3 enclosure of a MIM capacitor"),
    "capm_enc_via3": Rule(0.14, "capm.4", "MIM capacitor enclosure of via3"),
    "capm_to_via3": Rule(0.14, "capm.5", "MIM capacitor spacing to a via3 outside it"),
    "capm_to_m3": Rule(1.34, "capm.11", "MIM capacitor spacing to met3 of another net"),
}


def rule(name):
    return RULES[name].value


# MATCHING RULES
# The kit lets diffusion butt a tap, and the deck can't see a butted ring
# because diffusion and tap merge, so the pair-to-ring spacing is ours. Every
# diffusion of a matched group, dummies included, keeps twice the kit's
# diffusion spacing (difftap.3) from its guard ring. The ring's implant edge
# and its trench edge then stay clear of the edge dummy, and only dummies, never
# an active finger, have a different neighbour from the rest of the row.
PAIR_TO_RING_UM = 0.54
PAIR_TO_RING_REASON = (
    "twice difftap.3 between any diffusion of a matched group and its ring's tap, "
    "so the ring's implant and trench edges stay off the edge dummy"
)

# DEVICES
MOS_MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# The kit's Magic device generator offers this MIM from 2 to 30 um a side (wmin, lmin, wmax, lmax).
MIM_MIN_UM = 2.0
MIM_MAX_UM = 30.0
RES_XHIGH_MODEL = "sky130_fd_pr__res_xhigh_po"
# The kit's fixed widths of res_xhigh_po, each a model of its own. Magic takes the body as the poly.res marker
# less 0.08 um at each end and holds it to poly.1a (0.35 um), so a segment is at least 0.51 um long.
RES_XHIGH_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_MIN_L_UM = 0.51
MOS_MIN_W_UM = RULES["mos_width"].value
MOS_MIN_L_UM = RULES["poly_width"].value


def to_dbu(value_um):
    return int(round(value_um / DBU_UM))


def on_grid(value_um):
    step = to_dbu(GRID_UM)
    return to_dbu(value_um) % step == 0
