import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import spice_netlist

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "spice_netlist.py"
KIT = CASES / "kit_cells.sp"


def write(tmp_path, case, *options, cells=KIT):
    """Run the netlister on a case; return (exit status, output text or None, stderr)."""
    output = tmp_path / "out" / "netlist.sp"
    argv = [str(case), str(output), *options]
    if cells:
        argv += ["--cells", str(cells)]
    result = subprocess.run([sys.executable, str(SCRIPT), *argv], capture_output=True, text=True)
    return result.returncode, output.read_text() if output.exists() else None, result.stderr


def parse(text):
    """(subcircuit name, ports, {instance: (nodes, cell)}, header comment) of one written subcircuit."""
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[1].startswith(".subckt ") and lines[-1].startswith(".ends ")
    _, name, *ports = lines[1].split()
    assert lines[-1].split() == [".ends", name]
    instances = {}
    for line in lines[2:-1]:
        label, *nodes, cell = line.split()
        assert label not in instances
        instances[label] = (nodes, cell)
    return name, ports, instances, lines[0]


def variant(tmp_path, case, change):
    """A copy of a case with change(design) applied."""
    design = json.loads((CASES / case).read_text())
    change(design)
    path = tmp_path / f"variant_{case}"
    path.write_text(json.dumps(design))
    return path


# Kit cells
def test_kit_cells():
    cells = spice_netlist.read_kit_cells(KIT)
    assert cells == {
        "sg13g2_inv_1": (["Y", "A", "VDD", "VSS"], 2),
        "sg13g2_nand2_1": (["Y", "A", "B", "VDD", "VSS"], 4),
        "sg13g2_dfrbpq_1": (["Q", "CLK", "D", "RESET_B", "VDD", "VSS"], 6),
        "sg13g2_tiehi": (["L_HI", "VDD", "VSS"], 2),
        "sg13g2_tielo": (["L_LO", "VDD", "VSS"], 2),
    }


def test_kit_without_subcircuits_fails(tmp_path):
    status, text, error = write(tmp_path, CASES / "pipe.json", cells=CASES / "no_cells.sp")
    assert status != 0 and text is None
    assert "no .subckt" in error


def test_missing_kit_file_fails(tmp_path):
    status, text, _ = write(tmp_path, CASES / "pipe.json", cells=tmp_path / "absent.sp")
    assert status != 0 and text is None


# Pin order and supplies
def test_inverter_and_flop(tmp_path):
    status, text, _ = write(tmp_path, CASES / "pipe.json")
    assert status == 0
    name, ports, instances, comment = parse(text)
    assert name == "pipe"
    assert ports == ["CLK", "D", "Q", "VDD", "VSS"]
    assert instances["Xstage_flop"] == (["stage", "CLK", "D", "tie_hi", "VDD", "VSS"], "sg13g2_dfrbpq_1")
    assert instances["Xoutput_inverter"][1] == "sg13g2_inv_1"
    inner = instances["Xoutput_inverter"][0][1]
    assert instances["Xoutput_inverter"][0] == ["Q", inner, "VDD", "VSS"]
    hidden = [nodes for label, (nodes, cell) in instances.items() if label not in ("Xstage_flop", "Xoutput_inverter") and cell == "sg13g2_inv_1"]
    assert hidden == [[inner, "stage", "VDD", "VSS"]]
    assert inner not in ("stage", "Q", "CLK", "D", "tie_hi")
    assert [nodes for nodes, cell in instances.values() if cell == "sg13g2_tiehi"] == [["tie_hi", "VDD", "VSS"]]
    assert len(instances) == 4
    assert comment == "* pipe: 4 kit cells, 12 transistors"


def test_bus_ports_in_given_order(tmp_path):
    status, text, _ = write(tmp_path, CASES / "bus.json", "--ports", "Y N B A")
    assert status == 0
    _, ports, instances, _ = parse(text)
    assert ports == ["Y0", "Y1", "Y2", "Y3", "N", "B1", "B0", "A1", "A2", "A3", "A4", "VDD", "VSS"]
    inverters = sorted(nodes for nodes, cell in instances.values() if cell == "sg13g2_inv_1")
    assert inverters == [[f"Y{bit}", f"A{bit + 1}", "VDD", "VSS"] for bit in range(4)]
    assert instances["Xgate"] == (["N", "B1", "B0", "VDD", "VSS"], "sg13g2_nand2_1")


def test_bus_ports_default_order(tmp_path):
    status, text, _ = write(tmp_path, CASES / "bus.json")
    assert status == 0
    assert parse(text)[1] == ["A1", "A2", "A3", "A4", "B1", "B0", "Y0", "Y1", "Y2", "Y3", "N", "VDD", "VSS"]


def test_ports_with_commas(tmp_path):
    status, text, _ = write(tmp_path, CASES / "bus.json", "--ports", "N,Y,A,B")
    assert status == 0
    assert parse(text)[1][:5] == ["N", "Y0", "Y1", "Y2", "Y3"]


@pytest.mark.parametrize("order, message", [
    ("Y N B", "leaves out"),
    ("Y N B A C", "not a port"),
    ("Y N B A A", "twice"),
])
def test_bad_port_order_fails(tmp_path, order, message):
    status, text, error = write(tmp_path, CASES / "bus.json", "--ports", order)
    assert status != 0 and text is None
    assert message in error


def test_tied_outputs_and_inputs(tmp_path):
    status, text, _ = write(tmp_path, CASES / "tied.json")
    assert status == 0
    _, ports, instances, comment = parse(text)
    assert ports == ["EN", "ONE", "ZERO", "Y", "VDD", "VSS"]
    assert instances["Xgate"] == (["Y", "EN", "tie_lo", "VDD", "VSS"], "sg13g2_nand2_1")
    ties = sorted((nodes, cell) for label, (nodes, cell) in instances.items() if label != "Xgate")
    assert ties == [(["ONE", "VDD", "VSS"], "sg13g2_tiehi"),
                    (["ZERO", "VDD", "VSS"], "sg13g2_tielo"),
                    (["tie_lo", "VDD", "VSS"], "sg13g2_tielo")]
    assert comment == "* tied: 4 kit cells, 10 transistors"


# Faults in the netlist
@pytest.mark.parametrize("case, message", [
    ("garbled.json", "error"),
    ("unknown_cell.json", "sg13g2_mystery_1"),
    ("missing_pin.json", "CLK unconnected"),
])
def test_bad_case_fails(tmp_path, case, message):
    status, text, error = write(tmp_path, CASES / case)
    assert status != 0 and text is None
    assert error.startswith("spice_netlist: error:") and message in error


def inverter(design):
    return design["modules"]["pipe"]["cells"]["output_inverter"]


@pytest.mark.parametrize("label, change, message", [
    ("extra pin", lambda design: inverter(design)["connections"].update(B=[3]), "B"),
    ("supply pin", lambda design: inverter(design)["connections"].update(VDD=[3]), "supply"),
    ("wide pin", lambda design: inverter(design)["connections"].update(A=[5, 6]), "2 bits"),
    ("floating pin", lambda design: inverter(design)["connections"].update(A=["x"]), "unconnected"),
    ("output tied", lambda design: inverter(design)["connections"].update(Y=["0"]), "output tied"),
    ("shorted ports", lambda design: design["modules"]["pipe"]["ports"]["Q"].update(bits=[3]), "same net"),
    ("undriven port", lambda design: design["modules"]["pipe"]["ports"]["Q"].update(bits=["x"]), "undriven"),
    ("tied input", lambda design: design["modules"]["pipe"]["ports"]["D"].update(bits=["1"]), "tied"),
    ("no top", lambda design: design["modules"]["pipe"]["attributes"].pop("top"), "--top"),
    ("no type", lambda design: inverter(design).pop("type"), "malformed"),
])
def test_bad_netlist_fails(tmp_path, label, change, message):
    status, text, error = write(tmp_path, variant(tmp_path, "pipe.json", change))
    assert status != 0 and text is None, label
    assert message in error, label


def test_unknown_top_fails(tmp_path):
    status, text, error = write(tmp_path, CASES / "pipe.json", "--top", "nomodule")
    assert status != 0 and text is None
    assert "nomodule" in error


def test_supply_named_port_fails():
    design = json.loads((CASES / "pipe.json").read_text())
    ports = design["modules"]["pipe"]["ports"]
    ports["vdd"] = ports.pop("D")
    with pytest.raises(spice_netlist.NetlistError, match="supply"):
        spice_netlist.netlist(design, spice_netlist.read_kit_cells(KIT))


def test_internal_net_named_like_a_supply():
    design = json.loads((CASES / "pipe.json").read_text())
    netnames = design["modules"]["pipe"]["netnames"]
    netnames["vss"] = netnames.pop("stage")
    text, _, _ = spice_netlist.netlist(copy.deepcopy(design), spice_netlist.read_kit_cells(KIT))
    nodes = parse(text)[2]["Xstage_flop"][0]
    assert nodes[0].lower() not in ("vdd", "vss") and nodes[-2:] == ["VDD", "VSS"]


# The kit itself
def test_real_kit(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the folder that holds ihp-sg13g2"
    status, text, error = write(tmp_path, CASES / "pipe.json", cells=None)
    assert status == 0, error
    _, ports, instances, comment = parse(text)
    assert ports == ["CLK", "D", "Q", "VDD", "VSS"]
    assert instances["Xstage_flop"] == (["stage", "CLK", "D", "tie_hi", "VDD", "VSS"], "sg13g2_dfrbpq_1")
    assert instances["Xoutput_inverter"][0][0] == "Q" and instances["Xoutput_inverter"][0][2:] == ["VDD", "VSS"]
    assert comment == "* pipe: 4 kit cells, 40 transistors"
