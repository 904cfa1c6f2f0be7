#!/usr/bin/env python3
"""Magic's netlist of a drawn cell with each group of parallel MOS fingers as one device.

A group becomes one instance of the kit's MOS with m set to the finger count and each
finger's mean junctions. It is not written as ng fingers: the kit's PSP model gives a
device of ng fingers about 2 fF less gate capacitance a 5 um finger than the same
fingers apart (design notes, merged fingers), while m reproduces them exactly.
"""

import argparse
import re
import sys
from collections import Counter, defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# the parameters that a merge writes itself
WRITTEN = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")
SUM_TOLERANCE = 1e-9


class MergeError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not found:
        raise MergeError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def lines_of(text):
    """The netlist's lines with continuation lines joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


class Finger:
    def __init__(self, words):
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk = (net.lower() for net in words[1:5])
        self.model = words[5].lower()
        self.parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise MergeError(f"{self.name}: cannot read {word!r}")
            self.parameters[key.lower()] = value
        if number(self.parameters.get("ng", "1")) != 1:
            raise MergeError(f"{self.name}: ng={self.parameters['ng']}, where Magic writes one finger a device")
        self.copies = number(self.parameters.get("m", "1"))
        if self.copies != int(self.copies) or self.copies < 1:
            raise MergeError(f"{self.name}: m={self.parameters['m']} is no whole count")
        self.copies = int(self.copies)
        self.width = number(self.parameters["w"])
        self.length = number(self.parameters["l"])

    def group(self):
        """Fingers in parallel: same model, gate, bulk, length, width and channel ends."""
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), self.length,
                round(self.width * 1e9))

    def junction(self, net):
        """Area and perimeter of the junctions on one net, of every copy."""
        area = perimeter = 0.0
        if self.drain == net:
            area += number(self.parameters.get("ad", "0"))
            perimeter += number(self.parameters.get("pd", "0"))
        if self.source == net:
            area += number(self.parameters.get("as", "0"))
            perimeter += number(self.parameters.get("ps", "0"))
        return area * self.copies, perimeter * self.copies


def orientation(fingers):
    """Drain and source of a merged device: the source is the net on the bulk, else the
    orientation most fingers have."""
    first = fingers[0]
    ends = {first.drain, first.source}
    if first.bulk in ends and len(ends) == 2:
        source = first.bulk
        return (ends - {source}).pop(), source
    counts = Counter((finger.drain, finger.source) for finger in fingers)
    return max(sorted(counts), key=lambda pair: counts[pair])


def microns(value):
    return f"{value * 1e6:.10g}u"


def square_microns(value):
    return f"{value * 1e12:.10g}p"


def merged_line(fingers):
    first = fingers[0]
    drain, source = orientation(fingers)
    if drain == source:
        raise MergeError(f"{first.name}: drain and source are both {drain}")
    copies = sum(finger.copies for finger in fingers)
    drain_area, drain_perimeter = (sum(values) / copies for values in zip(*(f.junction(drain) for f in fingers)))
    source_area, source_perimeter = (sum(values) / copies for values in zip(*(f.junction(source) for f in fingers)))
    words = [first.name, drain, first.gate, source, first.bulk, first.model,
             f"w={microns(first.width)}", f"l={microns(first.length)}", f"m={copies}",
             f"ad={square_microns(drain_area)}", f"pd={microns(drain_perimeter)}",
             f"as={square_microns(source_area)}", f"ps={microns(source_perimeter)}"]
    for key, value in first.parameters.items():
        if key not in WRITTEN:
            words.append(f"{key}={value}")
    return " ".join(words)


def merge(text):
    """The netlist with parallel fingers merged; every other line as it was."""
    out, groups, order = [], defaultdict(list), []
    for line in lines_of(text):
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() in MOS:
            finger = Finger(words)
            key = finger.group()
            if key not in groups:
                order.append(key)
                out.append(key)  # the merged device stands where its first finger stood
            groups[key].append(finger)
        else:
            out.append(line)
    return "\n".join(merged_line(groups[item]) if isinstance(item, tuple) else item for item in out) + "\n"


# comparison of a merged netlist with the one it came from

def summary(text):
    """Nets, summed MOS sizes by parallel group, and every other line, of one netlist."""
    nets, sizes, others = set(), defaultdict(lambda: defaultdict(float)), Counter()
    for line in lines_of(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() in MOS:
            finger = Finger(words)
            nets.update((finger.drain, finger.gate, finger.source, finger.bulk))
            key = finger.group()
            sizes[key]["w"] += finger.width * finger.copies
            sizes[key]["fingers"] += finger.copies
            for net in sorted(key[3]):
                area, perimeter = finger.junction(net)
                sizes[key][f"area {net}"] += area
                sizes[key][f"perimeter {net}"] += perimeter
        else:
            others[line.strip()] += 1
            if words[0][0] in "XxCcRr":
                nets.update(word.lower() for word in words[1:3])
    return nets, sizes, others


def compare(original, merged):
    """Differences between Magic's netlist and the merged one: [] when they agree."""
    nets, sizes, others = summary(original)
    merged_nets, merged_sizes, merged_others = summary(merged)
    problems = []
    if nets != merged_nets:
        problems.append(f"nets differ: {sorted(nets ^ merged_nets)}")
    if others != merged_others:
        lost = sorted((others - merged_others).elements())
        added = sorted((merged_others - others).elements())
        problems.append(f"other lines differ: lost {lost[:3]}, added {added[:3]}")
    for key in sorted(set(sizes) | set(merged_sizes), key=str):
        for quantity in sorted(set(sizes[key]) | set(merged_sizes[key])):
            before, after = sizes[key][quantity], merged_sizes[key][quantity]
            if abs(before - after) > SUM_TOLERANCE * max(abs(before), 1e-12):
                problems.append(f"{key[0]} with gate {key[1]}: {quantity} {before:g} before, {after:g} after")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's netlist from signoff extract")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.netlist) as source:
            original = source.read()
        merged = merge(original)
        problems = compare(original, merged)
    except (OSError, MergeError, KeyError) as error:
        sys.exit(f"merge: {args.netlist}: {error}")
    if problems:
        sys.exit(f"merge: {args.netlist}: the merged netlist differs\n  " + "\n  ".join(problems))
    with open(args.output, "w") as target:
        target.write(merged)
    before = sum(1 for line in lines_of(original) if re.match(r"x\S*\s", line, re.I))
    after = sum(1 for line in lines_of(merged) if re.match(r"x\S*\s", line, re.I))
    print(f"merge: {args.output}: {before} devices to {after}")


if __name__ == "__main__":
    main()
