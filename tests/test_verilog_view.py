import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPICE = ROOT / "design/cocgain.spice"
SUPPLY = ["vdd", "vss"]
POWER_PINS = ["-DUSE_POWER_PINS"]
DEFINES = pytest.mark.parametrize("defines", [[], POWER_PINS], ids=["bare", "power_pins"])

spec = importlib.util.spec_from_file_location("family", ROOT / "design" / "family.py")
family = importlib.util.module_from_spec(spec)
spec.loader.exec_module(family)
NAMES = list(family.MACROS)
MACROS = pytest.mark.parametrize("name", NAMES)


def views(name):
    """The macro's Verilog view, its LEF and its LVS netlist."""
    return ROOT / f"verilog/{name}.v", ROOT / f"build/lef/{name}.lef", ROOT / f"design/{name}.spice"


class ToolError(Exception):
    pass


class ReadError(Exception):
    pass


class PortError(Exception):
    pass


# TOOLS
def run_tool(command):
    if shutil.which(command[0]) is None:
        raise ToolError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or output:
        printed = f" and printed:\n{output}" if output else ""
        raise ToolError(f"{' '.join(command)} exited with {result.returncode}{printed}")


def yosys_module(path, defines, folder, top="cocgain"):
    # Yosys writes a module's ports to JSON in header order, which the port checks rely on. It also
    # marks every empty module as a blackbox unless told -noblackbox, which would hide a missing attribute.
    json_path = folder / f"{top}.json"
    script = f"read_verilog -sv -noblackbox {' '.join(defines)} {path}; hierarchy -top {top}; write_json {json_path}"
    run_tool(["yosys", "-q", "-p", script])
    modules = json.loads(json_path.read_text())["modules"]
    if top not in modules:
        raise ReadError(f"Yosys found no module {top} in {path}")
    return modules[top]


def verilog_ports(path, defines, folder, top="cocgain"):
    return list(yosys_module(path, defines, folder, top)["ports"])


# LEF AND SPICE READERS
def lef_pins(path, macro="cocgain"):
    """Pins of one macro in file order, as (name, use) pairs with use None when not given."""
    if not path.exists():
        raise ReadError(f"{path} does not exist (make layout writes it)")
    tokens = []
    for line in path.read_text().splitlines():
        tokens += line.split("#", 1)[0].split()
    starts = [index + 2 for index in range(len(tokens) - 1) if tokens[index] == "MACRO" and tokens[index + 1] == macro]
    if not starts:
        raise ReadError(f"{path} has no MACRO {macro}")
    if len(starts) > 1:
        raise ReadError(f"{path} has {len(starts)} MACRO {macro} sections")

    pins = []
    blocks = [("MACRO", macro)]
    position = starts[0]

    def take():
        nonlocal position
        if position >= len(tokens):
            raise ReadError(f"{path} ends inside {' '.join(filter(None, blocks[-1]))}")
        position += 1
        return tokens[position - 1]

    while blocks:
        token = take()
        kind, name = blocks[-1]
        if token == "END":
            if name is not None and take() != name:
                raise ReadError(f"{kind} {name} in {path} is closed by END {tokens[position - 1]}")
            blocks.pop()
        elif kind == "MACRO" and token == "PIN":
            pins.append([take(), None])
            blocks.append(("PIN", pins[-1][0]))
        elif (kind, token) in {("PIN", "PORT"), ("MACRO", "OBS")}:
            blocks.append((token, None))
        else:
            statement = [token]
            while statement[-1] != ";":
                statement.append(take())
            if kind == "PIN" and token == "USE":
                pins[-1][1] = statement[1]
    return [tuple(pin) for pin in pins]


def subckt_ports(path, name):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            found.append(ports)
    if not found:
        raise ReadError(f"{path} has no .subckt {name}")
    if len(found) > 1:
        raise ReadError(f"{path} defines .subckt {name} {len(found)} times")
    return found[0]


# COMPARISON
def compare(found, expected, source, reference):
    if found != expected:
        raise PortError(f"{source} has ports {' '.join(found)}, but {reference} has {' '.join(expected)}")


def bare(ports):
    return [port for port in ports if port not in SUPPLY]


# TOOLS READ THE VIEW CLEANLY
@MACROS
@DEFINES
def test_iverilog_compiles_cleanly(tmp_path, name, defines):
    verilog, _, _ = views(name)
    run_tool(["iverilog", "-Wall", "-g2012", *defines, "-o", str(tmp_path / f"{name}.vvp"), str(verilog)])


@MACROS
@DEFINES
def test_yosys_reads_cleanly(name, defines):
    verilog, _, _ = views(name)
    run_tool(["yosys", "-q", "-p", f"read_verilog -sv {' '.join(defines)} {verilog}; hierarchy -top {name}"])


@MACROS
@DEFINES
def test_module_is_a_blackbox(tmp_path, name, defines):
    verilog, _, _ = views(name)
    attributes = yosys_module(verilog, defines, tmp_path, name)["attributes"]
    assert int(attributes.get("blackbox", "0"), 2) == 1


# PORTS AGAINST THE SUBCIRCUIT AND THE LEF
@MACROS
def test_ports_match_the_subcircuit(tmp_path, name):
    verilog, _, spice = views(name)
    compare(verilog_ports(verilog, POWER_PINS, tmp_path, name), subckt_ports(spice, name), verilog.name, spice.name)


@MACROS
def test_ports_match_the_lef(tmp_path, name):
    verilog, lef, _ = views(name)
    pins = [pin for pin, use in lef_pins(lef, name)]
    compare(verilog_ports(verilog, POWER_PINS, tmp_path, name), pins, verilog.name, lef.name)


@MACROS
def test_bare_ports_leave_out_the_supply(tmp_path, name):
    verilog, _, spice = views(name)
    compare(verilog_ports(verilog, [], tmp_path, name), bare(subckt_ports(spice, name)), verilog.name,
            f"{spice.name} less the supply")


@MACROS
def test_port_directions(tmp_path, name):
    verilog, _, _ = views(name)
    ports = yosys_module(verilog, POWER_PINS, tmp_path, name)["ports"]
    expected = dict.fromkeys(ports, "input") | {"vout": "output", "vdd": "inout", "vss": "inout"}
    assert {port: value["direction"] for port, value in ports.items()} == expected
    assert all(len(value["bits"]) == 1 for value in ports.values())


@MACROS
def test_lef_marks_only_the_supply_as_power(name):
    _, lef, _ = views(name)
    uses = dict(lef_pins(lef, name))
    assert uses["vdd"] == "POWER"
    assert uses["vss"] == "GROUND"
    assert all(use in ("SIGNAL", "ANALOG") for pin, use in uses.items() if pin not in SUPPLY)


# READER CASES
def test_lef_in_order_is_accepted():
    pins = lef_pins(CASES / "lef_in_order.lef")
    compare([name for name, use in pins], subckt_ports(SPICE, "cocgain"), "lef_in_order.lef", SPICE.name)
    assert dict(pins)["vdd"] == "POWER" and dict(pins)["vss"] == "GROUND" and dict(pins)["en"] is None


@pytest.mark.parametrize("case", ["lef_trim_swapped.lef", "lef_no_en.lef"])
def test_lef_with_wrong_pins_is_rejected(case):
    pins = [name for name, use in lef_pins(CASES / case)]
    with pytest.raises(PortError):
        compare(pins, subckt_ports(SPICE, "cocgain"), case, SPICE.name)


def test_lef_without_the_macro_is_rejected():
    with pytest.raises(ReadError, match="no MACRO cocgain"):
        lef_pins(CASES / "lef_other_macro.lef")


def test_truncated_lef_is_rejected():
    with pytest.raises(ReadError, match="ends inside PORT"):
        lef_pins(CASES / "lef_truncated.lef")


def test_missing_lef_is_rejected(tmp_path):
    with pytest.raises(ReadError, match="does not exist"):
        lef_pins(tmp_path / "cocgain.lef")


def test_subckt_reader_joins_continuation_lines():
    assert subckt_ports(CASES / "subckt_continued.spice", "cocgain") == subckt_ports(SPICE, "cocgain")
    assert len(subckt_ports(SPICE, "cocgain")) == 11


def test_missing_subckt_is_rejected():
    with pytest.raises(ReadError, match="no .subckt cocgain_bias"):
        subckt_ports(CASES / "subckt_continued.spice", "cocgain_bias")


@DEFINES
def test_header_order_is_read_over_declaration_order(tmp_path, defines):
    expected = subckt_ports(SPICE, "cocgain")
    found = verilog_ports(CASES / "verilog_non_ansi.v", defines, tmp_path)
    compare(found, expected if defines else bare(expected), "verilog_non_ansi.v", SPICE.name)


def test_verilog_without_a_port_is_rejected(tmp_path):
    found = verilog_ports(CASES / "verilog_no_trim2.v", POWER_PINS, tmp_path)
    with pytest.raises(PortError):
        compare(found, subckt_ports(SPICE, "cocgain"), "verilog_no_trim2.v", SPICE.name)


def test_unguarded_supply_is_rejected(tmp_path):
    found = verilog_ports(CASES / "verilog_unguarded.v", [], tmp_path)
    with pytest.raises(PortError):
        compare(found, bare(subckt_ports(SPICE, "cocgain")), "verilog_unguarded.v", f"{SPICE.name} less the supply")
