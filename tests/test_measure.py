"""DAC measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import idac_measure as m  # noqa: E402
import idac_stimulus as stimulus  # noqa: E402

LSB = 1e-3


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# Spectrum

def test_sfdr_of_one_known_spur():
    n = np.arange(128)
    signal = np.sin(2 * np.pi * 13 * n / 128) + 1e-3 * np.sin(2 * np.pi * 39 * n / 128)
    assert m.sfdr_dbc(signal, 13) == pytest.approx(60.0, abs=0.01)


def test_sfdr_catches_a_doubled_spur():
    n = np.arange(128)
    signal = np.sin(2 * np.pi * 13 * n / 128) + 2e-3 * np.sin(2 * np.pi * 39 * n / 128)
    assert m.sfdr_dbc(signal, 13) == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("low,high", [(20, 40), (40, 20)])
def test_sfdr_takes_the_largest_spur_in_either_order(low, high):
    n = np.arange(128)
    signal = (np.sin(2 * np.pi * 13 * n / 128) + 3e-3 * np.sin(2 * np.pi * low * n / 128)
              + 1e-3 * np.sin(2 * np.pi * high * n / 128))
    assert m.sfdr_dbc(signal, 13) == pytest.approx(-20 * math.log10(3e-3), abs=0.01)


def test_sfdr_of_ideal_ten_bit_sine_is_seventy_dbc():
    # Design review R9: rounding the 13-in-128 sine to 10 bits leaves -70.0 dBc
    assert m.sfdr_dbc(m.sine_codes(), 13) == pytest.approx(70.0, abs=0.1)


def test_sfdr_refuses_a_wrong_signal_bin():
    n = np.arange(128)
    with pytest.raises(m.MeasureError):
        m.sfdr_dbc(np.sin(2 * np.pi * 13 * n / 128), 14)


# Waveforms

def test_period_average_of_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    samples = m.period_average(time, time * 1e9, 10e-9, 10e-9, 3)
    assert samples == pytest.approx([15, 25, 35], abs=1e-9)


def test_period_average_refuses_a_window_past_the_record():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(m.MeasureError):
        m.period_average(time, time, 10e-9, 10e-9, 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    tau, start = 0.5e-9, 3e-9
    time = np.linspace(0, 30e-9, 30001)
    value = sign * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    begin, settle = m.settle_time(time, value, 1e-9, 1e-3)
    assert begin == pytest.approx(start, abs=2e-12)
    assert settle == pytest.approx(tau * math.log(1e3), rel=2e-3)


def test_settling_counts_from_the_transition_not_the_search_start():
    tau = 0.5e-9
    time = np.linspace(0, 30e-9, 30001)
    late = np.where(time > 5e-9, 1 - np.exp(-(time - 5e-9) / tau), 0)
    assert m.settle_time(time, late, 1e-9, 1e-3)[1] == pytest.approx(tau * math.log(1e3), rel=2e-3)


def test_settling_leaves_out_what_follows_the_stop():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / 0.5e-9), 0)
    kicked = value - np.where((time > 11e-9) & (time < 12e-9), 0.05, 0)
    whole = m.settle_time(time, value, 0.5e-9, 1e-3)[1]
    assert m.settle_time(time, kicked, 0.5e-9, 1e-3, tail=1e-9, stop=10.5e-9)[1] == pytest.approx(whole, rel=2e-3)
    # A kick inside the window counts
    late = value - np.where((time > 6e-9) & (time < 6.5e-9), 0.05, 0)
    assert m.settle_time(time, late, 0.5e-9, 1e-3, tail=1e-9, stop=10.5e-9)[1] == pytest.approx(5.5e-9, abs=0.01e-9)


def test_settling_refuses_a_window_past_the_record():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time > 1e-9, 1.0, 0.0)
    with pytest.raises(m.MeasureError):
        m.settle_time(time, value, 0.5e-9, 1e-3, stop=12e-9)


def test_settling_refuses_an_unsettled_record():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time > 3e-9, 1 - np.exp(-(time - 3e-9) / 5e-9), 0)
    with pytest.raises(m.MeasureError):
        m.settle_time(time, value, 1e-9, 1e-3)


@pytest.mark.parametrize("height", [1e-3, -1e-3, 2e-3])
def test_glitch_area_of_a_triangle(height):
    time = np.linspace(0, 20e-9, 20001)
    step = 10e-9
    value = np.where(time < step, 0.0, 1.0)
    triangle = np.clip(1 - np.abs(time - (step + 1e-9)) / 0.5e-9, 0, None)
    value = value + height * triangle
    area = m.glitch_area(time, value, 5e-9, 15e-9, 0.0, 1.0, step)
    assert area == pytest.approx(abs(height) * 0.5e-9, rel=0.01)


def test_first_crossing_directions():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], dtype=float)
    assert m.first_crossing(time, value, 1.5, 0, True) == pytest.approx(1.5)
    assert m.first_crossing(time, value, 1.5, 0, False) == pytest.approx(4.5)
    with pytest.raises(m.MeasureError):
        m.first_crossing(time, value, 5, 0, True)


# Static linearity

def ideal_values(cells=None):
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16]) if cells is None else cells
    return np.array([cells[np.array(m.enabled_cells(code))].sum() * LSB for code in range(1024)])


def test_enabled_cells_of_code_33():
    cells = m.enabled_cells(33)
    assert cells[0] and not any(cells[1:31])
    assert cells[31] and not any(cells[32:])


def test_ideal_carries_have_no_dnl():
    carries = m.major_carry_dnl(range(1024), ideal_values())
    assert max(abs(value) for value in carries.values()) < 1e-9


@pytest.mark.parametrize("first,second", [(0.3, -0.4), (-0.4, 0.3)])
def test_carry_dnl_finds_the_worst_in_either_order(first, second):
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16])
    cells[4] += first
    cells[20] += second
    value, where = m.worst(m.major_carry_dnl(range(1024), ideal_values(cells)))
    worst_cell = 4 if abs(first) > abs(second) else 20
    assert where == 32 * (worst_cell + 1)
    assert value == pytest.approx(-0.4, abs=0.02)


def test_carry_dnl_of_a_half_lsb_binary_error():
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16])
    cells[35] -= 0.5
    carries = m.major_carry_dnl(range(1024), ideal_values(cells))
    assert carries[32] == pytest.approx(0.5, abs=0.02)


def test_carry_dnl_refuses_missing_codes():
    with pytest.raises(m.MeasureError):
        m.major_carry_dnl([0, 31, 1023], [0, 31, 1023])


def test_prediction_of_a_linear_dac_is_exact():
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16]) + np.linspace(-0.3, 0.3, 36)
    ramp = ideal_values(cells)
    readings = [0.0] + list(cells * LSB)
    value, _ = m.prediction_error(readings, ramp)
    assert abs(value) < 1e-9


@pytest.mark.parametrize("code", [100, 900])
def test_prediction_sees_a_code_dependent_error(code):
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16])
    ramp = ideal_values(cells)
    ramp[code] += 0.5 * LSB
    value, where = m.prediction_error([0.0] + list(cells * LSB), ramp)
    assert where == code
    assert value == pytest.approx(-0.5, abs=0.01)


def test_prediction_refuses_a_short_sequence():
    with pytest.raises(m.MeasureError):
        m.reconstruct([0.0] * 36)


# Tables and the command

def test_table_round_trip(tmp_path):
    write_table(tmp_path / "t.txt", ["time", "vdiff"], [[0, 1e-9], [0.5, 0.25]])
    table = m.read_table(tmp_path / "t.txt")
    assert table["vdiff"] == pytest.approx([0.5, 0.25])


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["dnl"]) == 1
    assert "carry_max_lsb" not in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "dnl.txt").write_text("code vdiff\n0 0.0\n1 nan-ish\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["dnl"]) == 1
    assert "carry_max_lsb" not in capsys.readouterr().out


def test_dnl_command_prints_the_worst_carry(tmp_path, monkeypatch, capsys):
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16])
    cells[9] += 0.25
    values = ideal_values(cells)
    codes = [0, 1023] + [32 * k + s for k in range(1, 32) for s in (-1, 0)]
    write_table(tmp_path / "dnl.txt", ["code", "vdiff"], [codes, [values[c] for c in codes]])
    write_stack(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["dnl"]) == 0
    out = capsys.readouterr().out
    assert "carry_worst_code = 320" in out
    figure = float(out.split("carry_max_lsb = ")[1].split()[0])
    assert figure == pytest.approx(0.25, abs=0.01)


def stack_columns(margins=None, avdd=3.0, source_vds=0.55):
    """A stack table at code 1023: every device 0.3 V beyond a Vdsat of 0.25 V, unless margins says."""
    margins = margins or {}
    names, values = ["d0", "v(avdd)"], [avdd, avdd]

    def device(path, kind, cell, vds=None):
        margin = margins.get((kind, cell), 0.3)
        names.extend([f"@n.xdut.{path}.nsg13_hv_pmos[vds]", f"@n.xdut.{path}.nsg13_hv_pmos[vdss]"])
        values.extend([vds if vds is not None else 0.25 + margin, (vds - margin) if vds is not None else 0.25])

    for cell in range(31):
        for quarter in range(4):
            device(f"xunary.xmq{cell}_{quarter}", "source", cell, source_vds)
        device(f"xunary.xmc{cell}", "cascode", cell)
    for bit in range(5):
        device(f"xbinary.xms{bit}", "source", 31 + bit, source_vds)
        device(f"xbinary.xmc{bit}", "cascode", 31 + bit)
    for cell in range(36):
        names.append(f"v(xdut.src{cell})")
        values.append(avdd - 1.0 + 0.001 * cell)
        device(f"xsw{cell}.xmsp", "switch", cell)
        device(f"xsw{cell}.xmbp", "buffer", cell)
    return names, values


def write_stack(path, margins=None):
    names, values = stack_columns(margins)
    write_table(path / "stack.txt", names, [[value] for value in values])


def dnl_codes():
    return [0, 31] + [32 * k + s for k in range(1, 32) for s in (0, 31)] + [0]


@pytest.mark.parametrize("shift, status", [(0.01, 0), (-0.01, 0), (0.2, 1), (-0.2, 1)])
def test_dnl_holds_code_0_at_both_ends_of_the_sweep(tmp_path, monkeypatch, capsys, shift, status):
    values = ideal_values()
    codes = dnl_codes()
    readings = [values[c] for c in codes]
    readings[-1] += shift * LSB
    write_table(tmp_path / "dnl.txt", ["code", "vdiff"], [codes, readings])
    write_stack(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["dnl"]) == status
    assert ("carry_max_lsb = " in capsys.readouterr().out) == (status == 0)


def test_merge_repeats_keeps_the_first_reading():
    codes, values = m.merge_repeats([0, 1023, 0], [0.0, 1.023, 0.00001])
    assert codes == [0, 1023]
    assert values == pytest.approx([0.0, 1.023])


def test_merge_repeats_refuses_a_flat_sweep():
    with pytest.raises(m.MeasureError):
        m.merge_repeats([0, 1023], [0.5, 0.5])


# Stack headroom

def test_stack_margins_of_a_known_stack(tmp_path):
    write_stack(tmp_path, {("switch", 7): 0.07, ("cascode", 33): 0.12})
    margins = m.stack_margins(m.read_table(tmp_path / "stack.txt"))
    assert margins["switch"] == pytest.approx((0.07, 7))
    assert margins["cascode"] == pytest.approx((0.12, 33))
    assert margins["source"][0] == pytest.approx(0.3)
    assert margins["buffer"][0] == pytest.approx(0.3)
    assert margins["source_vds"][0] == pytest.approx(0.55)
    assert margins["src_headroom"] == pytest.approx((0.965, 35))


@pytest.mark.parametrize("first, second", [(0.08, 0.15), (0.15, 0.08)])
def test_stack_margins_find_the_worst_cell_in_either_order(tmp_path, first, second):
    write_stack(tmp_path, {("buffer", 2): first, ("buffer", 30): second})
    margin, cell = m.stack_margins(m.read_table(tmp_path / "stack.txt"))["buffer"]
    assert margin == pytest.approx(0.08)
    assert cell == (2 if first < second else 30)


def test_stack_margins_read_a_binary_quarter_as_its_own_cell(tmp_path):
    write_stack(tmp_path, {("source", 34): 0.05})
    assert m.stack_margins(m.read_table(tmp_path / "stack.txt"))["source"] == pytest.approx((0.05, 34))


def test_stack_margins_refuse_a_missing_device(tmp_path):
    names, values = stack_columns()
    keep = [index for index, name in enumerate(names) if "xsw12.xmbp" not in name]
    write_table(tmp_path / "stack.txt", [names[i] for i in keep], [[values[i]] for i in keep])
    with pytest.raises(m.MeasureError):
        m.stack_margins(m.read_table(tmp_path / "stack.txt"))


def test_stack_margins_refuse_a_device_in_reverse(tmp_path):
    names, values = stack_columns()
    values[names.index("@n.xdut.xsw3.xmsp.nsg13_hv_pmos[vds]")] = -0.4
    write_table(tmp_path / "stack.txt", names, [[value] for value in values])
    with pytest.raises(m.MeasureError):
        m.stack_margins(m.read_table(tmp_path / "stack.txt"))


# Stack over a whole-DAC record

RECORD_SWITCH_NS = 50.0


def stack_record(path, dips=None, skip=()):
    """A stack record of 0 to 100 ns: every cell on IOUTN, then on IOUTP from 50 ns.

    Every device keeps 0.3 V beyond a Vdsat of 0.25 V. dips maps (kind, cell,
    side) to (margin, start ns, stop ns), a lower margin over that window.
    Columns whose names contain a string in skip are left out.
    """
    dips = dips or {}
    time = np.linspace(0, 100, 401)
    prefix = "@n.xdut.xcore.xanalog.xarray."
    names, columns = ["time"], [time * 1e-9]

    def device(path, kind, cell, side=None):
        margin = np.full_like(time, 0.3)
        if (kind, cell, side) in dips:
            low, start, stop = dips[(kind, cell, side)]
            margin[(time >= start) & (time <= stop)] = low
        names.extend([f"{prefix}{path}.nsg13_hv_pmos[vds]", f"{prefix}{path}.nsg13_hv_pmos[vdss]"])
        columns.extend([0.25 + margin, np.full_like(time, 0.25)])

    for cell in range(31):
        for quarter in range(4):
            device(f"xunary.xmq{cell}_{quarter}", "source", cell)
        device(f"xunary.xmc{cell}", "cascode", cell)
    for bit in range(5):
        device(f"xbinary.xms{bit}", "source", 31 + bit)
        device(f"xbinary.xmc{bit}", "cascode", 31 + bit)
    steered = time >= RECORD_SWITCH_NS
    for cell in range(36):
        names.extend([f"v(xdut.xcore.xanalog.gp{cell})", f"v(xdut.xcore.xanalog.gn{cell})"])
        columns.extend([np.where(steered, 1.0, 3.3), np.where(steered, 3.3, 1.0)])
        for side in "pn":
            device(f"xsw{cell}.xms{side}", "switch", cell, side)
            device(f"xsw{cell}.xmb{side}", "buffer", cell, side)
    keep = [index for index, name in enumerate(names) if not any(text in name for text in skip)]
    write_table(path / "stack.txt", [names[i] for i in keep], [columns[i] for i in keep])


def read_stack_record(path):
    return m.stack_over_record(m.read_table(path / "stack.txt"))


def test_stack_record_of_a_known_dip(tmp_path):
    stack_record(tmp_path, {("cascode", 5, None): (0.07, 60, 62)})
    margins = read_stack_record(tmp_path)
    assert margins["cascode"] == pytest.approx((0.07, 5, 60e-9))
    assert margins["source"][0] == pytest.approx(0.3)
    assert margins["switch"][0] == pytest.approx(0.3)


@pytest.mark.parametrize("kind", ["switch", "buffer"])
@pytest.mark.parametrize("side, start, counted", [("p", 60, True), ("p", 20, False), ("n", 20, True), ("n", 60, False)])
def test_stack_record_counts_a_switch_side_only_while_on(tmp_path, kind, side, start, counted):
    # IOUTN is steered until 50 ns and IOUTP after, so a dip of the OFF side is no margin
    stack_record(tmp_path, {(kind, 9, side): (-0.4, start, start + 1)})
    margin, cell, when = read_stack_record(tmp_path)[kind]
    if counted:
        assert (margin, cell, when) == pytest.approx((-0.4, 9, start * 1e-9))
    else:
        assert margin == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.08, 0.15), (0.15, 0.08)])
def test_stack_record_finds_the_worst_cell_in_either_order(tmp_path, first, second):
    stack_record(tmp_path, {("cascode", 2, None): (first, 30, 31), ("cascode", 30, None): (second, 70, 71)})
    margin, cell, when = read_stack_record(tmp_path)["cascode"]
    assert margin == pytest.approx(0.08)
    assert (cell, when) == ((2, 30e-9) if first < second else (30, 70e-9))


def test_stack_record_reads_a_binary_cell_as_its_own_cell(tmp_path):
    stack_record(tmp_path, {("source", 33, None): (0.05, 10, 12), ("buffer", 34, "n"): (0.06, 10, 12)})
    margins = read_stack_record(tmp_path)
    assert margins["source"][:2] == pytest.approx((0.05, 33))
    assert margins["buffer"][:2] == pytest.approx((0.06, 34))


@pytest.mark.parametrize("skip", ["xsw12.xmbn", "xunary.xmq4_2", "xdut.xcore.xanalog.gn7", "xmc3.nsg13_hv_pmos[vdss]"])
def test_stack_record_refuses_a_missing_column(tmp_path, skip):
    stack_record(tmp_path, skip=(skip,))
    with pytest.raises(m.MeasureError):
        read_stack_record(tmp_path)


def test_stack_record_refuses_a_vdsat_that_is_not_positive(tmp_path):
    stack_record(tmp_path)
    table = m.read_table(tmp_path / "stack.txt")
    table["@n.xdut.xcore.xanalog.xarray.xsw3.xmsp.nsg13_hv_pmos[vdss]"][300] = -0.1
    with pytest.raises(m.MeasureError):
        m.stack_over_record(table)


def test_dnl_command_prints_the_least_stack_margin(tmp_path, monkeypatch, capsys):
    values = ideal_values()
    codes = dnl_codes()
    write_table(tmp_path / "dnl.txt", ["code", "vdiff"], [codes, [values[c] for c in codes]])
    write_stack(tmp_path, {("switch", 7): 0.07, ("cascode", 33): 0.12})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["dnl"]) == 0
    out = capsys.readouterr().out
    assert "stack_margin_min_v = 0.07\n" in out
    assert "stack_margin_cell = 7\n" in out
    assert "cascode_margin_v = 0.12\n" in out


def test_dnl_command_fails_without_the_stack(tmp_path, monkeypatch, capsys):
    values = ideal_values()
    codes = dnl_codes()
    write_table(tmp_path / "dnl.txt", ["code", "vdiff"], [codes, [values[c] for c in codes]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["dnl"]) == 1
    assert "stack_margin_min_v" not in capsys.readouterr().out


def write_predict(path, cells, state_zero_shift=0.0):
    ramp = ideal_values(cells)
    write_table(path / "ramp.txt", ["code", "vdiff"], [list(range(1024)), ramp])
    readings = [ramp[0] + state_zero_shift * LSB] + list(ramp[0] + cells * LSB)
    write_table(path / "states.txt", ["state", "vdiff"], [list(range(37)), readings])


def test_predict_command_on_a_linear_dac(tmp_path, monkeypatch, capsys):
    cells = np.array([32.0] * 31 + [1, 2, 4, 8, 16]) + np.linspace(-0.3, 0.3, 36)
    write_predict(tmp_path, cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["predict"]) == 0
    figure = float(capsys.readouterr().out.split("error_lsb = ")[1].split()[0])
    assert figure < 1e-6


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_predict_fails_when_state_0_and_code_0_disagree(tmp_path, monkeypatch, capsys, shift):
    write_predict(tmp_path, np.array([32.0] * 31 + [1, 2, 4, 8, 16]), shift)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["predict"]) == 1
    assert "error_lsb" not in capsys.readouterr().out


def test_predict_fails_without_the_states(tmp_path, monkeypatch, capsys):
    write_predict(tmp_path, np.array([32.0] * 31 + [1, 2, 4, 8, 16]))
    (tmp_path / "states.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["predict"]) == 1
    assert "error_lsb" not in capsys.readouterr().out


def square_clock(time, delay, pulses=None):
    """CLK delayed by delay ns, at the analog swing, stopped low after pulses when given."""
    phase = (time - stimulus.FIRST_EDGE_NS - delay) % stimulus.PERIOD_NS
    running = time > stimulus.FIRST_EDGE_NS + delay
    if pulses:
        running &= time < stimulus.FIRST_EDGE_NS + delay + (pulses - 0.5) * stimulus.PERIOD_NS
    return np.where(running & (phase < 5), 3.3, 1.0)


def whole_record(path, bench, values=None, vbp_end=1.2, enable_delay=2.0, clkab_lag=0.0, sn_lead=0.0, columns=None):
    """A whole-DAC record as the benches write it: CLKA trails CLK by 0.8 ns, CLKAB by clkab_lag more.

    SN is the complement of SP and changes sn_lead ns before it.
    """
    time = np.round(np.arange(0, stimulus.stop_ns(bench), 0.05), 6)
    pulses = stimulus.clock_pulses(bench)
    clka = square_clock(time, 0.8, pulses)
    clkab = 4.3 - square_clock(time, 0.8 + clkab_lag, pulses)
    codes = stimulus.sequences()[bench]
    vdiff = np.full_like(time, (2 * codes[0] - 1023) * LSB)
    sp0 = np.zeros_like(time)
    sn0 = np.full_like(time, 3.3)
    for index, code in enumerate(codes):
        opening = stimulus.opening_edge_ns(index)
        level = values[code] if values else (2 * code - 1023) * LSB
        vdiff[time >= opening + 0.8] = level
        sp0[time >= opening - 5 + enable_delay] = 3.3 if code >= 32 else 0.0
        sn0[time >= opening - 5 + enable_delay - sn_lead] = 0.0 if code >= 32 else 3.3
    vbp = np.linspace(1.2, vbp_end, len(time))
    ones = np.ones_like(time)
    found = {"time": time * 1e-9, "vdiff": vdiff, "clka": clka, "clkab": clkab, "vlo": ones, "vbp": vbp,
             "itot": 2.2e-3 * ones, "psupply": 15e-3 * ones, "pavdd": 14.5e-3 * ones, "pvdd": 0.5e-3 * ones,
             "sp0": sp0, "sp15": sp0, "sp31": sp0,
             "sn0": sn0, "sn15": sn0, "sn31": sn0, "avdd": 3.3 * ones}
    names = columns or list(found)
    write_table(path, names, [found[name] for name in names])


def test_function_command_on_an_ideal_record(tmp_path, monkeypatch, capsys):
    whole_record(tmp_path / "function.txt", "function")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("code_error_lsb = ")[1].split()[0]) < 1e-6
    assert float(out.split("hold_margin_ns = ")[1].split()[0]) == pytest.approx(1.2, abs=0.02)
    assert float(out.split("setup_margin_ns = ")[1].split()[0]) == pytest.approx(3.8, abs=0.02)


def test_function_command_sees_one_wrong_code(tmp_path, monkeypatch, capsys):
    values = {code: (2 * code - 1023) * LSB for code in range(1024)}
    values[512] += 2 * 0.7 * LSB
    whole_record(tmp_path / "function.txt", "function", values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("code_error_lsb = ")[1].split()[0]) == pytest.approx(0.7, abs=0.01)
    assert "code_error_worst = 512" in out


def test_function_command_sees_a_late_enable(tmp_path, monkeypatch, capsys):
    whole_record(tmp_path / "function.txt", "function", enable_delay=4.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function", "--logic-extra-ns", "0.5"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("hold_margin_ns = ")[1].split()[0]) == pytest.approx(3.7, abs=0.02)
    assert float(out.split("setup_margin_ns = ")[1].split()[0]) == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("lag", [0.3, -0.3])
def test_hold_runs_from_the_later_closing_edge(tmp_path, monkeypatch, capsys, lag):
    # CLKAB late closes the latch later and opens it later; early, it opens it earlier
    whole_record(tmp_path / "function.txt", "function", clkab_lag=lag)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("hold_margin_ns = ")[1].split()[0]) == pytest.approx(1.2 - max(lag, 0), abs=0.02)
    assert float(out.split("setup_margin_ns = ")[1].split()[0]) == pytest.approx(3.8 + min(lag, 0), abs=0.02)


@pytest.mark.parametrize("lead", [0.4, -0.4])
def test_margins_read_the_earlier_and_the_later_latch_input(tmp_path, monkeypatch, capsys, lead):
    # SN changing early takes from hold, and SN changing late takes from setup
    whole_record(tmp_path / "function.txt", "function", sn_lead=lead)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("hold_margin_ns = ")[1].split()[0]) == pytest.approx(1.2 - max(lead, 0), abs=0.02)
    assert float(out.split("setup_margin_ns = ")[1].split()[0]) == pytest.approx(3.8 + min(lead, 0), abs=0.02)


def test_function_command_fails_without_sn(tmp_path, monkeypatch, capsys):
    names = ["time", "vdiff", "clka", "clkab", "vlo", "vbp", "itot", "psupply", "sp0", "sp15", "sp31", "avdd"]
    whole_record(tmp_path / "function.txt", "function", columns=names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 1
    assert "hold_margin_ns" not in capsys.readouterr().out


def test_change_while_the_latch_is_open_fails_both_margins():
    time = np.round(np.arange(0, 60, 0.01), 6) * 1e-9
    clka = square_clock(time * 1e9, 0.8)
    clkab = 4.3 - clka
    data = np.where(time > 22.3e-9, 3.3, 0.0)
    # The latch is open from 20.8 to 25.8 ns
    hold, setup, changes = m.latch_margins(time, clka, clkab, [data], 1.65)
    assert changes == 1
    assert hold == pytest.approx(-3.5e-9, abs=0.02e-9)
    assert setup == pytest.approx(-1.5e-9, abs=0.02e-9)


def test_latch_events_leave_out_an_edge_whose_partner_lies_past_the_record():
    time = np.round(np.arange(0, 60, 0.01), 6) * 1e-9
    clka = square_clock(time * 1e9, 0.8)
    clkab = 4.3 - square_clock(time * 1e9, 1.0)
    # CLKA rises at 55.8 ns and CLKAB falls at 56.0 ns; cut the record between them
    keep = time < 55.9e-9
    events = m.latch_events(time[keep], clka[keep], clkab[keep])
    assert events[-1][0] == pytest.approx(50.8e-9, abs=0.02e-9)
    assert events[-1][1]
    # In the middle of the record a missing partner still fails
    with pytest.raises(m.MeasureError):
        m.latch_events(time, clka, np.where(time < 30e-9, clkab, 3.3))


def test_latch_margins_refuse_a_dead_clkab():
    time = np.round(np.arange(0, 60, 0.01), 6) * 1e-9
    clka = square_clock(time * 1e9, 0.8)
    data = np.where(time > 33e-9, 3.3, 0.0)
    with pytest.raises(m.MeasureError):
        m.latch_margins(time, clka, np.full_like(time, 3.3), [data], 1.65)


@pytest.mark.parametrize("delay", [0.7, 1.9])
def test_edge_delay_of_a_shifted_clock(delay):
    time = np.arange(0, 100, 0.01)
    clk = np.where((time % 10) < 5, 1.2, 0.0)
    clkd = np.where(((time - delay) % 10) < 5, 1.2, 0.0)
    assert m.edge_delay(time * 1e-9, clk, clkd, 0.6) == pytest.approx(delay * 1e-9, abs=0.02e-9)
    # Swapped clocks give the rest of the period, not the delay
    assert m.edge_delay(time * 1e-9, clkd, clk, 0.6) == pytest.approx((10 - delay) * 1e-9, abs=0.02e-9)


def test_edge_delay_refuses_a_dead_clock():
    time = np.arange(0, 100, 0.01) * 1e-9
    clk = np.where((time * 1e9 % 10) < 5, 1.2, 0.0)
    with pytest.raises(m.MeasureError):
        m.edge_delay(time, clk, np.zeros_like(time), 0.6)


def test_liberty_delay_of_the_slow_corner_is_later():
    rise, fall = m.liberty_clock_to_q(m.corner_liberty("1.08"))
    assert rise == pytest.approx(0.3879, abs=1e-4)
    assert fall == pytest.approx(0.374872, abs=1e-4)
    later, earlier = m.logic_delay_shift(rise, fall)
    assert later == pytest.approx(0.3879 - m.BRIDGE_RISE_NS, abs=1e-4)
    assert earlier == 0


def test_liberty_delay_of_the_fast_corner_is_earlier():
    later, earlier = m.logic_delay_shift(*m.liberty_clock_to_q(m.corner_liberty("1.32")))
    assert later == 0
    assert earlier == pytest.approx(m.BRIDGE_RISE_NS - 0.177468, abs=1e-4)


def test_typical_liberty_matches_the_bridge():
    assert m.logic_delay_shift(*m.liberty_clock_to_q(m.corner_liberty("1.2"))) == pytest.approx((0, 0), abs=1e-6)


def test_unknown_logic_supply_fails():
    with pytest.raises(m.MeasureError):
        m.corner_liberty("0.9")
    with pytest.raises(m.MeasureError):
        m.corner_liberty("")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (broken) { cell (sg13g2_dfrbpq_1) { pin (Q) { ")
    with pytest.raises(m.MeasureError):
        m.liberty_clock_to_q(path)


def test_unsettled_bias_fails_the_record(tmp_path, monkeypatch, capsys):
    whole_record(tmp_path / "function.txt", "function", vbp_end=1.21)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 1
    assert "code_error_lsb" not in capsys.readouterr().out


def ramped_record(path, ramps):
    """The ideal function record with a linear ramp from 0 to the given end added to each named column."""
    whole_record(path, "function")
    table = m.read_table(path)
    for column, end in ramps.items():
        table[column] = table[column] + np.linspace(0, end, len(table["time"]))
    write_table(path, list(table), list(table.values()))


def test_unsettled_current_fails_the_record(tmp_path, monkeypatch, capsys):
    ramped_record(tmp_path / "function.txt", {"itot": 0.01e-3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 1
    assert "code_error_lsb" not in capsys.readouterr().out


def test_supply_drop_alone_is_not_an_unsettled_bias(tmp_path, monkeypatch, capsys):
    # AVDD and VBP move together by 5 mV, as with more current through the feed
    ramped_record(tmp_path / "function.txt", {"avdd": -5e-3, "vbp": -5e-3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["function"]) == 0
    assert float(capsys.readouterr().out.split("vbp_drift_mv = ")[1].split()[0]) < 1e-6


def step_record_with(path, kick=0.0, tau=6e-9, tail=True, dips=None):
    """A first-order step from code 0 to 1023 whose held codes carry a VLO kick after each update.

    The kick moves the output by kick LSB at each update and recovers with tau.
    Without tail the clock runs to the end of the record. A stack record is
    written beside it with the given dips, without one when dips is None.
    """
    whole_record(path, "step")
    table = m.read_table(path)
    time = table["time"]
    if not tail:
        table["clka"] = square_clock(time * 1e9, 0.8)
        table["clkab"] = 4.3 - table["clka"]
    opening = stimulus.opening_edge_ns(4) * 1e-9 + 0.8e-9
    step = np.where(time > opening, 1 - np.exp(-(time - opening) / 0.5e-9), 0)
    table["vdiff"] = -1023 * LSB + 2046 * LSB * step
    for index in range(1, len(stimulus.sequences()["step"])):
        update = stimulus.opening_edge_ns(index) * 1e-9 + 0.8e-9
        after = time > update
        table["vdiff"][after] += kick * 2 * LSB * np.exp(-(time[after] - update) / tau)
    write_table(path, list(table), list(table.values()))
    if dips is not None:
        stack_record(path.parent, dips)


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def test_step_command_on_a_first_order_step(tmp_path, monkeypatch, capsys):
    step_record_with(tmp_path / "step.txt",
                     dips={("switch", 4, "n"): (0.09, 20, 21), ("cascode", 17, None): (0.06, 80, 81)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["step"]) == 0
    out = capsys.readouterr().out
    assert "stack_margin_min_v = 0.06\n" in out
    assert "stack_margin_cell = 17\n" in out
    assert "stack_margin_ns = 80\n" in out
    assert "switch_margin_v = 0.09\n" in out
    # From leaving the 0.5 LSB band to entering it for good: tau ln(2046)
    assert figure(out, "settle_ns") == pytest.approx(0.5 * math.log(2046), rel=0.01)
    assert figure(out, "settle_static_ns") == pytest.approx(0.5 * math.log(2046), rel=0.01)
    assert figure(out, "latency_ns") == pytest.approx(0.8 + 0.5 * math.log(2), abs=0.02)
    assert figure(out, "kick_error_lsb") < 1e-3
    assert "stack_margin_min_v = 0.06\n" in out
    assert "stack_margin_cell = 17\n" in out
    assert "stack_margin_ns = 80\n" in out
    assert "switch_margin_v = 0.09\n" in out


def test_step_command_reads_a_slow_tail_against_the_static_level(tmp_path, monkeypatch, capsys):
    # A kick of 1 LSB at every update, recovering with 6 ns, so each one still
    # holds exp(-10/6) = 0.19 of the one before: at 4 ns after the sixth update
    # the sum is 0.635 LSB, while the period's end (8 to 9.5 ns) holds 0.28 LSB
    step_record_with(tmp_path / "step.txt", kick=1.0, dips={})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["step"]) == 0
    out = capsys.readouterr().out
    earlier = sum(math.exp(-10 * back / 6) for back in range(6))
    kick = math.exp(-4 / 6) * earlier
    late = 6 / 1.5 * (math.exp(-8 / 6) - math.exp(-9.5 / 6)) * earlier
    assert figure(out, "kick_error_lsb") == pytest.approx(kick, rel=0.02)
    assert figure(out, "period_offset_lsb") == pytest.approx(late, rel=0.02)
    assert figure(out, "kick_error_period_lsb") == pytest.approx(kick - late, rel=0.03)
    # The step approaches from below, so the static band, 0.28 LSB lower than
    # the period's, is entered first
    assert figure(out, "settle_static_ns") < figure(out, "settle_ns")


@pytest.mark.parametrize("sign", [1, -1])
def test_step_command_sees_a_kick_of_either_sign(tmp_path, monkeypatch, capsys, sign):
    step_record_with(tmp_path / "step.txt", kick=0.4 * sign, tau=2e-9, dips={})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["step"]) == 0
    assert figure(capsys.readouterr().out, "kick_error_lsb") == pytest.approx(0.4 * math.exp(-2), rel=0.03)


def test_step_command_fails_without_a_static_tail(tmp_path, monkeypatch, capsys):
    step_record_with(tmp_path / "step.txt", tail=False, dips={})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["step"]) == 1
    assert "kick_error_lsb" not in capsys.readouterr().out


def test_step_command_fails_while_the_output_still_moves(tmp_path, monkeypatch, capsys):
    # A 30 ns recovery still moves the output at the record's end
    step_record_with(tmp_path / "step.txt", kick=2.0, tau=30e-9, dips={})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["step"]) == 1
    assert "kick_error_lsb" not in capsys.readouterr().out


def test_step_command_fails_without_the_stack(tmp_path, monkeypatch, capsys):
    step_record_with(tmp_path / "step.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["step"]) == 1
    assert "stack_margin_min_v" not in capsys.readouterr().out


@pytest.mark.parametrize("height", [1e-3, -1e-3, 2e-3])
def test_hold_area_of_a_kick_on_a_level(height):
    time = np.linspace(0, 30e-9, 30001)
    update = 12e-9
    kick = np.clip(1 - np.abs(time - (update + 1e-9)) / 0.5e-9, 0, None)
    value = 0.3 + height * kick
    assert m.hold_area(time, value, update) == pytest.approx(abs(height) * 0.5e-9, rel=0.01)


def test_hold_area_reads_the_level_before_the_update():
    time = np.linspace(0, 30e-9, 30001)
    update = 12e-9
    # A level that moves by 1 mV at the update counts over the 9 ns after it
    value = 0.3 + np.where(time > update, 1e-3, 0.0)
    assert m.hold_area(time, value, update) == pytest.approx(9e-12, rel=0.01)


def test_hold_area_refuses_an_update_near_the_end():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(m.MeasureError):
        m.hold_area(time, np.zeros_like(time), 25e-9)


def glitch_record(path, kick_step=0.0, kick_hold=0.0):
    """The ideal glitch record with a 1 ns triangle of the given heights 1 ns after the step and the hold."""
    whole_record(path, "glitch")
    table = m.read_table(path)
    time = table["time"]
    for index, height in ((m.GLITCH_STEP, kick_step), (m.GLITCH_HOLD, kick_hold)):
        peak = stimulus.opening_edge_ns(index) * 1e-9 + 1.8e-9
        table["vdiff"] = table["vdiff"] + height * np.clip(1 - np.abs(time - peak) / 0.5e-9, 0, None)
    write_table(path, list(table), list(table.values()))


@pytest.mark.parametrize("kicks", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_glitch_command_reads_the_step_and_the_hold_apart(tmp_path, monkeypatch, capsys, kicks):
    glitch_record(tmp_path / "glitch.txt", *kicks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["glitch"]) == 0
    out = capsys.readouterr().out
    # The ideal step leaves about 0.05 ns x 1 mV of its own
    impulse = float(out.split("impulse_pvs = ")[1].split()[0])
    assert impulse == pytest.approx(kicks[0] * 0.5e-9 * 1e12, abs=0.03)
    hold = float(out.split("hold_area_pvs = ")[1].split()[0])
    assert hold == pytest.approx(kicks[1] * 0.5e-9 * 1e12, rel=0.01)


def test_glitch_command_fails_on_a_short_record(tmp_path, monkeypatch, capsys):
    glitch_record(tmp_path / "glitch.txt")
    table = m.read_table(tmp_path / "glitch.txt")
    kept = table["time"] < stimulus.opening_edge_ns(m.GLITCH_HOLD) * 1e-9
    write_table(tmp_path / "glitch.txt", list(table), [value[kept] for value in table.values()])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["glitch"]) == 1
    assert "hold_area_pvs" not in capsys.readouterr().out


def test_glitch_command_refuses_a_sequence_without_the_hold(tmp_path, monkeypatch, capsys):
    glitch_record(tmp_path / "glitch.txt")
    codes = stimulus.sequences()
    codes["glitch"] = codes["glitch"][:-1] + [0]
    monkeypatch.setattr(stimulus, "sequences", lambda: codes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["glitch"]) == 1
    assert "impulse_pvs" not in capsys.readouterr().out


def test_sine_command_fails_without_the_logic_record(tmp_path, monkeypatch, capsys):
    whole_record(tmp_path / "sine.txt", "sine")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["sine"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("power_mw") for line in out)
    sfdr = [float(line.split("=")[1]) for line in out if line.startswith("sfdr_dbc")]
    assert sfdr and sfdr[0] == pytest.approx(70.0, abs=0.2)
    settled = [float(line.split("=")[1]) for line in out if line.startswith("sfdr_settled_dbc")]
    assert settled and settled[0] == pytest.approx(70.0, abs=0.2)


@pytest.mark.parametrize("early", [True, False])
def test_settled_sfdr_reads_only_the_end_of_each_period(tmp_path, monkeypatch, capsys, early):
    # A square-law error held for 7.5 ns of each period, early in it or in its
    # last 1.5 ns, where the settled level is read
    whole_record(tmp_path / "sine.txt", "sine")
    table = m.read_table(tmp_path / "sine.txt")
    time, vdiff = table["time"], table["vdiff"]
    updates = [stimulus.opening_edge_ns(index) * 1e-9 + 0.8e-9 for index in range(len(stimulus.sequences()["sine"]))]
    phase = (time - updates[0]) % 10e-9
    window = (phase < 7.5e-9) if early else ((phase > 8e-9) & (phase < 9.5e-9))
    table["vdiff"] = vdiff + np.where(window & (time > updates[0]), 0.05 * vdiff ** 2 / (1023 * LSB), 0.0)
    write_table(tmp_path / "sine.txt", list(table), list(table.values()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    m.main(["sine"])
    out = capsys.readouterr().out
    period = float(out.split("sfdr_dbc = ")[1].split()[0])
    settled = float(out.split("sfdr_settled_dbc = ")[1].split()[0])
    if early:
        assert settled == pytest.approx(70.0, abs=0.2) and period < 50
    else:
        assert settled < 40 and period > settled + 10


def test_logic_power_command_names_the_window_and_every_input(tmp_path):
    command = m.logic_power_command(tmp_path, 105.6e-9, 1385.6e-9)
    assert command[command.index("--start-ns") + 1] == "105.6000"
    assert command[command.index("--window-ns") + 1] == "1280.0000"
    assert command[command.index("--vcd") + 1] == str(tmp_path / "logic.vcd")
    assert command[command.index("--liberty") + 1].endswith("sg13g2_stdcell_typ_1p20V_25C.lib")
    assert command[command.index("--scope") + 1] == "idac_digital_cosim/core"
    assert command[command.index("--clock") + 1] == "CLKD"
    # The estimate's own parser takes the line; it then fails on the missing VCD, not on its usage
    import logic_power
    assert logic_power.main(command[2:]) == 1


CASES = Path(__file__).resolve().parent / "cases" / "logic_power"
SINE_LOGIC_COMMAND = m.logic_power_command


def two_cell_command(folder, start, stop):
    """The estimate's command line on the two-cell case, whatever the window asked for."""
    command = SINE_LOGIC_COMMAND(folder, start, stop)
    command[command.index("--netlist") + 1] = str(CASES / "two_cells.v")
    command[command.index("--top") + 1] = "two_cells"
    command[command.index("--scope") + 1] = "tb/two_cells"
    command[command.index("--clock") + 1] = "clk"
    command[command.index("--start-ns") + 1] = "20"
    command[command.index("--window-ns") + 1] = "100"
    return command + ["--port-load", "sg13g2_inv_1/A"]


def test_sine_power_adds_the_logic_estimate(tmp_path, monkeypatch, capsys):
    whole_record(tmp_path / "sine.txt", "sine")
    (tmp_path / "logic.vcd").write_text((CASES / "two_cells.vcd").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(m, "logic_power_command", two_cell_command)
    assert m.main(["sine"]) == 0
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    # The two-cell case's figure, worked out from the Liberty in test_logic_power.py
    assert values["logic_power_mw"] == pytest.approx(0.0063964, rel=1e-3)
    assert values["power_mw"] == pytest.approx(values["analog_power_mw"] + values["logic_power_mw"], rel=1e-6)
    assert values["avdd_power_mw"] == pytest.approx(14.5, rel=1e-6)
    assert values["vdd_power_mw"] == pytest.approx(0.5, rel=1e-6)


def test_sine_command_fails_on_a_garbled_logic_record(tmp_path, monkeypatch, capsys):
    whole_record(tmp_path / "sine.txt", "sine")
    (tmp_path / "logic.vcd").write_text((CASES / "two_cells.vcd").read_text().replace("#33000", "#33x00"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(m, "logic_power_command", two_cell_command)
    assert m.main(["sine"]) == 1
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert "analog_power_mw" in names
    assert "logic_power_mw" not in names and "power_mw" not in names


# Reset state and the low rail

def test_quiet_start_sees_a_latch_resolving(tmp_path):
    whole_record(tmp_path / "step.txt", "step")
    table = m.read_table(tmp_path / "step.txt")
    time = table["time"]
    table["vlo"] = table["vlo"] + np.where(time > 2e-9, 5e-3, 0.0)
    table["psupply"] = table["psupply"] * np.where(time > 3e-9, 1.02, 1.0)
    vlo_move, supply_move = m.quiet_start(time, table)
    assert vlo_move == pytest.approx(5.0, abs=0.01)
    assert supply_move == pytest.approx(2.0, abs=0.01)


def test_quiet_start_refuses_a_record_without_its_start(tmp_path):
    whole_record(tmp_path / "step.txt", "step")
    table = m.read_table(tmp_path / "step.txt")
    late = table["time"] > 4.4e-9
    with pytest.raises(m.MeasureError):
        m.quiet_start(table["time"][late], {name: value[late] for name, value in table.items()})


@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_vlo_drift_of_a_ramp(slope):
    time = np.linspace(0, 100e-9, 2001)
    vlo = 1.0 + slope * time / 100e-9
    # Period means at 15 and 95 ns lie 0.8 of the record apart
    assert m.vlo_drift(time, vlo, 10e-9) == pytest.approx(abs(slope) * 0.8e3, rel=1e-3)


def test_vlo_drift_refuses_a_short_record():
    time = np.linspace(0, 15e-9, 301)
    with pytest.raises(m.MeasureError):
        m.vlo_drift(time, np.ones_like(time), 5e-9)


@pytest.mark.parametrize("kicks", [(0.3, 0.1), (0.1, 0.3)])
def test_kick_error_takes_the_worst_update(kicks):
    time = np.linspace(0, 40e-9, 8001)
    lsb = 1e-3
    updates = [10e-9, 20e-9]
    vdiff = np.zeros_like(time)
    for update, size in zip(updates, kicks):
        after = (time > update) & (time < update + 10e-9)
        # Kick of size LSB at 4 ns, decaying with 1 ns
        vdiff[after] += size * lsb * np.exp(-(time[after] - update - 4e-9) / 1e-9)
    holds = [(update, 0.0) for update in updates]
    assert m.kick_error(time, vdiff, holds, lsb) == pytest.approx(0.3, rel=0.02)
    assert m.kick_error(time, vdiff, holds, 2 * lsb) == pytest.approx(0.15, rel=0.02)


def test_kick_error_reads_against_each_hold_level():
    time = np.linspace(0, 40e-9, 8001)
    vdiff = np.where(time < 20e-9, 0.0, 1.0)
    holds = [(10e-9, 0.0005), (25e-9, 1.0)]
    assert m.kick_error(time, vdiff, holds, 1e-3) == pytest.approx(0.5, rel=1e-6)


def test_kick_error_refuses_no_update():
    time = np.linspace(0, 40e-9, 801)
    with pytest.raises(m.MeasureError):
        m.kick_error(time, np.zeros_like(time), [], 1e-3)
    with pytest.raises(m.MeasureError):
        m.period_offset(time, np.zeros_like(time), [], 1e-3)


# Test mode

def dc_states():
    """DC states of a DAC whose cells differ slightly, step 0 first, in V."""
    cells = m.TEST_WEIGHTS * (1 + 0.002 * (np.arange(36) - 18)) * LSB
    return np.concatenate(([-1023 * LSB], -1023 * LSB + 2 * cells))


def sequence_record(folder, deltas=None, latency=24.7, steps=stimulus.TEST_STEPS, busy_fall=None,
                     stuck=None, lag=0, columns=None):
    """A test-mode record and its DC states, with the cells off their DC reading by deltas (step: LSB).

    Every level carries a common offset and a ripple at the clock frequency.
    The cell of step stuck never reaches the output, and each cell reaches it
    lag steps late. busy_fall moves the fall of TEST_BUSY to the given instant
    in ns.
    """
    states = dc_states()
    lsb = (states[1:] - states[0]).sum() / 1023
    write_table(folder / "states.txt", ["state", "vdiff"], [np.arange(37), states])
    time = np.round(np.arange(0, stimulus.stop_ns("test_mode", steps) + 0.05, 0.1), 6)
    clka = square_clock(time, 0.8)
    enable = stimulus.TEST_EN_NS + stimulus.EDGE_NS / 2
    edges = [edge + stimulus.EDGE_NS / 2 for edge in stimulus.tester_clock_edges_ns(steps)]
    rise = enable + latency
    fall = busy_fall if busy_fall is not None else (edges[-1] + latency if steps == 37 else np.inf)
    busy = np.where((time >= rise) & (time < fall), 1.2, 0.0)
    test_en = np.where(time >= enable, 1.2, 0.0)
    test_clk = np.zeros_like(time)
    for edge in edges:
        test_clk[(time >= edge) & (time < edge + stimulus.TEST_CLK_HIGH_NS)] = 1.2

    # Each step reaches the output at the CLKA falling edge after its enables change
    offset = 0.3 * LSB
    vdiff = np.full_like(time, states[0] + offset)
    for step, edge in enumerate(edges, start=1):
        update = 10.8 + 10 * np.ceil((edge + latency - 10.8) / 10)
        level = states[0] if step == 37 or step == stuck or step < lag else states[step - lag]
        vdiff[time >= update] = level + offset + (deltas or {}).get(step, 0.0) * lsb
    vdiff += 0.5 * LSB * np.sin(2 * np.pi * (time - 10.8) / 10)
    ones = np.ones_like(time)
    found = {"time": time * 1e-9, "vdiff": vdiff, "clka": clka, "vlo": ones, "vbp": 1.2 * ones,
             "itot": 2.2e-3 * ones, "psupply": 15e-3 * ones, "avdd": 3.3 * ones, "busy": busy,
             "test_en": test_en, "test_clk": test_clk}
    names = columns or list(found)
    write_table(folder / "test_mode.txt", names, [found[name] for name in names])


def run_test_mode(folder, monkeypatch, steps=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return m.main(["test_mode"] + (["--steps", str(steps)] if steps else []))


def test_test_mode_reads_one_known_cell_error(tmp_path, monkeypatch, capsys):
    sequence_record(tmp_path, {33: 0.04})
    assert run_test_mode(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert figure(out, "error_lsb") == pytest.approx(0.04, abs=1e-3)
    assert figure(out, "error_step") == 33
    assert figure(out, "busy_latency_ns") == pytest.approx(24.7, abs=1e-6)
    assert figure(out, "steps_read") == 37


@pytest.mark.parametrize("first,second", [(0.03, -0.05), (-0.05, 0.03)])
def test_test_mode_takes_the_worst_cell_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    sequence_record(tmp_path, {5: first, 20: second})
    assert run_test_mode(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert figure(out, "error_lsb") == pytest.approx(0.05, abs=1e-3)
    assert figure(out, "error_step") == (5 if first == -0.05 else 20)


@pytest.mark.parametrize("delta", [0.04, -0.04])
def test_sequence_errors_keep_their_sign(delta):
    states = dc_states()
    lsb = (states[1:] - states[0]).sum() / 1023
    readings = states + 0.2 * LSB
    readings[7] += delta * lsb
    errors, found = m.sequence_errors(readings, states)
    assert found == pytest.approx(lsb, rel=1e-12)
    assert errors[6] == pytest.approx(delta, abs=1e-9)
    assert np.count_nonzero(np.abs(errors) > 1e-9) == 1


def test_test_mode_reads_a_short_trial(tmp_path, monkeypatch, capsys):
    sequence_record(tmp_path, {3: -0.02}, steps=4)
    assert run_test_mode(tmp_path, monkeypatch, steps=4) == 0
    out = capsys.readouterr().out
    assert figure(out, "error_lsb") == pytest.approx(0.02, abs=1e-3)
    assert figure(out, "error_step") == 3
    assert figure(out, "steps_read") == 4


def test_test_mode_holds_the_whole_sequence_to_the_full_record(tmp_path, monkeypatch, capsys):
    sequence_record(tmp_path, steps=4)
    assert run_test_mode(tmp_path, monkeypatch) == 1
    assert "error_lsb" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["stuck cell", "one step late", "late fall", "early fall", "slow busy", "no busy"])
def test_test_mode_fails_on_a_wrong_sequence(tmp_path, monkeypatch, capsys, case):
    edges = stimulus.tester_clock_edges_ns()
    arguments = {"stuck cell": {"stuck": 34}, "one step late": {"lag": 1}, "late fall": {"busy_fall": edges[-1] + 24.7 + 60},
                 "early fall": {"busy_fall": edges[20] + 24.7}, "slow busy": {"latency": 31.0},
                 "no busy": {"latency": 5000.0}}[case]
    sequence_record(tmp_path, **arguments)
    assert run_test_mode(tmp_path, monkeypatch) == 1
    assert "error_lsb" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["no states", "no busy column", "garbled", "short record", "states out of order"])
def test_test_mode_fails_on_a_missing_or_garbled_input(tmp_path, monkeypatch, capsys, damage):
    columns = None
    if damage == "no busy column":
        columns = ["time", "vdiff", "clka", "vlo", "vbp", "itot", "psupply", "avdd", "test_en", "test_clk"]
    sequence_record(tmp_path, columns=columns)
    record = tmp_path / "test_mode.txt"
    if damage == "no states":
        (tmp_path / "states.txt").unlink()
    elif damage == "garbled":
        lines = record.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        record.write_text("\n".join(lines) + "\n")
    elif damage == "short record":
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[:-200]) + "\n")
    elif damage == "states out of order":
        write_table(tmp_path / "states.txt", ["state", "vdiff"], [np.roll(np.arange(37), 1), dc_states()])
    assert run_test_mode(tmp_path, monkeypatch) == 1
    assert "error_lsb" not in capsys.readouterr().out


def test_step_readings_refuse_a_step_too_short_to_settle():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(m.MeasureError):
        m.step_readings(time, np.zeros_like(time), np.array([10e-9, 35e-9, 95e-9]))
