"""ngspice .noise contributions, device by device, referred to the input source.

The .noise run must ask for contributions (points per summary 1) and be written
as an ASCII raw file. Every device then has a column onoise_DEVICE and columns
onoise_DEVICE_PART for its parts, all in V/sqrt(Hz) at the output.
"""

import re
from dataclasses import dataclass

import numpy as np

from gazelle5 import MeasureError

FLICKER_PARTS = ("_flicker", "_1overf")


class RawError(MeasureError):
    pass


@dataclass
class Raw:
    path: str
    plot: str
    names: list
    values: np.ndarray

    def columns(self, name):
        found = [index for index, each in enumerate(self.names) if each == name.lower()]
        if not found:
            raise RawError(f"{self.path}: no vector {name!r}")
        return self.values[:, found]

    def vector(self, name):
        return self.columns(name)[:, 0]

    @property
    def scale(self):
        return self.values[:, 0]


def read(path):
    """Read a real ASCII raw file with one plot. Anything else raises RawError."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from error

    header = {}
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise RawError(f"{path}: no variable list; is it an ASCII raw file?")
    if header.get("flags", "").lower() != "real":
        raise RawError(f"{path}: only real data is read, flags are {header.get('flags')!r}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: variable or point count missing") from error

    names = [lines[number + 1 + index].split()[1].lower() for index in range(count)]
    body = lines[number + 1 + count:]
    if not body or body[0].strip() != "Values:":
        raise RawError(f"{path}: no values after the variable list")
    tokens = " ".join(body[1:]).split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: {len(tokens)} numbers, {points} points of {count} variables need {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise RawError(f"{path}: values are not numeric") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawError(f"{path}: point indices out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: NaN or infinite values")
    return Raw(str(path), header.get("plotname", ""), names, values)


def devices(raw):
    """Names of the devices that contribute, without the onoise_ prefix."""
    names = [name[len("onoise_"):] for name in raw.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    unique = list(dict.fromkeys(names))
    return [name for name in unique if not any(name.startswith(other + "_") for other in unique if other != name)]


@dataclass
class Contribution:
    total: np.ndarray
    flicker: np.ndarray

    @property
    def white(self):
        return np.maximum(self.total - self.flicker, 0.0)


def contributions(raw):
    """Each device's total and flicker density, in A^2/Hz referred to the input source.

    The transfer to the output is onoise_spectrum over inoise_spectrum, so a device's
    input-referred density is its output density divided by that ratio squared.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        transfer = raw.vector("onoise_spectrum") / raw.vector("inoise_spectrum")
    if not np.all(np.isfinite(transfer) & (transfer > 0)):
        raise RawError(f"{raw.path}: no transfer from the input source to the output")
    found = {}
    for device in devices(raw):
        total = raw.vector("onoise_" + device) ** 2 / transfer**2
        flicker = np.zeros_like(total)
        for part in FLICKER_PARTS:
            name = "onoise_" + device + part
            if name in raw.names:
                flicker += np.sum(raw.columns(name) ** 2, axis=1) / transfer**2
        found[device] = Contribution(total, flicker)
    return found


def group(found, patterns, rest="other"):
    """Sum the devices into the named groups; a device matching no pattern goes to rest.

    patterns maps a group name to a regular expression searched in the device name.
    Every group must catch at least one device, so a renamed instance fails here.
    """
    sums = {}
    for device, each in found.items():
        name = next((key for key, pattern in patterns.items() if re.search(pattern, device)), rest)
        if name in sums:
            sums[name] = Contribution(sums[name].total + each.total, sums[name].flicker + each.flicker)
        else:
            sums[name] = Contribution(each.total.copy(), each.flicker.copy())
    missing = [name for name in patterns if name not in sums]
    if missing:
        raise RawError(f"no device found for {', '.join(missing)}")
    return sums
