"""Compiling and running kerfclk_logic testbenches in Icarus."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
WRAPPER = "kerfclk_logic_cosim.sv"


class SimulationError(RuntimeError):
    pass


def sources(rtl=RTL):
    """Every RTL file of the logic but the d_cosim wrapper."""
    found = sorted(path for path in Path(rtl).glob("*.sv") if path.name != WRAPPER)
    if not any(path.name == "kerfclk_logic.sv" for path in found):
        raise SimulationError(f"no kerfclk_logic.sv in {rtl}")
    return found


def compile_bench(testbench, output, rtl=RTL):
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on the path")
    command = ["iverilog", "-g2012", "-o", str(output), str(testbench)]
    command += [str(path) for path in sources(rtl)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return output


def run(compiled, *plusargs, timeout=600):
    if shutil.which("vvp") is None:
        raise SimulationError("vvp is not on the path")
    done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True,
                          text=True, timeout=timeout)
    if done.returncode != 0:
        raise SimulationError(f"vvp failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    if "done" not in done.stdout.split("\n"):
        raise SimulationError(f"the run did not finish:\n{done.stdout}{done.stderr}")
    return done.stdout
