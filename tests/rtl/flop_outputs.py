"""Every output of a synthesized top level must come straight from the Q of a flop.

usage: flop_outputs.py -top MODULE [-set NAME=VALUE ...] FILE.v ...

A decode between a state register and a pin can glitch where several state bits change in one
edge, and SG or SMP glitching into the channel moves the charge it samples. The script
synthesizes the top level flat with yosys and fails on any output bit that another cell, a
constant or an input drives.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

FLOP = re.compile(r"^\$_?(s|al|a)?dff", re.IGNORECASE)


class CheckError(Exception):
    pass


def synthesize(top, parameters, sources, folder):
    yosys = os.environ.get("YOSYS", "yosys")
    if shutil.which(yosys) is None:
        raise CheckError(f"{yosys} is not installed")
    netlist = os.path.join(folder, "netlist.json")
    script = [f"read_verilog -sv {' '.join(sources)}"]
    script += [f"chparam -set {name} {value} {top}" for name, value in parameters]
    script += [f"synth -flatten -top {top}", f"write_json {netlist}"]
    result = subprocess.run([yosys, "-q", "-p", "; ".join(script)], capture_output=True,
                            text=True, cwd=folder)
    if result.returncode != 0:
        raise CheckError(f"yosys stopped:\n{result.stdout}{result.stderr}")
    with open(netlist) as handle:
        return json.load(handle)


def drivers(module):
    """Cell name, type and port that drive each net bit of MODULE."""
    found = {}
    for name, cell in module.get("cells", {}).items():
        for port, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(port) != "output":
                continue
            for bit in bits:
                found[bit] = (name, cell["type"], port)
    return found


def check(netlist, top):
    """The output bits of TOP that are not flop outputs, with what drives each."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise CheckError(f"the netlist has no module {top}")
    ports = module.get("ports", {})
    outputs = {name: port for name, port in ports.items() if port.get("direction") == "output"}
    if not outputs:
        raise CheckError(f"{top} has no outputs")
    inputs = {bit for port in ports.values() if port.get("direction") == "input"
              for bit in port["bits"]}
    found = drivers(module)
    faults = []
    for name, port in sorted(outputs.items()):
        for index, bit in enumerate(port["bits"]):
            label = f"{name}[{index}]" if len(port["bits"]) > 1 else name
            if isinstance(bit, str):
                faults.append((label, f"the constant {bit}"))
            elif bit in inputs:
                faults.append((label, "an input"))
            elif bit not in found:
                faults.append((label, "nothing"))
            else:
                cell, kind, pin = found[bit]
                if not (FLOP.match(kind) and pin == "Q"):
                    faults.append((label, f"{kind} {cell}"))
    return sorted(outputs), faults


def parse(argv):
    top = None
    parameters = []
    sources = []
    words = list(argv)
    while words:
        word = words.pop(0)
        if word in ("-top", "-set"):
            if not words:
                raise CheckError(f"{word} needs a value")
            value = words.pop(0)
            if word == "-top":
                top = value
            else:
                name, equals, setting = value.partition("=")
                if not equals or not name or not setting:
                    raise CheckError(f"-set takes NAME=VALUE, not {value}")
                parameters.append((name, setting))
        elif word.startswith("-"):
            raise CheckError(f"unknown option {word}")
        else:
            sources.append(os.path.abspath(word))
    if top is None or not sources:
        raise CheckError("usage: flop_outputs.py -top MODULE [-set NAME=VALUE ...] FILE.v ...")
    for source in sources:
        if not os.path.isfile(source):
            raise CheckError(f"{source} is missing")
    return top, parameters, sources


def main(argv):
    try:
        top, parameters, sources = parse(argv[1:])
        with tempfile.TemporaryDirectory() as folder:
            outputs, faults = check(synthesize(top, parameters, sources, folder), top)
    except (CheckError, OSError, ValueError, KeyError) as error:
        print(f"flop_outputs.py: {error}", file=sys.stderr)
        return 1
    setting = " ".join(f"{name}={value}" for name, value in parameters)
    for label, driver in faults:
        print(f"error: {top} {setting}: {label} is not a flop output, it is driven by {driver}")
    if faults:
        return 1
    print(f"{top} {setting}: all {len(outputs)} outputs are flop outputs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
