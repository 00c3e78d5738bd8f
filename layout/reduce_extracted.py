"""Reduce Magic's extracted netlist of a drawn cell for simulation.

Three steps, each with a measured reason in the design note:
- The body of each rppd segment comes out as a net of its own, tied to ground through Rfloat
  (1e15 ohm) and coupled to its neighbours. The kit's rppd model already carries the body's
  capacitance to its bn terminal while postsim stays 0, as it does here, so those nets would
  count it twice. They are dropped with the capacitors that touch them.
- A resistor drawn as straight rppd segments in series becomes three rppd sections of the same
  resistance. A section's length is the sum of its segments' plus the length that stands for
  the contact heads it loses, and the wiring capacitance of each node inside it is shared
  between its two ends in proportion to the node's place.
- Magic writes every finger of a MOS device and every unit of a capacitor array as an instance
  of its own. Devices whose model, parameters and nets are all equal (a MOS device's source and
  drain taken either way round, with their areas and perimeters swapped to match) become one
  instance with m equal to their count, which simulates exactly the same.
"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# rppd in the kit's model: R = RSH l / (w + DW) + 2 HEAD / w, HEAD in ohm metre
RSH = 260.0
DW = 0.006e-6
HEAD = 35e-6
SECTIONS = 3

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with its scale suffix, such as 2.5u or 1.3e-16."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, list(nets), model, list(params)

    @classmethod
    def parse(cls, line):
        fields = line.split()
        params = [field for field in fields if "=" in field]
        words = [field for field in fields if "=" not in field]
        if len(words) < 3 or words[0][0] not in "xX":
            raise ValueError(f"not a subcircuit instance: {line!r}")
        pairs = []
        for param in params:
            key, _, text = param.partition("=")
            if not key or not text:
                raise ValueError(f"garbled parameter {param!r} in {line!r}")
            pairs.append((key, text))
        return cls(words[0], words[1:-1], words[-1], pairs)

    def get(self, key):
        return dict(self.params)[key]

    def line(self, count=1):
        fields = [self.name, *self.nets, self.model, *(f"{key}={text}" for key, text in self.params)]
        if count > 1:
            fields.append(f"m={count}")
        return " ".join(fields)

    def key(self):
        """Equal for devices that are the same device in parallel."""
        values = dict(self.params)
        if "m" in values:
            raise ValueError(f"{self.name} already has m")
        if self.model in MOS_MODELS and len(self.nets) == 4:
            drain, gate, source, bulk = self.nets
            swapped = {SWAPS.get(key, key): text for key, text in values.items()}
            forward = (tuple(self.nets), tuple(sorted(values.items())))
            backward = ((source, gate, drain, bulk), tuple(sorted(swapped.items())))
            return (self.model,) + min(forward, backward)
        return (self.model, tuple(self.nets), tuple(sorted(values.items())))


class Netlist:
    def __init__(self, lines):
        self.head, self.tail, self.devices, self.caps, self.floating = [], [], [], [], set()
        self.ports = set()
        body = False
        for raw in lines:
            line = raw.strip()
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if line.startswith("+"):
                raise ValueError("continuation lines are not expected in an extracted netlist")
            if word == ".subckt":
                self.ports = set(fields[2:])
                self.head.append(line)
                body = True
            elif word.startswith(".ends"):
                self.tail.append(line)
                body = False
            elif word.startswith("rfloat"):
                if len(fields) != 4 or fields[2] != "0":
                    raise ValueError(f"unexpected Rfloat line: {line!r}")
                self.floating.add(fields[1])
            elif word.startswith("c") and body:
                if len(fields) != 4:
                    raise ValueError(f"unexpected capacitor line: {line!r}")
                self.caps.append([fields[0], fields[1], fields[2], value(fields[3])])
            elif word.startswith("x") and body:
                self.devices.append(Device.parse(line))
            elif body and not word.startswith("*"):
                raise ValueError(f"unexpected line in an extracted netlist: {line!r}")
            else:
                (self.tail if self.tail else self.head).append(line)
        if not self.head or not any(line.lower().startswith(".subckt") for line in self.head):
            raise ValueError("no .subckt, not an extracted netlist")

    # The model gives 7.2 fF for a 74.64 um by 0.5 um segment at res_typ. Magic's body nets hold
    # 340 fF to ground in achrun_csa against about 300 fF from the model, and about 5 fF of
    # coupling to signal nets in each cell, which is lost.
    def drop_floating(self):
        self.caps = [cap for cap in self.caps if not self.floating.intersection(cap[1:3])]
        self.floating = set()

    def collapse_resistors(self):
        """Join rppd segments in series through inner nets that nothing else touches."""
        segments = [device for device in self.devices if device.model == "rppd"]
        touches = {}
        for device in self.devices:
            for position, net in enumerate(device.nets):
                terminal = device.model != "rppd" or position < 2
                touches.setdefault(net, []).append((device, terminal))
        inner = set()
        for net, users in touches.items():
            ends = [device for device, terminal in users if terminal]
            if (net not in self.ports and len(users) == 2 and len(ends) == 2
                    and all(device.model == "rppd" for device in ends)
                    and ends[0] is not ends[1]
                    and ends[0].get("w") == ends[1].get("w")
                    and ends[0].nets[2] == ends[1].nets[2]):
                inner.add(net)
        done = set()
        joined = []
        for start in segments:
            if id(start) in done or (start.nets[0] in inner and start.nets[1] in inner):
                continue
            if start.nets[0] in inner:
                start.nets[0], start.nets[1] = start.nets[1], start.nets[0]
            chain, nodes, net = [start], [], start.nets[1]
            done.add(id(start))
            while net in inner:
                following = [device for device, _ in touches[net] if id(device) not in done]
                if len(following) != 1:
                    break
                device = following[0]
                done.add(id(device))
                nodes.append(net)
                net = device.nets[1] if device.nets[0] == net else device.nets[0]
                chain.append(device)
            joined.append((chain, nodes, start.nets[0], net))
        loops = [device for device in segments if id(device) not in done]
        if loops:
            raise ValueError(f"rppd segments in a closed loop: {loops[0].name}")
        keep = [device for device in self.devices if device.model != "rppd"]
        spread = {}
        for chain, nodes, first, last in joined:
            # Three sections keep the delay of a distributed line: one lumped resistor moved
            # the shaper's feedback pole enough to cost 2.5 degrees of phase margin.
            sections = min(SECTIONS, len(chain))
            cuts = [round(len(chain) * part / sections) for part in range(sections + 1)]
            ends = [first] + [nodes[cut - 1] for cut in cuts[1:-1]] + [last]
            for part in range(sections):
                pieces = chain[cuts[part]:cuts[part + 1]]
                inside = nodes[cuts[part]:cuts[part + 1] - 1]
                low, high = ends[part], ends[part + 1]
                params = pieces[0].params
                if len(pieces) > 1:
                    width = value(pieces[0].get("w"))
                    length = sum(value(device.get("l")) for device in pieces)
                    length += (len(pieces) - 1) * 2 * HEAD / width * (width + DW) / RSH
                    params = [(key, f"{length * 1e6:.4f}u" if key == "l" else text)
                              for key, text in params]
                keep.append(Device(pieces[0].name, [low, high, pieces[0].nets[2]], "rppd", params))
                for index, node in enumerate(inside):
                    fraction = (index + 1) / len(pieces)
                    spread[node] = [(low, 1 - fraction), (high, fraction)]
        caps = []
        for name, a, b, size in self.caps:
            parts = [(na, nb, size * wa * wb)
                     for na, wa in spread.get(a, [(a, 1.0)])
                     for nb, wb in spread.get(b, [(b, 1.0)]) if na != nb]
            for number, (na, nb, part) in enumerate(parts):
                caps.append([name if len(parts) == 1 else f"{name}_{number}", na, nb, part])
        self.caps = caps
        self.devices = keep

    def merged_lines(self):
        groups = {}
        order = []
        for device in self.devices:
            key = device.key()
            if key not in groups:
                groups[key] = [device, 0]
                order.append(key)
            groups[key][1] += 1
        return [groups[key][0].line(groups[key][1]) for key in order]

    def lines(self):
        caps = [f"{name} {a} {b} {size:.6g}" for name, a, b, size in self.caps]
        return self.head + self.merged_lines() + caps + self.tail


def reduce(lines):
    netlist = Netlist(lines)
    netlist.drop_floating()
    netlist.collapse_resistors()
    return netlist.lines()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        lines = handle.readlines()
    try:
        reduced = reduce(lines)
    except ValueError as error:
        sys.exit(f"{args.source}: {error}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(reduced) + "\n")


if __name__ == "__main__":
    main()
