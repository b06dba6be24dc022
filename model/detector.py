#!/usr/bin/env python3
"""Sampling detector gain and offset from transistor runs around the carrier oscillator."""

import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
from spice import (CPU_SECONDS, MAX_STEP, RELTOL, BenchError, Corner, SimulationError,  # noqa: E402
                   control, logic_source, ngspice, run_all)

F_REF = 250e6
T_REF = 1 / F_REF
F_CARRIER = 32 * F_REF
T_CARRIER = 1 / F_CARRIER
CARRIER = ROOT / "build" / "model" / "vco_carrier.osdi"

# The loop bench's reference source has its first rising edge here, and its settled refbuf state
# (the start argument) only fits a deck with the same edge.
REFERENCE_DELAY = 1e-9
STOP = 18e-9
START = 6e-9
PHASES = np.arange(4) / 4
SETTLE_STOP = 320e-9
SETTLE_STEP = 10e-12
REFERENCE_HOLD = 700e-12

# tank amplitude and common mode for the detector's own runs, from the vco bench by corner
AMPLITUDE = {"typ": 0.75, "slow": 0.62, "fast": 0.80}
COMMON = 0.5
WINDOW_EDGE = 0.3


def reference():
    width = T_REF / 2 - 100e-12
    return f"vref refsrc 0 pulse(-0.8 0.8 {REFERENCE_DELAY} 100p 100p {width} {T_REF})\nrref refsrc refin 50\n"


def ports(netlist, cell):
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise BenchError(f"{netlist} holds no subcircuit {cell}")


def carrier_vt(carrier):
    found = re.search(r"\bvt0=(\S+)", carrier)
    if not carrier.lstrip().startswith(".model") or not found:
        raise BenchError(f"not a carrier model line with vt0: {carrier!r}")
    return float(found.group(1))


def deck(corner, carrier, vc, phase, start=""):
    # the bias cell gains outputs while the oscillator's bias is reworked, so its ports come from the netlist
    bias = " ".join(ports(corner.netlist, "bias"))
    sources = "".join(logic_source(name, name, 1, corner.vdd) for name in ("en", "sen"))
    return f"""* kerfclk detector: bias, refbuf and sspd around the carrier oscillator, phase {phase:.3f}
{corner.includes()}
vdd vdd 0 {corner.vdd}
vddsspd vdd_sspd 0 {corner.vdd}
vss vss 0 0
{reference()}
{sources}
xbias {bias} bias
xrefbuf vdd vss refin ck ckb refbuf
xsspd vdd_sspd vss vbn vbp ck ckb tp tn sen vc sspd
vvc vc 0 {vc}
vvt vt 0 {carrier_vt(carrier)}
nosc vt tp tn excess carrier
{carrier}
ctp tp vss 8f
ctn tn vss 8f
.ic v(excess)={phase}
{start}
{control(["i(vvc)", "i(vddsspd)", "v(ck)", "v(tp)", "v(tn)"], STOP, MAX_STEP, [CARRIER], reltol=RELTOL)}"""


def cycles(time, current, ck, tank, threshold, start=START):
    """Mean pump current and the oscillator's phase for every whole reference cycle after start.

    A cycle runs from one falling edge of ck (the hold starts) to the next. The phase is the oscillator's
    lead in cycles at the edge, so a tank falling crossing before the edge counts positive.
    """
    edges = measure.crossings(time, ck, threshold, -1)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} falling edge(s) of ck after {start * 1e9:.1f} ns, at least 2 are needed")
    periods = np.diff(edges)
    if np.any(np.abs(periods - T_REF) > 0.01 * T_REF):
        raise BenchError(f"ck periods {np.round(periods * 1e12, 1).tolist()} ps: an edge is missing or moving")
    falling = measure.crossings(time, tank, 0.0, -1)
    late = measure.phase_error(falling, edges[:-1], T_CARRIER)

    # charge over each cycle, by the trapezoid rule on the solver's own points
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, charge)
    return -late / T_CARRIER, np.diff(at_edges) / np.diff(edges)


def characterise(corner, folder, carrier, vc, start=""):
    """Pump current against the oscillator's phase, held at four phases a quarter cycle apart.

    carrier is the ".model carrier vco_carrier ..." line, held at its vt0, and vc is the held filter
    voltage. null is the oscillator's excess phase (the .ic of v(excess)) at the stable null, and
    late_at_null the time from the falling edge of ck to the tank's falling crossing there. start holds
    deck lines that begin refbuf in its settled state. Every whole cycle counts in the fit with its own
    measured phase, so a clock edge that still moves during the run does not smear the result.
    """
    if not CARRIER.is_file():
        raise BenchError(f"{CARRIER} is missing: run make models")
    folder = pathlib.Path(folder)

    def job(phase):
        def run():
            target = folder / f"phase{phase:.2f}"
            ngspice(target, "detector", deck(corner, carrier, vc, phase, start))
            waves = measure.read_wrdata(target / "waves.txt")
            time = waves["time"]
            tank = waves["v(tp)"] - waves["v(tn)"]

            # what the pump drives into vc enters the holding source at its + terminal
            leads, currents = cycles(time, waves["i(vvc)"], waves["v(ck)"], tank, corner.vdd / 2)
            window = time >= START
            supply = -float(np.mean(np.interp(np.linspace(START, STOP, 2001), time, waves["i(vddsspd)"])))
            swing = 0.5 * float(np.ptp(tank[window]))
            return leads, currents, leads - phase, supply, swing
        return run

    results = run_all([job(phase) for phase in PHASES])
    leads = np.concatenate([run[0] for run in results])
    currents = np.concatenate([run[1] for run in results])
    result = measure.detector_null(leads, currents, falling=True)

    # lead = excess phase + a constant that the clock edges set, taken as a circular mean
    shifts = np.concatenate([run[2] for run in results])
    shift = float(np.angle(np.mean(np.exp(2j * np.pi * shifts))) / (2 * np.pi))
    late = -result["null"] * T_CARRIER
    result.update({
        "null": (result["null"] - shift) % 1.0,
        "late_at_null": float((late + T_CARRIER / 2) % T_CARRIER - T_CARRIER / 2),
        "currents": np.array([np.mean(run[1]) for run in results]),
        "leads": leads, "cycle_currents": currents,
        "supply_a": float(np.mean([run[3] for run in results])),
        "tank_amplitude": float(np.mean([run[4] for run in results]))})
    return result


def capacitor_nodes(netlist, cell):
    nodes, ports, inside = set(), [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports, inside = words[2:], True
        elif inside and words and words[0].lower().startswith(".ends"):
            break
        elif inside and len(words) > 3 and words[3] == "cap_cmim":
            nodes.update(words[1:3])
    if not ports:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    return sorted(nodes - set(ports))


def settled_reference(corner, folder, common=COMMON):
    """Deck lines that start refbuf's coupling nodes where a long run of the reference path has them.

    From its operating point the self-biased input recentres over about 100 ns and moves the clock edges
    and their duty meanwhile, so the detector runs start it from this run's state at the same time
    before a rising edge of the source.
    """
    nodes = capacitor_nodes(corner.netlist, "refbuf")
    bias = " ".join(ports(corner.netlist, "bias"))
    sources = "".join(logic_source(name, name, 1, corner.vdd) for name in ("en", "sen"))
    text = f"""* kerfclk detector: reference path settling
{corner.includes()}
vdd vdd 0 {corner.vdd}
vss vss 0 0
{reference()}
{sources}
xbias {bias} bias
xrefbuf vdd vss refin ck ckb refbuf
xsspd vdd vss vbn vbp ck ckb tp tn sen vc sspd
vtp tp 0 {common}
vtn tn 0 {common}
vvc vc 0 {corner.vdd / 2}
{control(["v(ck)"] + [f"v(xrefbuf.{node})" for node in nodes], SETTLE_STOP, SETTLE_STEP)}"""
    folder = pathlib.Path(folder)
    ngspice(folder, "reference", text)
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    edges = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, -1)
    if len(edges) < 12:
        raise BenchError(f"reference path: only {len(edges)} falling edges of ck")
    period = (edges[-1] - edges[-11]) / 10
    if abs(period - T_REF) > 0.1e-12:
        raise BenchError(f"reference path: ck period {period * 1e12:.3f} ps at the end, not the source's")

    # An .ic here can leave refbuf's latch in the wrong state, so bench switches (10 ohm onto about
    # 1 pF) hold each node at the level this run has when they open, then let go.
    rise = REFERENCE_DELAY + np.floor((time[-1] - REFERENCE_DELAY) / T_REF) * T_REF
    instant = rise - (REFERENCE_DELAY - REFERENCE_HOLD)
    lines = [f"vrefhold refhold_gate 0 pwl(0 0 10p 1 {REFERENCE_HOLD - 20e-12} 1 {REFERENCE_HOLD} 0)",
             ".model refhold_switch sw vt=0.5 vh=0 ron=10 roff=1e13"]
    for index, node in enumerate(nodes):
        level = float(np.interp(instant, time, waves[f"v(xrefbuf.{node})"]))
        lines += [f"vrefhold{index} refhold{index} 0 {level:.6f}",
                  f"srefhold{index} xrefbuf.{node} refhold{index} refhold_gate 0 refhold_switch"]
    return "\n".join(lines), period


def carrier_line(vt, amplitude, common):
    return (f".model carrier vco_carrier f0={F_CARRIER} vt0={vt} kv=400e6 k2=0 fnom={F_CARRIER} "
            f"amp={amplitude} vcm={common} rout=10")


def fit(corner, folder=None, amplitude=None, common=COMMON):
    """K_pd, offset and null of the detector at both ends of the vc window, at the corner.

    Returns {"low": ..., "high": ..., "period": ...}, each end the result of characterise with its vc
    added, and the reference run's ck period. A bench with its own oscillator fit passes the tank's
    amplitude and common mode; by default the corner's entry in AMPLITUDE is used.
    """
    if amplitude is None:
        if corner.name not in AMPLITUDE:
            raise BenchError(f"no tank amplitude for corner {corner.name}")
        amplitude = AMPLITUDE[corner.name]
    folder = pathlib.Path(folder or corner.dir / "sspd")
    start, period = settled_reference(corner, folder / "reference", common)
    results = {"period": period, "amplitude": amplitude}
    for name, vc in (("low", WINDOW_EDGE), ("high", corner.vdd - WINDOW_EDGE)):
        line = carrier_line(vc, amplitude, common)
        result = characterise(corner, folder / f"detector_{name}", line, vc, start)
        if not 0 < result["kpd_a_per_rad"] < 1e-3:
            raise BenchError(f"K_pd {result['kpd_a_per_rad']:.4g} A/rad at vc {vc:.3f} V is not a gain")
        result["vc"] = vc
        results[name] = result
    return results


def main():
    try:
        corner = Corner()
        results = fit(corner)
        print(f"run reference ({corner.name}, schematic): refbuf for {SETTLE_STOP * 1e9:.0f} ns, ck period "
              f"{results['period'] * 1e12:.3f} ps at the end; the detector runs start refbuf's coupling nodes from it")
        for name in ("low", "high"):
            result = results[name]
            print(f"run detector_{name} ({corner.name}, schematic around the carrier at {results['amplitude']} V): "
                  f"vc {result['vc']:.3f} V, K_pd {result['kpd_a_per_rad'] * 1e6:.4f} uA/rad, "
                  f"offset {result['offset'] * 1e9:+.1f} nA, swing {result['swing'] * 1e9:.1f} nA, "
                  f"null {result['late_at_null'] * 1e12:+.1f} ps, sspd supply {result['supply_a'] * 1e6:.1f} uA")
        for name in ("low", "high"):
            print(f"kpd_ua_rad_{name} = {results[name]['kpd_a_per_rad'] * 1e6:.4f}")
        for name in ("low", "high"):
            print(f"offset_na_{name} = {results[name]['offset'] * 1e9:.2f}")

        # the null moves with the offset, so the figure is the mean of the two window ends
        null = 0.5 * (results["low"]["late_at_null"] + results["high"]["late_at_null"])
        print(f"null_ps = {null * 1e12:.2f}")
        print(f"supply_ua = {0.5 * (results['low']['supply_a'] + results['high']['supply_a']) * 1e6:.2f}")
        cpu = sum(CPU_SECONDS.values())
        print(f"run cpu ({corner.name}): {cpu:.0f} CPU-s of ngspice for {len(CPU_SECONDS)} runs, one at a time")
        return 0
    except (BenchError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"detector failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
