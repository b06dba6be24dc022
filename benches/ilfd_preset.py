"""ILFD preset for the loop: free-running frequencies pick the candidates, injection at 8.0 GHz decides."""

import measure
import top
from sampling import CARRIER, carrier_model
from spice import BenchError, control, kicks, logic_source, ngspice, run_all

F_TARGET = 8.0e9
CODES = range(8)

# the divide-by-two from the injection buffer to the ADC clock input and the monitor divider
NAMED = ("xbias", "xinjbuf", "xoutbuf", "xmdiv", "xwires")
CELLS = ("ilfd", "coil_ilfd")
ADC_LOAD = ("xadcp outp vss cap_cmim w=8.1u l=8.1u", "xadcn outn vss cap_cmim w=8.1u l=8.1u")

FREE_STOP = 12e-9
LOCK_STOP = 32e-9
LOCK_WINDOW = 8e-9
SPAN = 0.015

# The core's common mode settles over about 10 ns after injection starts, so a code counts as dividing by two
# once the last 8 ns are within half the loop's division row of it.
RATIO_TOLERANCE = 2.5e-4


def blocks():
    _, found = top.instances()
    names = set(NAMED) | set(top.dummy_names()) | {instance.name for instance in found if instance.cell in CELLS}
    return top.blocks(names)


def deck(corner, code, stop, oscillator, injected):
    lines, used = blocks()
    levels = {name: value for name, value in top.codes(0, code).items() if name.startswith("k")}
    drives = [logic_source(name, name, level, corner.vdd).strip() for name, level in dict(levels, en=1).items()]
    quiet = dict(oscillator, amp=oscillator["amp"] if injected else 0.0)
    waves = ["v(dp)", "v(dn)", "v(tp)", "v(tn)"]
    if injected:
        waves += [f"v(xilfd.{node})" for node in top.inner_nodes(corner.netlist, "ilfd")]
    return "\n".join([
        f"* kerfclk ILFD at code {code}, {'injected from the model oscillator' if injected else 'free running'}",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        *drives,
        f"vvt vt 0 {oscillator['vt_lock']}",
        "nosc vt tp tn excess carrier",
        carrier_model(quiet),
        ".ic v(excess)=0",
        *lines,
        *ADC_LOAD,
        kicks([("gp", 50e-15), ("mp", 10e-18)]).strip(),
    ]) + control(waves, stop, osdi=[CARRIER])


def choose(corner, oscillator):
    folder = corner.dir / "ilfd"

    def free_job(code):
        def run():
            target = folder / f"free{code}"
            ngspice(target, "ilfd", deck(corner, code, FREE_STOP, oscillator, False))
            waves = measure.read_wrdata(target / "waves.txt")
            return measure.frequency(waves["time"], waves["v(dp)"] - waves["v(dn)"], FREE_STOP / 2, FREE_STOP)
        return run

    def lock_job(code):
        def run():
            target = folder / f"injected{code}"
            ngspice(target, "ilfd", deck(corner, code, LOCK_STOP, oscillator, True))
            waves = measure.read_wrdata(target / "waves.txt")
            start = LOCK_STOP - LOCK_WINDOW
            ratio = measure.ratio(waves["time"], waves["v(tp)"] - waves["v(tn)"], waves["v(dp)"] - waves["v(dn)"],
                                  start, LOCK_STOP)
            return ratio, waves
        return run

    free = run_all([free_job(code) for code in CODES])
    found = candidates(free)
    injected = dict(zip(found, run_all([lock_job(code) for code in found])))
    ratios = {code: ratio for code, (ratio, _) in injected.items()}
    code = preset(free, ratios)
    warm = top.warm_state(injected[code][1], "xilfd", top.inner_nodes(corner.netlist, "ilfd"))
    return code, free, ratios, warm


def candidates(free):
    """Codes whose free-running frequency lies within SPAN of 4.0 GHz, from every code's frequency."""
    if len(free) != len(CODES):
        raise BenchError(f"{len(free)} free-running frequencies for {len(CODES)} codes")
    found = [code for code in CODES if abs(2 * free[code] / F_TARGET - 1) <= SPAN]
    if not found:
        raise BenchError("no ILFD code runs free within 1.5 % of 4.0 GHz: "
                         + " ".join(f"{frequency / 1e9:.4f}" for frequency in free))
    return found


def preset(free, ratios):
    """Preset code from every code's free-running frequency and each candidate's division at 8.0 GHz."""
    found = candidates(free)
    missing = [code for code in found if code not in ratios]
    if missing:
        raise BenchError(f"no division at 8.0 GHz for candidate code {missing[0]}")
    locked = [code for code in found if abs(ratios[code] - 2) < RATIO_TOLERANCE]
    if not locked:
        raise BenchError("no ILFD code divides 8.0 GHz by two: "
                         + ", ".join(f"code {code} {ratios[code]:.5f}" for code in found))

    # of the codes that lock, the one whose free-running frequency is nearest centres the lock range
    return min(locked, key=lambda code: abs(2 * free[code] - F_TARGET))
