# Corners and library cells, read from the signoff configuration
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dda.limits.toml"
LIBRARY = ROOT / "signoff" / "library.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "wcs", "bcs")


class ConfigError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError:
        raise ConfigError(f"{path}: cannot read") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def corners(path=LIMITS):
    """Corners as dicts of name, process, temp, vdd, res, cap and hbt (typ where none is named)."""
    entries = read_toml(path).get("corner", [])
    if not entries:
        raise ConfigError(f"{path}: no corners")
    result = []
    for entry in entries:
        for key in ("name", "process", "temp", "vdd"):
            if key not in entry:
                raise ConfigError(f"{path}: a corner without {key}")
        name = entry["name"]
        if any(corner["name"] == name for corner in result):
            raise ConfigError(f"{path}: corner {name} is given twice")
        if entry["process"] not in PROCESSES:
            raise ConfigError(f"{path}: corner {name} has process {entry['process']}")
        corner = {"name": name, "process": entry["process"]}
        for key in ("temp", "vdd"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise ConfigError(f"{path}: corner {name} has {key} {entry[key]}, not a number")
            corner[key] = float(entry[key])
        for key in ("res", "cap", "hbt"):
            section = entry.get(key, "typ")
            if section not in SECTIONS:
                raise ConfigError(f"{path}: corner {name} has {key} {section}")
            corner[key] = section
        result.append(corner)
    return result


def corner_names(path=LIMITS):
    return [corner["name"] for corner in corners(path)]


def cells(path=LIBRARY):
    listed = read_toml(path).get("library", {}).get("cells", [])
    if not listed:
        raise ConfigError(f"{path}: no library cells")
    for cell in listed:
        if not isinstance(cell, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", cell):
            raise ConfigError(f"{path}: '{cell}' is not a cell name")
    if len(set(listed)) != len(listed):
        raise ConfigError(f"{path}: a cell is listed twice")
    return listed


def matched(path=LIBRARY):
    """Every library cell but the ring demos holds matched devices."""
    return [cell for cell in cells(path) if not cell.startswith("ring_")]


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("corners", "cells", "matched"):
        print("usage: python3 check/config.py corners|cells|matched [FILE]", file=sys.stderr)
        sys.exit(2)
    what = sys.argv[1]
    try:
        answer = globals()[what](*sys.argv[2:])
    except ConfigError as error:
        print(f"config: {error}", file=sys.stderr)
        sys.exit(1)
    if what == "corners":
        for corner in answer:
            print(f"{corner['name']} {corner['process']} {corner['temp']:g} {corner['res']} {corner['cap']}")
    else:
        print(" ".join(answer))
