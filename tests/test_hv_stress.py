"""Tests of the hv terminal stress generator"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import hv_stress  # noqa: E402

# Two levels under the deck: xdut (outer) holds xin (inner), which holds
# the two hv devices. XM1 reaches the deck's HI and LO through both levels,
# its source sits on the inner net n1 and its bulk on the outer net mid.
CELLS = """** sch_path: inner.sch
.subckt inner A B C D
+ E
XM1 A B n1 C sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 n1 B C D sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XCW n1 E cparasitic C=1f
.ends
"""

OUTER = """* outer
.subckt outer P Q VB
xin P Q mid VB 0 inner
rm mid Q 1k
.ends outer
"""

# Stand-ins for the kit's devices: 1k from drain to source and an open gate, so that n1 = (HI + mid) / 2 and mid = LO + (HI - LO) / 3.
STUBS = """.subckt sg13_hv_nmos d g s b
rds d s 1k
rgb g b 1e12
.ends
.subckt sg13_hv_pmos d g s b
rds d s 1k
rgb g b 1e12
.ends
.subckt cparasitic a b C=1f
c1 a b {C}
.ends
"""


def write_cells(folder, cells=CELLS, outer=OUTER):
    (folder / "inner.spice").write_text(cells)
    (folder / "outer.sp").write_text(outer)
    (folder / "deck.sp").write_text("* deck\n.include outer.sp\nxdut HI LO VB outer\n")
    return [str(folder / "deck.sp"), str(folder / "inner.spice")]


def generate(folder, **texts):
    files = write_cells(folder, **texts)
    out = folder / "gen"
    code = hv_stress.main(files + ["--out", str(out), "--root", str(folder)])
    return code, out


def test_terminals_resolve_through_two_levels(tmp_path):
    print("reading the two-level netlist")
    files = write_cells(tmp_path)
    cells, top = hv_stress.read(files, tmp_path)
    devices = {path: (model, nodes) for path, model, nodes in hv_stress.walk(cells, top, "", {}, [])}
    assert devices == {
        "xdut.xin.xm1": ("sg13_hv_nmos", {"d": "hi", "g": "lo", "s": "xdut.xin.n1", "b": "xdut.mid"}),
        "xdut.xin.xm2": ("sg13_hv_pmos", {"d": "xdut.xin.n1", "g": "lo", "s": "xdut.mid", "b": "vb"}),
    }


def test_pairs_are_shared_and_named_by_the_first_device(tmp_path):
    print("counting the distinct pairs")
    files = write_cells(tmp_path)
    cells, top = hv_stress.read(files, tmp_path)
    found = hv_stress.pairs(hv_stress.walk(cells, top, "", {}, []))
    # XM2 has its source on its bulk, and shares its gate-to-drain pair
    # with the gate-to-source pair of XM1.
    assert found[("lo", "xdut.xin.n1")] == [("xdut.xin.xm1", "vgs"), ("xdut.xin.xm2", "vgd")]
    assert ("xdut.mid", "xdut.mid") not in found
    assert len(found) == 9


@pytest.mark.parametrize("why, texts, message", [
    ("an hv device with three nets", {"cells": CELLS.replace("XM2 n1 B C D", "XM2 n1 B C")},
     "xdut.xin.xm2 has 3 nets"),
    ("an instance with a net too few", {"outer": OUTER.replace("xin P Q mid VB 0 inner", "xin P Q mid VB inner")},
     "inner has 5 ports"),
    ("a device line with a stray word among its parameters", {"cells": CELLS.replace("w=1u l=0.4u", "w=1u 0.4u")},
     "garbled"),
    ("an instance of a cell that no file defines", {"cells": CELLS.replace("sg13_hv_pmos", "sg13_hv_pmo")},
     "sg13_hv_pmo, which no file defines"),
])
def test_bad_netlist_fails(tmp_path, capsys, why, texts, message):
    print(why)
    code, out = generate(tmp_path, **texts)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not (out / "step_hv_measure.sp").exists()


def simulate(folder, vb, cells=CELLS):
    code, out = generate(folder, cells=cells)
    assert code == 0
    deck = folder / "run.sp"
    deck.write_text(f"""* hv stress
{STUBS}
.include deck.sp
.include inner_cell.spice
vhi HI 0 3
vlo LO 0 0.5
vvb VB 0 {vb}
.control
.include {out}/step_hv_save.sp
tran 1n 10n
.include {out}/step_hv_measure.sp
.endc
.end
""")
    (folder / "inner_cell.spice").write_text(cells)
    # echo prints six digits
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    worst = re.search(r"(?m)^hv worst pair: (\w+) of (\S+), entry (\d+)", run.stdout)
    assert worst, run.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}, worst.groups()


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_worst_on_the_first_device(tmp_path):
    print("bulk of XM2 at 1.5 V: the worst is XM1 gate to drain, 2.5 V")
    figures, (terminals, device, entry) = simulate(tmp_path, 1.5)
    assert figures["hv_stress_max_v"] == pytest.approx(2.5, abs=1e-4)
    assert (terminals, device) == ("vgd", "xdut.xin.xm1")
    assert figures["hv_span_max_v"] == pytest.approx(2.5, abs=1e-4)
    assert figures["hv_pairs"] == 9


@needs_ngspice
def test_worst_on_the_second_device(tmp_path):
    print("bulk of XM2 at -1.5 V: the worst is XM2 drain to bulk, 3.667 V")
    figures, (terminals, device, entry) = simulate(tmp_path, -1.5)
    mid = 0.5 + (3 - 0.5) / 3
    assert figures["hv_stress_max_v"] == pytest.approx((3 + mid) / 2 + 1.5, abs=1e-4)
    assert (terminals, device) == ("vdb", "xdut.xin.xm2")
    assert figures["hv_span_max_v"] == pytest.approx(4.5, abs=1e-4)
    table = (tmp_path / "gen" / "step_hv_pairs.txt").read_text().splitlines()
    assert table[int(entry) + 1].split()[1:3] == [device, terminals]


@needs_ngspice
def test_worst_pair_named_past_a_thousand_pairs(tmp_path):
    print("1,200 idle devices ahead of XM1 and XM2: the worst pair is named from its own list")
    idle = "".join(f"XF{k} f{k} C C C sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n" for k in range(1200))
    cells = CELLS.replace("XM1 A B n1 C", idle + "XM1 A B n1 C")
    figures, (terminals, device, entry) = simulate(tmp_path, -1.5, cells)
    assert figures["hv_pairs"] == 1209
    assert int(entry) > 1200
    assert (terminals, device) == ("vdb", "xdut.xin.xm2")
    table = (tmp_path / "gen" / "step_hv_pairs.txt").read_text().splitlines()
    assert table[int(entry) + 1].split()[1:3] == [device, terminals]
