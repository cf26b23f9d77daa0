"""The CCII variants of the Z cascode study, built from the tables of drystac.sizing.ccii."""

from dataclasses import dataclass, replace

from drystac.characterise.pelgrom import PelgromError
from drystac.sizing import ccii
from drystac.sizing.ccii import Mos, Passive

Z_CASCODE_DEVICES = ("M6C", "M7C", "M9C", "M10C", "M22", "M23")
Z_CASCODE_PASSIVES = ("R4", "R5")
PLAIN_DRAINS = {"M6": "X", "M7": "Z", "M9": "X", "M10": "Z"}
BIAS_RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
BIAS_RESISTOR_SIZE = "L=16"
PFET_CASCODE = (90, 0.35, 10)  # W, L in um, fingers
NCZ_DIODE = (1, 8, 1)
PCZ_DIODE = (1, 5, 1)
SCHEMATIC = (24, 1.65)  # C1 side and R2 length in um


class StudyError(PelgromError):
    pass


@dataclass(frozen=True)
class Attempt:
    title: str
    nfet_cascode: tuple  # W, L in um and fingers of M6C and M7C, empty for none
    pfet_cascode: bool
    chosen: tuple  # C1 side and R2 length in um that the study chose for it, empty for none


@dataclass(frozen=True)
class Variant:
    attempt: str
    devices: tuple
    passives: tuple
    compensation: tuple  # C1 side and R2 length in um


ATTEMPTS = {
    "attempt0": Attempt("the plain schematic, no cascode at Z", (), False, ()),
    "attempt1": Attempt("nfet and pfet cascodes, 90/0.35 um on both sides", (90, 0.35, 10), True, (26, 1.5)),
    "attempt2": Attempt("nfet cascodes 18/0.25 um, pfet cascodes 90/0.35 um: the adopted design", (18, 0.25, 2), True,
                        (25, 1.6)),
    "attempt3": Attempt("nfet cascodes 18/0.25 um only, M9 and M10 plain, one bias line", (18, 0.25, 2), False,
                        (25, 1.55)),
}
ADOPTED = "attempt2"


def plain():
    """ccii's tables without the Z cascodes and their bias lines, M6, M7, M9 and M10 draining into X and Z."""
    devices = tuple(replace(mos, drain=PLAIN_DRAINS.get(mos.name, mos.drain)) for mos in ccii.DEVICES
                    if mos.name not in Z_CASCODE_DEVICES)
    passives = tuple(part for part in ccii.PASSIVES if part.name not in Z_CASCODE_PASSIVES)
    return devices, passives


def cascoded(attempt):
    """The plain tables with the attempt's cascodes in ccii's order, each kind with a bias line of its own."""
    devices, passives = plain()
    drains, after, diodes, resistors = {}, {}, [], []
    if attempt.nfet_cascode:
        w, l, fingers = attempt.nfet_cascode
        drains.update(M6="XN", M7="ZN")
        after["M7"] = (Mos("M6C", "nfet", w, l, fingers, "X", "NCZ", "XN", "X driver cascode"),
                       Mos("M7C", "nfet", w, l, fingers, "Z", "NCZ", "ZN", "Z driver cascode"))
        diodes.append(Mos("M22", "nfet", *NCZ_DIODE, "NCZ", "NCZ", "VSS", "Z cascode bias diode, nfet"))
        resistors.append(Passive("R4", BIAS_RESISTOR, ("VDD", "NCZ", "VSS"), BIAS_RESISTOR_SIZE, "ncz resistor"))
    if attempt.pfet_cascode:
        w, l, fingers = PFET_CASCODE
        drains.update(M9="XP", M10="ZP")
        after["M10"] = (Mos("M9C", "pfet", w, l, fingers, "X", "PCZ", "XP", "X source cascode"),
                        Mos("M10C", "pfet", w, l, fingers, "Z", "PCZ", "ZP", "Z source cascode"))
        diodes.append(Mos("M23", "pfet", *PCZ_DIODE, "PCZ", "PCZ", "VDD", "Z cascode bias diode, pfet"))
        resistors.append(Passive("R5", BIAS_RESISTOR, ("PCZ", "VSS", "VSS"), BIAS_RESISTOR_SIZE, "pcz resistor"))
    built = []
    for mos in devices:
        built += [replace(mos, drain=drains.get(mos.name, mos.drain)), *after.get(mos.name, ())]
    parts = []
    for part in passives:
        parts += [part, *(resistors if part.name == "R3" else ())]
    return tuple(built + diodes), tuple(parts)


def check_adopted():
    """Attempt 2 must be the design that drystac.sizing.ccii holds, or the study measures something else."""
    devices, passives = cascoded(ATTEMPTS[ADOPTED])
    if (devices, passives) == (ccii.DEVICES, ccii.PASSIVES):
        return
    ours = {part.name: part for part in devices + passives}
    theirs = {part.name: part for part in ccii.DEVICES + ccii.PASSIVES}
    differ = sorted(name for name in ours.keys() | theirs.keys() if ours.get(name) != theirs.get(name))
    what = f"{', '.join(differ)} differ" if differ else "the order of the entries differs"
    raise StudyError(f"{ADOPTED} is no longer the design in drystac.sizing.ccii: {what}")


def all_variants():
    """Every variant by name: attemptN at the schematic's compensation, attemptNc at the one chosen for it."""
    check_adopted()
    found = {}
    for name, attempt in ATTEMPTS.items():
        devices, passives = cascoded(attempt)
        ccii.check_devices(devices)
        for key, compensation in ((name, SCHEMATIC), (name + "c", attempt.chosen)):
            if compensation:
                found[key] = Variant(name, devices, ccii.compensated(passives, *compensation), compensation)
    return found
