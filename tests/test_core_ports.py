import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def joined(text):
    """The netlist's lines with their + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def nodes_of(line):
    return [word for word in line.split()[1:] if "=" not in word]


def core_ports():
    header = next(line for line in joined((ROOT / "circuits" / "pll_core.sp").read_text())
                  if line.lower().startswith(".subckt pll_core "))
    return header.split()[2:][:len(nodes_of(header)) - 1]


def instance_of(text, cell):
    """The node list of the one instance of cell in the netlist."""
    found = [nodes_of(line)[:-1] for line in joined(text)
             if line.lower().startswith("x") and nodes_of(line)[-1] == cell]
    assert len(found) == 1, f"{len(found)} instances of {cell}"
    return found[0]


# DIV8 PORT

def test_div8_leaves_the_core_from_the_divide_by_8_on_ph0():
    core = (ROOT / "circuits" / "pll_core.sp").read_text()
    ports = core_ports()
    vdd, vss, clock, output = instance_of(core, "div8")
    assert (vdd, vss, clock) == ("vdd", "vss", "ph0")
    assert output == "div8"
    assert "div8" in ports


def test_the_divide_by_8_output_is_the_only_div8_port():
    ports = core_ports()
    assert ports.count("div8") == 1
    assert len(ports) == len(set(ports))


# BENCHES ON THE CORE

WIRE_F = 0.15e-15


def logic_load(body):
    """Capacitors on div8 outside any subcircuit, in farads, other than a wire's."""
    found, depth = [], 0
    for line in joined(body):
        words = line.split()
        depth += {".subckt": 1, ".ends": -1}.get(words[0].lower(), 0)
        if depth == 0 and words[0].lower().startswith("c") and sorted(words[1:3]) in (["0", "div8"], ["div8", "vss"]):
            found.append(float(re.sub(r"f$", "e-15", words[3])))
    return [value for value in found if value != WIRE_F]


def core_instance(body):
    line = next(line for line in joined(body) if re.match(r"xcore\s", line))
    return nodes_of(line)[:-1]


def test_loop_and_power_decks_carry_every_core_port_and_load_div8(tmp_path):
    loop = bench_module("loop")
    power = bench_module("power")
    decks = [loop.core("", 16), power.deck(tmp_path / "split", 3, 648)("", False),
             power.deck(tmp_path / "whole", 3, 648, split=False)("", False)]
    ports = core_ports()
    for body in decks:
        nodes = core_instance(body)
        assert len(nodes) >= len(ports)
        assert nodes[ports.index("div8")] == "div8"
        assert logic_load(body) == [loop.LOGIC_INPUT_F]


def test_fit_core_loads_div8_as_the_whole_core_does():
    loop = bench_module("loop")
    text = loop.fit_core("", 16)
    assert instance_of(text, "div8")[2:] == ["ph0", "div8"]
    fit = text[text.index(".subckt fit_core"):]
    body = fit[fit.index("\n") + 1:fit.index(".ends")]
    assert logic_load(body) == [loop.LOGIC_INPUT_F]
