# ------------------------------------------------------------------
# raw.py   ngspice binary raw file reader
# ------------------------------------------------------------------
import os
import re

import numpy


class InputError(Exception):
    pass


def read_raw(path):
    """{name: values} of an ngspice binary raw file with one plot.

    Names are lower case with v() taken off. A complex plot (AC) gives
    complex arrays, a real one (transient, DC) real arrays."""
    if not os.path.isfile(path):
        raise InputError(f"no raw file at {path}")
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise InputError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
        flags = re.search(r"Flags:(.*)", header)[1]
    except TypeError:
        raise InputError(f"{path} has no variable count, point count or flags") from None
    if len(re.findall(r"Plotname:", header)) != 1:
        raise InputError(f"{path} holds more than one plot")
    listed = header.split("Variables:", 1)[1].strip("\n").split("\n")
    names = [match[1] for match in (re.fullmatch(r"\s*\d+\s+(\S+)\s+\S+.*", line) for line in listed) if match]
    if len(names) != count:
        raise InputError(f"{path} lists {len(names)} variables of {count}")

    # Values, point by point
    body = data[marker + len(b"Binary:\n"):]
    width = 2 if "complex" in flags else 1
    if len(body) < 8 * width * count * points:
        raise InputError(f"{path} is cut off")
    values = numpy.frombuffer(body, dtype="<f8", count=width * count * points)
    if width == 2:
        values = values[0::2] + 1j * values[1::2]
    values = values.reshape(points, count)
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): values[:, index] for index, name in enumerate(names)}
