"""The top level as spice/kerfclk.sp writes it, and the nodes of cells in a built netlist."""

import collections
import pathlib

import numpy as np

from spice import ROOT, BenchError

TOP = ROOT / "spice" / "kerfclk.sp"
DUMMY = "injection_dummy"

Instance = collections.namedtuple("Instance", "name nets cell parameters")


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(path, cell):
    """Ports and device lines, as lists of words, of one subcircuit."""
    ports, body = None, []
    for line in statements(pathlib.Path(path).read_text()):
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
        elif words[0].lower().startswith(".ends"):
            return ports, body
        else:
            body.append(words)
    raise BenchError(f"{path} has no whole subcircuit {cell}")


def split_device(words):
    """Name, nodes, model or cell, and parameters of one device or instance line."""
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3:
        raise BenchError(f"cannot read the device line {' '.join(words)!r}")
    return Instance(words[0], words[1:end - 1], words[end - 1], words[end:])


def instances(path=TOP, cell="kerfclk"):
    """Ports of the top level and its instances, in the order written."""
    ports, body = subcircuit(path, cell)
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise BenchError(f"{path}: {words[0]} in {cell} is not a subcircuit instance")
        found.append(split_device(words))
    return ports, found


def line(instance, nets=None):
    nets = nets or {}
    return " ".join([instance.name, *(nets.get(net, net) for net in instance.nets), instance.cell,
                     *instance.parameters])


def inner_nodes(netlist, cell):
    """Nodes of a cell's own devices that are not its ports."""
    ports, body = subcircuit(netlist, cell)
    nodes = set()
    for words in body:
        if words[0].startswith("."):
            continue
        nodes.update(split_device(words).nets)
    return sorted(nodes - set(ports) - {"0"})


def capacitor_nodes(netlist, cell):
    """Inner nodes of a cell that hold charge on its cap_cmim devices."""
    ports, body = subcircuit(netlist, cell)
    nodes = set()
    for words in body:
        if not words[0].startswith(".") and split_device(words).cell == "cap_cmim":
            nodes.update(split_device(words).nets)
    return sorted(nodes - set(ports))


def blocks(names):
    """Instance lines of the named blocks of the top level, and the nets they use."""
    _, found = instances()
    missing = set(names) - {instance.name for instance in found}
    if missing:
        raise BenchError(f"the top level has no instance {', '.join(sorted(missing))}")
    chosen = [instance for instance in found if instance.name in names]
    return [line(instance) for instance in chosen], set().union(*(instance.nets for instance in chosen))


def dummy_names(path=TOP, cell="kerfclk"):
    """Instances of the injection dummy cell, which sits on injd."""
    _, found = instances(path, cell)
    names = tuple(instance.name for instance in found if instance.cell == DUMMY)
    if not names:
        raise BenchError(f"{path} has no injection dummy ({DUMMY})")
    return names


def codes(band, ilfd_code):
    return {"b3": band >> 3 & 1, "b2": band >> 2 & 1, "b1": band >> 1 & 1, "b0": band & 1,
            "k2": ilfd_code >> 2 & 1, "k1": ilfd_code >> 1 & 1, "k0": ilfd_code & 1}


def warm_state(waves, instance, nodes, window=2e-9):
    """Mean of every inner node over the end of a long run, to start a later run where this one settled."""
    time = waves["time"]
    inside = time >= time[-1] - window
    if inside.sum() < 2:
        raise BenchError(f"no samples in the last {window * 1e9:.1f} ns")
    return {node: float(np.trapezoid(waves[f"v({instance}.{node})"][inside], time[inside])
                        / (time[inside][-1] - time[inside][0])) for node in nodes}


def warm_ic(state, prefix):
    return "\n".join(f".ic v({prefix}.{node})={value:.6f}" for node, value in state.items())
