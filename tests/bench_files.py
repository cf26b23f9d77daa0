"""Helpers that the bench and characterisation tests share: bench scripts, damaged kit copies, sign-off reports."""

import importlib.util
import json

from conftest import ROOT


def load_module(name, path):
    """The Python file at path, loaded as a module called name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_script(name):
    """benches/<name>.py, loaded as a module."""
    return load_module(name, ROOT / "benches" / f"{name}.py")


def garble(path, old, new):
    """Replaces old, which must be there, by new in the file at path."""
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def stretch_note(row, value, unit, tail):
    """The note sign-off writes for a measured stretch row; tail is the corner and what follows it."""
    return f"stretch row {row}, measured: {value} {unit} (no limit) at {tail}"


def spec_report(path, rows):
    """A report.json holding, for each (row, value, note), the row's figure and sign-off's note."""
    figures = {f"spec.{row}": value for row, value, _ in rows}
    notes = [note for _, _, note in rows]
    path.write_text(json.dumps({"figures": figures, "checks": {"spec": {"notes": notes}}}))
    return path
