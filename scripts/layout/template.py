"""The SKRIL row template, read from tech/template.tcl."""

import re
from pathlib import Path
from types import SimpleNamespace

TEMPLATE_PATH = Path(__file__).resolve().parents[2] / "tech" / "template.tcl"

SETTING = re.compile(r"^\s*set\s+template::(\w+)\s+(\S+)\s*$")
LAYER = re.compile(r"^(\d+)/(\d+)$")


def parse(text):
    if match := LAYER.match(text):
        return int(match[1]), int(match[2])
    try:
        return float(text)
    except ValueError:
        return text


def read(path=TEMPLATE_PATH):
    """The template's values as attributes, with its GDS layers also in .layers by short name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if match := SETTING.match(line):
            values[match[1]] = parse(match[2])
    if not values:
        raise ValueError(f"no template values in {path}")
    layers = {name.removeprefix("gds_"): value for name, value in values.items() if name.startswith("gds_")}
    return SimpleNamespace(**values, layers=layers)
