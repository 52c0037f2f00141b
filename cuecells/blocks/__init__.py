"""The design code of each block, one package a block; its data and outputs live in cells/BLOCK/."""

import importlib
import pkgutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def names() -> list[str]:
    return sorted(module.name for module in pkgutil.iter_modules(__path__) if module.ispkg)


def _module(block: str, part: str):
    if block not in names():
        raise ValueError(f"unknown block {block!r}; the blocks are {', '.join(names())}")
    return importlib.import_module(f"{__name__}.{block}.{part}")


def circuit(block: str):
    """The block's circuit module: NAME, TITLE, PORTS, GROUPS, LAYOUT and netlist_notes()."""
    return _module(block, "circuit")


def solve(block: str):
    """The block's sizing module, with its solve() and write()."""
    return _module(block, "solve")


def sizes_path(block: str) -> Path:
    return ROOT / "cells" / block / "sizes.toml"


def netlist_path(block: str) -> Path:
    return ROOT / "cells" / block / f"{block}.spice"


class SizingError(RuntimeError):
    """A sizing that finds nothing to write."""
