"""Real-number model and characterisation tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import idac_model as model  # noqa: E402
from idac_measure import MeasureError  # noqa: E402

EQUAL_CELLS = ROOT / "tests/cases/model_equal_cells.params"
LSB_A = 2e-6
LOAD = 250.0


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("compiling the model")
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run(binary, folder, parameters, codes=range(1024)):
    path = folder / "test.params"
    model.write_parameters(path, parameters)
    return model.run_model(path, list(codes), folder, binary)


def enabled_current(parameters, code):
    upper, lower = code >> 5, code & 31
    cells = [k < upper for k in range(31)] + [bool(lower >> b & 1) for b in range(5)]
    return sum(parameters[f"cell_current_{k}"] for k in range(36) if cells[k])


# Model against known answers

def test_equal_cells_give_the_ideal_line(binary, tmp_path):
    print("running the equal-cell case")
    outputs = model.run_model(EQUAL_CELLS, list(range(1024)), tmp_path, binary)
    ideal = np.array([(2 * code - 1023) * LSB_A * LOAD for code in range(1024)])
    assert np.max(np.abs(np.array([outputs[code] for code in range(1024)]) - ideal)) < 1e-9
    value, _ = model.inl_figures(outputs)
    assert abs(value) < 1e-6


def test_relative_folders_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "equal.params").write_text(EQUAL_CELLS.read_text())
    outputs = model.run_model("equal.params", [0, 1023], "run")
    assert outputs[1023] == pytest.approx(0.5115, abs=1e-9)


def test_one_unary_cell_one_percent_high(binary, tmp_path):
    # Cell 0 carries 64.64 uA, so the endpoint LSB is 2046.64 / 1023 uA and
    # code 32 sits 0.64 * 991 / 2046.64 = 0.30989 LSB above the line.
    parameters = model.ideal_parameters()
    parameters["cell_current_0"] *= 1.01
    value, where = model.inl_figures(run(binary, tmp_path, parameters))
    assert where == 32
    assert value == pytest.approx(0.64 * 991 / 2046.64, abs=1e-6)


def test_one_unary_cell_one_percent_low_turns_the_sign(binary, tmp_path):
    parameters = model.ideal_parameters()
    parameters["cell_current_0"] *= 0.99
    value, where = model.inl_figures(run(binary, tmp_path, parameters))
    assert where == 32
    assert value == pytest.approx(-0.64 * 991 / 2045.36, abs=1e-6)


@pytest.mark.parametrize("first,second", [(1.01, 0.98), (0.98, 1.01)])
def test_worst_cell_wins_in_either_order(binary, tmp_path, first, second):
    parameters = model.ideal_parameters()
    parameters["cell_current_0"] *= first
    parameters["cell_current_30"] *= second
    outputs = run(binary, tmp_path, parameters)
    total = sum(parameters[f"cell_current_{k}"] for k in range(36))
    expected = np.array([(enabled_current(parameters, code) - code * total / 1023) / (total / 1023)
                         for code in range(1024)])
    value, where = model.inl_figures(outputs)
    assert where == int(np.argmax(np.abs(expected)))
    assert value == pytest.approx(expected[where], abs=1e-6)


def test_conductance_loads_each_side(binary, tmp_path):
    parameters = model.ideal_parameters()
    for k in range(36):
        parameters[f"cell_conductance_{k}"] = 1e-6 * parameters[f"cell_current_{k}"] / (32 * LSB_A)
    outputs = run(binary, tmp_path, parameters, [0, 512, 1023])
    for code, value in outputs.items():
        current_p = enabled_current(parameters, code)
        current_n = 1023 * LSB_A - current_p
        conductance_p = 1e-6 * current_p / (32 * LSB_A)
        conductance_n = 1e-6 * current_n / (32 * LSB_A)
        expected = (current_p * LOAD / (1 + LOAD * conductance_p)
                    - current_n * LOAD / (1 + LOAD * conductance_n))
        assert value == pytest.approx(expected, abs=1e-9)
    # At full scale 1023 / 32 uS of conductance take 0.8 % off the output
    assert outputs[1023] == pytest.approx(0.5115 / (1 + LOAD * 1023 / 32 * 1e-6), abs=1e-9)
    assert outputs[1023] < 0.5115 * 0.993


def test_idle_currents_and_loads_set_the_offset(binary, tmp_path):
    parameters = model.ideal_parameters()
    parameters.update(idle_current_p=80e-6, idle_current_n=79e-6, load_resistance_p=251.0)
    outputs = run(binary, tmp_path, parameters, [0])
    assert outputs[0] == pytest.approx(80e-6 * 251.0 - (1023 * LSB_A + 79e-6) * LOAD, abs=1e-9)


# Test mode through the project's sequencer

def test_test_mode_readings_rebuild_the_ramp(binary, tmp_path):
    print("running the test-mode sequence")
    rng = np.random.default_rng(3)
    parameters = model.ideal_parameters()
    for k in range(36):
        parameters[f"cell_current_{k}"] *= 1 + 0.01 * rng.standard_normal()
    path = tmp_path / "test.params"
    model.write_parameters(path, parameters)
    readings, busy = model.run_test_mode(path, tmp_path)
    assert list(busy) == [1] * 37 + [0]
    steps = readings[1:] - readings[0]
    for k in range(36):
        assert steps[k] == pytest.approx(2 * LOAD * parameters[f"cell_current_{k}"], abs=1e-9)
    ramp = run(binary, tmp_path, parameters)
    rebuilt = model.measure.reconstruct(readings)
    assert np.max(np.abs(rebuilt - np.array([ramp[code] for code in range(1024)]))) < 1e-9


# Model refuses bad parameter files

def refused(binary, folder, text):
    path = folder / "bad.params"
    path.write_text(text)
    with pytest.raises(MeasureError) as error:
        model.run_model(path, [0, 1023], folder, binary)
    return str(error.value)


def equal_text():
    return EQUAL_CELLS.read_text()


def test_missing_parameter_is_named(binary, tmp_path):
    text = "".join(line for line in equal_text().splitlines(True) if not line.startswith("cell_conductance_7 "))
    assert "no parameter cell_conductance_7" in refused(binary, tmp_path, text)


def test_missing_settling_constant_is_named(binary, tmp_path):
    text = "".join(line for line in equal_text().splitlines(True) if not line.startswith("settling_constant_ns"))
    assert "no parameter settling_constant_ns" in refused(binary, tmp_path, text)


@pytest.mark.parametrize("garbled", ["6.4e-5x", "abc", "nan", "1,5"])
def test_garbled_parameter_is_named(binary, tmp_path, garbled):
    text = equal_text().replace("cell_current_3 6.400000000000e-05", f"cell_current_3 {garbled}")
    assert "parameter cell_current_3 is not a number" in refused(binary, tmp_path, text)


def test_repeated_parameter_is_refused(binary, tmp_path):
    assert "given twice" in refused(binary, tmp_path, equal_text() + "cell_current_5 6.4e-05\n")


def test_unknown_parameter_is_refused(binary, tmp_path):
    assert "unknown parameter cell_current_36" in refused(binary, tmp_path, equal_text() + "cell_current_36 1e-6\n")


def test_missing_file_is_refused(binary, tmp_path):
    with pytest.raises(MeasureError) as error:
        model.run_model(tmp_path / "none.params", [0], tmp_path, binary)
    assert "cannot open" in str(error.value)


def test_parameter_writer_refuses_a_gap():
    parameters = model.ideal_parameters()
    del parameters["cell_current_12"]
    with pytest.raises(MeasureError):
        model.write_parameters("/dev/null", parameters)


# Characterisation from synthetic readings

def synthetic_rows(currents, conductances, idle_p, idle_n, load_p, load_n, shift_current=0.8e-3):
    """Readings that a core with these cells would give, in the deck's sweep order."""
    def side(current, conductance, load, drawn):
        # The output node loses drawn to the shift sink; the load takes the rest.
        voltage = (current - drawn) * load / (1 + load * conductance)
        return voltage, voltage / load + drawn

    def reading(cells_p, drawn):
        on = np.array(cells_p)
        vp, ip = side(idle_p + currents[on].sum(), conductances[on].sum(), load_p, drawn)
        vn, in_ = side(idle_n + currents[~on].sum(), conductances[~on].sum(), load_n, drawn)
        return {"vp": vp, "vn": vn, "ip": ip, "in": in_}

    rows = {}
    for state in range(37):
        cells = [k == state - 1 for k in range(36)]
        rows[state] = reading(cells, 0.0)
        rows[73 - state] = reading(cells, shift_current)
    rows[78] = reading([True] * 36, 0.0)
    return rows


def test_cell_parameters_recover_known_cells():
    rng = np.random.default_rng(7)
    currents = np.array([64e-6] * 31 + [2e-6 * 2 ** b for b in range(5)]) * (1 + 0.01 * rng.standard_normal(36))
    conductances = 1e-8 * (1 + rng.random(36))
    rows = synthetic_rows(currents, conductances, 80e-6, 79e-6, 251.0, 249.0)
    found = model.cell_parameters(rows)
    for k in range(36):
        assert found[f"cell_current_{k}"] == pytest.approx(currents[k], rel=1e-9)
        assert found[f"cell_conductance_{k}"] == pytest.approx(conductances[k], rel=1e-6)
    assert found["idle_current_p"] == pytest.approx(80e-6, rel=1e-9)
    assert found["idle_current_n"] == pytest.approx(79e-6, rel=1e-6)
    # Full scale carries some conductance current, so the load reads within it
    assert found["load_resistance_p"] == pytest.approx(251.0, rel=1e-9)
    assert found["load_resistance_n"] == pytest.approx(249.0, rel=1e-9)


def test_cell_parameters_keep_the_order_of_unequal_cells():
    currents = np.array([64e-6] * 31 + [2e-6 * 2 ** b for b in range(5)])
    currents[3], currents[4] = 66e-6, 62e-6
    rows = synthetic_rows(currents, np.zeros(36), 80e-6, 80e-6, 250.0, 250.0)
    found = model.cell_parameters(rows)
    assert found["cell_current_3"] == pytest.approx(66e-6, rel=1e-9)
    assert found["cell_current_4"] == pytest.approx(62e-6, rel=1e-9)


def test_cell_parameters_refuse_an_unshifted_second_sweep():
    currents = np.array([64e-6] * 31 + [2e-6 * 2 ** b for b in range(5)])
    rows = synthetic_rows(currents, np.zeros(36), 80e-6, 80e-6, 250.0, 250.0, shift_current=0.0)
    with pytest.raises(MeasureError):
        model.cell_parameters(rows)


def write_readings(path, rows):
    lines = ["sweep sweep vp vn ip in"]
    for key in sorted(rows):
        row = rows[key]
        lines.append(f"{key} {key} {row['vp']:.12e} {row['vn']:.12e} {row['ip']:.12e} {row['in']:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_readings_table_round_trip(tmp_path):
    currents = np.array([64e-6] * 31 + [2e-6 * 2 ** b for b in range(5)])
    rows = synthetic_rows(currents, np.zeros(36), 80e-6, 80e-6, 250.0, 250.0)
    rows.update({key: rows[0] for key in range(74, 78)})
    write_readings(tmp_path / "readings.txt", rows)
    found = model.readings_by_sweep(model.read_table(tmp_path / "readings.txt"))
    assert found[78]["vp"] == pytest.approx(rows[78]["vp"])


def test_readings_with_a_gap_are_refused(tmp_path):
    rows = {key: {"vp": 0.0, "vn": 0.5, "ip": 0.0, "in": 2e-3} for key in range(79) if key != 50}
    write_readings(tmp_path / "readings.txt", rows)
    with pytest.raises(MeasureError):
        model.readings_by_sweep(model.read_table(tmp_path / "readings.txt"))


def test_garbled_readings_are_refused(tmp_path):
    (tmp_path / "readings.txt").write_text("sweep vp vn ip in\n0 0.1 0.2 x 0.4\n1 0.1 0.2 0.3 0.4\n")
    with pytest.raises(MeasureError):
        model.read_table(tmp_path / "readings.txt")


# Settling constant

def step_record(tau_ns, stop_ns=5.0, size=1.02):
    time = np.linspace(0, stop_ns, 2001) * 1e-9
    value = np.where(time < 1e-9, -0.51, -0.51 + size * (1 - np.exp(-(time - 1e-9) / (tau_ns * 1e-9))))
    return time, value


@pytest.mark.parametrize("tau_ns", [0.2, 0.4, 0.8])
def test_settling_constant_of_a_known_exponential(tau_ns):
    time, value = step_record(tau_ns, stop_ns=1.0 + 14 * tau_ns)
    assert model.settling_constant_ns(time, value) == pytest.approx(tau_ns, rel=0.01)


def test_settling_constant_of_a_falling_step():
    time, value = step_record(0.4, size=-0.5)
    assert model.settling_constant_ns(time, value) == pytest.approx(0.4, rel=0.01)


def test_unsettled_step_is_refused():
    time, value = step_record(1.5)
    with pytest.raises(MeasureError):
        model.settling_constant_ns(time, value)


def test_flat_record_is_refused():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        model.settling_constant_ns(time, np.zeros(101))


# Agreement

def carries(offset_at=None, offset=0.0):
    values = {code: (2 * code - 1023) * 1e-3 / 2 for code in model.carry_codes()}
    if offset_at is not None:
        values[offset_at] += offset
    return values


def test_carry_codes_are_the_major_carries():
    codes = model.carry_codes()
    assert len(codes) == 64 and codes[:4] == [0, 31, 32, 63] and codes[-2:] == [992, 1023]


def test_agreement_error_of_a_known_offset():
    lsb = 1e-3
    errors = model.agreement_errors(carries(512, 0.15 * lsb), carries())
    value, where = model.measure.worst(errors)
    assert where == 512 and value == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.1, -0.3), (-0.3, 0.1)])
def test_agreement_takes_the_worst_in_either_order(first, second):
    lsb = 1e-3
    model_values = carries(95, first * lsb)
    model_values[96] += second * lsb
    value, where = model.measure.worst(model.agreement_errors(model_values, carries()))
    assert value == pytest.approx(min(first, second), abs=1e-9)
    assert where == (95 if first == -0.3 else 96)


def test_agreement_refuses_a_missing_code():
    transistors = carries()
    del transistors[480]
    with pytest.raises(MeasureError):
        model.agreement_errors(carries(), transistors)


def test_agreement_refuses_a_flat_transistor_line():
    transistors = {code: 0.0 for code in model.carry_codes()}
    with pytest.raises(MeasureError):
        model.agreement_errors(carries(), transistors)


# Command inputs and logs

def test_simulator_errors_are_found(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Starting dynamic gmin stepping\nError: Option 'singlescale' not possible.\n")
    assert model.check_log(log) == ["Error: Option 'singlescale' not possible."]
    log.write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 625\n")
    assert model.check_log(log) == []


def test_command_needs_the_signoff_files(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["inl"]) == 1


def test_command_refuses_a_missing_header(tmp_path):
    with pytest.raises(MeasureError):
        model.run_core(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", agree=False)
