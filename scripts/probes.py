#!/usr/bin/env python3
"""Find the transistors that play a role in a subcircuit instance and write their current probes.

A role is a device type, a gate net and the two channel nets, all named as inside the
subcircuit, so the same roles find one schematic device or the many renumbered fingers of an
extracted layout. The output is an ngspice file for `source` that sets, for each role,
ROLE_saves (the vectors to save) and ROLE_sum (an expression for the role's current, the sum of
its fingers' magnitudes).

The fingers of a role sit in parallel under one gate, so they all conduct the same way. The
kit's BSIM4 devices report id in their own conduction frame, the same for a finger drawn with
drain and source swapped, whereas a level-1 model signs it by the drawn drain; magnitudes are
right for both.
"""

import argparse
import os
import re
import sys

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s?(.*)$")


class ProbeError(Exception):
    pass


def read_listing(path):
    """Logical lines of an ngspice `listing`, lowercased, with continuations joined."""
    lines = []
    with open(path) as listing:
        for raw in listing:
            match = LISTING_LINE.match(raw)
            if not match:
                continue
            text = match.group(1).strip().lower()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            elif text and not text.startswith("*"):
                lines.append(text)
    if not lines:
        raise ProbeError(f"{path}: no listing lines")
    return lines


def split_deck(lines):
    """Top-level lines and subcircuit bodies by name."""
    top, subcircuits, stack = [], {}, []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            stack.append(words[1])
            subcircuits[words[1]] = []
        elif words[0] == ".ends":
            if not stack:
                raise ProbeError(".ends without .subckt")
            stack.pop()
        elif stack:
            subcircuits[stack[-1]].append(line)
        else:
            top.append(line)
    return top, subcircuits


def instance(line, subcircuits):
    """Name, nets and subcircuit of an X line.

    The listing gives parameters as bare values after the subcircuit name, so the nets end at
    the first word that names a subcircuit.
    """
    words = line.split()
    for index, word in enumerate(words[1:], 1):
        if word in subcircuits:
            return words[0], words[1:index], word
    raise ProbeError(f"no subcircuit named in {words[0]}")


def descend(top, subcircuits, path):
    body = top
    for name in path.split("."):
        found = [instance(line, subcircuits) for line in body if line.split()[0] == name]
        if len(found) != 1:
            raise ProbeError(f"instance {name} of {path} not found")
        subcircuit = found[0][2]
        if subcircuit not in subcircuits:
            raise ProbeError(f"subcircuit {subcircuit} of {name} not found")
        body = subcircuits[subcircuit]
    return body


def transistors(body, subcircuits, path):
    """(vector, model, drain, gate, source) of every MOSFET in a body."""
    found = []
    for line in body:
        words = line.split()
        if words[0].startswith("m") and len(words) > 5:
            found.append((f"@m.{path}.{words[0]}[id]", words[5], *words[1:4]))
        elif words[0].startswith("x"):
            name, nets, model = instance(line, subcircuits)
            inner = [item for item in subcircuits[model] if item.startswith("m")]
            if len(inner) == 1 and len(nets) == 4:
                found.append((f"@m.{path}.{name}.{inner[0].split()[0]}[id]", model, *nets[:3]))
    return found


def find_role(devices, kind, gate, first, second):
    """Current vectors of the devices of a type between two nets, either way round, under one gate."""
    return [vector for vector, model, drain, device_gate, source in devices
            if kind in model and device_gate == gate and {drain, source} == {first, second}]


def parse_role(text):
    match = re.fullmatch(r"(\w+)=(\w+):([\w.]+):([\w.]+):([\w.]+)", text.lower())
    if not match:
        raise ProbeError(f"role {text!r} is not NAME=TYPE:GATE:NET:NET")
    return match.groups()


def probes(listing, path, roles):
    top, subcircuits = split_deck(read_listing(listing))
    path = path.lower()
    devices = transistors(descend(top, subcircuits, path), subcircuits, path)
    out = ["* current probes written by scripts/probes.py", ".control"]
    for role in roles:
        name, kind, gate, first, second = parse_role(role)
        vectors = find_role(devices, kind, gate, first, second)
        if not vectors:
            raise ProbeError(f"no {kind} with gate {gate} between {first} and {second} in {path}")
        saves = " ".join(vectors)
        total = " + ".join(f"abs({vector})" for vector in vectors)
        out.append(f"set {name}_saves = ( {saves} )")
        out.append(f'set {name}_sum = "( {total} )"')
    out.append(".endc")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("listing", help="output of ngspice's listing command")
    parser.add_argument("output", help="ngspice file to write")
    parser.add_argument("path", help="instance path, such as xdut.xloop.xdriver")
    parser.add_argument("roles", nargs="+", help="NAME=TYPE:GATE:NET:NET")
    arguments = parser.parse_args()
    try:
        text = probes(arguments.listing, arguments.path, arguments.roles)
    except (OSError, ProbeError) as error:
        print(f"probes: {error}", file=sys.stderr)
        try:
            os.remove(arguments.output)
        except FileNotFoundError:
            pass
        return 1
    with open(arguments.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
