import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py"
spec = importlib.util.spec_from_file_location("merge_parallel", SCRIPT)
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

NETLIST = """* test
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.5 ps=3.0 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=0.5 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.5 ps=3.0 w=2 l=0.15
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X4 a b sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X6 b a sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
C0 a vss 1e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return {key: float(value) for key, value in (field.split("=") for field in fields if "=" in field)}


def test_parallel_fingers_merge_with_their_junctions_at_each_net():
    text, read, written, dropped = merge_parallel.merge(NETLIST)
    assert (read, written, dropped) == (7, 4, 1)
    pair = [fields for fields in devices(text) if fields[5] == "sky130_fd_pr__nfet_01v8" and "w=1" in fields]
    assert len(pair) == 1
    fields = pair[0]
    assert fields[1:5] == ["a", "g", "b", "vss"]
    values = parameters(fields)
    # net a carries 0.2 and 0.1 um2 of junction, net b 0.5 and 0.3, shared over two copies
    assert values["ad"] == pytest.approx(0.15)
    assert values["as"] == pytest.approx(0.4)
    assert values["pd"] == pytest.approx(0.75)
    assert values["ps"] == pytest.approx(2.5)
    assert values["m"] == 2 and values["mult"] == 2


def test_other_sizes_and_orientations_stay_apart():
    text, _, _, _ = merge_parallel.merge(NETLIST)
    wide = [fields for fields in devices(text) if "w=2" in fields]
    assert len(wide) == 1 and "m" not in parameters(wide[0])
    capacitors = [fields for fields in devices(text) if fields[3] == "sky130_fd_pr__cap_mim_m3_1"]
    counts = sorted(parameters(fields).get("m", 1) for fields in capacitors)
    assert counts == [1, 2]
    assert "C0 a vss 1e-15" in text and ".ends" in text


def test_shorted_dummy_is_left_out():
    text, _, _, _ = merge_parallel.merge(NETLIST)
    assert not [fields for fields in devices(text) if fields[1] == fields[2] == fields[3] == fields[4]]


def test_garbled_device_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=abc l=0.15\n")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_parallel.main([str(empty), str(tmp_path / "out.spice")])
