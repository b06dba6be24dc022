"""The sampling loop from the top level around the oscillator model: detector fit and settling run."""

import numpy as np

import measure
import top
from reference import PERIOD_TOLERANCE, REFERENCE_DELAY, T_REF, reference, reference_start
from spice import MAX_STEP, ROOT, BenchError, control, logic_source, ngspice, run_all

F_TARGET = 8.0e9
DIVISION = 32
CARRIER = ROOT / "build" / "model" / "vco_carrier.osdi"

# How each cell of the top level takes part. The oscillator's fit holds its tank loads, so the model
# drives the tank stiffly and the buffers on it go too. The dividers become one source for fb, and
# the output path (ILFD to the ADC clock and the monitor) has no path back into the sampling loop.
ROLE = {
    "bias": "transistors", "refbuf": "transistors", "tspc_div4": "transistors", "sspd": "transistors",
    "lpf": "transistors", "pfd_cp": "transistors", "wires": "transistors",
    "vco": "model", "coil_vco": "model",
    "cml_div2": "divider", "tspc_div8": "divider", "tspc_div32": "divider",
    "vco_buf": "left out", "ilfd": "left out", "coil_ilfd": "left out", "cml_buf": "left out",
    "sg13_lv_nmos": "left out",
}

# top-level inputs during these runs; sen is set by the run
LEVELS = {"en": 1, "pre": 0, "hen": 0, "clr": 0, "wide": 0}
OUTPUTS = {"slip", "tap_h", "tap_o", "clk62", "outp", "outn", "fb"}

DETECTOR_STOP = 24e-9
DETECTOR_START = 8e-9
DETECTOR_PHASES = np.arange(4) / 4

SEN_ON = 12e-9
SETTLE_WINDOW = 1.0e-6
START_OFFSET = 0.25
CYCLES = 10


def blocks(held):
    """Instance lines of the top level's transistor blocks, and the nets they use."""
    _, found = top.instances()
    lines, used = [], set()
    for instance in found:
        role = ROLE.get(instance.cell)
        if role is None:
            raise BenchError(f"the top level's {instance.name} ({instance.cell}) has no role in the sampling runs")
        if role != "transistors" or (held and instance.cell == "lpf"):
            continue
        lines.append(top.line(instance))
        used.update(instance.nets)
    return lines, used


def carrier_model(oscillator):
    c2, c1, _ = oscillator["coefficients"]
    offset = oscillator["vt_lock"] - oscillator["vt_mid"]
    text = (f".model carrier vco_carrier f0={F_TARGET} vt0={oscillator['vt_lock']} kv={2 * c2 * offset + c1} "
            f"k2={c2} fnom={F_TARGET} amp={oscillator['amp']} vcm={oscillator['common']} rout=10")
    return text


def deck(corner, oscillator, phase0, stop, waves, held=False):
    vt = oscillator["vt_lock"]
    lines, used = blocks(held)
    drives = [logic_source(name, name, level, corner.vdd).strip() for name, level in LEVELS.items() if name in used]
    if held:
        drives.append(logic_source("sen", "sen", 1, corner.vdd).strip())
    else:
        drives += [f"vsen sen_drive 0 pwl(0 0 {SEN_ON} 0 {SEN_ON + 100e-12} {corner.vdd})", "rsen sen_drive sen 1k"]
    ports = set(top.instances()[0])
    undriven = (used & ports) - set(LEVELS) - OUTPUTS - {"vdd", "vss", "refin", "sen"}
    if undriven:
        raise BenchError(f"the sampling runs drive no level onto {', '.join(sorted(undriven))}")

    if held:
        loop = f"vvc vc 0 {vt}\nvvt vt 0 {vt}"
        state = ""
    else:
        filter_nodes = " ".join(f"v(xlpf.{node})={vt}" for node in top.capacitor_nodes(corner.netlist, "lpf"))
        loop = ""
        state = f"v(vc)={vt} v(vt)={vt} {filter_nodes}"

    # fb from the oscillator's phase, rising with the reference as in lock
    phase = F_TARGET * REFERENCE_DELAY / DIVISION
    fb = (f"bfb fb 0 v = {corner.vdd / 2} * (1 + tanh(20 * sin(6.283185307 * "
          f"(({F_TARGET} * time + v(excess)) / {DIVISION} - {phase:.6f}))))")
    return "\n".join([
        f"* kerfclk sampling loop from the top level around the oscillator model{' (vc held)' if held else ''}",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        reference(REFERENCE_DELAY).strip(),
        *drives,
        *lines,
        loop,
        "nosc vt tp tn excess carrier",
        carrier_model(oscillator),
        fb,
        f".ic v(excess)={phase0} {state}",
        reference_start(corner, REFERENCE_DELAY, "xrefbuf"),
    ]) + control(waves, stop, MAX_STEP, [CARRIER])


def detector(corner, oscillator):
    """Pump current against the oscillator's phase at four phases, with vc held at the lock point.

    The null is where the current falls through zero as the oscillator moves ahead. The falling edges
    of ck give the sampling instants, and where the tank's falling crossing sits against them there.
    """
    if not CARRIER.is_file():
        raise BenchError(f"{CARRIER} is missing: run make models")
    folder = corner.dir / "detector"

    def job(phase):
        def run():
            target = folder / f"phase{phase:.2f}"
            ngspice(target, "detector", deck(corner, oscillator, phase, DETECTOR_STOP,
                                             ["i(vvc)", "v(ck)", "v(tp)", "v(tn)"], held=True))
            waves = measure.read_wrdata(target / "waves.txt")
            time = waves["time"]

            # what the pump drives into vc enters the holding source at its + terminal
            window = time >= DETECTOR_START
            current = float(np.trapezoid(waves["i(vvc)"][window], time[window]) / (time[window][-1] - time[window][0]))
            samples = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, -1)
            samples = samples[samples > DETECTOR_START]
            falling = measure.crossings(time, waves["v(tp)"] - waves["v(tn)"], 0.0, -1)
            late = measure.phase_error(falling, samples, 1 / F_TARGET)
            late = late[0] + (late - late[0] + 0.5 / F_TARGET) % (1 / F_TARGET) - 0.5 / F_TARGET
            return current, float(np.mean(late))
        return run

    results = run_all([job(phase) for phase in DETECTOR_PHASES])
    currents = np.array([current for current, _ in results])
    fit = measure.detector_null(DETECTOR_PHASES, currents, falling=True)

    # each phase's crossing, moved to the null
    period = 1 / F_TARGET
    lates = np.array([late for _, late in results]) - (fit["null"] - DETECTOR_PHASES) * period
    lates = lates[0] + (lates - lates[0] + period / 2) % period - period / 2
    late_at_null = (float(np.mean(lates)) + period / 2) % period - period / 2
    return dict(fit, late_at_null=late_at_null, currents=currents)


def settle(corner, oscillator, null, name="settle"):
    """Pump enabled at SEN_ON with the oscillator a quarter cycle late of the null, then SETTLE_WINDOW."""
    folder = corner.dir / name
    stop = SEN_ON + SETTLE_WINDOW
    start = null["null"] + START_OFFSET
    ngspice(folder, name, deck(corner, oscillator, start, stop, ["v(excess)", "v(vt)", "v(ck)"]))
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    samples = measure.crossings(time, waves["v(ck)"], corner.vdd / 2, -1)
    samples = samples[samples > SEN_ON + 100e-12]
    count = len(samples) - 1
    period = measure.ck_period(samples, count)
    if abs(period - T_REF) > PERIOD_TOLERANCE:
        raise BenchError(f"{name}: ck period {period * 1e12:.3f} ps over the run, not within "
                         f"{PERIOD_TOLERANCE * 1e12} ps of the source's")
    phases = np.interp(samples, time, waves["v(excess)"])
    figures = measure.settling(phases, null["null"], CYCLES)
    return dict(figures, period=period, cycles=count, phases=phases, vt_end=float(waves["v(vt)"][-1]))
