"""ENC share of each block and main device of the front end, from ngspice's per-device noise summary."""

import argparse
import math
import re
import sys
from pathlib import Path


class SharesError(Exception):
    pass


# Groups of devices by schematic name, in the order they are printed
GROUPS = {
    "csa": {
        "csa_input_e": ["xm1"],
        "csa_fold_sink_e": ["xm2"],
        "csa_cascodes_e": ["xm3", "xm4"],
        "csa_load_e": ["xm5"],
        "csa_bias_mirrors_e": ["xmb1", "xmb2", "xmb3", "xmb4", "xmb5", "xmb6", "xmb7",
                               "xrf", "xrp", "xcb1", "xcb2", "xrpf", "xcpf"],
        "csa_vbn_filter_e": ["xrb1"],
    },
    "fb": {
        "fb_reset_e": ["xmk1", "xmk2", "xmk3", "xmk4", "xmt", "xmf0", "xmf3", "xmf4", "xcfilt"],
        "fb_pz_source_e": ["xmr8", "xmf1", "xmf2"],
        "fb_pz_sink_e": ["xmr6", "xmf6", "xmf5", "xmr9d"],
        "fb_replica_e": ["xmr1", "xmr2", "xmr7", "xmr9", "xmr4", "xmtr"],
    },
    "shp": {
        "shp_r1_e": ["xr1"],
        "shp_r2_r3_e": ["xr2", "xr3"],
        "shp_amplifier_e": ["xmt", "xma1", "xma2", "xmb1p", "xmb2p", "xml1", "xml2", "xm6", "xm7",
                            "xcc", "xrz"],
        "shp_reference_buffer_e": ["xbt", "xba", "xbb", "xbl1", "xbl2", "xb6", "xb7", "xbc", "xbrz"],
        "shp_holder_e": ["xht", "xha", "xhb", "xhl1", "xhl2", "xch", "xhs", "xrhs", "xhp"],
        "shp_bias_e": ["xmb1", "xmb2", "xmb3", "xmb4", "xmb5", "xmb6", "xmb7"],
    },
}

# Noise sources of a MOS device, by the suffix of their vector
MOS_SOURCES = {"flicker": "flicker", "idid": "thermal", "igig": "gate"}

DEVICE_FLOOR_E = 20.0


def read_summary(path):
    """Integrated output noise (V rms) by vector name, from print all of the noise2 plot."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if not name.startswith("onoise_total"):
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise SharesError(f"unreadable value in {path}: {line!r}") from error
        if not math.isfinite(number) or number < 0:
            raise SharesError(f"bad noise value in {path}: {line!r}")
        # ngspice names the flicker source twice; the first is always zero
        values[name] = max(number, values.get(name, 0.0))
    if "onoise_total" not in values:
        raise SharesError(f"no onoise_total in {path}")
    return values


def split_sources(values):
    """Device totals and each device's sources, keyed by instance path (xcsa.x0)."""
    total = values["onoise_total"]
    names = [name[len("onoise_total_"):] for name in values if name != "onoise_total"]
    known = set(names)
    devices, sources = {}, {}
    for name in names:
        owner = None
        for cut in [m.start() for m in re.finditer("_", name)]:
            if name[:cut] in known:
                owner = name[:cut]
        value = values["onoise_total_" + name]
        if owner is None:
            devices[instance_path(name)] = value
        else:
            sources.setdefault(instance_path(owner), {})[name[len(owner) + 1:]] = value
    return total, devices, sources


def instance_path(name):
    """xcsa.x0 from n.xcsa.x0.nsg13_lv_pmos; rvth from rvth; d.xstrip.dleak as xstrip.dleak."""
    parts = name.split(".")
    if len(parts) == 1:
        return parts[0]
    if len(parts) == 3 and parts[0] in ("d", "r", "c", "m", "q"):
        return ".".join(parts[1:])
    return ".".join(parts[1:-1])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path):
    """Devices of every subcircuit: name -> list of (instance, nodes, model, params)."""
    cells, current = {}, None
    for line in logical_lines(Path(path).read_text().lower()):
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            cells[current] = {"ports": [t for t in tokens[2:] if "=" not in t and t != "params:"],
                              "devices": []}
        elif tokens[0] == ".ends":
            current = None
        elif current and tokens[0].startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            cells[current]["devices"].append((tokens[0], words[:-1], words[-1], params))
    return cells


def top_instances(path):
    """Top-level subcircuit instances of a deck: instance -> subcircuit."""
    instances, depth = {}, 0
    for line in logical_lines(Path(path).read_text().lower()):
        tokens = line.split()
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and tokens[0].startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t and t != "params:"]
            instances[tokens[0]] = words[-1]
    return instances


SCALES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", text)
    if not match:
        raise SharesError(f"unreadable SPICE number {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def length(params):
    return round(spice_number(params.get("l", "0")), 12)


def mos_key(nodes, model, params):
    drain, gate, source, bulk = nodes
    return (model, gate, frozenset((drain, source)), bulk, length(params))


def resistor_chains(cell):
    """rppd chains joined through nets that only rppd devices touch: (end nets) -> devices."""
    ports = set(cell["ports"])
    users = {}
    for instance, nodes, model, _ in cell["devices"]:
        for node in nodes[:2] if model == "rppd" else nodes:
            users.setdefault(node, []).append((instance, model))
    inner = {net for net, who in users.items()
             if net not in ports and len(who) == 2 and all(m == "rppd" for _, m in who)}
    resistors = {instance: nodes[:2] for instance, nodes, model, _ in cell["devices"]
                 if model == "rppd"}
    chains, seen = [], set()
    for start in resistors:
        if start in seen:
            continue
        members, ends, stack = [], set(), [start]
        while stack:
            instance = stack.pop()
            if instance in seen:
                continue
            seen.add(instance)
            members.append(instance)
            for net in resistors[instance]:
                if net in inner:
                    stack += [other for other, _ in users[net] if other not in seen]
                else:
                    ends.add(net)
        chains.append((frozenset(ends), members))
    return chains


def chain_name(members):
    if len(members) == 1:
        return members[0]
    prefix = members[0]
    for member in members[1:]:
        while not member.startswith(prefix):
            prefix = prefix[:-1]
    return prefix.rstrip("_") or "+".join(sorted(members))


# Magic numbers the extracted devices, so each one takes the name of the schematic device with the
# same terminals and length, and each rppd chain the name of the schematic chain between the same
# nets. Parallel devices of one schematic name add up, and dummies match nothing.
def schematic_names(run_cell, schematic_cell):
    names = {}
    schematic_devices = {instance: (nodes, model, params)
                         for instance, nodes, model, params in schematic_cell["devices"]}
    by_key = {}
    for instance, (nodes, model, params) in schematic_devices.items():
        if model.startswith("sg13_") and len(nodes) == 4:
            by_key.setdefault(mos_key(nodes, model, params), []).append(instance)
    by_ends = {ends: chain_name(members) for ends, members in resistor_chains(schematic_cell)}
    capacitors = {}
    for instance, (nodes, model, _) in schematic_devices.items():
        if model == "cap_cmim":
            capacitors.setdefault(frozenset(nodes[:2]), []).append(instance)

    for ends, members in resistor_chains(run_cell):
        name = by_ends.get(ends)
        for member in members:
            names[member] = name
    for instance, nodes, model, params in run_cell["devices"]:
        if instance in names:
            continue
        if instance in schematic_devices and schematic_devices[instance][0] == nodes:
            names[instance] = instance
        elif model.startswith("sg13_") and len(nodes) == 4:
            match = by_key.get(mos_key(nodes, model, params))
            names[instance] = "+".join(sorted(match)) if match else None
        elif model == "cap_cmim":
            match = capacitors.get(frozenset(nodes[:2]))
            names[instance] = "+".join(sorted(match)) if match else None
        else:
            names[instance] = None
    return names


def label(top, name):
    return f"{top[1:] if top.startswith('x') else top}_{name}"


def shares(summary, gain_uv_per_e, run_deck, run_cells, schematic_dir, floor_e=DEVICE_FLOOR_E):
    if not (math.isfinite(gain_uv_per_e) and gain_uv_per_e > 0):
        raise SharesError(f"charge gain must be positive, got {gain_uv_per_e}")
    total, devices, sources = split_sources(read_summary(summary))
    to_electrons = 1e6 / gain_uv_per_e
    instances = top_instances(run_deck)
    cells = read_subcircuits(run_cells)

    maps = {}
    for top, cell in instances.items():
        schematic = Path(schematic_dir) / f"{cell}.spice"
        if cell in cells and schematic.exists():
            maps[top] = schematic_names(cells[cell], read_subcircuits(schematic)[cell])

    # power of each named device, summed over its extracted pieces
    power, parts = {}, {}
    for path, value in devices.items():
        top, _, rest = path.partition(".")
        device = rest.split(".")[0]
        if not rest:
            top, name = "bench", path
        elif top in maps:
            name = maps[top].get(device) or f"unmatched_{device}"
        else:
            name = device
        key = (top, name)
        power[key] = power.get(key, 0.0) + value ** 2
        for source, part in sources.get(path, {}).items():
            parts.setdefault(key, {}).setdefault(source, 0.0)
            parts[key][source] += part ** 2

    lines = []
    blocks = {}
    for (top, _), value in power.items():
        blocks[top] = blocks.get(top, 0.0) + value
    for top, value in sorted(blocks.items(), key=lambda item: -item[1]):
        lines.append((label(top, "e"), math.sqrt(value) * to_electrons))

    for top, groups in GROUPS.items():
        top = "x" + top
        for group, members in groups.items():
            value = sum(v for (t, name), v in power.items()
                        if t == top and any(part in members for part in name.split("+")))
            lines.append((group, math.sqrt(value) * to_electrons))

    for (top, name), value in sorted(power.items(), key=lambda item: -item[1]):
        electrons = math.sqrt(value) * to_electrons
        if electrons < floor_e:
            continue
        lines.append((label(top, name.replace("+", "_")) + "_e", electrons))
        for source, tag in MOS_SOURCES.items():
            if source in parts.get((top, name), {}):
                lines.append((label(top, name.replace("+", "_")) + f"_{tag}_e",
                              math.sqrt(parts[(top, name)][source]) * to_electrons))

    unmatched = sum(v for (_, name), v in power.items() if name.startswith("unmatched_"))
    lines.append(("unmatched_e", math.sqrt(unmatched) * to_electrons))
    lines.append(("summed_e", math.sqrt(sum(power.values())) * to_electrons))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("summary")
    parser.add_argument("gain_uv_per_e", type=float)
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--schematics", default=str(Path(__file__).resolve().parents[1] / "cells"))
    args = parser.parse_args(argv)
    try:
        lines = shares(args.summary, args.gain_uv_per_e, args.deck, args.cells, args.schematics)
    except (SharesError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in lines:
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
