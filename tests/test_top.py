"""Reading the top level and cell netlists."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import top  # noqa: E402
from spice import BenchError  # noqa: E402

SMALL = Path(__file__).resolve().parent / "cases" / "top_small.sp"


def test_instances_join_continuations_and_skip_comments():
    ports, found = top.instances(SMALL, "small")
    assert ports == ["vdd", "vss", "in", "out", "en"]
    assert [instance.name for instance in found] == ["xbuf", "xload", "xinv"]
    assert found[0].nets == ["vdd", "vss", "in", "mid", "en"]
    assert found[0].cell == "buf"


def test_line_renames_only_the_named_nets():
    _, found = top.instances(SMALL, "small")
    assert top.line(found[0], {"vdd": "vdd_xbuf"}) == "xbuf vdd_xbuf vss in mid en buf"


def test_a_device_in_the_top_level_is_refused(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text(".subckt t a b\nr1 a b 1k\n.ends t\n")
    with pytest.raises(BenchError, match="not a subcircuit instance"):
        top.instances(netlist, "t")


def test_a_missing_or_unfinished_subcircuit_is_refused(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text(".subckt t a b\nx1 a b c\n")
    with pytest.raises(BenchError, match="no whole subcircuit t"):
        top.subcircuit(netlist, "t")
    with pytest.raises(BenchError, match="no whole subcircuit u"):
        top.subcircuit(SMALL, "u")


def test_inner_and_capacitor_nodes_leave_out_the_ports():
    assert top.inner_nodes(SMALL, "buf") == ["hold"]
    assert top.capacitor_nodes(SMALL, "buf") == ["hold"]


def test_the_real_top_level_reads():
    ports, found = top.instances()
    assert "refin" in ports and "vdd" in ports
    assert any(instance.cell == "vco" for instance in found)


def test_saved_all_drops_the_second_time_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time a time b\n0 1 0 2\n1e-9 3 1e-9 4\n")
    with pytest.raises(measure.MeasureError, match="repeats"):
        measure.read_wrdata(path)
    waves = measure.read_wrdata(path, saved_all=True)
    assert sorted(waves) == ["a", "b", "time"]
    assert list(waves["b"]) == [2, 4]


def test_saved_all_refuses_a_time_copy_that_differs(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time a time\n0 1 0\n1e-9 3 2e-9\n")
    with pytest.raises(measure.MeasureError, match="differs"):
        measure.read_wrdata(path, saved_all=True)


def test_the_injection_dummy_copies_onto_inj():
    import oscillator

    _, found = top.instances()
    dummy = [instance for instance in found if instance.name in top.dummy_names()]
    gates = oscillator.injection_gates()
    assert len(dummy) == len(gates) == 1
    words = gates[0].split()
    assert words[0].startswith("xinjgate")
    assert words[1:] == [("inj" if net == "injd" else net) for net in dummy[0].nets] + [top.DUMMY]
    assert "inj" in words and "injd" not in words


def test_the_dummy_is_found_by_its_cell_not_its_name(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text(".subckt t a b\nxload a b injection_dummy\nxinjdumc a b cap_cmim w=1u l=1u\n.ends t\n")
    assert top.dummy_names(netlist, "t") == ("xload",)


def test_a_dummy_off_injd_is_refused(monkeypatch):
    import oscillator

    moved = top.Instance("xinjdummy", ["vdd", "vss", "vbn", "inj"], top.DUMMY, [])
    monkeypatch.setattr(top, "instances", lambda *args: (["vss"], [moved]))
    with pytest.raises(BenchError, match="not on injd"):
        oscillator.injection_gates()


def test_the_ilfd_bench_loads_injd_with_the_dummy():
    import ilfd

    _, dummies = ilfd.top_loads()
    assert [line.split()[-1] for line in dummies] == [top.DUMMY]
    assert "injd" in dummies[0].split()


def test_a_top_level_without_a_dummy_is_refused():
    with pytest.raises(BenchError, match="no injection dummy"):
        top.dummy_names(SMALL, "small")


def test_every_top_level_instance_has_a_role_in_the_sampling_runs():
    import sampling

    _, found = top.instances()
    assert not {instance.cell for instance in found} - set(sampling.ROLE)


def test_an_instance_without_a_role_stops_the_sampling_runs(monkeypatch):
    import sampling

    monkeypatch.delitem(sampling.ROLE, "injection_dummy")
    with pytest.raises(BenchError, match="no role"):
        sampling.blocks(False)
