import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = ROOT / "tests" / "cases"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def convert(netlist, output, cells=CASES / "decoder_cells.spice"):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "-o", str(output), "--cells", str(cells)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("cells", [CASES / "decoder_cells.spice", KIT_CELLS], ids=["fixture", "kit"])
def test_basic_netlist(tmp_path, cells):
    output = tmp_path / "decoder_basic.sp"
    result = convert(CASES / "decoder_basic.v", output, cells)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "decoder_basic.sp").read_text()


@pytest.mark.parametrize("good, bad, message", [
    ("sg13g2_nor2_1 _4_ (", "sg13g2_nor5_9 _4_ (", "line 38: unknown cell 'sg13g2_nor5_9'"),
    (".A(mid[0]),", ".A(mid[0])", "line 31: expected ), found '.'"),
    ("    .B(high),\n", "", "instance _3_ of sg13g2_nand2_1 misses pin B"),
], ids=["unknown_cell", "garbled", "missing_pin"])
def test_bad_netlist_fails(tmp_path, good, bad, message):
    text = (CASES / "decoder_basic.v").read_text()
    assert text.count(good) == 1
    damaged = tmp_path / "damaged.v"
    damaged.write_text(text.replace(good, bad))
    output = tmp_path / "out.sp"
    result = convert(damaged, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def small_netlist(tmp_path, body):
    path = tmp_path / "small.v"
    path.write_text("module small(a, y, z);\n  input a;\n  output y;\n  output z;\n" + body + "endmodule\n")
    return path


@pytest.mark.parametrize("body, message", [
    ("  sg13g2_inv_1 u (.A(a), .Y(y));\n  assign z = y;\n", "ports y, z are shorted"),
    ("  sg13g2_inv_1 u (.A(a), .Y(y));\n  assign z = 1'b0;\n", "port z is tied to a constant"),
    ("  sg13g2_inv_1 u (.A(a), .Y(y)) @;\n", "cannot parse '@;'"),
    ("  sg13g2_inv_1 u (a, y);\n", "only named pin connections"),
    ("  sg13g2_inv_1 u (.A(a), .Y(y), .Q(z));\n", "has no pin Q"),
    ("  sg13g2_inv_1 u (.A(b), .Y(y));\n", "undeclared net 'b'"),
    ("  reg r;\n", "cannot map a 'reg' statement"),
])
def test_unmappable_netlist_fails(tmp_path, body, message):
    result = convert(small_netlist(tmp_path, body), tmp_path / "out.sp")
    assert result.returncode != 0
    assert message in result.stderr


def test_supply_pins_and_open_pin(tmp_path):
    body = "  sg13g2_inv_1 u (.A(a), .Y(), .VDD(y), .VSS(z));\n"
    output = tmp_path / "out.sp"
    result = convert(small_netlist(tmp_path, body), output)
    assert result.returncode == 0, result.stderr
    assert "Xu u_Y_open a y z sg13g2_inv_1" in output.read_text().splitlines()
