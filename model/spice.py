"""ngspice runs for the kerfclk benches."""

import concurrent.futures
import os
import pathlib
import re
import subprocess

# signoff gives every bench run one core, so a bench runs its decks one at a time unless told otherwise
JOBS = max(1, int(os.environ.get("KERFCLK_JOBS", "1")))
FAULT = re.compile(r"\berror\b|fatal|aborted|timestep too small", re.IGNORECASE)

# CPU seconds of every run so far, by run folder
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    target = pathlib.Path(folder) / ".spiceinit"
    if not target.exists():
        target.write_text(kit.read_text() + "\nset num_threads=1\n")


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
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as handle:
        handle.write(f"\nCPU time of this run (s): {cpu:.1f}\n")
    CPU_SECONDS[str(deck)] = cpu
    faults = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAULT.search(line)]
    if code or faults:
        raise SimulationError(f"ngspice failed on {deck} (exit {code}): {'; '.join(faults[:3])}")
    return folder


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: job(), jobs))
