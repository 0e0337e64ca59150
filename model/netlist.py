# ------------------------------------------------------------------
# netlist.py   SPICE cards, values and subcircuits
# ------------------------------------------------------------------
import os
import re

from model.raw import InputError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    """A SPICE number with its scale suffix (150f, 2.45e9, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*",
                         text.strip().lower())
    if not match:
        raise InputError(f"unreadable number {text!r}")
    return float(match[1]) * SCALES[match[2]]


def cards(path):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    if not os.path.isfile(path):
        raise InputError(f"no netlist at {path}")
    joined = []
    with open(path, errors="replace") as stream:
        for line in stream.read().splitlines():
            line = line.split("$", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise InputError(f"{path} starts with a continuation line")
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line.strip())
    return joined


def subcircuits(lines, path):
    """{lower-case name: (ports, body cards)} of every subcircuit in the cards of PATH."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"{path}: .subckt {words[1:2]} opens inside {current[0]}")
            if len(words) < 2:
                raise InputError(f"{path}: .subckt without a name")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"{path}: .ends outside a subcircuit")
            found[current[0].lower()] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise InputError(f"{path}: subcircuit {current[0]} has no .ends")
    return found


def subcircuit(path, name):
    """(ports, body cards) of .subckt NAME in PATH."""
    found = subcircuits(cards(path), path)
    if name.lower() not in found:
        raise InputError(f"{path} has no .subckt {name}")
    return found[name.lower()]


def parameters(words):
    """{name: text} of the name=value words of a card."""
    found = {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            found[key.lower()] = text
    return found
