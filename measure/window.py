"""Vitane vref window"""

import re
from pathlib import Path

WINDOW_FILE = Path(__file__).resolve().parents[1] / "benches" / "window.spice"
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class WindowError(ValueError):
    """A window file that is missing or does not give both limits."""


def read_window(path=WINDOW_FILE):
    """The locked-state window of vref, low and high in volts, from the .param line of the file."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"vref window {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        found = PARAMETER.findall(body)
        if not found or PARAMETER.sub("", body).strip():
            raise WindowError(f"{path}:{number}: unparsed .param line: {line!r}")
        for name, text in found:
            try:
                values[name] = float(text)
            except ValueError:
                raise WindowError(f"{path}:{number}: {name} = {text!r} is not a number") from None
    try:
        low, high = values["vref_low"], values["vref_high"]
    except KeyError as missing:
        raise WindowError(f"{path} gives no {missing.args[0]}") from None
    if not 0 < low < high:
        raise WindowError(f"{path}: vref_low {low} and vref_high {high} are not a window")
    return low, high
