"""Test-mode command tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import idac_test_mode as command  # noqa: E402


def test_inline_reads_nested_includes_and_spells_out_root(tmp_path):
    (tmp_path / "inner.sp").write_text("r1 a 0 1k\n")
    (tmp_path / "outer.sp").write_text(".include $ROOT/inner.sp\nadev a b model sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "deck.sp").write_text("* title\n.include $ROOT/outer.sp\n.end\n")
    lines = command.inline(tmp_path / "deck.sp", tmp_path, {})
    assert lines[0] == "* title"
    assert "r1 a 0 1k" in lines
    assert f'adev a b model sim_args=["{tmp_path}/x.vvp"]' in lines
    assert not any("$ROOT" in line for line in lines if not line.startswith("*"))


def test_inline_takes_a_replacement_include(tmp_path):
    (tmp_path / "full.sp").write_text("vfull a 0 1\n")
    (tmp_path / "trial.sp").write_text("vtrial a 0 1\n")
    (tmp_path / "deck.sp").write_text("* title\n.include $ROOT/full.sp\n")
    lines = command.inline(tmp_path / "deck.sp", tmp_path, {str(tmp_path / "full.sp"): str(tmp_path / "trial.sp")})
    assert "vtrial a 0 1" in lines and "vfull a 0 1" not in lines


def test_inline_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include $ROOT/absent.sp\n")
    with pytest.raises(command.BenchError):
        command.inline(tmp_path / "deck.sp", tmp_path, {})


def test_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert command.main([]) == 1
    assert "not set" in capsys.readouterr().err


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_simulate_passes_a_clean_deck(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("* clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert command.simulate(deck, tmp_path, 1) >= 0


@needs_ngspice
@pytest.mark.parametrize("fault", ["q1 a 0 0 nomodel", "r2 a 0 1k\n.control\nop\nwrdata x.txt v(nosuchnode)\n.endc"])
def test_simulate_fails_on_an_ngspice_error(tmp_path, fault):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken\nv1 a 0 1\nr1 a 0 1k\n{fault}\n.control\nop\n.endc\n.end\n")
    with pytest.raises(command.BenchError):
        command.simulate(deck, tmp_path, 1)



# The d_cosim shim of the whole-DAC decks, given a logic image that is not there
COSIM_SHIM = "/usr/local/lib/ngspice/ivlng.so"


@needs_ngspice
def test_simulate_fails_when_the_logic_image_is_missing(tmp_path):
    deck = tmp_path / "cosim.sp"
    deck.write_text("* missing logic\nv1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)\nabridge [a] [da] bin\n"
                    ".model bin adc_bridge (in_low=0.5 in_high=0.5)\nacos [da] [db] logic\n"
                    f".model logic d_cosim simulation=\"{COSIM_SHIM}\" sim_args=[\"nosuchimage\"]\n"
                    ".control\ntran 0.1n 20n\n.endc\n.end\n")
    with pytest.raises(command.BenchError):
        command.simulate(deck, tmp_path, 1)