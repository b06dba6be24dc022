#!/usr/bin/env python3
"""Helper PFD and pump bench: dead zone, pump current, idle current and leakage."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

from measure import charge, crossings, dead_zone_edge, pump_slope, quiet_level, read_wrdata  # noqa: E402
from spice import BenchError, Corner, control, ngspice  # noqa: E402

PORTS = ["vdd", "vss", "vbn", "vbp", "ref", "fb", "en", "wide", "clr", "slip", "vc"]
PERIOD = 4e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
SOURCE_OHMS = 200
MAX_STEP = 10e-12

# pump charge that counts as acting, 25 ps of the 40 uA pump
THRESHOLD = 1e-15

# the pump current is fitted on pulses at least this far outside the zone
FIT_MARGIN = 0.3e-9

# fb offsets in ns: fine steps across each zone edge, coarse ones beyond it for the pump current
NARROW = [round(0.6 + 0.05 * k, 3) for k in range(17)] + [1.5, 1.6, 1.7, 1.8, 1.9]
WIDE = [round(1.1 + 0.05 * k, 3) for k in range(18)]

# The zone may sit 15 % either side of nominal. At that spread the narrow zone's top (1.15 ns) stays
# below the wide zone's bottom (1.275 ns), so the hysteresis never closes, and the wide zone's top
# (1.725 ns) stays short of T_ref/2, where the detector must still see a slip.
ZONE_NARROW = PERIOD / 4
ZONE_WIDE = 3 * PERIOD / 8
ZONE_TOLERANCE = 0.15

# Pump leakage into vc with en low, worst over the vc window, of the first-cut pfd_cp (kit cells) through
# this bench's idle cycles, by corner, vdd and temperature. The cell must not leak more (nA).
FIRST_CUT_LEAK_NA = {("typ", 1.2, 27): 0.3226, ("slow", 1.14, 125): 0.6175, ("fast", 1.26, -40): 0.09101}

# nets of the bench that keep their top-level wire load
WIRED = {"ck", "vc", "fb", "vbn", "vbp", "vcm", "vmid"}

# sampler switch gates on ck in the top level (M1 to M8 and M23 of sspd), about 20 fF
SAMPLER_LOAD_UM = 3.6


class Cycle:
    def __init__(self, delta_ns, part, en=1, wide=0, clr=0, vc="mid"):
        self.delta = delta_ns * 1e-9
        self.part = part
        self.en, self.wide, self.clr = en, wide, clr
        self.vc = vc


def schedule():
    cycles = [Cycle(0, "start", clr=1) for _ in range(2)]
    cycles += [Cycle(0, "lock") for _ in range(4)]

    # fb never steps back by more than 1.4 ns a cycle, so its source stays in time order
    cycles += [Cycle(-0.7, "gap"), Cycle(-1.4, "gap")]

    cycles += [Cycle(-delta, "narrow") for delta in reversed(NARROW)]
    cycles += [Cycle(delta, "narrow") for delta in NARROW]

    cycles += [Cycle(delta, "wide", wide=1) for delta in reversed(WIDE)]
    cycles += [Cycle(0, "gap", wide=1)]
    cycles += [Cycle(-delta, "wide", wide=1) for delta in WIDE]

    # the flag is cleared, then the pump must stay off with fb well outside the zone, across the vc window
    cycles += [Cycle(-1.4, "gap", en=0), Cycle(-1.4, "gap", en=0, clr=1)]
    for vc, deltas in (("low", (-1.4, -1.4, -0.7)), ("mid", (0, 0.7, 1.4)), ("high", (0.7, 0, -0.7))):
        cycles += [Cycle(deltas[0], "gap", en=0, vc=vc)]
        cycles += [Cycle(delta, "idle", en=0, vc=vc) for delta in deltas[1:]]
    return cycles


def subckt_ports(netlist, name):
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"no .subckt {name} in {netlist}")
    words = (match.group(1) + " " + match.group(2).replace("+", " ")).split()
    return [word.lower() for word in words if "=" not in word]


def level_times(cycles, field):
    # a level changes halfway between the last cycle's reset and this cycle's first edge
    points = [(0.0, getattr(cycles[0], field))]
    for index in range(1, len(cycles)):
        before, now = getattr(cycles[index - 1], field), getattr(cycles[index], field)
        if now != before:
            ref = FIRST_EDGE + index * PERIOD
            end = ref - PERIOD + max(0.0, cycles[index - 1].delta) + 0.5e-9
            t = 0.5 * (end + ref + min(0.0, cycles[index].delta))
            points += [(t, before), (t + EDGE, now)]
    return points


def level_pwl(name, node, cycles, field, vdd):
    text = " ".join(f"{t:.4e} {value * vdd:.4f}" for t, value in level_times(cycles, field))
    return f"v{name} {node}_drive 0 pwl({text})\nr{name} {node}_drive {node} 1k\n"


def vc_pwl(cycles, vdd):
    # the ends of the vc window
    levels = {"low": 0.3, "mid": vdd / 2, "high": vdd - 0.3}
    return " ".join(f"{t:.4e} {levels[value]:.4f}" for t, value in level_times(cycles, "vc"))


def fb_pwl(cycles, vdd):
    # the driver inverts, so the source falls where fb should rise
    points = [(0.0, vdd)]
    for index, cycle in enumerate(cycles):
        t = FIRST_EDGE + index * PERIOD + cycle.delta
        points += [(t, vdd), (t + EDGE, 0.0), (t + PERIOD / 2, 0.0), (t + PERIOD / 2 + EDGE, vdd)]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def deck(corner, cycles):
    pfd_ports = subckt_ports(corner.netlist, "pfd_cp")
    if pfd_ports != PORTS:
        raise BenchError(f"pfd_cp ports {pfd_ports} differ from {PORTS}")
    bias_ports = subckt_ports(corner.netlist, "bias")
    wire_ports = subckt_ports(ROOT / "spice" / "wires.sp", "wires")
    vdd = corner.vdd
    stop = FIRST_EDGE + len(cycles) * PERIOD

    return f"""* kerfclk helper PFD and pump
{corner.includes()}

* supplies, the cell on its own
vsupply vdd 0 {vdd}
vcell vddcell 0 {vdd}

* bias as in the top level
xbias {" ".join({"vss": "0"}.get(port, port) for port in bias_ports)} bias
ven_bias en 0 {vdd}

* ref through a driver sized as the reference buffer's ck stage
vrefsrc refsrc 0 pulse({vdd} 0 {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rrefsrc refsrc refin {SOURCE_OHMS}
xrefp ck refin vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xrefn ck refin 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* fb through a driver sized as the divide-by-8 output stage
vfbsrc fbsrc 0 pwl({fb_pwl(cycles, vdd)})
rfbsrc fbsrc fbin {SOURCE_OHMS}
xfbp fb fbin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xfbn fb fbin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* other loads on ck and fb: the clk62 and tap_h dividers' input gates, and the sampler's switch gates
xclkdivp vdd ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclkdivn 0 ck 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xtaphp vdd fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xtaphn 0 fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsampler ck 0 cap_cmim w={SAMPLER_LOAD_UM}u l={SAMPLER_LOAD_UM}u m=1
xwires {" ".join(port if port in WIRED else "0" for port in wire_ports)} wires

* logic inputs and the held pump output
{level_pwl("en", "encell", cycles, "en", vdd)}{level_pwl("wide", "wide", cycles, "wide", vdd)}{level_pwl("clr", "clr", cycles, "clr", vdd)}
vvc vc 0 pwl({vc_pwl(cycles, vdd)})

xdut vddcell 0 vbn vbp ck fb encell wide clr slip vc pfd_cp
cslip slip 0 9.5f

{control(["v(ck)", "v(fb)", "v(slip)", "i(vvc)", "i(vcell)"], stop, step=MAX_STEP)}"""


def measure(waves, cycles, vdd):
    t = waves["time"]
    refs = crossings(t, waves["v(ck)"], vdd / 2, +1)
    fbs = crossings(t, waves["v(fb)"], vdd / 2, +1)
    if len(refs) != len(cycles) or len(fbs) != len(cycles):
        raise BenchError(f"{len(refs)} ref and {len(fbs)} fb edges for {len(cycles)} cycles")
    pump = waves["i(vvc)"]
    supply = -waves["i(vcell)"]

    rows = []
    for cycle, ref, fb in zip(cycles, refs, fbs):
        delta = fb - ref
        t0 = ref + delta / 2 - PERIOD / 2
        rows.append((cycle, delta, charge(t, pump, t0, t0 + PERIOD), charge(t, supply, t0, t0 + PERIOD) / PERIOD,
                     quiet_level(t, pump, t0, t0 + PERIOD)))

    figures = {}
    for mode in ("narrow", "wide"):
        edges = []
        for sign in (+1, -1):
            side = [(delta, amount) for cycle, delta, amount, _, _ in rows
                    if cycle.part == mode and np.sign(cycle.delta) == sign]
            deltas, charges = zip(*side)
            if min(sign * amount for amount in charges) < -THRESHOLD:
                raise BenchError(f"{mode} pump acts the wrong way for fb offsets of sign {sign}")
            edge = dead_zone_edge(deltas, charges, THRESHOLD)
            edges.append(edge)
            if mode == "narrow":
                name = "pump_up_ua" if sign > 0 else "pump_dn_ua"
                figures[name] = pump_slope(deltas, charges, edge, FIT_MARGIN) * 1e6
        suffix = "" if mode == "narrow" else "_wide"
        figures[f"zone{suffix}_ns"] = min(edges) * 1e9
        figures[f"zone{suffix}_late_ns"] = edges[0] * 1e9
        figures[f"zone{suffix}_early_ns"] = edges[1] * 1e9
        figures[f"zone{suffix}_max_ns"] = max(edges) * 1e9
    figures["pump_ua"] = 0.5 * (figures["pump_up_ua"] + figures["pump_dn_ua"])

    lock = [row for row in rows if row[0].part == "lock"][1:]
    idle = [row for row in rows if row[0].part == "idle"]
    figures["supply_ua"] = np.mean([row[3] for row in lock]) * 1e6
    figures["idle_ua"] = np.mean([row[3] for row in idle]) * 1e6
    figures["lock_na"] = max(abs(row[2]) / PERIOD for row in lock) * 1e9
    for level in ("low", "mid", "high"):
        figures[f"leak_{level}_na"] = max(abs(row[4]) for row in idle if row[0].vc == level) * 1e9
    figures["leak_na"] = max(figures[name] for name in ("leak_low_na", "leak_mid_na", "leak_high_na"))

    # slip flag: clear through lock, set by the sweep, cleared again and held low while en is low
    slip = waves["v(slip)"]
    errors = 0
    for index, (cycle, _, _, _, _) in enumerate(rows):
        t_end = FIRST_EDGE + (index + 0.5) * PERIOD
        high = np.interp(t_end, t, slip) > vdd / 2
        if cycle.part in ("lock", "idle") and high:
            errors += 1
        if cycle.part == "wide" and not high:
            errors += 1
    figures["slip_errors"] = errors
    return figures


def zone_faults(figures):
    faults = []
    for name, nominal in (("zone", ZONE_NARROW), ("zone_wide", ZONE_WIDE)):
        for edge in (figures[f"{name}_ns"], figures[f"{name}_max_ns"]):
            if abs(edge * 1e-9 / nominal - 1) > ZONE_TOLERANCE:
                faults.append(f"{name} edge {edge:.3f} ns is more than {ZONE_TOLERANCE:.0%} from {nominal * 1e9:.2f} ns")
    return faults


def header_temperature(corner):
    match = re.search(r"^\.temp\s+(\S+)", corner.header.read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"no .temp in {corner.header}")
    return float(match.group(1))


def main():
    corner = Corner()
    cycles = schedule()
    ngspice(corner.dir, "pfd", deck(corner, cycles))
    waves = read_wrdata(corner.dir / "waves.txt")
    figures = measure(waves, cycles, corner.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    faults = zone_faults(figures)
    first_cut = FIRST_CUT_LEAK_NA.get((corner.name, corner.vdd, header_temperature(corner)))
    if first_cut is not None and figures["leak_na"] > first_cut:
        faults.append(f"leakage {figures['leak_na']:.3g} nA exceeds the first cut's {first_cut:.3g} nA")
    if figures["slip_errors"]:
        faults.append(f"slip flag wrong in {figures['slip_errors']} cycles")
    if faults:
        raise BenchError("; ".join(faults))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
