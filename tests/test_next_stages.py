import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NEXT_STAGES = ROOT / "benches" / "next_stages.sp"
ANALOG = ROOT / "analog"

# Each next stage with the file and subcircuit it is taken from
SOURCES = {
    "pump_reference": ("charge_pump.sp", "charge_pump"),
    "summer_input": ("current_summer.sp", "current_summer"),
}
SIZES = ("w", "l", "m", "mult", "nf", "ad", "as", "pd", "ps")
LOADED = {"bias_pump", "bias_vi", "i_vi"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# NETLIST READING

def logical_lines(text):
    """The lines of a netlist with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's name and its element lines."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"a subcircuit inside another or without a name: {line!r}")
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        return text
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def same(first, second):
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9)
    return first == second


def shown(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def element(line):
    """Name, kind (model or value), nodes and sizes of one element line."""
    words = line.split()
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    sizes = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            sizes[key] = number(value)
    if name[0] == "x":
        if len(positional) < 2:
            raise ValueError(f"{name} has no nodes or no model")
        return name, positional[-1], positional[:-1], sizes
    if name[0] in "rcl":
        if len(positional) != 3:
            raise ValueError(f"{name} is not two nodes and a value")
        return name, number(positional[2]), positional[:2], sizes
    raise ValueError(f"{name} is not a subcircuit, resistor, capacitor or inductor")


def drift(stages, analog):
    """Every device of the next stages whose name, model or sizes differ from its source block's."""
    problems = []
    stages_blocks = subcircuits(Path(stages).read_text())
    if not stages_blocks:
        problems.append(f"{stages} holds no subcircuit")
    for stage, lines in stages_blocks.items():
        if stage not in SOURCES:
            problems.append(f"{stage} has no source block")
            continue
        file_name, block = SOURCES[stage]
        source_blocks = subcircuits((Path(analog) / file_name).read_text())
        if block not in source_blocks:
            problems.append(f"{file_name} has no subcircuit {block}")
            continue
        source = {}
        for line in source_blocks[block]:
            if line[0] in "xrcl":
                name, kind, _, sizes = element(line)
                source[name] = (kind, sizes)
        if not lines:
            problems.append(f"{stage} holds no device")
        for line in lines:
            name, kind, _, sizes = element(line)
            if name not in source:
                problems.append(f"{stage}.{name} is not in {block}")
                continue
            source_kind, source_sizes = source[name]
            if not same(kind, source_kind):
                problems.append(f"{stage}.{name} is {shown(kind)}, {block}'s is {shown(source_kind)}")
            for key in SIZES:
                if not same(sizes.get(key), source_sizes.get(key)):
                    problems.append(f"{stage}.{name} has {key} {shown(sizes.get(key))}, "
                                    f"{block}'s has {shown(source_sizes.get(key))}")
    return problems


def resistor_loads(text):
    """The elements that load bias_pump, bias_vi or i_vi through a resistor, outside subcircuits. The deck's
    first line is its title."""
    loads, depth = [], 0
    for line in logical_lines(text.split("\n", 1)[-1]):
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif words[0] == ".control":
            depth += 1
        elif words[0] == ".endc":
            depth -= 1
        elif depth == 0 and line[0] in "rx":
            name, kind, nodes, _ = element(line)
            resistor = name[0] == "r" or str(kind).startswith("sky130_fd_pr__res_")
            if resistor and LOADED & set(nodes):
                loads.append(name)
    return loads


# NEXT STAGES AGAINST THEIR SOURCES

def copy_sources(folder):
    for file_name, _ in SOURCES.values():
        (folder / file_name).write_text((ANALOG / file_name).read_text())


def edit(folder, file_name, device, old, new):
    """Replace old by new on the line of one device in a copied source."""
    path = folder / file_name
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split(" ", 1)[0] == device)
    assert lines[index].count(old) == 1
    lines[index] = lines[index].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def test_next_stages_match_their_source_blocks():
    blocks = subcircuits(NEXT_STAGES.read_text())
    assert set(blocks) == set(SOURCES)
    assert len(blocks["pump_reference"]) == 3
    assert len(blocks["summer_input"]) == 14
    assert drift(NEXT_STAGES, ANALOG) == []


def test_other_nodes_in_the_source_pass(tmp_path):
    copy_sources(tmp_path)
    edit(tmp_path, "current_summer.sp", "XMPE", "k_cascode k_cascode vdd vdd", "k_bias k_bias vdd vdd")
    assert drift(NEXT_STAGES, tmp_path) == []


@pytest.mark.parametrize("file_name, device, old, new, expected", [
    ("charge_pump.sp", "XMref_diode", "w=10", "w=20", "xmref_diode has w 10, charge_pump's has 20"),
    ("charge_pump.sp", "XMref_diode", "nf=5", "nf=4", "xmref_diode has nf 5, charge_pump's has 4"),
    ("charge_pump.sp", "XMref_off", "pfet_01v8 ", "pfet_01v8_lvt ", "xmref_off is sky130_fd_pr__pfet_01v8,"),
    ("charge_pump.sp", "Cw_bias_pump", "15f", "30f", "cw_bias_pump is 1.5e-14, charge_pump's is 3e-14"),
    ("current_summer.sp", "XMPK", "m=10", "m=5", "xmpk has m 10, current_summer's has 5"),
    ("current_summer.sp", "XMSD", " mult=8", "", "xmsd has mult 8, current_summer's has None"),
    ("current_summer.sp", "XMCI", "pd=32.58", "pd=16.29", "xmci has pd 32.58, current_summer's has 16.29"),
])
def test_a_device_changed_in_its_source_fails(tmp_path, file_name, device, old, new, expected):
    copy_sources(tmp_path)
    edit(tmp_path, file_name, device, old, new)
    problems = drift(NEXT_STAGES, tmp_path)
    assert len(problems) == 1
    assert expected in problems[0]


def test_a_size_added_in_the_source_fails(tmp_path):
    copy_sources(tmp_path)
    edit(tmp_path, "current_summer.sp", "XMPE", "l=1.25", "l=1.25 m=2")
    assert drift(NEXT_STAGES, tmp_path) == ["summer_input.xmpe has m None, current_summer's has 2"]


def test_a_device_missing_in_its_source_fails(tmp_path):
    copy_sources(tmp_path)
    edit(tmp_path, "current_summer.sp", "XMDM", "XMDM", "XMDUMMY")
    assert drift(NEXT_STAGES, tmp_path) == ["summer_input.xmdm is not in current_summer"]


def test_a_device_in_another_block_of_the_source_file_fails(tmp_path):
    copy_sources(tmp_path)
    path = tmp_path / "current_summer.sp"
    lines = path.read_text().splitlines()
    moved = next(line for line in lines if line.startswith("XMNC "))
    lines.remove(moved)
    path.write_text("\n".join(lines) + f"\n.subckt spare a vdd vss\n{moved}\n.ends\n")
    assert drift(NEXT_STAGES, tmp_path) == ["summer_input.xmnc is not in current_summer"]


def test_a_missing_source_file_or_block_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "charge_pump.sp").unlink()
    with pytest.raises(FileNotFoundError):
        drift(NEXT_STAGES, tmp_path)
    (tmp_path / "charge_pump.sp").write_text(".subckt pump a b\n.ends\n")
    assert drift(NEXT_STAGES, tmp_path) == ["charge_pump.sp has no subcircuit charge_pump"]


def test_a_stage_without_source_or_devices_fails(tmp_path):
    stages = tmp_path / "next_stages.sp"
    stages.write_text(NEXT_STAGES.read_text() + "\n.subckt divider_input clk vdd vss\n.ends\n")
    assert drift(stages, ANALOG) == ["divider_input has no source block"]
    stages.write_text(".subckt summer_input i_vi vdd vss\n.ends\n")
    assert drift(stages, ANALOG) == ["summer_input holds no device"]
    stages.write_text("* nothing\n")
    assert drift(stages, ANALOG) == [f"{stages} holds no subcircuit"]


@pytest.mark.parametrize("text", [
    ".subckt summer_input i_vi vdd vss\nXMPI\n.ends\n",
    ".subckt summer_input i_vi vdd vss\nVprobe i_vi vdd 0\n.ends\n",
    ".subckt summer_input i_vi vdd vss\nXMPI top_i i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2\n",
])
def test_a_garbled_next_stage_fails(tmp_path, text):
    stages = tmp_path / "next_stages.sp"
    stages.write_text(text)
    with pytest.raises(ValueError):
        drift(stages, ANALOG)


def test_a_device_without_its_model_fails(tmp_path):
    stages = tmp_path / "next_stages.sp"
    stages.write_text(".subckt summer_input i_vi vdd vss\nXMPE k_cascode k_cascode vdd vdd w=4 l=1.25\n.ends\n")
    assert "summer_input.xmpe is vdd, current_summer's is sky130_fd_pr__pfet_01v8_lvt" in drift(stages, ANALOG)


def test_continuations_and_comments_are_read():
    text = (".SUBCKT stage a vdd vss\n* a comment\nXM1 a a vdd vdd\n+ sky130_fd_pr__pfet_01v8 w=1 ; the diode\n"
            "+ l=0.15 m=2\n.ENDS\n")
    assert subcircuits(text) == {"stage": ["xm1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2"]}
    assert element(subcircuits(text)["stage"][0]) == (
        "xm1", "sky130_fd_pr__pfet_01v8", ["a", "a", "vdd", "vdd"], {"w": 1.0, "l": 0.15, "m": 2.0})


def test_numbers_with_scale_factors():
    assert number("15f") == pytest.approx(15e-15)
    assert number("50k") == pytest.approx(50e3)
    assert number("1meg") == pytest.approx(1e6)
    assert number("2.9") == pytest.approx(2.9)
    assert same(number("5u"), number("5e-6"))
    assert not same(number("5u"), number("5n"))
    assert number("{wide}") == "{wide}"


# RESISTOR LOADS IN THE DECKS

@pytest.mark.parametrize("line", [
    "Rpump_load vdd bias_pump 50k",
    "RVI_LOAD VDD I_VI 20K",
    "Rvi_load vdd\n+ bias_vi 50k",
    "XRload i_vi vdd 0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
])
def test_a_resistor_load_is_found(line):
    assert len(resistor_loads(f"title\nVdd vdd 0 1.8\n{line}\n.end\n")) == 1


@pytest.mark.parametrize("line", [
    "Rforce force vctrl 1",
    "Xpump_reference bias_pump enable vdd 0 pump_reference",
    "Xsummer_input i_vi vdd 0 summer_input",
    "Vvi_probe i_vi i_vi_t 0",
    "* Rpump_load vdd bias_pump 50k",
    "Xmirror i_vi vdd 0 sky130_fd_pr__pfet_01v8 w=1 l=1",
    ".subckt spare i_vi vdd\nRload i_vi vdd 1k\n.ends",
    ".control\nalter rvi_load = 1k\n.endc",
])
def test_other_elements_are_not_resistor_loads(line):
    assert resistor_loads(f"title\nVdd vdd 0 1.8\n{line}\n.end\n") == []


def test_no_deck_loads_a_bias_or_vi_node_through_a_resistor():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert len(decks) > 10
    found = {deck.name: resistor_loads(deck.read_text()) for deck in decks}
    assert {name: loads for name, loads in found.items() if loads} == {}
