from drystac import devices as dv
from drystac import pdk
from drystac.primitives import ParameterError, check_pitch
from drystac.primitives import mirror

PRIMITIVE = "mirror_multi"
OUTPUTS = (2, 9)  # one letter 1 to 9 per output in the pattern


def wiring(outputs):
    """Diode on DR, output k on DOk; its units carry the letter k and SPICE names Ok_1, Ok_2 ..."""
    letters = [str(index) for index in range(1, outputs + 1)]
    drains = {"R": "DR", **{letter: "DO" + letter for letter in letters}}
    instances = {"R": "R", **{letter: f"O{letter}_" for letter in letters}}
    counts = ("reference units",) + tuple(f"output {letter} units" for letter in letters)
    return mirror.Wiring("DR", drains=drains, instances=instances, counts=counts)


# PLACEMENT
def doubled(counts, rows):
    """True when the counts have no exact common centroid in the rows asked for."""
    odd = sum(count % 2 for count in counts)
    return odd > 1 if rows == 1 else odd > 0


def spread(counts, letters):
    """Each letter counts[i] times, every group at evenly spaced places along the string."""
    places = [((unit + 0.5) / count, order, letter)
              for order, (letter, count) in enumerate(zip(letters, counts)) for unit in range(count)]
    return "".join(letter for _, _, letter in sorted(places))


def unit_rows(counts, rows):
    """Unit letters of each row, top first: a palindrome in one row, point symmetry over two."""
    if doubled(counts, rows):
        counts = [2 * count for count in counts]
    letters = ["R"] + [str(index) for index in range(1, len(counts))]
    half = spread([count // 2 for count in counts], letters)
    if rows == 2:
        return [half, half[::-1]]
    middle = "".join(letter for letter, count in zip(letters, counts) if count % 2)
    left = half if half and middle and half[-1] != middle else half[::-1]
    return [left + middle + left[::-1]]


def doubling_note(counts, rows):
    if not doubled(counts, rows):
        return ""
    where = "one row" if rows == 1 else "two rows"
    given = ":".join(str(count) for count in counts)
    twice = ":".join(str(2 * count) for count in counts)
    return f"{given} has no exact common centroid in {where}, so each device has twice its units ({twice})"


# PARAMETERS
def check(device, w, l, ratio, fingers, rows, dummies, pitch, kit):
    pdk.check_kit(kit)
    dv.check_size(device, w, l)
    if not isinstance(ratio, (tuple, list)) or len(ratio) < 1 + OUTPUTS[0]:
        raise ParameterError(f"a multi-output mirror's ratio is the reference units and then two or more output "
                             f"units, such as 2:13:1, not {ratio!r} (mirror_simple takes one output)")
    if len(ratio) > 1 + OUTPUTS[1]:
        raise ParameterError(f"a multi-output mirror has at most {OUTPUTS[1]} outputs, not {len(ratio) - 1}")
    for name, value in zip(wiring(len(ratio) - 1).counts, ratio):
        dv.check_count(f"ratio {name}", value)
    dv.check_count("fingers per unit", fingers)
    if not isinstance(rows, int) or isinstance(rows, bool) or rows not in mirror.ROWS:
        raise ParameterError(f"rows must be 1 or 2, not {rows!r}")
    dv.check_count("dummies per row end", dummies)
    check_pitch(pitch)


def cell_name(device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5):
    return mirror.cell_name(PRIMITIVE, device, w, l, ratio, fingers, rows, dummies, pitch)


def build(device, w, l, ratio, fingers=1, rows=1, dummies=1, pitch=0.5, kit=pdk.KIT):
    check(device, w, l, ratio, fingers, rows, dummies, pitch, kit)
    ratio = tuple(ratio)
    name = cell_name(device, w, l, ratio, fingers, rows, dummies, pitch)
    return mirror.draw_mirror(name, PRIMITIVE, False, device, w, l, ratio, unit_rows(ratio, rows),
                              doubling_note(ratio, rows), fingers, rows, dummies, pitch, wiring(len(ratio) - 1))
