"""Whole-loop runs on transistors: trim with the sampling pump off, then the lock runs."""

import numpy as np

import fits
import measure
import pfd
import snapshot
import top
from reference import PERIOD_TOLERANCE, REFERENCE_DELAY, T_REF, reference, reference_start
from spice import ROOT, BenchError, control, kicks, logic_source, ngspice, operating_point, side_by_side

COILS = ROOT / "spice" / "coil.sp"
F_TARGET = 8.0e9
TRIM_HZ = 0.1e6
OUTPUTS = {"outp", "outn", "slip", "fb", "tap_h", "tap_o", "clk62"}
ADC_LOAD = ("xadcp outp vss cap_cmim w=8.1u l=8.1u", "xadcn outn vss cap_cmim w=8.1u l=8.1u")

TRIM_STOP = 8e-9
WARM_STOP = 36e-9
SNAP_WINDOW = T_REF + 0.4e-9
SEN_ON = 2.2e-9
CYCLES = 10
DRIFT_LIMIT = 1e-12

# null runs: the filter held at the trimmed vt, the pump's current read over whole cycles on both sides
NULL_SPAN = 2.5e-12
NULL_CYCLES = 3
NULL_SETTLE = 1e-9
SAMPLER = "xsspd"
# the varactors' charge at the instant taken is not quite their operating point's, which would kick vt
START_CLAMP = 2e-9
HELD = ("vpg", "vvar")
HELPER = "xpfd"
HELPER_CYCLES = 4
WAVES = ["v(tp)", "v(tn)", "v(ck)", "v(outp)", "v(outn)", "i(vdd)", "v(vt)"]

def supplies(currents=None, pump_meter=False):
    """The top level's instances, each on its own supply net behind a zero-volt source that reads its current.

    With currents, the coils are the cells that start with those currents (snapshot.coil_cell). With
    pump_meter, the sampler drives vc through a zero-volt source, vpump, that reads its pump current.
    """
    _, found = top.instances()
    lines, meters = [], {}
    for instance in found:
        if currents is not None and instance.cell.startswith("coil"):
            lines.append(snapshot.coil_line(instance, currents))
        elif "vdd" in instance.nets:
            net = f"vdd_{instance.name}"
            nets = {"vdd": net}
            if pump_meter and instance.name == SAMPLER:
                if "vc" not in instance.nets:
                    raise BenchError(f"{SAMPLER} does not drive vc, so its pump current cannot be read")
                nets["vc"] = "vc_pump"
                lines.append("vpump vc_pump vc 0")
            lines.append(f"vi_{instance.name} vdd {net} 0")
            meters[instance.name] = f"i(vi_{instance.name})"
            lines.append(top.line(instance, nets))
        else:
            lines.append(top.line(instance))
    return lines, meters




def bias_levels(corner, setup):
    """vpg, vvar and the nets that feed fed_nodes, at the operating point.

    None of them feeds its loads any DC current (resistors onto gates and coupling capacitors), so the
    settled top level keeps them exactly there. The filters of vpg and vvar take hundreds of ns, so a
    warm run that leaves them free ends far from that.
    """
    blocks, used = top.blocks(("xbias", "xvco", "xcoil"))
    levels = dict(top.codes(setup["band"], 0), en=1)
    drives = [logic_source(name, name, levels[name], corner.vdd).strip() for name in sorted(levels) if name in used]
    text = "\n".join([
        "* kerfclk bias levels of the oscillator",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        f"vvt vt 0 {corner.vdd / 2}",
        *drives,
        *blocks,
    ])
    nodes = sorted(set(fed_nodes(corner).values()) | set(HELD))
    return operating_point(corner.dir / "trim" / "bias", "bias", text, nodes)


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def fed_nodes(corner):
    """Inner nodes that take their DC through one resistor from a bias level and reach nothing else but
    capacitors and MOS gates, with the bias cell's net that feeds each.

    They carry no DC current, so their mean settles exactly at that net's level. Each one AC-couples a
    gate to a swinging node, and the gate rectifies the swing as it builds up, so their means fall by up
    to 80 mV and come back through their resistors over tens of ns.
    """
    _, found = top.instances()
    cells = {words[1] for words in (line.split() for line in top.statements(corner.netlist.read_text()))
             if words[0].lower() == ".subckt"}
    levels = set(next(instance for instance in found if instance.cell == "bias").nets) - {"vdd", "vss", "en"}
    fed = {}
    for instance in found:
        if instance.cell not in cells:
            continue
        ports, body = top.subcircuit(corner.netlist, instance.cell)
        nets = dict(zip(ports, instance.nets))
        touches = {}
        for words in body:
            if words[0].startswith("."):
                continue
            device = top.split_device(words)
            for index, net in enumerate(device.nets):
                touches.setdefault(net, []).append((device, index))
        for node, found_touches in touches.items():
            if node in ports:
                continue
            resistors = [(device, index) for device, index in found_touches if device.cell == "rppd" and index < 2]
            others = [(device, index) for device, index in found_touches if (device, index) not in resistors]
            if len(resistors) != 1 or not others:
                continue
            device, index = resistors[0]
            source = device.nets[1 - index]
            coupled = any(device.cell == "cap_cmim" for device, _ in others)
            quiet = all((device.cell == "cap_cmim" and index < 2) or (device.cell in MOS and index == 1)
                        for device, index in others)
            if source in ports and coupled and quiet and nets[source] in levels:
                fed[f"{instance.name}.{node}"] = nets[source]
    return fed


def deck(corner, setup, vt, delay, sen_on, stop, waves, start=0.0, hold_end=None, snap=None, pump_meter=False):
    """The top level's body in the deck itself, so that its nets and inner nodes keep their own names.

    Without snap the run starts from the fits' states with the tank at rest. With snap it goes on from
    that instant, with the filter at vt. Until hold_end the filter stays at vt.
    """
    ports, found = top.instances()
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
    body, _ = supplies(None if snap is None else snap["currents"], pump_meter)
    if snap is None:
        filter_nodes = {f"xlpf.{node}": vt for node in top.capacitor_nodes(corner.netlist, "lpf")}
        filter_nodes.update(vc=vt, vt=vt)
        start_state = [
            kicks([("tp", 50e-15), ("gp", 50e-15), ("h4p", 10e-18), ("h2p", 10e-18), ("mp", 10e-18)]).strip(),
            clamp(corner, vt, hold_end),
            settled_bias(corner, setup),
            ".ic " + " ".join(f"v({node})={level}" for node, level in filter_nodes.items()),
            initial_state(corner, setup),
            reference_start(corner, delay, "xrefbuf"),
        ]
    else:
        # The filter's nodes move by the change in level and keep their 8 GHz ripple, because setting
        # vt to its mean leaves the ripple's instant value on it as a step of a few mV.
        step = vt - snap["level"]
        filter_nodes = {node: value + step for node, value in snap["nodes"].items()
                        if node in ("vc", "vt") or (node.startswith("xlpf.") and not node.endswith(".dt"))}
        coils = [instance for instance in found if instance.cell.startswith("coil")]
        start_state = [clamp(corner, vt, hold_end) if hold_end else "", settled_bias(corner, setup, True),
                       snapshot.start_lines(snap, COILS, coils, filter_nodes)]
    return "\n".join([
        f"* kerfclk whole loop, band {setup['band']}, ILFD code {setup['ilfd_code']}",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        reference(delay).strip(),
        *drives,
        *body,
        *ADC_LOAD,
        *start_state,
    ]) + control(waves, stop, start=start)


def clamp(corner, vt, hold_end):
    """Holds the filter at vt until hold_end.

    As the tank's swing builds up, the varactors take charge from vt. Without the hold vt jumps by about
    15 mV and relaxes back through R for tens of ns.
    """
    nodes = ["vc"] + [f"xlpf.{node}" for node in top.capacitor_nodes(corner.netlist, "lpf")]
    lines = [f"vclamp clamp_level 0 {vt}",
             f"vclamp_gate clamp_gate 0 pwl(0 1 {hold_end} 1 {hold_end + 100e-12} 0)",
             ".model clamp_switch sw vt=0.5 vh=0 ron=100 roff=1e13"]
    lines += [f"sclamp{index} {node} clamp_level clamp_gate 0 clamp_switch" for index, node in enumerate(nodes)]

    # vt's mean only, through an inductor that leaves its 8 GHz ripple alone, so that the tank runs
    # the same held as free. Critically damped on vt's 1 pF, it takes the varactors' kick at a restart
    # within 2 ns. Its switch is open at the operating point, so the inductor starts without current.
    lines += [f"vclamp_vt_gate clamp_vt_gate 0 pwl(0 0 5f 0 10f 1 {hold_end} 1 {hold_end + 100e-12} 0)",
              "sclamp_vt vt clamp_vt_open clamp_vt_gate 0 clamp_switch_vt",
              "lclamp_vt clamp_vt_open clamp_vt_mid 100n",
              "rclamp_vt clamp_vt_mid clamp_level 630",
              ".model clamp_switch_vt sw vt=0.5 vh=0 ron=1 roff=1e13"]
    return "\n".join(lines)


def settled_bias(corner, setup, at_instant=False):
    """vpg and vvar held at their operating point, and the fed nodes' means at their nets' levels.

    Both are where the settled top level has them, hundreds of ns after start-up, so the bench holds
    them there in every whole-top run rather than simulate that long.
    """
    lines = []
    for index, (node, level) in enumerate(setup["held"].items()):
        lines += [f"vbiashold{index} biashold{index} 0 {level:.6f}", f"rbiashold{index} {node} biashold{index} 100"]
    fed = {node: setup["levels"][net] for node, net in fed_nodes(corner).items()}
    return "\n".join(lines) + "\n" + mean_holds(fed, at_instant)


def mean_holds(levels, at_instant=False):
    """Bench inductors that hold the mean of each node at its level and leave its swing alone.

    The vco's coupled gates rectify the swing as it builds up and their means fall by up to 80 mV,
    which their own resistors bring back over tens of ns. 1 uH in series with 2 kohm is 50 kohm at
    8 GHz and settles a gate's mean within a few ns.
    """
    lines = []
    for index, (node, level) in enumerate(sorted(levels.items())):
        end = f"meanhold{index}_open" if at_instant else node
        lines += [f"vmeanhold{index} meanhold{index} 0 {level:.6f}",
                  f"lmeanhold{index} {end} meanhold{index}_mid 1u",
                  f"rmeanhold{index} meanhold{index}_mid meanhold{index} 2k"]
        if at_instant:
            lines.append(f"smeanhold{index} {node} {end} meanhold_gate 0 meanhold_switch")
    if at_instant:
        # Open at the operating point, so that the inductors start without current. Closed there, each
        # would carry the node's ripple at that instant over 2 kohm into the run and kick the gate.
        lines += ["vmeanhold_gate meanhold_gate 0 pwl(0 0 5f 0 10f 1)",
                  ".model meanhold_switch sw vt=0.5 vh=0 ron=1 roff=1e13"]
    return "\n".join(lines)


def initial_state(corner, setup):
    fed = {node: setup["levels"][net] for node, net in fed_nodes(corner).items()}
    lines = [top.warm_ic(setup["warm_vco"], "xvco"), top.warm_ic(setup["warm_ilfd"], "xilfd")]
    return "\n".join(line for line in lines if line) + "\n" + "\n".join(
        f".ic v({node})={level:.6f}" for node, level in sorted(fed.items()))


def saved_run(folder, corner, setup, vt, delay, stop, **options):
    """A whole-top run with the sampling pump off, saving every node over its last SNAP_WINDOW.

    Gives the oscillator's frequency there and the instant that the next run goes on from.
    """
    ngspice(folder, "loop", deck(corner, setup, vt, delay, None, stop, ["all"], start=stop - SNAP_WINDOW, **options))
    waves = measure.read_wrdata(folder / "waves.txt", saved_all=True)
    time = waves["time"]
    frequency = measure.frequency(time, waves["tp"] - waves["tn"], time[0], time[-1])
    coils = [instance for instance in top.instances()[1] if instance.cell.startswith("coil")]
    taken = dict(snapshot.take(waves, delay, COILS, coils), level=vt)
    waves["delay"] = delay
    return frequency, taken, waves


def trim(corner, setup, vt, kv):
    """Trim vt with the pump off until the oscillator is within TRIM_HZ of 8.0 GHz.

    The warm run holds the filter at vt. Every trim run goes on from the instant where the run before
    it ended, with only vt moved and held, and the lock runs go on from the last one with the filter
    free. All of them hold the settled bias (settled_bias).
    """
    setup["levels"] = bias_levels(corner, setup)
    setup["held"] = {node: setup["levels"][node] for node in HELD}
    frequency, snap, waves = saved_run(corner.dir / "trim" / "warm", corner, setup, vt, REFERENCE_DELAY, WARM_STOP,
                                       hold_end=WARM_STOP)
    history = [(vt, frequency)]
    for attempt in range(6):
        vt += measure.trim_step([(volts, hertz - F_TARGET) for volts, hertz in history], kv)
        frequency, following, waves = saved_run(corner.dir / "trim" / f"step{attempt}", corner, setup, vt,
                                                snap["delay"], TRIM_STOP, hold_end=TRIM_STOP, snap=snap)
        snap = following
        history.append((vt, frequency))
        if abs(frequency - F_TARGET) <= TRIM_HZ:
            setup["snap"] = snap
            setup["vt"] = vt
            return vt, waves, history
    raise BenchError(f"vt trim did not reach {TRIM_HZ / 1e6} MHz: {history}")


def centre(waves, corner, late_at_null):
    """Reference delay, for a run from the last trim run's instant, that puts the tank's falling crossing
    where the detector's null is."""
    time = waves["time"]
    falling = measure.crossings(time, waves["tp"] - waves["tn"], 0.0, -1)
    samples = measure.crossings(time, waves["ck"], corner.vdd / 2, -1)
    delay = waves["delay"]
    return measure.lock_delay(falling, samples, 1 / F_TARGET, late_at_null, delay) - delay


def first_edge(delay, after):
    """The first rising edge of the source after a time; ck falls just after it."""
    return delay + np.ceil((after - delay) / T_REF) * T_REF


def null_run(corner, name, setup, shift):
    """The pump's mean current over NULL_CYCLES whole cycles from the trimmed instant, with the filter held
    at the trimmed vt and the reference moved by shift."""
    folder = corner.dir / name
    snap = setup["snap"]
    delay = snap["delay"] + shift
    stop = first_edge(delay, SEN_ON + NULL_SETTLE) + NULL_CYCLES * T_REF + 0.5e-9
    ngspice(folder, "loop", deck(corner, setup, setup["vt"], delay, SEN_ON, stop,
                                 ["v(tp)", "v(tn)", "v(ck)", "i(vpump)"], hold_end=stop, snap=snap, pump_meter=True))
    waves = measure.read_wrdata(folder / "waves.txt")
    return measure.pump_cycles(waves["time"], waves["i(vpump)"], waves["v(ck)"], waves["v(tp)"] - waves["v(tn)"],
                               corner.vdd / 2, SEN_ON + NULL_SETTLE, NULL_CYCLES, 1 / F_TARGET)


def find_null(corner, setup, guess):
    """The transistor loop's own null: the tank's lateness behind ck's falling edge where the pump's mean
    current is zero, from null runs NULL_SPAN either side of the reference delay guess."""
    runs = side_by_side([lambda index=index, shift=shift: null_run(corner, f"null{index}", setup, guess + shift)
                         for index, shift in enumerate((-NULL_SPAN, NULL_SPAN))])
    errors = np.concatenate([run[0] for run in runs])
    currents = np.concatenate([run[1] for run in runs])
    return dict(measure.pump_null(errors, currents, 1 / F_TARGET), errors=errors, currents=currents)


def lock_run(corner, name, setup, shift):
    """Ten reference cycles of the whole top level from the trimmed instant, the reference moved by
    shift and the sampling pump enabled at SEN_ON."""
    folder = corner.dir / name
    snap = setup["snap"]
    delay = snap["delay"] + shift

    # the window needs the tank's and the output's cycles past its end
    first = first_edge(delay, SEN_ON + 100e-12)
    stop = first + CYCLES * T_REF + 1.5e-9
    meters = supplies()[1]
    ngspice(folder, "loop", deck(corner, setup, setup["vt"], delay, SEN_ON, stop,
                                 WAVES + list(meters.values()), hold_end=START_CLAMP, snap=snap))
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    window = measure.lock_window(time, waves["v(tp)"] - waves["v(tn)"], waves["v(outp)"] - waves["v(outn)"],
                                 waves["v(ck)"], corner.vdd / 2, SEN_ON + 100e-12, CYCLES, 1 / F_TARGET)
    if abs(window["period"] - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"{name}: ck period {window['period'] * 1e12:.3f} ps over the window, not within "
                         f"{PERIOD_TOLERANCE * 1e12} ps of the source's, so the reference path did not start settled")
    first, last = window["samples"][0], window["samples"][-1]
    return dict(window, errors_ps=window["errors"] * 1e12, vt=setup["vt"], span=stop,
                hold=fits.low_time(time, waves["v(ck)"], corner.vdd / 2, SEN_ON),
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
