#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from ngspice_runs import CheckError

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"sky130_fd_pr__([np])fet_01v8$")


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


# THERMOMETER THROUGH THE BOUNDARY GATES
# Stage i pulls hb<i> low once its start-line input has passed, its output
# has not and the stop has passed it. hb0 stands for code 0 and the encoder
# never takes it.

STAGES = 32
PORTS = [f"hb{k}" for k in range(1, STAGES)] + [f"s{STAGES}", "done"] + [f"code{bit}" for bit in range(6)] + ["vdd", "vss"]
IDLE_CODE = 0


def encoder_devices(paths=None):
    subcircuits = read_subcircuits(paths or sorted((ROOT / "cells").glob("*.spice")))
    devices = []
    for i in range(STAGES):
        devices += flatten(subcircuits, "nand3", [f"s{i}", f"fb{i}", f"f{i + 1}", f"hb{i}", "vdd", "vss"],
                           f"xboundary{i}.")
    if "tdc_encoder" in subcircuits and subcircuits["tdc_encoder"]["ports"] != PORTS:
        raise CheckError(f"tdc_encoder has ports {' '.join(subcircuits['tdc_encoder']['ports'])}, not {' '.join(PORTS)}")
    devices += flatten(subcircuits, "tdc_encoder", PORTS, "xencoder.")
    return devices


# The thermometer ends at stage code, fb<i> is the latch's inverse of s<i+1>,
# and stop sets every f and done, the stop line's node after the last stage.
def read_code(devices, code, stop=1):
    inputs = {f"s{i}": int(i <= code) for i in range(STAGES + 1)}
    inputs.update({f"fb{i}": 1 - inputs[f"s{i + 1}"] for i in range(STAGES)})
    inputs.update({f"f{i}": stop for i in range(1, STAGES + 1)}, done=stop)
    values = evaluate(devices, inputs)
    bits = [values.get(f"code{bit}") for bit in range(6)]
    if None in bits:
        raise CheckError(f"code {code}: bit {bits.index(None)} undecided")
    return sum(bit << index for index, bit in enumerate(bits))


def wrong_codes(devices):
    misses = []
    for code in range(STAGES + 1):
        read = read_code(devices, code)
        if read != code:
            differing = [bit for bit in range(6) if (read ^ code) >> bit & 1]
            misses.append((code, read, differing))
    return misses


# Until the stop arrives every f and done are low, so no boundary gate may
# open whatever the start line holds, a full thermometer included.
def idle_failures(devices):
    failures = []
    for code in range(STAGES + 1):
        read = read_code(devices, code, stop=0)
        if read != IDLE_CODE:
            failures.append(f"code {code} with the stop not arrived reads {read} where {IDLE_CODE} is expected")
    return failures


def main():
    parser = argparse.ArgumentParser(description="switch-level check of the encoder schematic on all 33 codes")
    parser.add_argument("netlists", nargs="*", help="netlists holding tdc_encoder, its leaves and nand3 (default cells/)")
    arguments = parser.parse_args()
    devices = encoder_devices([Path(path) for path in arguments.netlists])

    misses = wrong_codes(devices)
    failures = [f"code {code} read as {read}, bits {','.join(map(str, differing))} differ"
                for code, read, differing in misses]
    failures += idle_failures(devices)

    for failure in failures:
        print(failure)
    print(f"{STAGES + 1 - len(misses)} of {STAGES + 1} codes right")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"encoder_logic: {error}", file=sys.stderr)
        sys.exit(2)
