"""Logic power estimate tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "logic_power.py"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
               / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
CASES = ROOT / "tests" / "cases" / "logic_power"

sys.path.insert(0, str(ROOT / "tools"))
import logic_power  # noqa: E402

# Window of the case: 100 ns from 20 ns
START_NS, WINDOW_NS = 20.0, 100.0


def run(vcd=CASES / "two_cells.vcd", netlist=CASES / "two_cells.v", liberty=KIT_LIBERTY, *extra):
    command = [sys.executable, str(TOOL), "--vcd", str(vcd), "--netlist", str(netlist),
               "--liberty", str(liberty), "--top", "two_cells", "--scope", "tb/two_cells",
               "--clock", "clk", "--port-load", "sg13g2_inv_1/A",
               "--start-ns", str(START_NS), "--window-ns", str(WINDOW_NS)] + list(extra)
    print("running", " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stderr)
    return done


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# Known answer

def hand_figures():
    """The case's power in W, from the typical Liberty's tables at 0.0966 ns.

    Inside the window, CLK rises and falls 10 times each (20 ns to 120 ns,
    duty 0.5). Input a falls at 33 and 71 ns and rises at 47 and 90 ns, so it
    is high for 67 of the 100 ns. D and RESET_B stay high and Q stays high.
    The edges of a at 12 ns and 125 ns lie outside the window.
    """
    window = WINDOW_NS * 1e-9
    vdd = 1.2
    # sg13g2_inv_1 A loads the output ports, at the top of its capacitance range
    load_pf = 0.00326597
    load = load_pf * 1e-12

    # sg13g2_inv_1, Y from A, row 0.0966 ns, between loads 0.001 and 0.0234 pF
    share = (load_pf - 0.001) / (0.0234 - 0.001)
    rise = 0.00151792 + share * (0.00171085 - 0.00151792)
    fall = 0.0014285 + share * (0.00175268 - 0.0014285)
    inverter_internal = (2 * rise + 2 * fall) * 1e-12 / window
    inverter_switching = 0.5 * load * vdd ** 2 * 4 / window
    inverter_leakage = (82.469 * 0.67 + 43.5374 * 0.33) * 1e-12

    # sg13g2_dfrbpq_1 CLK at 0.0966 ns
    # OpenSTA adds every internal_power group of an input pin, each weighted
    # by the probability of its condition, and the group without one in full.
    # Here D * RESET_B * Q holds throughout.
    conditioned = (0.0106749 + 0.0207545) / 2
    unconditioned = (0.0106749 + 0.020313) / 2
    flop_internal = (conditioned + unconditioned) * 1e-12 * 20 / window
    flop_leakage = (548.105 * 0.5 + 566.682 * 0.5) * 1e-12

    internal = inverter_internal + flop_internal
    switching = inverter_switching
    leakage = inverter_leakage + flop_leakage
    return {"internal": internal, "switching": switching, "leakage": leakage,
            "total": internal + switching + leakage}


def test_power_of_a_hand_computed_case():
    done = run()
    assert done.returncode == 0
    values = figures(done.stdout)
    expected = hand_figures()
    print("expected (mW):", {name: value * 1e3 for name, value in expected.items()})
    for name in ("internal", "switching", "leakage"):
        assert values[f"logic_{name}_mw"] == pytest.approx(expected[name] * 1e3, rel=2e-3)
    assert values["logic_power_mw"] == pytest.approx(expected["total"] * 1e3, rel=1e-3)
    # Four edges of a and of y, twenty of CLK, none of D, RESET_B or Q
    assert values["logic_toggles"] == 28
    assert values["logic_annotated_pins"] == 12


def test_window_leaves_out_edges_before_and_after(tmp_path):
    # The wider window takes in Q at 5 ns, a and y at 12 and 125 ns, and seven more clock edges
    done = run(CASES / "two_cells.vcd", CASES / "two_cells.v", KIT_LIBERTY,
               "--start-ns", "0", "--window-ns", "140")
    assert done.returncode == 0
    # CLK 14 rises and 13 falls, a and y 6 edges each, Q one rise at 5 ns
    assert figures(done.stdout)["logic_toggles"] == 40


def test_trimmed_record_opens_with_the_values_at_its_start(tmp_path):
    target = tmp_path / "window.vcd"
    toggles = logic_power.trim_vcd(CASES / "two_cells.vcd", target, START_NS, START_NS + WINDOW_NS,
                                   "tb/two_cells", 10.0)
    text = target.read_text().split("$enddefinitions $end")[1].split()
    print(" ".join(text[:12]))
    assert text[:2] == ["#20000", "$dumpvars"]
    dump = text[2:text.index("$end")]
    # clk high from 15 ns, a high from 12 ns, q high from 5 ns
    assert sorted(dump) == sorted(["1!", '1"', "1#", "1$", "1%", "0&"])
    assert text[-1] == "#120000"
    assert toggles == 28


# Inputs that must fail

def assert_fails(done):
    assert done.returncode != 0
    assert "logic_power_mw" not in done.stdout


def test_missing_vcd_fails(tmp_path):
    assert_fails(run(vcd=tmp_path / "none.vcd"))


def test_missing_liberty_fails(tmp_path):
    assert_fails(run(liberty=tmp_path / "none.lib"))


def test_missing_netlist_fails(tmp_path):
    assert_fails(run(netlist=tmp_path / "none.v"))


GARBLED_VCD = {
    "time": lambda text: text.replace("#33000", "#33x00"),
    "vector": lambda text: text.replace("\n1%", "\nb12 %"),
    "no timescale": lambda text: text.replace("$timescale 1ps $end", ""),
    "no definitions end": lambda text: text.split("$enddefinitions")[0],
    "unknown identifier": lambda text: text.replace("\n0&", "\n0*"),
    "time runs backwards": lambda text: text.replace("#71000", "#1000"),
    "cut short": lambda text: text.split("#90000")[0],
    "no instance scopes": lambda text: re.sub(r"\$scope module u\d \$end.*?\$upscope \$end\n", "", text,
                                              flags=re.S),
    "renamed scope": lambda text: text.replace("module two_cells", "module other"),
}


@pytest.mark.parametrize("damage", list(GARBLED_VCD))
def test_garbled_vcd_fails(tmp_path, damage):
    text = GARBLED_VCD[damage]((CASES / "two_cells.vcd").read_text())
    assert text != (CASES / "two_cells.vcd").read_text()
    path = tmp_path / "garbled.vcd"
    path.write_text(text)
    assert_fails(run(vcd=path))


@pytest.mark.parametrize("damage", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("cell (sg13g2_inv_1)", "cell (sg13g2_inv_9)"),
])
def test_garbled_liberty_fails(tmp_path, damage):
    path = tmp_path / "garbled.lib"
    path.write_text(damage(KIT_LIBERTY.read_text()))
    assert_fails(run(liberty=path))


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text((CASES / "two_cells.v").read_text().replace("endmodule", ""))
    assert_fails(run(netlist=path))


def test_empty_window_fails():
    assert_fails(run(CASES / "two_cells.vcd", CASES / "two_cells.v", KIT_LIBERTY, "--window-ns", "0"))


def test_missing_clock_port_fails():
    assert_fails(run(CASES / "two_cells.vcd", CASES / "two_cells.v", KIT_LIBERTY, "--clock", "nopin"))


def test_netlist_of_another_top_fails():
    assert_fails(run(CASES / "two_cells.vcd", CASES / "two_cells.v", KIT_LIBERTY, "--top", "nomodule"))
