"""ngspice runs for the kerfclk benches."""

import concurrent.futures
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# every frequency run: trap at 50 steps a cycle of 8 GHz
MAX_STEP = 2.5e-12
RELTOL = 1e-3

# signoff gives every bench run one core, so a bench runs its decks one at a time unless told otherwise
JOBS = max(1, int(os.environ.get("KERFCLK_JOBS", "1")))
FAULT = re.compile(r"\berror\b|fatal|aborted|timestep too small", re.IGNORECASE)

# CPU seconds of every run so far, by run folder
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


class BenchError(RuntimeError):
    pass


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    target = pathlib.Path(folder) / ".spiceinit"
    if not target.exists():
        target.write_text(kit.read_text() + "\nset num_threads=1\n")


def finish(deck, log, status, usage):
    """Logs a run's CPU time and fails on its exit code or any ngspice error in its log."""
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as handle:
        handle.write(f"\nCPU time of this run (s): {cpu:.1f}\n")
    CPU_SECONDS[str(deck)] = cpu
    faults = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAULT.search(line)]
    if code or faults:
        raise SimulationError(f"ngspice failed on {deck} (exit {code}): {'; '.join(faults[:3])}")


def ngspice(folder, name, text):
    """Runs the deck text as NAME.sp in folder, logs its CPU time and fails on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                   stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    finish(deck, log, status, usage)
    return folder


def ngspice_until(folder, name, text, waves, stop, checks, done, step=MAX_STEP, osdi=()):
    """Runs the deck text's transient to stop through ngspice's pipe mode, pausing at each time in checks.

    At every pause the waves so far go to waves.txt and done(folder) decides: True ends the run there.
    Returns the time at which the run ended. The deck carries its options but no .control block.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text + "\n" + options() + "\n.end\n")
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2")
    ended = stop
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-p"], cwd=folder, env=env, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

        def send(*commands):
            for command in commands:
                process.stdin.write(command + "\n")
            process.stdin.flush()

        def wait_for(marker):
            for line in process.stdout:
                handle.write(line)
                if line.strip() == marker:
                    return True
            return False

        try:
            send(*(f"osdi {path}" for path in osdi), f"source {deck.name}", "set wr_singlescale",
                 "set wr_vecnames", "set numdgt=12")
            pending = sorted(t for t in checks if 0 < t < stop)
            command = f"tran {step} {stop} 0 {step}"
            for index, pause in enumerate(pending):
                send("delete all", f"stop when time > {pause}", command, f"wrdata waves.txt {' '.join(waves)}",
                     f"echo pause-{index}-written")
                command = "resume"
                if not wait_for(f"pause-{index}-written"):
                    break
                if done(folder):
                    ended = pause
                    break
            else:
                send("delete all", command, f"wrdata waves.txt {' '.join(waves)}", "echo run-written")
                wait_for("run-written")
            send("rusage all", "quit")
        except BrokenPipeError:
            pass
        for line in process.stdout:
            handle.write(line)
        _, status, usage = os.wait4(process.pid, 0)
    finish(deck, log, status, usage)
    return ended


def operating_point(folder, name, text, nodes):
    """Voltages of nodes at the operating point of the deck text, which carries no analysis of its own."""
    control = "\n".join([options(), ".control", "op", *(f"print v({node})" for node in nodes), "quit", ".endc", ".end"])
    ngspice(folder, name, text + "\n" + control + "\n")
    found = {}
    for line in (pathlib.Path(folder) / f"{name}.log").read_text(errors="replace").splitlines():
        match = re.match(r"\s*v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [node for node in nodes if node.lower() not in found]
    if missing:
        raise SimulationError(f"the operating point in {folder} printed no {', '.join(missing)}")
    return {node: found[node.lower()] for node in nodes}


def run_all(jobs, workers=None):
    with concurrent.futures.ThreadPoolExecutor(workers or JOBS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def free_cores():
    """Cores of this process's set that no ngspice holds right now."""
    busy = 0
    for comm in pathlib.Path("/proc").glob("[0-9]*/comm"):
        try:
            busy += comm.read_text().strip() == "ngspice"
        except OSError:
            continue
    return max(1, len(os.sched_getaffinity(0)) - busy)


def side_by_side(jobs):
    """Independent runs at once on the cores that are free when they start, never fewer than JOBS."""
    return run_all(jobs, max(JOBS, min(len(jobs), free_cores())))


FAMILIES = {"tt": "typ", "ss": "slow", "ff": "fast"}


def process_family(header):
    """typ, slow or fast from the MOS corner a header loads, so a crossed corner finds its stand-in figures."""
    match = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", header)
    if not match or match.group(1) not in FAMILIES:
        raise BenchError("the corner's header loads no MOS corner of tt, ss or ff")
    return FAMILIES[match.group(1)]


class Corner:
    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("environment lacks " + ", ".join(missing))
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.family = process_family(self.header.read_text())
        self.dir.mkdir(parents=True, exist_ok=True)
        self.reference_state = {}

    def includes(self):
        header = self.header.read_text()
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for path in (ROOT / "spice" / "coil.sp", pathlib.Path(os.path.expandvars(STDCELLS))):
            if str(path) not in header and path.name not in header:
                lines.append(f".include {path}")
        lines += [f".include {ROOT / 'spice' / 'wires.sp'}", f".include {ROOT / 'spice' / 'kerfclk.sp'}"]
        return "\n".join(lines)


def options(interpolate=False, reltol=RELTOL):
    # The first operating point needs more Newton steps and a 10 Gohm shunt on every node, because the
    # CML latches leave it singular otherwise.
    # KLU runs the whole top about 8 % faster than Sparse with waveforms equal to 1e-10 V; no bench runs .noise
    return (f".options method=trap reltol={reltol} itl1=1000 gminsteps=50 rshunt=1e10 klu"
            + (" interp" if interpolate else ""))


def control(waves, stop, step=MAX_STEP, osdi=(), interpolate=False, reltol=RELTOL, start=0.0):
    names = " ".join(waves)
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    output = step if not interpolate else 20e-12
    return f"""
{options(interpolate, reltol)}
.control
{loads}
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {output} {stop} {start} {step}
wrdata waves.txt {names}
rusage all
quit
.endc
.end
"""


def logic_source(name, node, value, vdd):
    return f"v{name} {node}_drive 0 {value * vdd}\nr{name} {node}_drive {node} 1k\n"


def kicks(nodes):
    """Start-up kicks: a balanced oscillator or divider stays balanced in simulation without noise."""
    lines = []
    for index, (node, charge) in enumerate(nodes):
        lines.append(f"ikick{index} vss {node} pulse(0 {charge / 10e-12} 10p 1p 1p 10p 1)")
    return "\n".join(lines) + "\n"
