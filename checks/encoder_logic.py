#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from ngspice_runs import CheckError

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"sky130_fd_pr__([np])fet_01v8$")
IDLE_CODE = 0


# NETLISTS

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        name = None
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise CheckError(f"{path} is missing")
        for number, raw in enumerate(text.splitlines(), 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if name is not None or len(fields) < 2:
                    raise CheckError(f"{path}:{number}: unexpected .subckt")
                name = fields[1]
                subcircuits[name] = {"ports": fields[2:], "devices": [], "instances": []}
            elif keyword == ".ends":
                if name is None:
                    raise CheckError(f"{path}:{number}: .ends outside a subcircuit")
                name = None
            elif keyword.startswith("x") and name is not None:
                parameters = [field for field in fields[1:] if "=" in field]
                nodes = [field for field in fields[1:] if "=" not in field]
                if not nodes:
                    raise CheckError(f"{path}:{number}: instance without a cell")
                match = DEVICE.match(nodes[-1])
                if match:
                    if len(nodes) != 5:
                        raise CheckError(f"{path}:{number}: a transistor needs four nodes")
                    drain, gate, source, _ = nodes[:4]
                    subcircuits[name]["devices"].append((match.group(1), drain, gate, source))
                else:
                    if parameters:
                        raise CheckError(f"{path}:{number}: parameters on a subcircuit of ours")
                    subcircuits[name]["instances"].append((fields[0], nodes[:-1], nodes[-1]))
            else:
                raise CheckError(f"{path}:{number}: cannot read '{line}'")
        if name is not None:
            raise CheckError(f"{path}: {name} has no .ends")
    return subcircuits


def flatten(subcircuits, name, nets, prefix=""):
    if name not in subcircuits:
        raise CheckError(f"no subcircuit {name}")
    cell = subcircuits[name]
    if len(nets) != len(cell["ports"]):
        raise CheckError(f"{prefix or name}: {len(nets)} nodes for {len(cell['ports'])} ports of {name}")
    mapping = dict(zip(cell["ports"], nets))

    def net(node):
        return mapping.get(node, prefix + node)

    devices = [(kind, net(d), net(g), net(s)) for kind, d, g, s in cell["devices"]]
    for instance, nodes, child in cell["instances"]:
        devices += flatten(subcircuits, child, [net(node) for node in nodes], f"{prefix}{instance}.")
    return devices


# SWITCH LEVEL
# A node takes the value of the driven nodes that conducting devices join it
# to. Two values on one node are a fight and an error, and a node with none
# stays undecided, which the callers treat as a failure.

def evaluate(devices, inputs):
    values = dict(inputs)
    values["vdd"], values["vss"] = 1, 0
    fixed = set(values)
    for _ in range(len(devices) + 2):
        conducting = {}
        for kind, drain, gate, source in devices:
            level = values.get(gate)
            if level is None:
                continue
            if (kind == "n" and level == 1) or (kind == "p" and level == 0):
                conducting.setdefault(drain, set()).add(source)
                conducting.setdefault(source, set()).add(drain)
        changed = False
        seen = set()
        for start in conducting:
            if start in fixed or start in seen:
                continue
            group, drivers, stack = {start}, set(), [start]
            while stack:
                node = stack.pop()
                for other in conducting.get(node, ()):
                    if other in fixed:
                        drivers.add(values[other])
                    elif other not in group:
                        group.add(other)
                        stack.append(other)
            seen |= group
            if len(drivers) > 1:
                raise CheckError(f"fight on {sorted(group)[0]}")
            level = drivers.pop() if drivers else None
            for node in group:
                if values.get(node) != level:
                    values[node] = level
                    changed = True
        if not changed:
            return values
    raise CheckError("the network did not settle")


# THERMOMETER THROUGH THE TAP GATES

def encoder_devices(paths=None):
    subcircuits = read_subcircuits(paths or sorted((ROOT / "cells").glob("*.spice")))
    devices = []
    for i in range(32):
        devices += flatten(subcircuits, "tap_gate", [f"s{i + 1}", "en", f"qb{i}", "vdd", "vss"], f"xtap{i}.")
    ports = subcircuits["tdc_encoder"]["ports"]
    devices += flatten(subcircuits, "tdc_encoder", ports, "xencoder.")
    return devices


def read_code(devices, code, start=1, done=1):
    inputs = {f"s{i}": int(i <= code) for i in range(1, 33)}
    inputs.update(start=start, done=done)
    values = evaluate(devices, inputs)
    bits = [values.get(f"code{bit}") for bit in range(6)]
    if None in bits:
        raise CheckError(f"code {code}: bit {bits.index(None)} undecided")
    return sum(bit << index for index, bit in enumerate(bits))


def wrong_codes(devices):
    misses = []
    for code in range(33):
        read = read_code(devices, code)
        if read != code:
            differing = [bit for bit in range(6) if (read ^ code) >> bit & 1]
            misses.append((code, read, differing))
    return misses


def idle_failures(devices):
    # en is AND(start, done), so a full thermometer must read 0 with either one low.
    failures = []
    for low in ("start", "done"):
        read = read_code(devices, 32, **{low: 0})
        if read != IDLE_CODE:
            failures.append(f"code 32 with {low} low reads {read} where {IDLE_CODE} is expected")
    return failures


def main():
    parser = argparse.ArgumentParser(description="switch-level check of the encoder schematic on all 33 codes")
    parser.add_argument("netlists", nargs="*", help="netlists holding tdc_encoder, its leaves and tap_gate (default cells/)")
    arguments = parser.parse_args()
    devices = encoder_devices([Path(path) for path in arguments.netlists])

    misses = wrong_codes(devices)
    failures = [f"code {code} read as {read}, bits {','.join(map(str, differing))} differ"
                for code, read, differing in misses]
    failures += idle_failures(devices)

    for failure in failures:
        print(failure)
    print(f"{33 - len(misses)} of 33 codes right")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"encoder_logic: {error}", file=sys.stderr)
        sys.exit(2)
