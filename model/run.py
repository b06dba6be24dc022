#!/usr/bin/env python3
"""kerfclk loop bench: fits the model at the corner, settles it, then runs the transistor loop."""

import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
from spice import (CPU_SECONDS, MAX_STEP, BenchError, Corner, SimulationError, control,  # noqa: E402
                   kicks, logic_source, ngspice, run_all)

F_REF = 250e6
T_REF = 1.0 / F_REF
HARMONIC = 32
F_TARGET = HARMONIC * F_REF
TRIM_HZ = 0.5e6
STEP_PS = 4.0
BANDS = 16

# filter values of the lpf cell, for the model
FILTER = {"R": 20e3, "C1": 21e-12, "C2": 0.45e-12, "R3": 2e3, "C3": 0.5e-12}








def reference(delay):
    """0.8 V pp at the pin into the 50 ohm termination, 100 ps edges, first rising at delay."""
    width = T_REF / 2 - 100e-12
    return f"vref refsrc 0 pulse(-0.8 0.8 {delay} 100p 100p {width} {T_REF})\nrref refsrc refin 50\n"


# reference path: refbuf's input coupling and its self-bias settle over about 100 ns

REFERENCE_STOP = 320e-9
REFERENCE_DELAY = 1e-9
REFERENCE_STEP = 10e-12
PERIOD_TOLERANCE = 0.1e-12


def reference_deck(corner, stop):
    nodes = capacitor_nodes(corner.netlist, "refbuf")
    waves = ["v(ck)"] + [f"v(xrefbuf.{node})" for node in nodes]
    sources = "".join(logic_source(name, name, 0, corner.vdd) for name in ("sen", "hen", "clr", "fb"))
    return f"""* kerfclk loop bench: reference path with its loads
{corner.includes()}
vdd vdd 0 {corner.vdd}
vss vss 0 0
ven en 0 {corner.vdd}
{reference(REFERENCE_DELAY)}
{sources}
xbias vdd vss en vbn vbp vcm vmid bias
xrefbuf vdd vss refin ck ckb refbuf
xclkdiv vdd vss ck clk62 tspc_div4
xsspd vdd vss vbn vbp ck ckb tp tn sen vc sspd
xpfd vdd vss vbn vbp ck fb hen clr slip vc pfd_cp
vtp tp 0 {corner.vdd / 2}
vtn tn 0 {corner.vdd / 2}
vvc vc 0 {corner.vdd / 2}
cck ck vss 9.5f
cckb ckb vss 9.5f
cclk62 clk62 vss 9.5f
{control(waves, stop, REFERENCE_STEP)}"""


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
    period = (edges[-1] - edges[-11]) / 10
    if abs(period - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"reference path: ck period {period * 1e12:.3f} ps after {REFERENCE_STOP * 1e9:.0f} ns, "
                         f"not within {PERIOD_TOLERANCE * 1e12} ps of the source's")

    # the last whole cycle before the last rising edge of the source
    rise = REFERENCE_DELAY + np.floor((time[-1] - REFERENCE_DELAY) / T_REF) * T_REF
    cycle = (time >= rise - T_REF) & (time <= rise)
    return {"rise": rise, "time": time[cycle],
            "levels": {node: waves[f"v(xrefbuf.{node})"][cycle] for node in nodes}}, period


REFERENCE_HOLD = 700e-12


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


def codes(band, ilfd_code):
    return {"b3": band >> 3 & 1, "b2": band >> 2 & 1, "b1": band >> 1 & 1, "b0": band & 1,
            "k2": ilfd_code >> 2 & 1, "k1": ilfd_code >> 1 & 1, "k0": ilfd_code & 1}


# oscillator fit: the vco with its real neighbours, vt from the bench

def vco_deck(corner, band, vt, stop, warm=None, save_inner=False):
    levels = codes(band, 0)
    waves = ["v(tp)", "v(tn)", "v(inj)"]
    if save_inner:
        waves += [f"v(xvco.{node})" for node in inner_nodes(corner.netlist, "vco")]
    sources = "".join(logic_source(name, name, levels[name], corner.vdd) for name in ("b3", "b2", "b1", "b0"))
    return f"""* kerfclk loop bench: oscillator at band {band}, vt {vt:.4f}
{corner.includes()}
vdd vdd 0 {corner.vdd}
vss vss 0 0
ven en 0 {corner.vdd}
vsen sen 0 0
vvt vt 0 {vt}
{reference(REFERENCE_DELAY)}
{sources}
xbias vdd vss en vbn vbp vcm vmid bias
xrefbuf vdd vss refin ck ckb refbuf
xsspd vdd vss vbn vbp ck ckb tp tn sen vc sspd
cvc vc vss 21p
xvco vdd vss vbn vt b0 b1 b2 b3 tp tn vco
xcoil tp tn vss coil_vco
xhelpbuf vdd vss vbn vcm tp tn hp hn vco_buf
xinjbuf vdd vss vbn vcm tp tn inj injd vco_buf
xhdiv vdd vss vbn vcm hp hn h4p h4n cml_div2
xinjload1 inj vss cap_cmim w=5u l=5u
xinjload2 injd vss cap_cmim w=5u l=5u
ctp tp vss 8f
ctn tn vss 8f
{kicks([("tp", 50e-15), ("h4p", 10e-18)])}
{warm_ic(warm or {}, "xvco")}
{reference_start(corner, REFERENCE_DELAY, "xrefbuf")}
{control(waves, stop)}"""


def measure_vco(folder):
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    diff = waves["v(tp)"] - waves["v(tn)"]
    start = time[-1] - VCO_WINDOW
    window = time >= start
    return {"frequency": measure.frequency(time, diff, start, time[-1]),
            "amplitude": 0.5 * (diff[window].max() - diff[window].min()),
            "common": float(np.mean(0.5 * (waves["v(tp)"] + waves["v(tn)"])[window])),
            "inj": float(np.mean(waves["v(inj)"][window]))}


VCO_WINDOW = 4e-9
VCO_SEARCH_STOP = 8e-9
VCO_WARM_STOP = 36e-9
VCO_TUNE_STOP = 12e-9


def fit_oscillator(corner):
    """Band nearest 8.0 GHz, and f(vt) at that band from runs started where a long run settled.

    The oscillator's bias settles with a time constant of several ns after start-up (the tail mirror and
    the varactor gate bias), and its frequency moves by tens of MHz meanwhile. Each tuning run and every
    whole-loop run therefore starts from the inner node voltages at the end of one long run.
    """
    folder = corner.dir / "vco"
    mid = corner.vdd / 2
    low, high = 0.3, corner.vdd - 0.3

    def point(band, vt, stop, warm=None, save_inner=False, name=""):
        def job():
            run = folder / f"{name}band{band:02d}_vt{vt:.3f}"
            ngspice(run, "vco", vco_deck(corner, band, vt, stop, warm, save_inner))
            return measure_vco(run) | {"folder": run}
        return job

    # the bands are nearly evenly spaced, so the ends give the first guess
    ends = run_all([point(0, mid, VCO_SEARCH_STOP), point(BANDS - 1, mid, VCO_SEARCH_STOP)])
    at_mid = {0: ends[0], BANDS - 1: ends[1]}
    step = (ends[0]["frequency"] - ends[1]["frequency"]) / (BANDS - 1)
    if step <= 0:
        raise BenchError("band code 0 is not the highest band")
    guess = int(round((ends[0]["frequency"] - F_TARGET) / step))
    guess = min(max(guess, 1), BANDS - 2)
    near = [band for band in (guess - 1, guess, guess + 1) if band not in at_mid]
    for band, result in zip(near, run_all([point(band, mid, VCO_SEARCH_STOP) for band in near])):
        at_mid[band] = result
    band = min(at_mid, key=lambda code: abs(at_mid[code]["frequency"] - F_TARGET))

    settled = point(band, mid, VCO_WARM_STOP, save_inner=True, name="warm_")()
    warm = warm_state(settled["folder"], "xvco", inner_nodes(corner.netlist, "vco"))

    voltages = np.linspace(low, high, 4)
    points = run_all([point(band, vt, VCO_TUNE_STOP, warm) for vt in voltages])
    frequencies = np.array([result["frequency"] for result in points])
    coefficients = np.polyfit(voltages - mid, frequencies, 2)
    roots = np.roots(coefficients - np.array([0, 0, F_TARGET]))
    roots = [root.real + mid for root in roots
             if abs(root.imag) < 1e-12 and low - 0.2 <= root.real + mid <= high + 0.2]
    if not roots:
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e9} GHz near the window: {frequencies}")
    vt_lock = min(roots, key=lambda root: abs(root - mid))

    def at_lock(key):
        return float(np.interp(vt_lock, voltages, [result[key] for result in points]))

    return {"band": band, "band_mid_hz": {code: at_mid[code]["frequency"] for code in sorted(at_mid)},
            "vt_mid": mid, "voltages": voltages, "frequencies": frequencies, "coefficients": coefficients,
            "vt_lock": vt_lock, "kv": float(np.polyval(np.polyder(coefficients), vt_lock - mid)),
            "amp": at_lock("amplitude"), "common": at_lock("common"), "inj": at_lock("inj"),
            "warm": warm, "settled_hz": settled["frequency"]}


def window_mean(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    t, y = time[window], values[window]
    if len(t) < 2:
        raise BenchError(f"no samples between {start} and {stop}")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (t[-1] - t[0]))


# the whole loop on transistors

def loop_deck(corner, setup, vt, delay, sen_on, stop, waves, start=0.0):
    band, ilfd_code = setup["band"], setup["ilfd_code"]
    levels = codes(band, ilfd_code)
    sources = "".join(logic_source(name, name, levels[name], corner.vdd) for name in levels)
    sources += logic_source("en", "en", 1, corner.vdd)
    sources += logic_source("hen", "hen", 0, corner.vdd)
    sources += logic_source("pre", "pre", 0, corner.vdd)
    sources += logic_source("clr", "clr", 0, corner.vdd)
    if sen_on is None:
        sources += logic_source("sen", "sen", 0, corner.vdd)
    else:
        sources += (f"vsen sen_drive 0 pwl(0 0 {sen_on} 0 {sen_on + 100e-12} {corner.vdd})\n"
                    "rsen sen_drive sen 1k\n")
    return f"""* kerfclk loop bench: whole loop, band {band}, ILFD code {ilfd_code}
{corner.includes()}
vdd vdd 0 {corner.vdd}
vss vss 0 0
{reference(delay)}
{sources}
xtop vdd vss refin outp outn b3 b2 b1 b0 k2 k1 k0 hen sen pre en clr slip fb tap_h tap_o clk62 kerfclk
xadcp outp vss cap_cmim w=8.1u l=8.1u
xadcn outn vss cap_cmim w=8.1u l=8.1u
{kicks([("xtop.tp", 50e-15), ("xtop.gp", 50e-15), ("xtop.h4p", 10e-18), ("xtop.h2p", 10e-18), ("xtop.mp", 10e-18)])}
{clamp(corner, vt)}
.ic v(xtop.vc)={vt} v(xtop.vt)={vt} {filter_nodes(corner, vt)}
{initial_state(setup)}
{reference_start(corner, delay, "xtop.xrefbuf")}
{control(waves, stop, start=start)}"""


CLAMP_END = 3e-9


def clamp(corner, vt):
    """Holds the filter at vt while the oscillator starts, then lets go.

    Every run starts the tank from rest, and as its swing builds up the varactors take charge from vt.
    Without the hold vt jumps by about 15 mV and relaxes back through R for tens of ns.
    """
    nodes = ["xtop.vc", "xtop.vt"] + [f"xtop.xlpf.{node}" for node in capacitor_nodes(corner.netlist, "lpf")]
    lines = [f"vclamp clamp_level 0 {vt}",
             f"vclamp_gate clamp_gate 0 pwl(0 1 {CLAMP_END} 1 {CLAMP_END + 100e-12} 0)",
             ".model clamp_switch sw vt=0.5 vh=0 ron=100 roff=1e13"]
    lines += [f"sclamp{index} {node} clamp_level clamp_gate 0 clamp_switch" for index, node in enumerate(nodes)]
    return "\n".join(lines)


def initial_state(setup):
    if "state" in setup:
        return "\n".join(f".ic v({name})={value:.6f}" for name, value in setup["state"].items())
    return warm_ic(setup["warm_vco"], "xtop.xvco") + "\n" + warm_ic(setup["warm_ilfd"], "xtop.xilfd")


def filter_nodes(corner, vt, prefix="xtop.xlpf"):
    return " ".join(f"v({prefix}.{node})={vt}" for node in capacitor_nodes(corner.netlist, "lpf"))


def capacitor_nodes(netlist, cell):
    """Inner nodes of a cell that hold charge on its cap_cmim devices."""
    ports, lines = subckt_lines(netlist, cell)
    nodes = set()
    for words in lines:
        if len(words) > 3 and words[3] == "cap_cmim":
            nodes.update(words[1:3])
    return sorted(nodes - set(ports))


def subckt_lines(netlist, cell):
    ports, lines, inside = [], [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports, inside = words[2:], True
        elif inside and words and words[0].lower().startswith(".ends"):
            break
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    if not ports:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    return ports, lines


def inner_nodes(netlist, cell):
    """Nodes of a cell's own devices that are not its ports."""
    ports, lines = subckt_lines(netlist, cell)
    nodes = set()
    for words in lines:
        named = [index for index, word in enumerate(words) if "=" in word]
        end = (named[0] if named else len(words)) - 1
        nodes.update(words[1:end])
    return sorted(nodes - set(ports) - {"0"})


def warm_state(folder, instance, nodes, window=2e-9):
    """Mean of every inner node over the end of a long run, to start a later run where this one settled."""
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    return {node: window_mean(time, waves[f"v({instance}.{node})"], time[-1] - window, time[-1]) for node in nodes}


def warm_ic(state, prefix):
    return "\n".join(f".ic v({prefix}.{node})={value:.6f}" for node, value in state.items())


# ILFD code: free-running frequencies pick the candidates, injection at 8.0 GHz decides

ILFD_FREE_STOP = 12e-9
ILFD_LOCK_STOP = 24e-9
ILFD_LOCK_WINDOW = 8e-9
ILFD_SPAN = 0.015


def ilfd_deck(corner, code, stop, inj_level, oscillator=None):
    levels = codes(0, code)
    sources = "".join(logic_source(name, name, levels[name], corner.vdd) for name in ("k2", "k1", "k0"))
    if oscillator is None:
        drive = f"vinj inj 0 {inj_level}\n"
        waves = ["v(dp)", "v(dn)"]
    else:
        drive = (f"nosc vt tp tn excess carrier\n{carrier_model(oscillator)}\nvvt vt 0 {oscillator['vt_lock']}\n"
                 "xinjbuf vdd vss vbn vcm tp tn inj injd vco_buf\n"
                 "xinjdum1 vss injd vss vss sg13_lv_nmos w=16u l=0.13u ng=4\n"
                 "xinjdum2 vss injd vss vss sg13_lv_nmos w=16u l=0.13u ng=4\n"
                 "cinj inj vss 24.5f\ncinjd injd vss 24.5f\n.ic v(excess)=0\n")
        waves = ["v(dp)", "v(dn)", "v(tp)", "v(tn)"] + [f"v(xilfd.{node})" for node in inner_nodes(corner.netlist, "ilfd")]
    return f"""* kerfclk loop bench: ILFD, code {code}, {'free running' if oscillator is None else 'injected'}
{corner.includes()}
vdd vdd 0 {corner.vdd}
vss vss 0 0
ven en 0 {corner.vdd}
{drive}
{sources}
xbias vdd vss en vbn vbp vcm vmid bias
xilfd vdd vss inj k0 k1 k2 gp gn dp dn ilfd
xcoilp gp vss coil_ilfd
xcoiln gn vss coil_ilfd
xoutbuf vdd vss vbn vcm dp dn outp outn cml_buf
xmdiv vdd vss vbn vcm dp dn mp mn cml_div2
xadcp outp vss cap_cmim w=8.1u l=8.1u
xadcn outn vss cap_cmim w=8.1u l=8.1u
cdp dp vss 11f
cdn dn vss 11f
cgp gp vss 9.5f
cgn gn vss 9.5f
{kicks([("gp", 50e-15), ("mp", 10e-18)])}
{control(waves, stop, osdi=[] if oscillator is None else [CARRIER])}"""


def choose_ilfd_code(corner, oscillator):
    folder = corner.dir / "ilfd"

    def free_job(code):
        def run():
            target = folder / f"free{code}"
            ngspice(target, "ilfd", ilfd_deck(corner, code, ILFD_FREE_STOP, oscillator["inj"]))
            waves = measure.read_wrdata(target / "waves.txt")
            return measure.frequency(waves["time"], waves["v(dp)"] - waves["v(dn)"],
                                     ILFD_FREE_STOP / 2, ILFD_FREE_STOP)
        return run

    def lock_job(code):
        def run():
            target = folder / f"injected{code}"
            ngspice(target, "ilfd", ilfd_deck(corner, code, ILFD_LOCK_STOP, oscillator["inj"], oscillator))
            waves = measure.read_wrdata(target / "waves.txt")
            start = ILFD_LOCK_STOP - ILFD_LOCK_WINDOW
            return measure.ratio(waves["time"], waves["v(tp)"] - waves["v(tn)"], waves["v(dp)"] - waves["v(dn)"],
                                 start, ILFD_LOCK_STOP)
        return run

    free = run_all([free_job(code) for code in range(8)])
    candidates = [code for code in range(8) if abs(2 * free[code] / F_TARGET - 1) <= ILFD_SPAN]
    if not candidates:
        raise BenchError("no ILFD code runs free within 1.5 % of 4.0 GHz: "
                         + " ".join(f"{frequency / 1e9:.4f}" for frequency in free))
    ratios = dict(zip(candidates, run_all([lock_job(code) for code in candidates])))
    locked = [code for code in candidates if abs(ratios[code] - 2) < 1e-4]
    if not locked:
        raise BenchError("no ILFD code divides 8.0 GHz by two: "
                         + ", ".join(f"code {code} {ratios[code]:.5f}" for code in candidates))

    # of the codes that lock, the one whose free-running frequency is nearest centres the lock range
    code = min(locked, key=lambda candidate: abs(2 * free[candidate] - F_TARGET))
    warm = warm_state(folder / f"injected{code}", "xilfd", inner_nodes(corner.netlist, "ilfd"))
    return code, free, ratios, warm


# trim with the sampler's pump off, then the lock runs

TRIM_STOP = 12e-9
SEN_ON = 4e-9
CYCLES = 10
LOOP_WAVES = ["v(xtop.tp)", "v(xtop.tn)", "v(xtop.ck)", "v(outp)", "v(outn)", "i(vdd)", "v(xtop.vt)"]


def loop_waves(folder, corner):
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    tank = waves["v(xtop.tp)"] - waves["v(xtop.tn)"]
    samples = measure.crossings(time, waves["v(xtop.ck)"], corner.vdd / 2, -1)
    return waves, time, tank, samples


WARM_STOP = 24e-9
WARM_WINDOW = 4e-9
SLOW_RIPPLE = 5e-3

# Blocks on the carrier whose nodes start at their mean, whatever they swing. Their coupled gates and
# varactors rectify the swing, and starting them at the bias without it drags vt for several ns.
# The coils' nodes are left to the operating point, since a coil shorts any two means that differ.
CARRIER_BLOCKS = ("xtop.xvco.", "xtop.xhelpbuf.", "xtop.xinjbuf.", "xtop.xilfd.", "xtop.xoutbuf.")
CARRIER_NETS = {"xtop.dp", "xtop.dn", "xtop.inj", "xtop.injd", "xtop.hp", "xtop.hn"}


def read_all(path):
    """Every vector of a 'wrdata ... all' file, by name. Time columns repeat, one for each vector kind."""
    with open(path) as handle:
        names = handle.readline().split()
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if rows.shape[1] != len(names) or rows.shape[0] < 10:
        raise BenchError(f"{path}: {rows.shape} does not match {len(names)} names")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def settled_run(folder, corner, setup, vt, stop):
    """The whole top level with the sampling pump off, saving every node over its last few ns.

    Those ns give the oscillator's frequency, the sampling instants, and the settled voltage of every
    slowly moving inner node, which starts the next run where this one settled.
    """
    ngspice(folder, "loop", loop_deck(corner, setup, vt, REFERENCE_DELAY, None, stop, ["all"], start=stop - WARM_WINDOW))
    waves = read_all(folder / "waves.txt")
    time = waves["time"]
    frequency = measure.frequency(time, waves["xtop.tp"] - waves["xtop.tn"], time[0], time[-1])
    waves["vt_mean"] = float(np.mean(waves["xtop.vt"]))

    # the filter's nodes start from the trim voltage instead
    held = {"xtop.vc", "xtop.vt"}
    state = {name: float(np.mean(values)) for name, values in waves.items()
             if name.startswith("xtop.") and "#" not in name and name not in held and not name.startswith("xtop.xlpf.")
             and (np.ptp(values) < SLOW_RIPPLE or name.startswith(CARRIER_BLOCKS) or name in CARRIER_NETS)}
    return frequency, state, waves


def trim(corner, setup, vt, kv):
    """Trim vt with the pump off until the oscillator is within TRIM_HZ of 8.0 GHz.

    A first run is long enough for the oscillator's bias to settle. Every trim run and both lock runs
    then start from its slow nodes with only vt changed, so they differ from each other in vt alone.
    """
    frequency, setup["state"], waves = settled_run(corner.dir / "trim" / "warm", corner, setup, vt, WARM_STOP)
    held = vt
    history = [(waves["vt_mean"], frequency)]
    for attempt in range(5):
        slope = kv
        if len(history) > 2 and abs(history[-1][0] - history[-2][0]) > 1e-3:
            secant = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            slope = min(max(secant, kv / 3), kv * 3)

        # vt settles a few mV from where it was held, so the step applies to the held level
        held -= (frequency - F_TARGET) / slope
        folder = corner.dir / "trim" / f"step{attempt}"
        frequency, _, waves = settled_run(folder, corner, setup, held, TRIM_STOP)
        history.append((waves["vt_mean"], frequency))
        if abs(frequency - F_TARGET) <= TRIM_HZ:
            return held, waves, history
    raise BenchError(f"vt trim did not reach {TRIM_HZ / 1e6} MHz: {history}")


def lock_delay(waves, corner, late_at_null):
    """Reference delay that puts the tank's falling crossing where the detector's null is."""
    time = waves["time"]
    falling = measure.crossings(time, waves["xtop.tp"] - waves["xtop.tn"], 0.0, -1)
    samples = measure.crossings(time, waves["xtop.ck"], corner.vdd / 2, -1)
    samples = samples[(samples > falling[0]) & (samples < falling[-1])]
    late = float(np.mean(measure.phase_error(falling, samples, 1 / F_TARGET)))
    shift = (late - late_at_null + 0.5 / F_TARGET) % (1 / F_TARGET) - 0.5 / F_TARGET
    return REFERENCE_DELAY + shift


def lock_run(corner, name, setup, vt, delay):
    folder = corner.dir / name
    stop = SEN_ON + (CYCLES + 1.5) * T_REF
    ngspice(folder, "loop", loop_deck(corner, setup, vt, delay, SEN_ON, stop, LOOP_WAVES))
    waves, time, tank, samples = loop_waves(folder, corner)
    samples = samples[samples > SEN_ON + 100e-12][:CYCLES + 1]
    if len(samples) < CYCLES + 1:
        raise BenchError(f"{name}: only {len(samples)} sampling instants after the pump was enabled")
    period = (samples[-1] - samples[0]) / CYCLES
    if abs(period - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"{name}: ck period {period * 1e12:.3f} ps over the window, not within "
                         f"{PERIOD_TOLERANCE * 1e12} ps of the source's, so the reference path did not start settled")
    falling = measure.crossings(time, tank, 0.0, -1)
    errors = measure.phase_error(falling, samples, 1 / F_TARGET)
    output = waves["v(outp)"] - waves["v(outn)"]
    tank_cycles = measure.cycles_between(time, tank, samples[0], samples[-1])
    output_cycles = measure.cycles_between(time, output, samples[0], samples[-1])
    return {"samples": samples, "errors_ps": errors * 1e12, "period": period,
            "harmonic": tank_cycles / CYCLES, "division": tank_cycles / output_cycles,
            "power_w": measure.average_power(time, waves["i(vdd)"], corner.vdd, samples[0], samples[-1])}


# settling run: transistor bias, reference buffer, sampler, pump and filter around the model oscillator

SETTLE_WINDOW = 0.8e-6
NULL_WINDOW = 0.1e-6
SETTLE_STEP = 12e-12
SETTLE_SEN_ON = 12e-9
CHARACTERISTIC_STOP = 24e-9
CHARACTERISTIC_START = 8e-9
CARRIER = ROOT / "build" / "model" / "vco_carrier.osdi"


def carrier_model(oscillator):
    c2, c1, _ = oscillator["coefficients"]
    offset = oscillator["vt_lock"] - oscillator["vt_mid"]
    return (f".model carrier vco_carrier f0={F_TARGET} vt0={oscillator['vt_lock']} kv={2 * c2 * offset + c1} "
            f"k2={c2} fnom={F_TARGET} amp={oscillator['amp']} vcm={oscillator['common']} rout=10")


def settle_deck(corner, oscillator, phase0, stop, waves, held=False):
    vt = oscillator["vt_lock"]
    sources = logic_source("en", "en", 1, corner.vdd) + logic_source("pre", "pre", 0, corner.vdd)
    if held:
        sources += logic_source("sen", "sen", 1, corner.vdd)
        loop = f"vvc vc 0 {vt}\nvvt vt 0 {vt}\n"
        state = ""
    else:
        sources += (f"vsen sen_drive 0 pwl(0 0 {SETTLE_SEN_ON} 0 {SETTLE_SEN_ON + 100e-12} {corner.vdd})\n"
                    "rsen sen_drive sen 1k\n")
        loop = "xlpf vss vc vt vmid pre lpf\ncvc vc vss 9.5f\ncvt vt vss 9.5f\n"
        state = f"v(vc)={vt} v(vt)={vt} {filter_nodes(corner, vt, 'xlpf')}"

    # The model gives the tank voltage with its loads already in the fit, so it drives the sampler
    # stiffly and the buffers are left out. The disabled helper is left out too: its reset delay chain
    # costs four times the run time of everything else, and it only loads ck and vc.
    return f"""* kerfclk loop bench: sampler, pump and filter around the model oscillator
{corner.includes()}
vdd vdd 0 {corner.vdd}
vss vss 0 0
{reference(REFERENCE_DELAY)}
{sources}
xbias vdd vss en vbn vbp vcm vmid bias
xrefbuf vdd vss refin ck ckb refbuf
xsspd vdd vss vbn vbp ck ckb tp tn sen vc sspd
{loop}
nosc vt tp tn excess carrier
{carrier_model(oscillator)}
ctp tp vss 8f
ctn tn vss 8f
.ic v(excess)={phase0} {state}
{reference_start(corner, REFERENCE_DELAY, "xrefbuf")}
{control(waves, stop, MAX_STEP if held else SETTLE_STEP, [CARRIER], not held)}"""


def detector(corner, oscillator):
    """Pump current against the oscillator's phase, at four phases a quarter cycle apart.

    Fitting a + b sin + c cos gives the stable null (current falling through zero as the oscillator
    moves ahead), the detector gain there, and where the tank's falling crossing sits against the
    falling edge of ck at that null.
    """
    if not CARRIER.is_file():
        raise BenchError(f"{CARRIER} is missing: run make models")
    folder = corner.dir / "detector"
    phases = np.arange(4) / 4

    def job(phase):
        def run():
            target = folder / f"phase{phase:.2f}"
            ngspice(target, "detector", settle_deck(corner, oscillator, phase, CHARACTERISTIC_STOP,
                                                    ["i(vvc)", "v(ck)", "v(tp)", "v(tn)"], held=True))
            waves = measure.read_wrdata(target / "waves.txt")
            time = waves["time"]
            # what the pump drives into vc enters the holding source at its + terminal
            current = window_mean(time, waves["i(vvc)"], CHARACTERISTIC_START, CHARACTERISTIC_STOP)
            samples = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, -1)
            samples = samples[samples > CHARACTERISTIC_START]
            falling = measure.crossings(time, waves["v(tp)"] - waves["v(tn)"], 0.0, -1)
            late = float(np.mean(measure.phase_error(falling, samples, 1 / F_TARGET)))
            return current, late
        return run

    results = run_all([job(phase) for phase in phases])
    currents = np.array([current for current, _ in results])
    basis = np.column_stack([np.ones(4), np.sin(2 * np.pi * phases), np.cos(2 * np.pi * phases)])
    offset, sine, cosine = np.linalg.lstsq(basis, currents, rcond=None)[0]
    amplitude = np.hypot(sine, cosine)
    if amplitude <= abs(offset):
        raise BenchError(f"pump offset {offset * 1e9:.1f} nA exceeds its swing {amplitude * 1e9:.1f} nA")

    # I = offset + amplitude sin(2 pi phase + angle); the stable null has dI/dphase < 0
    angle = np.arctan2(cosine, sine)
    null = ((np.pi - np.arcsin(-offset / amplitude)) - angle) / (2 * np.pi) % 1.0
    gain = 2 * np.pi * amplitude * np.cos(2 * np.pi * null + angle)
    lates = np.array([late for _, late in results])
    period = 1 / F_TARGET
    shifted = lates - (null - phases) * period
    shifted = shifted[0] + (shifted - shifted[0] + period / 2) % period - period / 2
    late_at_null = (float(np.mean(shifted)) + period / 2) % period - period / 2
    return {"null": float(null), "kpd_a_per_rad": float(-gain / (2 * np.pi)), "offset": float(offset),
            "late_at_null": late_at_null, "currents": currents}


def settle_run(corner, oscillator, null):
    folder = corner.dir / "settle"
    start = null + 0.25
    stop = SETTLE_SEN_ON + SETTLE_WINDOW + NULL_WINDOW
    ngspice(folder, "settle", settle_deck(corner, oscillator, start, stop, ["v(excess)", "v(vt)"]))
    waves = measure.read_wrdata(folder / "waves.txt")

    # the reference is ideal, so its sampling instants are a fixed grid
    first = SETTLE_SEN_ON + 100e-12
    instants = np.arange(first, stop, T_REF)
    phase = np.interp(instants, waves["time"], waves["v(excess)"])
    locked = instants >= stop - NULL_WINDOW
    final = float(np.mean(phase[locked]))
    error = phase - final
    end = error[instants < first + SETTLE_WINDOW][-10:]
    settled = abs(float(np.mean(end))) / abs(error[0]) * 100
    outside = np.nonzero(np.abs(error) > 0.05 * abs(error[0]))[0]
    settle_time = instants[outside[-1] + 1] - first if len(outside) and outside[-1] + 1 < len(instants) else 0.0
    return {"settled_pct": settled, "start_cycles": float(error[0]), "settle_time_s": settle_time,
            "slip_cycles": final - null, "vt_end": float(waves["v(vt)"][-1])}


def loop_bench(corner):
    say = print
    corner.reference_state, period = settle_reference(corner)
    say(f"run reference ({corner.name}, schematic): refbuf with its loads for {REFERENCE_STOP * 1e9:.0f} ns, "
        f"ck period {period * 1e12:.3f} ps over the last ten cycles; every later run starts refbuf's "
        "coupling nodes where this run has them")
    oscillator = fit_oscillator(corner)
    say(f"run fit-vco ({corner.name}, schematic): band {oscillator['band']} nearest 8.0 GHz at vt = vdd/2, "
        f"vt for 8.0 GHz {oscillator['vt_lock']:.4f} V, K_v {oscillator['kv'] / 1e6:.1f} MHz/V, "
        f"tank amplitude {oscillator['amp']:.3f} V, tank common mode {oscillator['common']:.3f} V")
    ilfd_code, free, ratios, warm_ilfd = choose_ilfd_code(corner, oscillator)
    setup = {"band": oscillator["band"], "ilfd_code": ilfd_code, "warm_vco": oscillator["warm"],
             "warm_ilfd": warm_ilfd}
    say(f"run fit-ilfd ({corner.name}, schematic, injected from the model oscillator): free-running GHz by "
        "code " + " ".join(f"{frequency / 1e9:.4f}" for frequency in free) + ", division at 8.0 GHz "
        + ", ".join(f"code {code} {ratio:.5f}" for code, ratio in ratios.items()) + f", preset code {ilfd_code}")
    null = detector(corner, oscillator)
    say(f"run detector ({corner.name}, schematic around the model oscillator): K_pd "
        f"{null['kpd_a_per_rad'] * 1e6:.3f} uA/rad, offset {null['offset'] * 1e9:.1f} nA, null "
        f"{null['late_at_null'] * 1e12:+.1f} ps from the falling edge of ck to the tank's falling crossing")

    settled = settle_run(corner, oscillator, null["null"])
    say(f"run settle ({corner.name}): transistor bias, refbuf, sspd and lpf around the model oscillator "
        f"fitted at this corner, start {settled['start_cycles']:+.3f} cycle from the final lock point, "
        f"{settled['settle_time_s'] * 1e9:.0f} ns to 5 %, vt {settled['vt_end']:.4f} V at the end")
    say(f"settled_pct = {settled['settled_pct']:.3f}")

    vt, trimmed, history = trim(corner, setup, oscillator["vt_lock"], oscillator["kv"])
    say(f"run trim ({corner.name}, schematic, sampler pump off): "
        + ", ".join(f"vt {volts:.5f} V gives {frequency / 1e9:.6f} GHz" for volts, frequency in history)
        + f"; the first run is {WARM_STOP * 1e9:.0f} ns, later ones {TRIM_STOP * 1e9:.0f} ns from its state")
    say(f"run trim ({corner.name}): the lock runs hold the filter at {vt:.5f} V until the oscillator has started")
    centre = lock_delay(trimmed, corner, null["late_at_null"])
    late, early = run_all([
        lambda: lock_run(corner, "lock_late", setup, vt, centre - STEP_PS * 1e-12),
        lambda: lock_run(corner, "lock_early", setup, vt, centre + STEP_PS * 1e-12)])
    response = (late["errors_ps"] - early["errors_ps"]) / 2
    say(f"run lock ({corner.name}, schematic, helper off): ten reference cycles from +{STEP_PS} ps and "
        f"-{STEP_PS} ps starts; half-difference response in ps: " + " ".join(f"{value:.3f}" for value in response))
    # a loop that is not there leaves the response flat, so the move must be a tenth of the start
    opposing = np.sign(response[0]) * (response[0] - response[-1]) > 0.1 * abs(response[0])
    for name, run in (("late", late), ("early", early)):
        say(f"run lock_{name} ({corner.name}, schematic): start error {run['errors_ps'][0]:+.3f} ps, "
            f"ck period {run['period'] * 1e12:.3f} ps over the window")
        say(f"harmonic = {run['harmonic']:.5f}")
        say(f"division = {run['division']:.5f}")
    say(f"run lock ({corner.name}, schematic): correction from the half-difference response")
    say(f"correction = {1 if opposing else -1}")
    say(f"run lock_late ({corner.name}, schematic): supply power of every analog block")
    say(f"power_mw = {late['power_w'] * 1e3:.3f}")

    steps = {}
    for deck, seconds in CPU_SECONDS.items():
        step = pathlib.Path(deck).relative_to(corner.dir).parts[0]
        steps[step] = steps.get(step, 0.0) + seconds
    say(f"run cpu ({corner.name}): ngspice CPU seconds by step: "
        + ", ".join(f"{step} {seconds:.0f}" for step, seconds in steps.items())
        + f"; {sum(steps.values()) / 60:.1f} CPU-minutes in all")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="whole loop: model settling run and transistor lock runs")
    args = parser.parse_args()
    try:
        corner = Corner()
        if args.loop:
            return loop_bench(corner)
        raise BenchError("only --loop is built")
    except (BenchError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
