"""Reference path: the 250 MHz source, refbuf settled once, and the settled start of every later run."""

import numpy as np

import measure
from spice import BenchError, control, logic_source, ngspice
from top import blocks, capacitor_nodes

F_REF = 250e6
T_REF = 1.0 / F_REF

# refbuf's input coupling and its self-bias settle with a time constant of about 10 ns (12 ns at slow)
REFERENCE_STOP = 160e-9
REFERENCE_DELAY = 1e-9
REFERENCE_STEP = 10e-12
PERIOD_TOLERANCE = 0.1e-12
REFERENCE_HOLD = 700e-12


def reference(delay):
    """0.8 V pp at the pin into the 50 ohm termination, 100 ps edges, first rising at delay."""
    width = T_REF / 2 - 100e-12
    return f"vref refsrc 0 pulse(-0.8 0.8 {delay} 100p 100p {width} {T_REF})\nrref refsrc refin 50\n"


# the blocks on ck, with the tank and the filter held
BLOCKS = ("xbias", "xrefbuf", "xclkdiv", "xsspd", "xpfd", "xwires")
LEVELS = {"en": 1, "sen": 0, "hen": 0, "clr": 0, "wide": 0}


def reference_deck(corner, stop):
    nodes = capacitor_nodes(corner.netlist, "refbuf")
    waves = ["v(ck)"] + [f"v(xrefbuf.{node})" for node in nodes]
    lines, used = blocks(BLOCKS)
    drives = [logic_source(name, name, level, corner.vdd).strip() for name, level in LEVELS.items() if name in used]
    return "\n".join([
        "* kerfclk reference path with its loads",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        reference(REFERENCE_DELAY).strip(),
        *drives,
        *lines,
        f"vtp tp 0 {corner.vdd / 2}",
        f"vtn tn 0 {corner.vdd / 2}",
        f"vvc vc 0 {corner.vdd / 2}",
        "vfb fb 0 0",
    ]) + control(waves, stop, REFERENCE_STEP)


def settle_reference(corner):
    """refbuf's coupling nodes over the last reference cycle, once the reference has run for REFERENCE_STOP.

    Started from its operating point, the self-biased input recentres through its feedback resistor and
    walks the clock edges by about 100 ps before it settles. Every later deck starts these nodes where
    this run has them at the same time before a rising edge of the source (reference_start).
    """
    folder = corner.dir / "reference"
    nodes = capacitor_nodes(corner.netlist, "refbuf")
    ngspice(folder, "reference", reference_deck(corner, REFERENCE_STOP))
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    edges = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, -1)
    if len(edges) < 12:
        raise BenchError(f"reference path: only {len(edges)} falling edges of ck")
    period = measure.ck_period(edges[-11:], 10)
    if abs(period - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"reference path: ck period {period * 1e12:.3f} ps after {REFERENCE_STOP * 1e9:.0f} ns, "
                         f"not within {PERIOD_TOLERANCE * 1e12} ps of the source's")

    # the last whole cycle before the last rising edge of the source
    rise = REFERENCE_DELAY + np.floor((time[-1] - REFERENCE_DELAY) / T_REF) * T_REF
    cycle = (time >= rise - T_REF) & (time <= rise)
    return {"rise": rise, "time": time[cycle],
            "levels": {node: waves[f"v(xrefbuf.{node})"][cycle] for node in nodes}}, period


def reference_start(corner, delay, prefix):
    """Bench switches that hold refbuf's coupling nodes at their settled levels, then let go.

    An .ic on these nodes leaves some whole-top operating points without a solution, so the operating
    point is left free and the switches (10 ohm onto about 1 pF) take the nodes to the level that the
    settled run has at the same time before a rising edge of the source, and open at REFERENCE_HOLD.
    """
    state = corner.reference_state
    if not state:
        return ""
    if not REFERENCE_HOLD < delay < T_REF / 2:
        raise BenchError(f"reference delay {delay * 1e12:.1f} ps leaves no low half-cycle for the start")
    instant = state["rise"] - (delay - REFERENCE_HOLD)
    lines = [f"vrefhold refhold_gate 0 pwl(0 0 10p 1 {REFERENCE_HOLD - 20e-12} 1 {REFERENCE_HOLD} 0)",
             ".model refhold_switch sw vt=0.5 vh=0 ron=10 roff=1e13"]
    for index, (node, values) in enumerate(state["levels"].items()):
        level = float(np.interp(instant, state["time"], values))
        lines += [f"vrefhold{index} refhold{index} 0 {level:.6f}",
                  f"srefhold{index} {prefix}.{node} refhold{index} refhold_gate 0 refhold_switch"]
    return "\n".join(lines)
