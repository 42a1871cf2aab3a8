"""Resistance of a DAC's source rail, from an rc extraction, and the INL that it gives.

Usage: rail_resistance.py NETLIST [--net S] [--subckt NAME] [--pin NODE ...] [--all] [--deck FILE]
       rail_resistance.py NETLIST --gm-id VALUE [--code N] [--net S] [--subckt NAME] [--pin NODE ...]

The resistors of the net (pieces named NET__* or NET.*) form one network, in which every node named
exactly NET is a pin and all pins are joined. Each unit transistor, a MOS whose source is on the net
and whose drain is not, is reported by its effective resistance from its source to the pins. --pin
joins further nodes to the pins, and --deck writes an ngspice deck that drives 1 A into the
farthest unit's source, for a second look at the same figure.

With --gm-id the units are grouped by drain net (D0 to D4 for the bits, DREF for the reference),
every conducting unit drives one LSB into its source with the pins at 0 V, and each bit loses
gm/I times the mean rise of its sources over the reference unit's source. The bit errors of one code
are printed, and the DNL and INL over the 32 codes as benches/linearity.py takes them.
"""

import argparse
import re
import sys

import numpy

import devices
import linearity

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
ELEMENTS = "bcdefghijklmqrstuvwxyz"

BITS = 5
REFERENCE = "dref"
UNIT_AMPS = 4e-6

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class RailError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(path):
    try:
        return devices.logical_lines(path)
    except devices.DeviceError as error:
        raise RailError(str(error)) from error


def on_net(node, net):
    name = node.lower()
    return name == net or name.startswith(net + "__") or name.startswith(net + ".")


class Rail:
    def __init__(self, net):
        self.net = net
        self.resistors = []  # (name, a, b, ohms)
        self.units = []  # (name, drain, source)
        self.found = False


def read(path, net="s", subckt=None):
    net = net.lower()
    rail = Rail(net)
    inside = subckt is None
    seen = False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        card = tokens[0].lower()
        if card == ".subckt":
            if len(tokens) < 2:
                raise RailError(f"{where}: .subckt without a name")
            inside = subckt is None or tokens[1].lower() == subckt.lower()
            seen = seen or inside
            if inside and any(port.lower() == net for port in tokens[2:]):
                rail.found = True
            continue
        if card.startswith(".ends"):
            inside = subckt is None
            continue
        if card.startswith(".") or not inside:
            continue
        if card[0] not in ELEMENTS:
            raise RailError(f"{where}: cannot read {text!r}")
        positional = [token for token in tokens if "=" not in token]
        if card[0] == "r":
            if len(positional) < 4:
                raise RailError(f"{where}: resistor without two nodes and a value in {text!r}")
            _, a, b, written = positional[:4]
            ohms = value(written)
            if ohms is None or ohms < 0:
                raise RailError(f"{where}: resistance {written} is not a number in {text!r}")
            ends = [on_net(a, net), on_net(b, net)]
            if all(ends):
                rail.resistors.append((tokens[0], a, b, ohms))
                rail.found = True
            elif any(ends):
                raise RailError(f"{where}: {tokens[0]} joins net {net.upper()} to another net")
        elif card[0] in "xm":
            if len(positional) < 6:
                continue
            model = positional[-1].lower()
            drain, source = positional[1], positional[3]
            if model in MOS and on_net(source, net) and not on_net(drain, net):
                rail.units.append((tokens[0], drain, source))
                rail.found = True
    if subckt is not None and not seen:
        raise RailError(f"{path}: no .subckt {subckt}")
    if not rail.found:
        raise RailError(f"{path}: net {net.upper()} not found")
    if not rail.resistors:
        raise RailError(f"{path}: net {net.upper()} has no resistors; extract it with parasitics = \"rc\"")
    if not rail.units:
        raise RailError(f"{path}: no unit transistor has its source on net {net.upper()}")
    return rail


class Network:
    """The resistors of the rail as a conductance matrix, with the joined pins as node 0."""

    def __init__(self, rail, pins=()):
        joined = {rail.net} | {pin.lower() for pin in pins}
        nodes = []
        index = {}

        def node(name):
            name = name.lower()
            key = "" if name in joined else name
            if key not in index:
                index[key] = len(nodes)
                nodes.append(key)
            return index[key]

        node(rail.net)
        edges = [(node(a), node(b), ohms, name) for name, a, b, ohms in rail.resistors]
        self.sources = {name: node(source) for name, _, source in rail.units}
        if not any(name.lower() in joined for _, a, b, _ in rail.resistors for name in (a, b)):
            raise RailError(f"no resistor of net {rail.net.upper()} reaches a pin")

        # a network in pieces has no solution
        parent = list(range(len(nodes)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for a, b, ohms, name in edges:
            if ohms == 0:
                raise RailError(f"{name} has no resistance")
            parent[root(a)] = root(b)
        apart = sorted(nodes[k] for k in range(len(nodes)) if root(k) != root(0))
        if apart:
            raise RailError(f"the network of net {rail.net.upper()} falls apart: {len(apart)} nodes "
                            f"do not reach a pin, such as {apart[0]}")

        conductance = numpy.zeros((len(nodes), len(nodes)))
        for a, b, ohms, _ in edges:
            g = 1.0 / ohms
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        self.inner = conductance[1:, 1:]

    def resistances(self):
        result = {}
        if len(self.inner):
            inverse = numpy.linalg.inv(self.inner)
        for name, k in self.sources.items():
            result[name] = 0.0 if k == 0 else float(inverse[k - 1, k - 1])
        return result

    def voltages(self, amps):
        """Source voltage of every unit, with AMPS {unit: current} driven into the sources."""
        injected = numpy.zeros(len(self.inner))
        for name, current in amps.items():
            k = self.sources[name]
            if k:
                injected[k - 1] += current
        solved = numpy.linalg.solve(self.inner, injected) if len(injected) else injected
        return {name: 0.0 if k == 0 else float(solved[k - 1]) for name, k in self.sources.items()}


def resistances(rail, pins=()):
    """Effective resistance from each unit's source to the joined pins, by unit name."""
    return Network(rail, pins).resistances()


def groups(rail):
    """Units by drain group, d0 .. d4 and dref."""
    names = [f"d{bit}" for bit in range(BITS)] + [REFERENCE]
    result = {name: [] for name in names}
    for unit, drain, _ in rail.units:
        group = next((name for name in names if on_net(drain, name)), None)
        if group is None:
            raise RailError(f"unit {unit} has its drain on {drain}, which is none of D0 to D4 or DREF")
        result[group].append(unit)
    missing = [name.upper() for name in names if not result[name]]
    if missing:
        raise RailError(f"no unit has its drain on {', '.join(missing)}")
    return result


def bit_errors(network, units, gm_id, code):
    """(source rise over the reference in V, current error in LSB) of each bit at CODE."""
    on = [bit for bit in range(BITS) if code >> bit & 1]
    amps = {unit: UNIT_AMPS for unit in units[REFERENCE]}
    for bit in on:
        amps.update((unit, UNIT_AMPS) for unit in units[f"d{bit}"])
    volts = network.voltages(amps)
    reference = numpy.mean([volts[unit] for unit in units[REFERENCE]])
    result = []
    for bit in range(BITS):
        members = units[f"d{bit}"]
        rise = float(numpy.mean([volts[unit] for unit in members]) - reference)
        error = -gm_id * rise * len(members) if bit in on else 0.0
        result.append((rise, error))
    return result


def dac_linearity(network, units, gm_id):
    """Largest |DNL| and |INL| in LSB over the 32 codes, with the rail's bit errors."""
    currents = []
    for code in range(linearity.CODES):
        errors = bit_errors(network, units, gm_id, code)
        currents.append(sum(len(units[f"d{bit}"]) + errors[bit][1]
                            for bit in range(BITS) if code >> bit & 1))
    dnl, inl, _ = linearity.linearity(currents)
    return dnl, inl


def farthest(values):
    """The unit of greatest resistance; on a tie, the first name in sorted order."""
    return max(sorted(values), key=lambda name: values[name])


def deck(rail, pins, unit, path):
    joined = {rail.net} | {pin.lower() for pin in pins}
    source = dict((name, source) for name, _, source in rail.units)[unit]

    def spice(name):
        return "0" if name.lower() in joined else name.replace(".", "_")

    with open(path, "w") as handle:
        handle.write(f"rail of net {rail.net.upper()}, 1 A into the source of {unit}\n")
        for name, a, b, ohms in rail.resistors:
            handle.write(f"{name} {spice(a)} {spice(b)} {ohms!r}\n")
        handle.write(f"ifar 0 {spice(source)} 1\n")
        handle.write(".control\nop\n")
        handle.write(f"print v({spice(source)})\n.endc\n.end\n")


def estimate(rail, options):
    network = Network(rail, options.pin)
    units = groups(rail)
    errors = bit_errors(network, units, options.gm_id, options.code)
    dnl, inl = dac_linearity(network, units, options.gm_id)
    print(f"code {options.code}, {UNIT_AMPS * 1e6:g} uA per unit, gm/I {options.gm_id:g} /V")
    for bit, (rise, error) in enumerate(errors):
        state = f"error {error:+.5f} LSB" if options.code >> bit & 1 else "off"
        count = len(units[f"d{bit}"])
        print(f"bit {bit}: {count} unit{'s' if count > 1 else ''}, {rise * 1e6:+.3f} uV over the reference, "
              f"{state}")
    print(f"rail_dnl_lsb = {dnl:.6g}")
    print(f"rail_inl_lsb = {inl:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="rail_resistance.py")
    parser.add_argument("netlist")
    parser.add_argument("--net", default="S")
    parser.add_argument("--subckt")
    parser.add_argument("--pin", action="append", default=[])
    parser.add_argument("--all", action="store_true")
    parser.add_argument("--deck")
    parser.add_argument("--gm-id", type=float)
    parser.add_argument("--code", type=int, default=linearity.CODES - 1)
    options = parser.parse_args(argv)
    if options.gm_id is not None and not options.gm_id > 0:
        parser.error("--gm-id must be above 0")
    if not 0 <= options.code < linearity.CODES:
        parser.error(f"--code must be 0 to {linearity.CODES - 1}")
    try:
        rail = read(options.netlist, options.net, options.subckt)
        if options.gm_id is not None:
            estimate(rail, options)
            return 0
        values = resistances(rail, options.pin)
    except RailError as error:
        print(f"rail_resistance.py: {error}", file=sys.stderr)
        return 1
    drains = {name: drain for name, drain, _ in rail.units}
    sources = {name: source for name, _, source in rail.units}
    if options.all:
        for name in sorted(values, key=lambda name: (values[name], name)):
            print(f"{name} {drains[name]} {sources[name]} {values[name]:.4g} ohm")
    unit = farthest(values)
    print(f"{len(values)} units, {len(rail.resistors)} resistors on net {options.net}")
    print(f"farthest unit {unit}, drain {drains[unit]}, source {sources[unit]}")
    print(f"rail_far_ohm = {values[unit]:.6g}")
    print(f"rail_near_ohm = {min(values.values()):.6g}")
    if options.deck:
        deck(rail, options.pin, unit, options.deck)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
