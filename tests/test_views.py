import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL_DECK = os.path.join(ROOT, "spice", "zcd_channel.spice")
SYMBOL_CASE = os.path.join(ROOT, "tests", "cases", "zcd_channel_symbol.sch")
VIEWS = os.path.join(ROOT, "views")
MODEL = os.path.join(VIEWS, "zcd_channel.sv")
DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name} line")


def instance_nets(text, instance):
    """(nets, symbol) of an instance line, or None when the netlist has no such line."""
    for line in logical_lines(text):
        words = line.split()
        if words and words[0] == instance:
            return words[1:-1], words[-1]
    return None


def order_mismatches(ports, nets):
    """One message for each place where nets differ from the ports' order; empty when they agree."""
    problems = []
    if len(nets) != len(ports):
        problems.append(f"{len(nets)} nets for {len(ports)} ports")
    for position, (port, net) in enumerate(zip(ports, nets), start=1):
        if net != port:
            problems.append(f"position {position}: net {net} where port {port} belongs")
    return problems


def channel_ports():
    with open(CHANNEL_DECK) as deck:
        return subcircuit_ports(deck.read(), "zcd_channel")


# XSCHEM NETLIST
# xschem exits with 10 because the symbol has no schematic beside it, so the netlist is
# judged and the exit code is only reported. Some runs exit 1 with no netlist where HOME has
# no .xschem folder, so each run gets a fresh HOME with one.
def netlist_symbol_case(folder):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()
    tcl = f'set undo_type memory; set XSCHEM_LIBRARY_PATH "{VIEWS}:$XSCHEM_SHAREDIR/xschem_library"'
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", "/dev/null", "--tcl", tcl,
         "-o", str(output), SYMBOL_CASE],
        cwd=folder, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=300)
    netlist = output / "zcd_channel_symbol.spice"
    if not netlist.is_file():
        pytest.fail(f"xschem wrote no netlist (exit {run.returncode}): {run.stdout[-1000:]} {run.stderr[-1000:]}")
    return netlist.read_text(), run.returncode


def test_symbol_nets_follow_the_subcircuit(tmp_path):
    ports = channel_ports()
    text, code = netlist_symbol_case(tmp_path)
    found = instance_nets(text, "x1")
    assert found is not None, f"no instance line for x1 (xschem exit {code}):\n{text}"
    nets, symbol = found
    assert symbol == "zcd_channel"
    assert order_mismatches(ports, nets) == []


def test_order_check_reports_a_swap():
    ports = channel_ports()
    swapped = list(ports)
    swapped[0], swapped[1] = swapped[1], swapped[0]
    problems = order_mismatches(ports, swapped)
    assert len(problems) == 2
    assert problems[0].startswith("position 1:") and problems[1].startswith("position 2:")
    assert order_mismatches(ports, ports[:-1])


def test_ports_are_read_from_the_deck():
    deck = ".subckt other a b\n.ends\n.subckt zcd_channel p q\n+ r s w=1\n.ends\n"
    assert subcircuit_ports(deck, "zcd_channel") == ["p", "q", "r", "s"]
    assert len(channel_ports()) == len(set(channel_ports())) > 0


# MODEL AND DATASHEET ORDER
def test_model_ports_follow_the_subcircuit():
    with open(MODEL) as source:
        text = source.read()
    header = text[text.index("module zcd_channel"):text.index(");")]
    names = re.findall(r"^\s*(?:input|output)\s+(?:real|logic)\s+(\w+)", header, re.MULTILINE)
    assert order_mismatches(channel_ports(), names) == []


def test_datasheet_pins_follow_the_subcircuit():
    with open(DATASHEET) as sheet:
        text = sheet.read()
    section = text[text.index("## Pins"):]
    section = section[:section.index("\n## ", 1)]
    names = [row.split("|")[1].strip().lower() for row in section.splitlines()
             if row.startswith("|") and not row.startswith("|---")][1:]
    assert order_mismatches(channel_ports(), names) == []


# MODEL TESTBENCH
def test_model_bench_passes():
    run = subprocess.run(["make", "--no-print-directory", "model-bench"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    report = run.stdout + run.stderr
    assert run.returncode == 0, report[-3000:]
    checks = re.findall(r"^checks = (\d+)$", run.stdout, re.MULTILINE)
    failures = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert len(checks) == 1 and len(failures) == 1, report[-3000:]
    assert int(checks[0]) > 0
    assert int(failures[0]) == 0, report[-3000:]
