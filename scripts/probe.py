"""Vitane probe decks"""

import re
import shutil
import subprocess


class BreakdownError(Exception):
    pass


def bench_folder(root, config, bench, corner, out):
    """Run one bench at one corner through signoff and return its run folder, ready for a probe deck."""
    subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)], cwd=root)
    folder = out / "spec" / bench / corner
    # A missed row makes signoff exit nonzero, so only a missing deck stops the breakdown.
    if not (folder / "run.sp").is_file():
        raise BreakdownError(f"signoff wrote no deck in {folder}")
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_probe(folder):
    """Run probe.sp in the folder and return ngspice's output."""
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakdownError(f"ngspice failed, see {folder / 'probe.log'}")
    return result.stdout


# the kit's resistor models
RESISTORS = ("rppd", "rsil", "rhigh")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)\s*$\n(.*?)^\.ends\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def subcircuits(text):
    """Every subcircuit of a netlist as name to (ports, device lines), continuation lines joined."""
    result = {}
    for match in SUBCIRCUIT.finditer(text):
        lines = []
        for line in match.group(3).splitlines():
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        result[match.group(1).lower()] = (match.group(2).lower().split(), lines)
    return result


def device_of(line):
    """Name, nets and model of an X device line; None for other elements."""
    words = line.lower().split()
    if not words[0].startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise BreakdownError(f"unparsed device line: {line!r}")
    return words[0], plain[:-1], plain[-1]


def core_groups(cells, schematic, cell="vitane_core"):
    """Each device of the cell in cells, by instance name, as the schematic device it belongs to.

    The cell may be the schematic itself or Magic's extraction, whose instances are numbered. A
    transistor or diode is matched by the nets of its terminals, and a resistor string by the nets
    that it joins, so R1 is the string from vb to q2 whatever Magic called its units. Nets that
    carry a schematic name in both netlists are matched by name, every other net by the devices on it.
    """
    known = subcircuits(cells)
    drawn = _devices(cells, cell, known)
    plan = _devices(schematic, cell, subcircuits(schematic) | known)
    shared = set(plan["ports"]) | (plan["nets"] & drawn["nets"])

    plan_groups = _group_devices(plan, shared)
    drawn_groups = _group_devices(drawn, shared)
    names = {}
    for signature, instances in plan_groups.items():
        names.setdefault(signature, set()).update(re.sub(r"_\d+$", "", instance) for instance in instances)
    result = {}
    for signature, instances in drawn_groups.items():
        if signature in names:
            group = "+".join(sorted(names[signature]))
        elif signature[0] == "resistor" and all(len(set(drawn["ends"][instance])) == 1 for instance in instances):
            group = "dummies"
        else:
            raise BreakdownError(f"{', '.join(sorted(instances)[:3])} in {cell} match no schematic device "
                                 f"(terminal nets {signature[1]})")
        for instance in instances:
            result[instance] = group
    return result


def _devices(text, cell, known):
    subs = subcircuits(text)
    if cell not in subs:
        raise BreakdownError(f"no {cell} subcircuit in the netlist")
    ports, lines = subs[cell]
    devices, nets = [], set()
    for line in lines:
        device = device_of(line)
        if device is None:
            continue
        name, terminals, model = device
        if model in RESISTORS or _is_resistor_cell(model, known):
            kind = "resistor"
        else:
            kind = model
        devices.append((name, kind, terminals))
        nets.update(terminals)
    ends = {name: terminals[:2] for name, _, terminals in devices}
    return {"ports": ports, "devices": devices, "nets": nets, "ends": ends}


def _is_resistor_cell(model, known):
    if model not in known:
        return False
    lines = known[model][1]
    kinds = [device_of(line) for line in lines]
    return bool(kinds) and all(kind is not None and kind[2] in RESISTORS for kind in kinds)


def _group_devices(netlist, shared):
    """Devices grouped by a signature that holds no net name outside the shared ones."""
    devices = netlist["devices"]
    others = [(name, kind, terminals) for name, kind, terminals in devices if kind != "resistor"]
    resistors = [(name, terminals[:2]) for name, kind, terminals in devices if kind == "resistor"]

    def named(net):
        return net if net in shared else None

    signature_of = {name: (kind, tuple(named(net) for net in terminals)) for name, kind, terminals in others}
    # A net without a shared name stands for the terminals of transistors and diodes on it.
    anchors = {}
    for name, kind, terminals in others:
        for index, net in enumerate(terminals):
            if net not in shared:
                anchors.setdefault(net, set()).add(f"{signature_of[name]}:{index}")
    canonical = {net: "|".join(sorted(labels)) for net, labels in anchors.items()}

    # resistor strings joined through nets that nothing else touches
    parent = {name: name for name, _ in resistors}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    inner = {}
    for name, ends in resistors:
        for net in ends:
            if net not in shared and net not in canonical:
                inner.setdefault(net, []).append(name)
    for members in inner.values():
        for other in members[1:]:
            parent[root(other)] = root(members[0])
    touched = {}
    for name, ends in resistors:
        ends_named = touched.setdefault(root(name), set())
        ends_named.update(canonical.get(net, net) for net in ends if net in shared or net in canonical)

    groups = {}
    for name, signature in signature_of.items():
        groups.setdefault(signature, []).append(name)
    for name, _ in resistors:
        groups.setdefault(("resistor", tuple(sorted(touched[root(name)]))), []).append(name)
    return groups
