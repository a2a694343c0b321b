import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cosim  # noqa: E402

# a stand-in core whose every output shows which input or constant drives it
STUB_CORE = """
module gate_stub(input GATE);
endmodule
module cal_fsm_core(input CLK, input PGOOD, input CMP, output [1:0] TAP, output LOCK,
                    output [2:0] BYP, output RST, output SMPA, output SMPB, output MARGIN,
                    output CMPCLK);
  assign TAP = {CLK, 1'b0};
  assign LOCK = PGOOD;
  assign BYP = {1'b0, 1'b0, CMP};
  assign RST = 1'b1;
  assign SMPA = 1'b0;
  assign SMPB = CLK;
  assign MARGIN = 1'b0;
  assign CMPCLK = 1'b1;
  gate_stub tick_gate(.GATE(PGOOD & CMP));
endmodule
"""

STUB_BENCH = """
`timescale 1ns / 1ps
module stub_bench;
  reg [2:0] fsm_in;
  wire [11:0] fsm_out;
  cal_fsm_cosim dut(.fsm_in(fsm_in), .fsm_out(fsm_out));
  initial begin
    fsm_in = 3'b100;
    #1 $display("out %b", fsm_out);
    fsm_in = 3'b011;
    #1 $display("out %b", fsm_out);
  end
endmodule
"""


def test_wrapper_order(tmp_path):
    (tmp_path / "wrapper.v").write_text(cosim.wrapper())
    (tmp_path / "core.v").write_text(STUB_CORE)
    (tmp_path / "bench.v").write_text(STUB_BENCH)
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "stub_bench", "-o", str(image),
                    str(tmp_path / "bench.v"), str(tmp_path / "wrapper.v"), str(tmp_path / "core.v")],
                   check=True)
    lines = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                           check=True).stdout.split()
    # MSB first: TAP1 TAP0 LOCK BYP2 BYP1 BYP0 RST SMPA SMPB MARGIN CMPCLK, then the gate's enable
    first, second = [value for value in lines if value != "out"]
    assert dict(zip(cosim.OUTPUTS + ["GATE"], first)) == {
        "TAP1": "1", "TAP0": "0", "LOCK": "0", "BYP2": "0", "BYP1": "0", "BYP0": "0",
        "RST": "1", "SMPA": "0", "SMPB": "1", "MARGIN": "0", "CMPCLK": "1", "GATE": "0"}
    assert dict(zip(cosim.OUTPUTS + ["GATE"], second)) == {
        "TAP1": "0", "TAP0": "0", "LOCK": "1", "BYP2": "0", "BYP1": "0", "BYP0": "1",
        "RST": "1", "SMPA": "0", "SMPB": "0", "MARGIN": "0", "CMPCLK": "1", "GATE": "1"}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("cal_fsm")
    subprocess.run([sys.executable, str(ROOT / "rtl/build_netlist.py"), "--out", str(out)],
                   capture_output=True, check=True)
    return out


def test_compiles_the_built_core(netlist, tmp_path):
    image = cosim.compile_image(tmp_path, netlist / "cal_fsm.spice", netlist / "cal_fsm_core.v")
    assert image.is_file()


def test_refuses_a_stale_core(netlist, tmp_path):
    text = (netlist / "cal_fsm_core.v").read_text()
    stale = tmp_path / "stale.v"
    stale.write_text(text.replace("sky130_fd_sc_hd__nor2_1 ", "sky130_fd_sc_hd__nor2_2 ", 1))
    with pytest.raises(RuntimeError, match="different cells"):
        cosim.compile_image(tmp_path, netlist / "cal_fsm.spice", stale)
    with pytest.raises(RuntimeError, match="missing"):
        cosim.compile_image(tmp_path, netlist / "cal_fsm.spice", tmp_path / "absent.v")


def test_refuses_missing_tools(netlist, tmp_path, monkeypatch):
    which = shutil.which
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None if name == "iverilog" else which(name))
    with pytest.raises(RuntimeError, match="iverilog"):
        cosim.compile_image(tmp_path, netlist / "cal_fsm.spice", netlist / "cal_fsm_core.v")
    fake = tmp_path / "bin/ngspice"
    fake.parent.mkdir()
    fake.write_text("")
    monkeypatch.setattr(cosim.shutil, "which", lambda name: str(fake) if name == "ngspice" else which(name))
    with pytest.raises(RuntimeError, match="ivlng"):
        cosim.compile_image(tmp_path, netlist / "cal_fsm.spice", netlist / "cal_fsm_core.v")


def test_boundary_keeps_the_port_buffers(netlist):
    nets = {port: f"top_{port}" for port in cosim.INPUTS + cosim.OUTPUTS}
    lines, core = cosim.boundary_cells(netlist / "cal_fsm.spice", nets, "VDDX", "f_")
    buffers = [line.split() for line in lines if line.startswith("xport_")]
    assert len(buffers) == len(cosim.INPUTS) + len(cosim.OUTPUTS)
    clock = next(fields for fields in buffers if fields[0] == "xport_CLK_f")
    assert clock[1] == "top_CLK" and clock[-2] == "f_CLK_core" and "VDDX" in clock
    assert core["BYP0"] == "f_BYP0_core" and core["VOUT"] == "VDDX" and core["VSS"] == "0"
    with pytest.raises(RuntimeError):
        cosim.boundary_cells(netlist / "cal_fsm.spice", {"CLK": "c"}, "VDDX", "f_")
