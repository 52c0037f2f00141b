"""sizes.toml: the one place where a block's sizes live, read by its netlist writer and layout."""

import math
import tomllib
from pathlib import Path


def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"cannot write {value} to sizes.toml")
        return f"{value:.6g}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise TypeError(f"no TOML form for {value!r}")


def _table(name: str, values: dict, array: bool = False) -> list[str]:
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    for key, value in values.items():
        if isinstance(value, dict):
            inner = ", ".join(f"{k} = {_value(v)}" for k, v in value.items())
            lines.append(f"{key} = {{{inner}}}")
        else:
            lines.append(f"{key} = {_value(value)}")
    return lines


def render(sizing: dict, design: dict, devices: list, generator: str) -> str:
    """The whole file: a header, [design], [sizing] and one [[device]] table per transistor."""
    lines = [
        f"# Written by {generator}; do not edit.",
        "# Units: um, V, ppm/C, nA.",
        "",
    ]
    lines += _table("design", design)
    lines.append("")
    lines += _table("sizing", sizing)
    for device in devices:
        lines.append("")
        lines += _table("device", device, array=True)
    return "\n".join(lines) + "\n"


def read(path) -> dict:
    """A sizes.toml with its [design], [sizing] and device tables."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"sizes file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    missing = [key for key in ("design", "sizing", "device") if not table.get(key)]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return table
