"""Whole-loop runs on transistors: trim with the sampling pump off, then the lock runs."""

import numpy as np

import measure
import pfd
import top
from reference import PERIOD_TOLERANCE, REFERENCE_DELAY, T_REF, reference, reference_start
from spice import ROOT, BenchError, control, kicks, logic_source, ngspice

COILS = ROOT / "spice" / "coil.sp"
F_TARGET = 8.0e9
TRIM_HZ = 0.1e6
OUTPUTS = {"outp", "outn", "slip", "fb", "tap_h", "tap_o", "clk62"}
ADC_LOAD = ("xadcp outp vss cap_cmim w=8.1u l=8.1u", "xadcn outn vss cap_cmim w=8.1u l=8.1u")

TRIM_STOP = 12e-9
WARM_STOP = 24e-9
WARM_WINDOW = 4e-9
SLOW_RIPPLE = 5e-3
SEN_ON = 4e-9
CYCLES = 10
CLAMP_END = 3e-9
HELPER = "xpfd"
HELPER_CYCLES = 4
WAVES = ["v(tp)", "v(tn)", "v(ck)", "v(outp)", "v(outn)", "i(vdd)", "v(vt)"]

# Blocks on the carrier whose nodes start at their mean, whatever they swing. Their coupled gates and
# varactors rectify the swing, and starting them at the bias without it drags vt for several ns.
# Every node of a coil starts at the mean of all of them, since a coil shorts any two that differ.
CARRIER_BLOCKS = ("xvco.", "xhelpbuf.", "xinjbuf.", "xilfd.", "xoutbuf.")
CARRIER_NETS = {"dp", "dn", "inj", "injd", "injd_gate", "injd_channel", "hp", "hn"}


def supplies():
    """The top level's instances, each on its own supply net behind a zero-volt source that reads its current."""
    _, found = top.instances()
    lines, meters = [], {}
    for instance in found:
        if "vdd" in instance.nets:
            net = f"vdd_{instance.name}"
            lines.append(f"vi_{instance.name} vdd {net} 0")
            meters[instance.name] = f"i(vi_{instance.name})"
            lines.append(top.line(instance, {"vdd": net}))
        else:
            lines.append(top.line(instance))
    return lines, meters


def tail_gate(corner):
    """The oscillator's tail mirror gate, the gate of the one device whose drain is vtail."""
    _, body = top.subcircuit(corner.netlist, "vco")
    gates = [top.split_device(words).nets[1] for words in body
             if not words[0].startswith(".") and top.split_device(words).nets[0] == "vtail"]
    if len(gates) != 1:
        raise BenchError(f"the vco has {len(gates)} devices with their drain on vtail, one is expected")
    return f"xvco.{gates[0]}"


def bias_nodes(corner):
    return ["vpg", "vvar", tail_gate(corner)]


def deck(corner, setup, vt, delay, sen_on, stop, waves, start=0.0):
    """The top level's body in the deck itself, so that its nets and inner nodes keep their own names."""
    ports, _ = top.instances()
    levels = dict(top.codes(setup["band"], setup["ilfd_code"]), en=1, hen=0, pre=0, clr=0, wide=0)
    inputs = [port for port in ports if port not in OUTPUTS | {"vdd", "vss", "refin", "sen"}]
    missing = set(inputs) - set(levels)
    if missing:
        raise BenchError(f"the loop runs drive no level onto {', '.join(sorted(missing))}")
    drives = [logic_source(name, name, levels[name], corner.vdd).strip() for name in inputs]
    if sen_on is None:
        drives.append(logic_source("sen", "sen", 0, corner.vdd).strip())
    else:
        drives += [f"vsen sen_drive 0 pwl(0 0 {sen_on} 0 {sen_on + 100e-12} {corner.vdd})", "rsen sen_drive sen 1k"]
    filter_nodes = " ".join(f"v(xlpf.{node})={vt}" for node in top.capacitor_nodes(corner.netlist, "lpf"))
    body, _ = supplies()
    return "\n".join([
        f"* kerfclk whole loop, band {setup['band']}, ILFD code {setup['ilfd_code']}",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        reference(delay).strip(),
        *drives,
        *body,
        *ADC_LOAD,
        kicks([("tp", 50e-15), ("gp", 50e-15), ("h4p", 10e-18), ("h2p", 10e-18), ("mp", 10e-18)]).strip(),
        clamp(corner, vt, setup.get("held", {})),
        f".ic v(vc)={vt} v(vt)={vt} {filter_nodes}",
        initial_state(setup),
        reference_start(corner, delay, "xrefbuf"),
    ]) + control(waves, stop, start=start)


def clamp(corner, vt, held):
    """Holds the filter at vt, and the oscillator's slow bias nodes at their warm levels, while the tank starts.

    Every run starts the tank from rest, and as its swing builds up the varactors take charge from vt.
    Without the hold vt jumps by about 15 mV and relaxes back through R for tens of ns. The build-up
    also kicks vpg (about 10 pF), vvar and the tail mirror's gate, so they are held at the warm run's
    levels too. The oscillator still drifts afterwards (doc/notes/loop-lock-drift.md).
    """
    nodes = ["vc", "vt"] + [f"xlpf.{node}" for node in top.capacitor_nodes(corner.netlist, "lpf")]
    lines = [f"vclamp clamp_level 0 {vt}",
             f"vclamp_gate clamp_gate 0 pwl(0 1 {CLAMP_END} 1 {CLAMP_END + 100e-12} 0)",
             ".model clamp_switch sw vt=0.5 vh=0 ron=100 roff=1e13"]
    lines += [f"sclamp{index} {node} clamp_level clamp_gate 0 clamp_switch" for index, node in enumerate(nodes)]
    for index, (node, level) in enumerate(held.items()):
        lines += [f"vbiashold{index} biashold{index} 0 {level:.6f}",
                  f"sbiashold{index} {node} biashold{index} clamp_gate 0 clamp_switch"]
    return "\n".join(lines)


def initial_state(setup):
    if "state" in setup:
        return "\n".join(f".ic v({name})={value:.6f}" for name, value in setup["state"].items())
    return top.warm_ic(setup["warm_vco"], "xvco") + "\n" + top.warm_ic(setup["warm_ilfd"], "xilfd")


def settled_run(folder, corner, setup, vt, stop):
    """The whole top level with the sampling pump off, saving every node over its last few ns.

    Those ns give the oscillator's frequency, the sampling instants, and the settled voltage of every
    slowly moving inner node, which starts the next run where this one settled.
    """
    ngspice(folder, "loop", deck(corner, setup, vt, REFERENCE_DELAY, None, stop, ["all"], start=stop - WARM_WINDOW))
    waves = measure.read_wrdata(folder / "waves.txt", saved_all=True)
    time = waves["time"]
    frequency = measure.frequency(time, waves["tp"] - waves["tn"], time[0], time[-1])
    waves["vt_mean"] = float(np.mean(waves["vt"]))
    levels = {node: float(np.mean(waves[node])) for node in bias_nodes(corner)}

    # the top level's own nets and inner nodes; the filter's start from the trim voltage instead
    _, found = top.instances()
    nets = set().union(*(instance.nets for instance in found)) - {"vdd", "vss"}
    inner = tuple(f"{instance.name}." for instance in found)
    held = {"vc", "vt"}
    state = {name: float(np.mean(values)) for name, values in waves.items()
             if (name in nets or name.startswith(inner)) and name not in held and not name.startswith("xlpf.")
             and (np.ptp(values) < SLOW_RIPPLE or name.startswith(CARRIER_BLOCKS) or name in CARRIER_NETS)}
    state.update(coil_levels(waves, found))
    return frequency, {"state": state, "held": levels}, waves


def coil_levels(waves, found):
    """Every node of each coil at their common mean, the tank's common mode with its swing.

    Left to the operating point, the tank starts at its common mode without swing, and the coupling
    capacitors to the oscillator's gates and varactors then carry the difference for tens of ns.
    """
    levels = {}
    for instance in found:
        if not instance.cell.startswith("coil"):
            continue
        ports, body = top.subcircuit(COILS, instance.cell)
        series = [top.split_device(words).nets for words in body if words[0].lower().startswith(("l", "r"))]
        inner = {net for nets in series if "vss" not in nets for net in nets} - set(ports)
        outer = {port for nets in series if "vss" not in nets for port in nets if port in ports}
        nodes = [net for port, net in zip(ports, instance.nets) if port in outer]
        nodes += [f"{instance.name}.{net}" for net in sorted(inner)]
        missing = [node for node in nodes if node not in waves]
        if missing:
            raise BenchError(f"the warm run saved no {', '.join(missing)}")
        common = float(np.mean([np.mean(waves[node]) for node in nodes]))
        levels.update({node: common for node in nodes})
    return levels


def trim(corner, setup, vt, kv):
    """Trim vt with the pump off until the oscillator is within TRIM_HZ of 8.0 GHz.

    A first run is long enough for the oscillator's bias to settle. Every trim run and the lock runs
    then start from its slow nodes with only vt changed, with the bias nodes held at its levels while
    the tank starts, so they differ from each other in vt alone.
    """
    frequency, warm, waves = settled_run(corner.dir / "trim" / "warm", corner, setup, vt, WARM_STOP)
    setup.update(warm)
    held = vt
    history = [(waves["vt_mean"], frequency)]
    for attempt in range(6):
        # vt settles a few mV from where it was held, so the step applies to the held level
        held += measure.trim_step([(volts, hertz - F_TARGET) for volts, hertz in history], kv)
        frequency, _, waves = settled_run(corner.dir / "trim" / f"step{attempt}", corner, setup, held, TRIM_STOP)
        history.append((waves["vt_mean"], frequency))
        if abs(frequency - F_TARGET) <= TRIM_HZ:
            return held, waves, history
    raise BenchError(f"vt trim did not reach {TRIM_HZ / 1e6} MHz: {history}")


def centre(waves, corner, late_at_null):
    """Reference delay that puts the tank's falling crossing where the detector's null is."""
    time = waves["time"]
    falling = measure.crossings(time, waves["tp"] - waves["tn"], 0.0, -1)
    samples = measure.crossings(time, waves["ck"], corner.vdd / 2, -1)
    return measure.lock_delay(falling, samples, 1 / F_TARGET, late_at_null, REFERENCE_DELAY)


def lock_run(corner, name, setup, vt, delay):
    """Ten reference cycles of the whole top level from the trimmed state, with the sampling pump
    enabled at SEN_ON."""
    folder = corner.dir / name
    stop = SEN_ON + (CYCLES + 1.5) * T_REF
    meters = supplies()[1]
    ngspice(folder, "loop", deck(corner, setup, vt, delay, SEN_ON, stop,
                                 WAVES + list(meters.values())))
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    window = measure.lock_window(time, waves["v(tp)"] - waves["v(tn)"], waves["v(outp)"] - waves["v(outn)"],
                                 waves["v(ck)"], corner.vdd / 2, SEN_ON + 100e-12, CYCLES, 1 / F_TARGET)
    if abs(window["period"] - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"{name}: ck period {window['period'] * 1e12:.3f} ps over the window, not within "
                         f"{PERIOD_TOLERANCE * 1e12} ps of the source's, so the reference path did not start settled")
    first, last = window["samples"][0], window["samples"][-1]
    return dict(window, errors_ps=window["errors"] * 1e12,
                power_w=measure.average_power(time, waves["i(vdd)"], corner.vdd, first, last),
                blocks_w={name: measure.average_power(time, -waves[meter], corner.vdd, first, last)
                          for name, meter in meters.items()})


def helper_power(corner):
    """pfd_cp's supply power as it runs in lock: enabled, zone wide, and fb in phase with ck.

    The lock runs keep hen low, because the dividers start in an arbitrary phase and ten cycles are
    too short for the helper to pull them in, so this short run of its own gives the cell's share.
    """
    folder = corner.dir / "helper"
    cycles = [pfd.Cycle(0, "lock", en=1, wide=1) for _ in range(HELPER_CYCLES + 2)]
    ngspice(folder, "pfd", pfd.deck(corner, cycles))
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    rising = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, +1)
    if len(rising) < HELPER_CYCLES + 2:
        raise BenchError(f"helper run: {len(rising)} rising edges of ck for {HELPER_CYCLES + 2} cycles")

    # whole cycles centred on the edges, after two to settle
    first = rising[2] - pfd.PERIOD / 2
    last = first + HELPER_CYCLES * pfd.PERIOD
    if last > time[-1]:
        raise BenchError(f"helper run ends at {time[-1] * 1e9:.2f} ns, before its last cycle")
    return measure.average_power(time, waves["i(vcell)"], corner.vdd, first, last)
