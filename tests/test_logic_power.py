"""Logic power estimate tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "logic_power.py"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
               / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

LIBERTY = """
library (tiny) {
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  time_unit : "1ns";
  nom_voltage : 1.0;
  power_lut_template (energy_2d) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (energy_1d) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.5");
  }
  cell (inv) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2d) { values ("0.010, 0.011", "0.020, 0.021"); }
        fall_power (energy_2d) { values ("0.006, 0.007", "0.016, 0.017"); }
      }
    }
  }
  cell (dff) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      internal_power () {
        when : "D";
        rise_power (energy_1d) { values ("0.9, 0.9"); }
        fall_power (energy_1d) { values ("0.9, 0.9"); }
      }
      internal_power () {
        rise_power (energy_1d) { values ("0.030, 0.060"); }
        fall_power (energy_1d) { values ("0.040, 0.080"); }
      }
    }
    pin (D) { direction : input; capacitance : 0.001; }
    pin (RESET_B) { direction : input; capacitance : 0.001; }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2d) { values ("0.050, 0.055", "0.5, 0.5"); }
        fall_power (energy_2d) { values ("0.045, 0.048", "0.5, 0.5"); }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.9"); }
      }
    }
  }
  cell (buf) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (X) { direction : output; function : "A"; }
  }
}
"""

NETLIST = """
module top(clk, a, q);
  input clk;
  wire clk;
  input a;
  wire a;
  output [1:0] q;
  wire [1:0] q;
  wire n1;
  wire m;
  inv u1 (
    .A(a),
    .Y(n1)
  );
  dff u2 (
    .CLK(clk),
    .D(m),
    .Q(q[1]),
    .RESET_B(1'h1)
  );
  dff u3 (
    .CLK(clk),
    .D(a),
    .Q(q[0]),
    .RESET_B(1'b1)
  );
  assign m = n1;
endmodule
"""

# Clock edges every 10 ns from 10 ns; the rise at 110 ns lies past the window.
VCD = """$timescale
  1ns
$end
$scope module tb $end
$scope module top $end
$var wire 1 ! clk $end
$var wire 1 " a $end
$var wire 1 # n1 $end
$var wire 2 $ q [1:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
1#
bx $
$end
#1
b0 $
#5
1"
0#
#10
1!
b1 $
#20
0!
#25
0"
1#
#30
1!
b10 $
#40
0!
#50
1!
#60
0!
#65
1"
0#
#70
1!
b1 $
#80
0!
#90
1!
#100
0!
#110
1!
"""


def write_case(folder, liberty=LIBERTY, netlist=NETLIST, vcd=VCD):
    paths = {"liberty": folder / "cells.lib", "netlist": folder / "netlist.v", "vcd": folder / "run.vcd"}
    paths["liberty"].write_text(liberty)
    paths["netlist"].write_text(netlist)
    paths["vcd"].write_text(vcd)
    return paths


def run(paths, *extra):
    command = [sys.executable, str(TOOL), "--vcd", str(paths["vcd"]), "--netlist", str(paths["netlist"]),
               "--liberty", str(paths["liberty"])] + list(extra)
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# Known answers

def test_power_of_a_hand_computed_case(tmp_path):
    paths = write_case(tmp_path)
    result = run(paths, "--window-ns", "100", "--start-ns", "10", "--port-load", "buf/A")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # n1: one rise, one fall, loaded by u2.D through the alias m
    n1 = (0.010 + 0.001 * 1.0 ** 2) + 0.006
    # q[1]: one rise, one fall; q[0]: two rises, one fall; each loaded by buf/A
    q1 = (0.050 + 0.004) + 0.045
    q0 = 2 * (0.050 + 0.004) + 0.045
    # Two clock pins, five rises and five falls each, from the group without a condition
    clock = 2 * (5 * 0.030 + 5 * 0.040)
    assert values["logic_toggles"] == 7
    assert values["logic_clock_transitions"] == 20
    assert values["logic_power_mw"] == pytest.approx((n1 + q1 + q0 + clock) / 100.0, rel=1e-5)


def test_load_charge_scales_with_the_square_of_vdd(tmp_path):
    paths = write_case(tmp_path)
    result = run(paths, "--window-ns", "100", "--start-ns", "10", "--port-load", "buf/A", "--vdd", "2")
    assert result.returncode == 0, result.stderr
    n1 = (0.010 + 0.001 * 4) + 0.006
    q1 = (0.050 + 0.004 * 4) + 0.045
    q0 = 2 * (0.050 + 0.004 * 4) + 0.045
    clock = 2 * (5 * 0.030 + 5 * 0.040)
    assert figures(result.stdout)["logic_power_mw"] == pytest.approx((n1 + q1 + q0 + clock) / 100.0, rel=1e-5)


def test_window_leaves_out_edges_before_and_after(tmp_path):
    paths = write_case(tmp_path)
    result = run(paths, "--window-ns", "20", "--start-ns", "20", "--port-load", "none")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # clk falls at 20 and rises at 30; n1 rises at 25; q changes at 30
    assert values["logic_clock_transitions"] == 4
    assert values["logic_toggles"] == 3


def test_kit_inverter_chain(tmp_path):
    netlist = """
module top(a, y);
  input a;
  output y;
  wire n;
  sg13g2_inv_1 u1 (.A(a), .Y(n));
  sg13g2_inv_1 u2 (.A(n), .Y(y));
endmodule
"""
    vcd = "\n".join(["$timescale 1ps $end", "$scope module top $end",
                     "$var wire 1 ! a $end", "$var wire 1 \" n $end", "$var wire 1 # y $end",
                     "$upscope $end", "$enddefinitions $end",
                     "#0", "0!", "1\"", "0#",
                     "#1000", "1!", "0\"", "1#",
                     "#2000", "0!", "1\"", "0#",
                     "#3000", "1!", "0\"", "1#",
                     "#4000", "0!", "1\"", "0#"]) + "\n"
    paths = {"liberty": KIT_LIBERTY, "netlist": tmp_path / "netlist.v", "vcd": tmp_path / "run.vcd"}
    paths["netlist"].write_text(netlist)
    paths["vcd"].write_text(vcd)
    result = run(paths, "--window-ns", "10", "--port-load", "none")
    assert result.returncode == 0, result.stderr

    # sg13g2_inv_1 Y from A at 0.0966 ns and 0.001 pF; A is 0.00286745 pF; 1.2 V nominal
    rise, fall, pin = 0.00151792, 0.0014285, 0.00286745
    energy = 2 * (rise + pin * 1.2 ** 2) + 2 * fall + 2 * rise + 2 * fall
    values = figures(result.stdout)
    assert values["logic_toggles"] == 8
    assert values["logic_power_mw"] == pytest.approx(energy / 10.0, rel=1e-5)


# Inputs that must fail

def assert_fails(result):
    print(result.stderr)
    assert result.returncode != 0
    assert "logic_power_mw" not in result.stdout


def test_missing_vcd_fails(tmp_path):
    paths = write_case(tmp_path)
    paths["vcd"].unlink()
    assert_fails(run(paths, "--window-ns", "100", "--port-load", "buf/A"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("#25", "#2x5"),
    lambda text: text.replace("b10 $", "b102 $"),
    lambda text: text.replace("$timescale\n  1ns\n$end\n", ""),
    lambda text: text.split("$enddefinitions")[0],
    lambda text: text.replace("$var wire 1 # n1 $end\n", ""),
    lambda text: text.replace("# n1 $end", "# n9 $end"),
])
def test_garbled_vcd_fails(tmp_path, damage):
    paths = write_case(tmp_path, vcd=damage(VCD))
    assert_fails(run(paths, "--window-ns", "100", "--port-load", "buf/A"))


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("capacitive_load_unit (1,pf);", ""),
    lambda text: text.replace('values ("0.030, 0.060")', 'values ("0.030")'),
])
def test_garbled_liberty_fails(tmp_path, damage):
    paths = write_case(tmp_path, liberty=damage(LIBERTY))
    assert_fails(run(paths, "--window-ns", "100", "--port-load", "buf/A"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("inv u1", "nand u1"),
    lambda text: text.replace(".A(a),", "a,"),
    lambda text: text.replace("endmodule", ""),
])
def test_garbled_netlist_fails(tmp_path, damage):
    paths = write_case(tmp_path, netlist=damage(NETLIST))
    assert_fails(run(paths, "--window-ns", "100", "--port-load", "buf/A"))


def test_empty_window_fails(tmp_path):
    paths = write_case(tmp_path)
    assert_fails(run(paths, "--window-ns", "0", "--port-load", "buf/A"))
