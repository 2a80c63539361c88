import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import netlist_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load():
    netlist = json.loads((CASES / "tiny_netlist.json").read_text())
    ports = netlist_spice.read_cell_ports((CASES / "tiny_cells.spice").read_text())
    return netlist, ports


def test_pins_follow_the_cell_library_order():
    netlist, ports = load()
    lines = netlist_spice.convert(netlist, ports, "tiny").splitlines()
    assert lines[0] == ".subckt tiny d_1 d_0 clk q vddd vss"
    assert "xabc_1 n6 d_0 d_1 vddd vss sg13g2_nand2_1" in lines
    assert "xu_flop q clk n6 d_1 vddd vss sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends tiny"


def test_bus_order_follows_upto():
    netlist, ports = load()
    netlist["modules"]["tiny"]["ports"]["d"]["upto"] = 1
    first = netlist_spice.convert(netlist, ports, "tiny").splitlines()[0]
    assert first.startswith(".subckt tiny d_0 d_1 ")


def test_unknown_cell_fails():
    netlist, ports = load()
    netlist["modules"]["tiny"]["cells"]["$abc$1"]["type"] = "sg13g2_nand9_1"
    with pytest.raises(netlist_spice.NetlistError, match="not in the cell library"):
        netlist_spice.convert(netlist, ports, "tiny")


def test_unconnected_pin_fails():
    netlist, ports = load()
    del netlist["modules"]["tiny"]["cells"]["u_flop"]["connections"]["RESET_B"]
    with pytest.raises(netlist_spice.NetlistError, match="unconnected"):
        netlist_spice.convert(netlist, ports, "tiny")


def test_constant_on_a_pin_fails():
    netlist, ports = load()
    netlist["modules"]["tiny"]["cells"]["$abc$1"]["connections"]["B"] = ["1"]
    with pytest.raises(netlist_spice.NetlistError, match="tie cell"):
        netlist_spice.convert(netlist, ports, "tiny")


def test_port_aliasing_another_port_fails():
    netlist, ports = load()
    aliased = copy.deepcopy(netlist)
    aliased["modules"]["tiny"]["ports"]["q"]["bits"] = [4]
    with pytest.raises(netlist_spice.NetlistError, match="same net"):
        netlist_spice.convert(aliased, ports, "tiny")


def test_missing_module_fails():
    netlist, ports = load()
    with pytest.raises(netlist_spice.NetlistError, match="not in the netlist"):
        netlist_spice.convert(netlist, ports, "other")


def test_library_without_subcircuits_fails():
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.read_cell_ports("* nothing here\n")


def test_garbled_json_fails_from_the_command_line(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": {"tiny": ')
    out = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "netlist_spice.py"), str(bad),
         str(CASES / "tiny_cells.spice"), "tiny", str(out)],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert not out.exists()
