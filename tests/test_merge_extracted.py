"""Tests of the merge of Magic's fingers back into the schematic's devices"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_extracted  # noqa: E402

SCHEMATIC = """** sch_path: cell.sch
.subckt pair A B
+ G
XM1 N1 G A A sg13_hv_pmos w=3u l=1u ng=2 m=1
XM2 B G N1 A sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends
"""

# Two fingers of XM1, the second written drain-for-source, one of XM2,
# and a dummy ring cell shorted on A. Inner net X/D2 is the schematic's N1.
MAGIC = """* NGSPICE file created from pair.ext - technology: ihp-sg13g2

.subckt dev2 D0 G S1 D2 w sub
X0 D0 G S1 w sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=1.5u l=1u
X1 S1 G D2 w sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=1.5u l=1u
C0 G w 2f
C1 D0 S1 0.5f
.ends

.subckt dev1 D0 G S1 w sub
X0 D0 G S1 w sg13_hv_pmos ad=0.25p pd=1u as=0.75p ps=3u w=2u l=0.5u
C0 G sub 1f
.ends

.subckt pair B G A
XXM1 X/D2 G A X/D2 A sub dev2
XXM2 B G X/D2 A sub dev1
XXD0 A A A A A sub dev2
C0 B G 0.25f
C1 G X/D2 1.5f
.ends
"""


def run(tmp_path, magic=MAGIC, schematic=SCHEMATIC, straps=None):
    (tmp_path / "magic.spice").write_text(magic)
    (tmp_path / "cell.spice").write_text(schematic)
    table = None
    if straps is not None:
        table = tmp_path / "straps.txt"
        table.write_text(straps)
    out = tmp_path / "out.spice"
    merge_extracted.merge(str(tmp_path / "magic.spice"), str(tmp_path / "cell.spice"), str(out),
                          str(table) if table else None)
    return out.read_text()


def line(text, name):
    return next(l for l in text.splitlines() if l.split()[0] == name)


def test_fingers_merge_under_schematic_names(tmp_path):
    text = run(tmp_path)
    assert ".subckt pair A B G" in text
    # XM1's drain N1 is finger 0's D0 and finger 1's D2: ad = 1 + 7 (swapped) pF
    assert line(text, "XM1") == ("XM1 N1 G A A sg13_hv_pmos w=3u l=1u ng=2 m=1 "
                                 "ad=8e-12 as=8e-12 pd=1e-05 ps=1e-05 pre_layout=0")
    assert line(text, "XM2").startswith("XM2 B G N1 A sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ad=2.5e-13 as=7.5e-13")
    assert "XXD0" not in text and "dummies" in text


def test_capacitors_renamed_and_summed(tmp_path):
    text = run(tmp_path)
    caps = {tuple(l.split()[1:3]): float(l.split()[3]) for l in text.splitlines() if l.startswith("Cw")}
    # G to N1 is 1.5 fF at the top plus C1 of XM1 (D0-S1 is N1-A: its own pair)
    assert caps[("G", "N1")] == pytest.approx(1.5e-15)
    assert caps[("A", "N1")] == pytest.approx(0.5e-15)
    # G to the well A: 2 fF in XM1 and 2 fF in the dummy; G to substrate 1 fF
    assert caps[("A", "G")] == pytest.approx(4e-15)
    assert caps[("0", "G")] == pytest.approx(1e-15)
    assert caps[("B", "G")] == pytest.approx(0.25e-15)


def test_capacitors_of_zero_dropped(tmp_path):
    # Magic writes a zero capacitor, and two more that cancel on one pair
    magic = MAGIC.replace("C1 G X/D2 1.5f\n", "C1 G X/D2 1.5f\nC2 A B 0\nC3 B X/D2 0.5f\nC4 X/D2 B -0.5f\n")
    text = run(tmp_path, magic=magic)
    caps = {tuple(l.split()[1:3]) for l in text.splitlines() if l.startswith("Cw")}
    assert ("A", "B") not in caps and ("B", "N1") not in caps
    assert ("G", "N1") in caps
    assert "5 capacitors, 2 net pairs of zero capacitance dropped" in text


@pytest.mark.parametrize("old, new, message", [
    ("X1 S1 G D2 w sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=1.5u l=1u\n", "", "XM1: 1 fingers"),  # finger lost
    ("XXM2 B G X/D2 A sub dev1\n", "", "XM2"),                                  # device not drawn
    ("XXM2 B G X/D2 A sub dev1", "XXM2 B G A A sub dev1", None),                 # drain on the wrong net
])
def test_layout_unlike_schematic_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        run(tmp_path, magic=MAGIC.replace(old, new))


def test_wire_estimate_in_schematic_fails(tmp_path):
    schematic = SCHEMATIC.replace(".ends", "XCW B A cparasitic C=10f\n.ends")
    with pytest.raises(ValueError, match="wire estimate XCW"):
        run(tmp_path, schematic=schematic)


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, magic=MAGIC.replace("ad=0.25p", "ad0.25p"))
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_extracted.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "cell.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "merge_extracted:" in result.stderr


STRAPS = """# strap table
strap A A__bus 0.5
strap A__bus A__r0 0.25
quarter XM1 A__r0
"""


def test_straps_feed_the_listed_source(tmp_path):
    text = run(tmp_path, straps=STRAPS)
    # XM1's source moves onto its piece; XM2, whose source is N1, keeps its nets
    assert line(text, "XM1").startswith("XM1 N1 G A__r0 A ")
    assert line(text, "XM2").startswith("XM2 B G N1 A ")
    assert line(text, "Rstrap0") == "Rstrap0 A A__bus 0.5"
    assert line(text, "Rstrap1") == "Rstrap1 A__bus A__r0 0.25"


@pytest.mark.parametrize("table", [
    STRAPS.replace("quarter XM1", "quarter XM9"),       # no such device
    STRAPS.replace("quarter XM1 A__r0", "quarter XM2 A__r0"),  # XM2's source is not A
    STRAPS.replace("0.25", "x"),                         # garbled value
    STRAPS.replace("quarter XM1 A__r0", "quarter XM1 A__r7"),  # piece not in the network
])
def test_bad_strap_table_fails(tmp_path, table):
    with pytest.raises(ValueError):
        run(tmp_path, straps=table)
