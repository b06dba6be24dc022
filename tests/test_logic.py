"""kerfclk_logic: reset, d_cosim, synthesis and the behavioural loop cases."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_check  # noqa: E402
import logic_reset  # noqa: E402
from logic_sim import RTL, SimulationError, sources  # noqa: E402

COSIM_DECK = Path(__file__).resolve().parent / "cases" / "logic_cosim.cir"

# Yosys lines that contain "warning" and are not warnings about the design
ALLOWED_WARNINGS = [
    # slang's summary line, which reports zero warnings
    re.compile(r"^Build succeeded: 0 errors, 0 warnings$"),
    # ABC is handed only the combinational part of the module, which it always remarks on
    re.compile(r"^ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.$"),
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path")
    return path


# reset

def test_reset_leaves_no_output_unknown():
    assert logic_reset.unknown_bits() == 0


def test_reset_count_sees_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text()
    assert text.count("            b <= 4'b1000;\n") == 1
    text = text.replace("            b <= 4'b1000;\n", "", 1)
    sequencer.write_text("// deliberate test bug: b has no reset value\n" + text)
    # b itself and the upper half of the band register, in reset and after release
    assert logic_reset.unknown_bits(rtl) == 16


def lines(rdata_bits="00000000", outputs="1000 011 0 0 1 0 0 1"):
    text = []
    for phase in logic_reset.PHASES:
        text.append(f"check {phase} outputs {outputs}")
        text += [f"check {phase} rdata {i} {rdata_bits}" for i in range(16)]
    return "\n".join(text + ["done"])


def test_count_of_unknown_bits_is_exact():
    assert logic_reset.count_unknown(lines()) == 0
    assert logic_reset.count_unknown(lines(rdata_bits="0000x00z")) == 64
    assert logic_reset.count_unknown(lines(outputs="x000 01z 0 0 1 0 x 1")) == 6


def test_a_missing_or_garbled_check_fails():
    whole = lines().splitlines()
    with pytest.raises(SimulationError, match="missing"):
        logic_reset.count_unknown("\n".join(whole[:-2]))
    with pytest.raises(SimulationError, match="unreadable"):
        logic_reset.count_unknown(lines(rdata_bits="0000q000"))
    with pytest.raises(SimulationError, match="repeated"):
        logic_reset.count_unknown("\n".join(whole + whole[:1]))
    with pytest.raises(SimulationError, match="missing"):
        logic_reset.count_unknown("")


def test_a_design_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    (rtl / "registers.sv").write_text("// deliberate test bug: unfinished module\nmodule registers (\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        logic_reset.unknown_bits(rtl)
    with pytest.raises(SimulationError, match="no kerfclk_logic.sv"):
        sources(tmp_path)


# d_cosim

@pytest.mark.ngspice
def test_cosim_wrapper_runs_in_ngspice(tmp_path):
    iverilog = tool("iverilog")
    ngspice = tool("ngspice")
    files = [str(RTL / "kerfclk_logic_cosim.sv")] + [str(path) for path in sources()]
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "kerfclk_logic_cosim"), *files],
                   check=True)
    shutil.copy(COSIM_DECK, tmp_path / "logic_cosim.cir")
    done = subprocess.run([ngspice, "-b", "logic_cosim.cir"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M))
    # reset releases on the second clk62 edge after 100 ns, and en follows one edge later
    assert 144e-9 < float(figures["en_rise"]) < 146e-9
    assert figures["clr_fall"] == figures["en_rise"]
    assert float(figures["pre_start"]) == pytest.approx(1.2)


# synthesis

def test_synthesis_maps_to_the_kit_cells_without_warnings():
    tool("yosys")
    done = subprocess.run(["make", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    log = (ROOT / "build" / "synth" / "yosys.log").read_text()
    warnings = [line for line in log.splitlines() if "warning" in line.lower()
                and not any(pattern.match(line) for pattern in ALLOWED_WARNINGS)]
    assert not warnings, "\n".join(warnings)
    cells = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", log, re.M)
    assert cells and int(cells[-1]) > 100
    assert "sg13g2_dfrbpq_1" in log
    assert not re.search(r"\$_(DFF|DLATCH|SR)\w*_", log.split("Printing statistics")[-1])
    print(f"kerfclk_logic: {cells[-1]} cells")


# behavioural loop

def lock_bit_rises(case):
    changes, final, stopped = logic_check.check(case, 100.0)
    return logic_check.first_lock_us(changes), final, stopped


def test_cold_start_locks_near_35_us_on_the_middle_code():
    lock_us, final, _ = lock_bit_rises("cold")
    assert 33.0 < lock_us < 38.0
    assert final["status"] == 0x01
    assert final["edges"] == 0x80 | (5 << 4) | 2
    assert (final["code"] >> 4) & 7 == 3
    assert final["map"] == 0x3C


def test_the_nearer_of_the_last_two_codes_is_kept():
    lock_us, final, _ = lock_bit_rises("nearer")
    # codes 7 and 8 sit 66 MHz above and 16 MHz below 8.0 GHz
    assert final["band"] >> 4 == 8
    assert final["status"] == 0x01


def test_a_band_that_never_captures_moves_to_its_neighbour():
    lock_us, final, _ = lock_bit_rises("retry")
    assert final["band"] >> 4 == 9
    assert final["status"] == 0x01
    # wide and the other band tried, in state 6, with a window running or not
    assert final["state"] & 0xef == 0x40 | 0x20 | 6
    assert 50.0 < lock_us < 56.0


def test_no_locking_code_raises_cal_err():
    lock_us, final, _ = lock_bit_rises("nolock")
    assert lock_us is None
    assert final["status"] == 0x04
    assert final["map"] == 0


def test_free_running_codes_near_4_ghz_fail_the_neighbour():
    lock_us, final, _ = lock_bit_rises("weak")
    assert lock_us is None
    assert final["status"] & 0x05 == 0x04


def test_31st_harmonic_sets_the_harmonic_error():
    _, final, _ = lock_bit_rises("h31")
    assert final["status"] & 0x13 == 0x12


def test_divide_by_three_sets_the_division_error_alone():
    _, final, _ = lock_bit_rises("div3")
    assert final["status"] & 0x33 == 0x22


def test_slip_with_both_taps_in_range_drops_lock():
    _, final, _ = lock_bit_rises("rail")
    assert final["status"] == 0x03


def test_stopped_reference_reads_lock_low():
    _, final, stopped = lock_bit_rises("refstop")
    assert stopped == 0x42
    assert final["status"] == 0x43


def test_an_unknown_case_or_no_final_line_fails():
    with pytest.raises(SimulationError):
        logic_check.check("nonsense")
    with pytest.raises(SimulationError, match="no final"):
        logic_check.read("status 0x01 at 1.0 us state 6 b 8 k 3\n")
