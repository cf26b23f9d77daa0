from dataclasses import dataclass
from pathlib import Path

from drystac import pdk, record
from drystac.devices import MIN_RING_PITCH_UM, ParameterError, check_um


@dataclass
class Cell:
    name: str
    canvas: object
    spice: str
    record: dict

    def write(self, build="build"):
        """Write the GDS, the SPICE subcircuit and the record, each through a temporary file."""
        build = Path(build)
        targets = {
            build / "gds" / f"{self.name}.gds": None,
            build / "spice" / f"{self.name}.spice": self.spice,
            build / "records" / f"{self.name}.json": self.record,
        }
        record.validate(self.record, self.name)
        written = []
        for path, content in targets.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name("partial." + path.name)
            if content is None:
                for layer in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
                              "met3", "via3", "met4", "capm", "nsdm", "psdm", "npc", "nwell", "urpm"):
                    self.canvas.merged(layer)
                self.canvas.layout.write(str(partial))
            elif isinstance(content, dict):
                record.save(partial, content)
            else:
                partial.write_text(content)
            written.append((partial, path))
        for partial, path in written:
            partial.replace(path)
        return [path for _, path in written]


def number(value_um):
    """0.42 -> '0p42', 5 -> '5', as used in cell names."""
    text = f"{value_um:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def parse_number(text):
    try:
        return float(text.replace("p", "."))
    except ValueError:
        raise ParameterError(f"'{text}' is not a size such as 0p42 or 5") from None


def subckt(name, ports, lines):
    body = "\n".join(lines)
    return f"* {name}, written by drystac from its parameters\n.subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"


def mos_line(instance, drain, gate, source, bulk, device, w_um, l_um):
    model = pdk.MOS_MODELS[device]
    return f"X{instance} {drain} {gate} {source} {bulk} {model} W={number(w_um).replace('p', '.')} L={number(l_um).replace('p', '.')}"


def check_pitch(pitch_um):
    check_um("contact pitch", pitch_um, MIN_RING_PITCH_UM, f"{MIN_RING_PITCH_UM} um, the least that keeps mcon spacing")
