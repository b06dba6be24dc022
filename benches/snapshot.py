"""Whole-top runs that go on from one instant of an earlier run."""

import re

import numpy as np

import top
from reference import T_REF
from spice import BenchError

# the middle of the source's low half: it rises at its delay and falls 2.0 ns later (reference())
LOW_MIDDLE = 3.05e-9
MARGIN = 50e-12

# the bench's own sources and the coils' open ends, which every deck sets up afresh
BENCH_NODES = re.compile(r"^(vdd.*|vss|refsrc|.*_drive|clamp_.*|refhold.*|biashold.*|meanhold.*|start_gate|.*_open)$")

SWITCH = "coil_start_switch"


def instant(time, delay):
    """The last time in the run, clear of its ends, at which the source sits in the middle of its low half."""
    latest = time[-1] - MARGIN
    count = np.floor((latest - delay - LOW_MIDDLE) / T_REF)
    chosen = delay + LOW_MIDDLE + count * T_REF
    if chosen < time[0] + MARGIN:
        raise BenchError(f"the saved {(time[-1] - time[0]) * 1e9:.2f} ns hold no middle of the source's low half")
    return float(chosen)


def coil_inductors(coils, cell):
    """Names and nodes of a coil cell's inductors."""
    _, body = top.subcircuit(coils, cell)
    found = [top.split_device(words) for words in body if words[0].lower().startswith("l")]
    if not found:
        raise BenchError(f"coil {cell} has no inductor")
    return found


def take(waves, delay, coils, coil_instances):
    """Every node voltage and coil current at one instant, and the delay that goes on with the source.

    The run's waves must hold every node ('wrdata ... all'). Device-internal nodes (with '#') are left
    to the operating point of the next run, which puts them where their terminals want them.
    """
    time = waves["time"]
    when = instant(time, delay)
    nodes = {name: float(np.interp(when, time, values)) for name, values in waves.items()
             if name != "time" and "#" not in name and not BENCH_NODES.match(name)}
    currents = {}
    for instance in coil_instances:
        for inductor in coil_inductors(coils, instance.cell):
            name = f"l.{instance.name}.{inductor.name}#branch".lower()
            if name not in waves:
                raise BenchError(f"the run saved no current of {instance.name}.{inductor.name}")
            currents[(instance.name, inductor.name)] = float(np.interp(when, time, waves[name]))
    if not nodes:
        raise BenchError("the run saved no node voltages")
    return {"time": when, "delay": float((delay - when) % T_REF), "nodes": nodes, "currents": currents}


def coil_cell(coils, cell):
    """A coil cell whose inductors start with a given current.

    An operating point shorts every inductor, which cannot carry the voltage across it at the instant
    taken. Each inductor therefore hangs off a switch that is open at the operating point and closes
    5 fs into the run, with a current source across it that carries its current until then and hands
    over by 20 fs.
    """
    ports, body = top.subcircuit(coils, cell)
    inductors = {device.name for device in coil_inductors(coils, cell)}
    parameters = " ".join(f"i_{name}=0" for name in sorted(inductors))
    lines = [f".subckt {cell}_start {' '.join(ports)} ctl {parameters}",
             f".model {SWITCH} sw vt=0.5 vh=0 ron=1e-3 roff=1e9"]
    for words in body:
        if words[0] not in inductors:
            lines.append(" ".join(words))
            continue
        name, first, second, *value = words
        open_node = f"{name}_open"
        lines += [f"{name} {first} {open_node} {' '.join(value)}",
                  f"i{name}_hold {open_node} {first} pwl(0 {{i_{name}}} 10f {{i_{name}}} 20f 0)",
                  f"s{name}_close {open_node} {second} ctl 0 {SWITCH}"]
    lines.append(f".ends {cell}_start")
    return "\n".join(lines)


def coil_line(instance, currents):
    values = " ".join(f"i_{inductor}={current:.9e}" for (name, inductor), current in sorted(currents.items())
                      if name == instance.name)
    return " ".join([instance.name, *instance.nets, "start_gate", f"{instance.cell}_start", values])


def start_lines(snapshot, coils, coil_instances, overrides=None):
    """The coil cells, their switch control and an .ic for every node, for a deck that goes on from snapshot."""
    overrides = overrides or {}
    cells = sorted({instance.cell for instance in coil_instances})
    levels = dict(snapshot["nodes"], **overrides)
    return "\n".join([*(coil_cell(coils, cell) for cell in cells),
                      "vstart start_gate 0 pwl(0 0 10f 1)",
                      *(f".ic v({name})={value:.6f}" for name, value in sorted(levels.items()))])
