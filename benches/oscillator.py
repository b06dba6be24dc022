"""Oscillator fit for the loop: the band nearest 8.0 GHz and f(vt) there, with the vco's real neighbours."""

import numpy as np

import measure
import top
from reference import REFERENCE_DELAY, reference, reference_start
from spice import BenchError, control, kicks, logic_source, ngspice, run_all

F_TARGET = 8.0e9
BANDS = 16

# the vco with everything on its tank; the ILFD's injection input stands as a copy of the dummy
BLOCKS = ("xbias", "xrefbuf", "xsspd", "xvco", "xcoil", "xhelpbuf", "xinjbuf", "xhdiv8g", "xwires")
LEVELS = {"en": 1, "sen": 0}

WINDOW = 4e-9
SEARCH_STOP = 8e-9
WARM_STOP = 36e-9
TUNE_STOP = 12e-9


def injection_gates():
    """The injection dummy copied from injd onto inj."""
    _, found = top.instances()
    dummy = [instance for instance in found if instance.name in top.dummy_names()]
    if not all("injd" in instance.nets for instance in dummy):
        raise BenchError("the injection dummy is not on injd")
    return [top.line(instance._replace(name=f"xinjgate{index}"), {"injd": "inj"})
            for index, instance in enumerate(dummy)]


def deck(corner, band, vt, stop, warm=None, save_inner=False):
    lines, used = top.blocks(BLOCKS + top.dummy_names())
    levels = dict(LEVELS, **{name: value for name, value in top.codes(band, 0).items() if name.startswith("b")})
    waves = ["v(tp)", "v(tn)", "v(inj)"]
    if save_inner:
        waves += [f"v(xvco.{node})" for node in top.inner_nodes(corner.netlist, "vco")]
    drives = [logic_source(name, name, level, corner.vdd).strip() for name, level in levels.items()]
    return "\n".join([
        f"* kerfclk oscillator at band {band}, vt {vt:.4f}",
        corner.includes(),
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        f"vvt vt 0 {vt}",
        "cvc vc vss 21p",
        reference(REFERENCE_DELAY).strip(),
        *drives,
        *lines,
        *injection_gates(),
        kicks([("tp", 50e-15), ("h4p", 10e-18)]).strip(),
        top.warm_ic(warm or {}, "xvco"),
        reference_start(corner, REFERENCE_DELAY, "xrefbuf"),
    ]) + control(waves, stop)


def measure_run(folder):
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    diff = waves["v(tp)"] - waves["v(tn)"]
    start = time[-1] - WINDOW
    window = time >= start
    return {"frequency": measure.frequency(time, diff, start, time[-1]),
            "amplitude": 0.5 * (diff[window].max() - diff[window].min()),
            "common": float(np.mean(0.5 * (waves["v(tp)"] + waves["v(tn)"])[window])),
            "inj": float(np.mean(waves["v(inj)"][window])), "waves": waves}


def fit(corner):
    """Band nearest 8.0 GHz, and f(vt) at that band from runs started where a long run settled.

    The oscillator's bias settles with a time constant of several ns after start-up, and its frequency
    moves by tens of MHz meanwhile. Each tuning run and every whole-loop run therefore starts from the
    inner node voltages at the end of one long run.
    """
    folder = corner.dir / "vco"
    mid = corner.vdd / 2
    low, high = 0.3, corner.vdd - 0.3

    def point(band, vt, stop, warm=None, save_inner=False, name=""):
        def job():
            run = folder / f"{name}band{band:02d}_vt{vt:.3f}"
            ngspice(run, "vco", deck(corner, band, vt, stop, warm, save_inner))
            return measure_run(run)
        return job

    # the bands are nearly evenly spaced, so the ends give the first guess
    ends = run_all([point(0, mid, SEARCH_STOP), point(BANDS - 1, mid, SEARCH_STOP)])
    at_mid = {0: ends[0], BANDS - 1: ends[1]}
    step = (ends[0]["frequency"] - ends[1]["frequency"]) / (BANDS - 1)
    if step <= 0:
        raise BenchError("band code 0 is not the highest band")
    # the two bands either side of 8.0 GHz on that line
    guess = (ends[0]["frequency"] - F_TARGET) / step
    either = {min(max(int(np.floor(guess)), 0), BANDS - 1), min(max(int(np.ceil(guess)), 0), BANDS - 1)}
    near = sorted(either - set(at_mid))
    for band, result in zip(near, run_all([point(band, mid, SEARCH_STOP) for band in near])):
        at_mid[band] = result
    band = min(at_mid, key=lambda code: abs(at_mid[code]["frequency"] - F_TARGET))

    settled = point(band, mid, WARM_STOP, save_inner=True, name="warm_")()
    warm = top.warm_state(settled["waves"], "xvco", top.inner_nodes(corner.netlist, "vco"))

    voltages = np.linspace(low, high, 3)
    points = run_all([point(band, vt, TUNE_STOP, warm) for vt in voltages])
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
