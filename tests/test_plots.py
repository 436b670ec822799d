"""Datasheet plot tests"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import idac_measure as measure  # noqa: E402
import idac_model as model  # noqa: E402
import plot_layout  # noqa: E402
import plot_run  # noqa: E402
import plot_sine  # noqa: E402
import plot_step  # noqa: E402
import plot_transfer  # noqa: E402
from test_measure import step_record_with, whole_record, write_table  # noqa: E402

MAX_BYTES = 150 * 1024
GDS = ROOT / "build/layout/unary_array.gds"


def bench_folder(tmp_path, bench, where="tt", row=None, view="extracted"):
    """A bench folder of a sign-off run, with the row's view in values.csv when row is given."""
    folder = tmp_path / "run" / "spec" / bench / where.replace(" sample ", "_sample_")
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    if row:
        lines.append(f"{row},{where},1.0,unit,{view}")
    (tmp_path / "run" / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def check_png(path):
    assert path.is_file()
    assert 0 < path.stat().st_size < MAX_BYTES


# Spectrum

def sine_record(folder, spur):
    """The sine bench's record with each of the 128 samples held over its period, and a spur at bin 39.

    Every update instant and one a femtosecond later are added to the time
    grid, so that each period's mean is its own sample and nothing of the next.
    """
    whole_record(folder / "sine.txt", "sine")
    table = measure.read_table(folder / "sine.txt")
    time = table["time"]
    updates = measure.update_times(time, table["clka"], "sine")[measure.SINE_LEAD_IN:]
    grid = np.unique(np.concatenate((time, updates, updates + 1e-15)))
    table = {name: np.interp(grid, time, values) for name, values in table.items()}
    index = np.arange(measure.SINE_SAMPLES)
    levels = 0.5 * (np.sin(2 * np.pi * 13 * index / 128 + 0.3) + spur * np.sin(2 * np.pi * 39 * index / 128))
    held = np.searchsorted(updates, grid, side="left") - 1
    table["vdiff"] = np.where(held >= 0, levels[np.clip(held, 0, None)], 0.0)
    write_table(folder / "sine.txt", list(table), list(table.values()))
    return levels


def test_spectrum_of_a_tone_with_one_spur(tmp_path, capsys):
    folder = bench_folder(tmp_path, "sine", row="sfdr")
    sine_record(folder, 1e-3)
    (folder / "post.log").write_text("sfdr_dbc = 60.0000\n")
    png = tmp_path / "sine_spectrum_tt.png"
    assert plot_sine.main([str(folder), "--spectrum", "--png", str(png)]) == 0
    check_png(png)
    err = capsys.readouterr().err
    assert "SFDR 60.00 dBc, largest spur at 30.47 MHz" in err


def test_spectrum_disagreeing_with_the_bench_fails(tmp_path):
    folder = bench_folder(tmp_path, "sine", row="sfdr")
    sine_record(folder, 1e-3)
    (folder / "post.log").write_text("sfdr_dbc = 54.0\n")
    png = tmp_path / "sine.png"
    assert plot_sine.main([str(folder), "--spectrum", "--png", str(png)]) == 1
    assert not png.exists()


def test_time_record_plot(tmp_path):
    folder = bench_folder(tmp_path, "sine", row="sfdr")
    sine_record(folder, 0.0)
    png = tmp_path / "sine_tt.png"
    assert plot_sine.main([str(folder), "--png", str(png)]) == 0
    check_png(png)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_log", "no_view"])
def test_spectrum_refuses_a_bad_input(tmp_path, damage):
    folder = bench_folder(tmp_path, "sine", row=None if damage == "no_view" else "sfdr")
    sine_record(folder, 1e-3)
    (folder / "post.log").write_text("sfdr_dbc = 60.0000\n")
    if damage == "missing":
        (folder / "sine.txt").unlink()
    elif damage == "garbled":
        lines = (folder / "sine.txt").read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        (folder / "sine.txt").write_text("\n".join(lines) + "\n")
    elif damage == "no_log":
        (folder / "post.log").unlink()
    png = tmp_path / "sine.png"
    assert plot_sine.main([str(folder), "--spectrum", "--png", str(png)]) == 1
    assert not png.exists()


def test_spectrum_outside_a_run_folder_fails(tmp_path):
    sine_record(tmp_path, 1e-3)
    (tmp_path / "post.log").write_text("sfdr_dbc = 60.0000\n")
    assert plot_sine.main([str(tmp_path), "--spectrum", "--png", str(tmp_path / "sine.png")]) == 1


# Step

def step_folder(tmp_path, monkeypatch, capsys):
    """A first-order step of 0.5 ns with the step bench's own post.log."""
    folder = bench_folder(tmp_path, "step", row="settling")
    step_record_with(folder / "step.txt", dips={})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["step"]) == 0
    (folder / "post.log").write_text(capsys.readouterr().out)
    return folder


def test_step_of_a_known_exponential(tmp_path, monkeypatch, capsys):
    folder = step_folder(tmp_path, monkeypatch, capsys)
    png = tmp_path / "step_tt.png"
    assert plot_step.main([str(folder), "--png", str(png)]) == 0
    check_png(png)
    settle = float(capsys.readouterr().err.split("settles in ")[1].split()[0])
    assert settle == pytest.approx(0.5 * math.log(2046), rel=0.01)


def test_step_disagreeing_with_the_bench_fails(tmp_path, monkeypatch, capsys):
    folder = step_folder(tmp_path, monkeypatch, capsys)
    log = folder / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("settle_ns"))
                   + "\nsettle_ns = 4.5\n")
    assert plot_step.main([str(folder), "--png", str(tmp_path / "step.png")]) == 1


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_log"])
def test_step_refuses_a_bad_input(tmp_path, monkeypatch, capsys, damage):
    folder = step_folder(tmp_path, monkeypatch, capsys)
    if damage == "missing":
        (folder / "step.txt").unlink()
    elif damage == "garbled":
        lines = (folder / "step.txt").read_text().splitlines()
        (folder / "step.txt").write_text("\n".join(lines[:300] + ["0.5 0.25"] + lines[301:]) + "\n")
    else:
        (folder / "post.log").unlink()
    png = tmp_path / "step.png"
    assert plot_step.main([str(folder), "--png", str(png)]) == 1
    assert not png.exists()


# Transfer

def one_cell_high(extra_lsb, seed):
    """Ideal cells of 2 uA with unary cell 7 carrying extra_lsb more."""
    parameters = model.ideal_parameters()
    parameters["cell_current_7"] += extra_lsb * 2e-6
    return parameters, [f"corner tt, mismatch seed {seed}"]


def model_run(tmp_path, samples, extra_lsb=0.5):
    """A run whose inl_model row holds the given {sample: value}; each sample folder gets its parameters."""
    run = tmp_path / "run"
    rows = ["row,where,value,unit,netlist"]
    for sample, value in samples.items():
        folder = run / "spec" / "model_inl" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        parameters, comments = one_cell_high(extra_lsb * sample, sample)
        model.write_parameters(folder / model.PARAMETER_FILE, parameters, comments)
        (folder / "command.log").write_text(f"inl_max_lsb = {value:.6g}\n")
        rows.append(f"inl_model,tt sample {sample},{value:.6g},LSB,extracted")
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return run


def expected_inl(extra_lsb):
    # Cell 7 joins at code 256, and the endpoint line takes a share of it at every code
    lsb = (1023 + extra_lsb) / 1023
    return extra_lsb * (1 - 256 / 1023) / lsb


def test_transfer_takes_the_worst_sample(tmp_path, capsys):
    run = model_run(tmp_path, {1: expected_inl(0.5), 2: expected_inl(1.0)})
    png = tmp_path / "model_transfer.png"
    assert plot_transfer.main([str(run), "--png", str(png)]) == 0
    check_png(png)
    err = capsys.readouterr().err
    assert "tt_sample_2" in err
    assert f"INL {expected_inl(1.0):.4f} LSB at code 256" in err


def test_transfer_of_a_model_folder(tmp_path, capsys):
    run = model_run(tmp_path, {1: expected_inl(0.5)})
    png = tmp_path / "model_transfer.png"
    assert plot_transfer.main([str(run / "spec/model_inl/tt_sample_1"), "--png", str(png)]) == 0
    check_png(png)


@pytest.mark.parametrize("damage", ["no_values", "no_row", "no_parameters", "garbled_parameters", "no_origin",
                                    "disagrees", "no_log"])
def test_transfer_refuses_a_bad_input(tmp_path, damage):
    run = model_run(tmp_path, {1: expected_inl(0.5)})
    folder = run / "spec/model_inl/tt_sample_1"
    parameters = folder / model.PARAMETER_FILE
    values = run / "spec/values.csv"
    if damage == "no_values":
        values.unlink()
    elif damage == "no_row":
        values.write_text(values.read_text().replace("inl_model,", "inl_other,"))
    elif damage == "no_parameters":
        parameters.unlink()
    elif damage == "garbled_parameters":
        parameters.write_text(parameters.read_text().replace("cell_current_3 ", "cell_current_3 x"))
    elif damage == "no_origin":
        parameters.write_text(parameters.read_text().replace("# corner tt, mismatch seed 1\n", ""))
    elif damage == "disagrees":
        (folder / "command.log").write_text("inl_max_lsb = 0.4\n")
    else:
        (folder / "command.log").unlink()
    png = tmp_path / "model_transfer.png"
    assert plot_transfer.main([str(run), "--png", str(png)]) == 1
    assert not png.exists()


# Layout

def test_scale_bar_lengths():
    assert plot_layout.scale_length(146.3) == 20
    assert plot_layout.scale_length(600) == 100
    assert plot_layout.scale_length(9) == 1


def test_layout_picture(tmp_path):
    assert GDS.is_file(), "make layout writes the array's GDS"
    png = tmp_path / "layout.png"
    assert plot_layout.main([str(GDS), str(png)]) == 0
    check_png(png)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_layout_refuses_a_bad_gds(tmp_path, damage):
    gds = tmp_path / "broken.gds"
    if damage == "garbled":
        shutil.copy(GDS, gds)
        gds.write_bytes(gds.read_bytes()[:200])
    png = tmp_path / "layout.png"
    assert plot_layout.main([str(gds), str(png)]) == 1
    assert not png.exists()


def test_view_names_the_extracted_cells(tmp_path):
    print("a schematic row with an extracted cell in the configuration names that cell")
    config = tmp_path / "idac.toml"
    config.write_text('[[cell]]\nname = "unary_array"\nextracted = "build/merged/unary_array.spice"\n\n'
                      '[[cell]]\nname = "bias_gen"\n')
    assert plot_run.view_text("schematic", config) == "schematic with the extracted unary_array"
    assert plot_run.view_text("extracted", config) == "extracted"
    config.write_text('[[cell]]\nname = "bias_gen"\n')
    assert plot_run.view_text("schematic", config) == "schematic"


def test_view_names_only_the_extracted_cells_that_the_run_holds(tmp_path):
    print("a run whose cells netlist lacks the extracted cell names no extracted cell")
    config = tmp_path / "idac.toml"
    config.write_text('[[cell]]\nname = "unary_array"\nextracted = "build/merged/unary_array.spice"\n')
    holding = "* cells\n.SUBCKT unary_array AVDD VBP\n.ends\n.subckt bias_gen IREF VBP\n.ends\n"
    lacking = "* cells\n.subckt bias_gen IREF VBP\n.ends\n* unary_array is drawn\n.subckt unary_array_dummy A\n.ends\n"
    assert plot_run.view_text("schematic", config, holding) == "schematic with the extracted unary_array"
    assert plot_run.view_text("schematic", config, lacking) == "schematic"


def test_view_of_a_garbled_configuration_fails(tmp_path):
    print("a configuration that is not TOML stops the plot")
    config = tmp_path / "idac.toml"
    config.write_text("[[cell]\nname = \n")
    with pytest.raises(plot_run.PlotError):
        plot_run.view_text("schematic", config)
