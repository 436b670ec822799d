#!/usr/bin/env python3
"""DAC measurements

Reads the tables that the benches write with wrdata and prints figures as
"name = value". Every function raises MeasureError on an input it cannot
use, and the command exits non-zero without printing the figure.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import idac_stimulus as stimulus  # noqa: E402

CODES = 1024
UNARY = 31
BINARY = 5


class MeasureError(Exception):
    pass


# Tables

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds no column names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"no column {name} among {', '.join(table)}")
    return table[name.lower()]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# Waveforms

def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time column is not increasing")


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear waveform between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(knots, time, value)
    return np.trapezoid(levels, knots) / (stop - start)


def period_average(time, value, first, period, count):
    """One sample per clock period: the waveform's mean over each period."""
    check_time(time)
    if period <= 0 or count < 1:
        raise MeasureError("a period average needs a positive period and count")
    return np.array([window_mean(time, value, first + index * period, first + (index + 1) * period)
                     for index in range(count)])


def settle_time(time, value, start, band, tail=0.5e-9, stop=None, final=None):
    """Settling time of a step that follows instant start.

    The transition starts when the output leaves the band about its value at
    start, and ends when it enters the band about its final value (the mean of
    the last tail seconds before stop, unless final is given) for good. Without
    stop the record's end is taken; with it, whatever follows stop (the next
    update) is left out.
    """
    check_time(time)
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if stop is not None:
        if stop - tail <= start or stop > time[-1]:
            raise MeasureError("the settling window does not fit the record")
        keep = time <= stop
        time, value = time[keep], value[keep]
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise MeasureError("no record after the step")
    time, value = time[after], value[after]
    initial = value[0]
    if final is None:
        final = window_mean(time, value, time[-1] - tail, time[-1])
    if abs(final - initial) <= 2 * band:
        raise MeasureError("the output does not step")
    left = np.nonzero(np.abs(value - initial) > band)[0]
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside[-1] == len(value) - 1:
        raise MeasureError("the output has not settled by the end of the record")
    begin = _crossing(time, value, left[0], initial, band)
    end = _crossing(time, value, outside[-1] + 1, final, band)
    return begin, end - begin


def _crossing(time, value, index, centre, band):
    """Instant before sample index where |value - centre| crosses band."""
    if index == 0:
        return time[0]
    a, b = abs(value[index - 1] - centre) - band, abs(value[index] - centre) - band
    if a == b:
        return time[index]
    return time[index - 1] + (time[index] - time[index - 1]) * a / (a - b)


def first_crossing(time, value, level, after, rising):
    """First instant after which value crosses level in the given direction."""
    check_time(time)
    for index in np.nonzero(time > after)[0]:
        a, b = value[index - 1], value[index]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[index - 1] + (time[index] - time[index - 1]) * (level - a) / (b - a)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def abs_area(time, value, start, stop, level):
    """Integral of |value - level| from start to stop, exact for a piecewise-linear waveform."""
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    error = np.interp(knots, time, value) - level
    area = 0.0
    for t0, t1, e0, e1 in zip(knots[:-1], knots[1:], error[:-1], error[1:]):
        if e0 * e1 >= 0:
            area += (t1 - t0) * (abs(e0) + abs(e1)) / 2
        else:
            # Split the segment where it crosses the level
            share = abs(e0) / (abs(e0) + abs(e1))
            area += (t1 - t0) * (share * abs(e0) + (1 - share) * abs(e1)) / 2
    return area


def glitch_area(time, value, start, stop, before, after, step_time):
    """Area between the output and the ideal step at step_time, both signs counted, in V*s."""
    check_time(time)
    if not start < step_time < stop:
        raise MeasureError("the step instant lies outside the window")
    return abs_area(time, value, start, step_time, before) + abs_area(time, value, step_time, stop, after)


# Spectrum

def sfdr_dbc(samples, signal_bin):
    """Spurious-free dynamic range of a coherent record, in dBc."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < signal_bin < count // 2:
        raise MeasureError("SFDR needs at least 8 samples and a signal bin below Nyquist")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    signal = spectrum[signal_bin]
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    if signal <= 0 or spurs.max() >= signal:
        raise MeasureError(f"bin {signal_bin} is not the largest tone")
    return 20 * math.log10(signal / max(spurs.max(), signal * 1e-15))


def sine_codes(count=128, cycles=13):
    return np.array(stimulus.sine_codes(count, cycles))


# Static linearity

def endpoint_errors(codes, values):
    """Errors against the line through codes 0 and 1023, in LSB of that line."""
    table = dict(zip((int(code) for code in codes), values))
    if 0 not in table or CODES - 1 not in table:
        raise MeasureError("the endpoint line needs codes 0 and 1023")
    lsb = (table[CODES - 1] - table[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("codes 0 and 1023 give the same output")
    return {code: (value - table[0] - code * lsb) / lsb for code, value in table.items()}, lsb


def worst(errors):
    """Largest magnitude, with its sign, and where it is."""
    key = max(errors, key=lambda item: abs(errors[item]))
    return errors[key], key


def major_carry_dnl(codes, values):
    """DNL at the 31 carries of the upper five bits, in LSB."""
    errors, _ = endpoint_errors(codes, values)
    missing = [32 * k + shift for k in range(1, 32) for shift in (-1, 0) if 32 * k + shift not in errors]
    if missing:
        raise MeasureError(f"codes {missing[:4]} of the major carries are missing")
    return {32 * k: errors[32 * k] - errors[32 * k - 1] for k in range(1, 32)}


def ramp_inl(values):
    """INL of a full ramp of 1024 values, endpoint line, in LSB."""
    values = np.asarray(values, dtype=float)
    if len(values) != CODES:
        raise MeasureError(f"a ramp needs {CODES} values, not {len(values)}")
    errors, _ = endpoint_errors(range(CODES), values)
    return np.array([errors[code] for code in range(CODES)])


def enabled_cells(code):
    """Which of the 36 cells a code steers to IOUTP: unary 0 to 30, then binary 0 to 4."""
    upper, lower = code >> 5, code & 31
    return [k < upper for k in range(UNARY)] + [bool(lower >> b & 1) for b in range(BINARY)]


def reconstruct(readings):
    """Transfer curve from the 37 single-cell readings: reading 0 has every cell on IOUTN."""
    readings = np.asarray(readings, dtype=float)
    if len(readings) != UNARY + BINARY + 1:
        raise MeasureError(f"the test sequence gives {UNARY + BINARY + 1} readings, not {len(readings)}")
    steps = readings[1:] - readings[0]
    return np.array([readings[0] + steps[np.array(enabled_cells(code))].sum() for code in range(CODES)])


def prediction_error(readings, ramp):
    """Worst gap between the INL reconstructed from the readings and the ramp's INL, in LSB."""
    gap = ramp_inl(reconstruct(readings)) - ramp_inl(ramp)
    index = int(np.argmax(np.abs(gap)))
    return float(gap[index]), index


# Bench post-processing

NS = 1e-9
# Bias settled at t = 0: VBP and the total output current against the record's end
VBP_DRIFT_MAX_MV = 1.0
CURRENT_DRIFT_MAX_PCT = 0.1


def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# Reset operating point: VLO and the supply power before the first clock edge
QUIET_MARGIN_NS = 0.5


def quiet_start(time, table):
    """How far VLO (mV) and the supply power (%) move before the first clock edge.

    The operating point is the reset state, so nothing may move until CLK
    first rises. A latch or toggle stage that the operating point left
    between its states resolves in this window and shows here.
    """
    quiet = time < (stimulus.FIRST_EDGE_NS - QUIET_MARGIN_NS) * NS
    if np.count_nonzero(quiet) < 3:
        raise MeasureError("the record holds too little before the first clock edge")
    vlo, supply = column(table, "vlo")[quiet], column(table, "psupply")[quiet]
    if supply[0] <= 0:
        raise MeasureError("the supply power at t = 0 is not positive")
    return float(np.max(np.abs(vlo - vlo[0]))) * 1e3, float(np.max(np.abs(supply - supply[0])) / supply[0]) * 100


def vlo_drift(time, vlo, first):
    """VLO's mean over the clock period from first against its mean over the record's last period, in mV."""
    period = stimulus.PERIOD_NS * NS
    if first + period > time[-1] - period:
        raise MeasureError("the record is too short for a VLO drift")
    return abs(window_mean(time, vlo, time[-1] - period, time[-1]) - window_mean(time, vlo, first, first + period)) * 1e3


def load_whole(name):
    """A whole-DAC record, with its bias checked settled at t = 0.

    The sources' gate drive (AVDD - VBP) and the total output current at t = 0
    are held against their means over the record's last clock period, because
    a single sample at the end can fall inside an update.
    """
    table = read_table(_folder() / f"{name}.txt")
    time = column(table, "time")
    check_time(time)
    drive = column(table, "avdd") - column(table, "vbp")
    total = column(table, "itot")
    last = (time[-1] - stimulus.PERIOD_NS * NS, time[-1])
    drive_end, total_end = window_mean(time, drive, *last), window_mean(time, total, *last)
    vbp_drift = abs(drive_end - drive[0]) * 1e3
    current_drift = abs(total_end - total[0]) / abs(total_end) * 100
    print_figure("vbp_drift_mv", vbp_drift)
    print_figure("current_drift_pct", current_drift)
    if vbp_drift > VBP_DRIFT_MAX_MV or current_drift > CURRENT_DRIFT_MAX_PCT:
        raise MeasureError("the bias at t = 0 is not the settled one, so the operating point did not converge")
    vlo_move, supply_move = quiet_start(time, table)
    print_figure("reset_power_mw", float(column(table, "psupply")[0]) * 1e3)
    print_figure("reset_vlo_move_mv", vlo_move)
    print_figure("reset_supply_move_pct", supply_move)
    clka = column(table, "clka")
    first = update_times(time, clka, name)[0]
    print_figure("vlo_drift_mv", vlo_drift(time, column(table, "vlo"), first))
    return table, time


def update_times(time, clka, bench):
    """When CLKA opens the latches for each code of the bench's sequence."""
    level = (clka.max() + clka.min()) / 2
    return np.array([first_crossing(time, clka, level, (stimulus.launch_ns(index) + 14) * NS, False)
                     for index in range(len(stimulus.sequences()[bench]))])


def settled(time, value, update):
    """The output 8 to 9.5 ns after an update."""
    return window_mean(time, value, update + 8 * NS, update + 9.5 * NS)


def edges(time, value, level):
    """Instants of every crossing of level, either way."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        a, b = value[index], value[index + 1]
        found.append(time[index] + (time[index + 1] - time[index]) * (level - a) / (b - a))
    return np.array(found)


def directed_edges(time, value, level, rising):
    """Instants where value crosses level in one direction."""
    return np.array([t for t in edges(time, value, level) if (np.interp(t + 1e-12, time, value) > level) == rising])


def clock_edges(time, clock, rising):
    """Instants where clock crosses its mid level in one direction."""
    return directed_edges(time, clock, (clock.max() + clock.min()) / 2, rising)


def latch_events(time, clka, clkab):
    """Opening and closing instants of the latches.

    The latch is transparent while CLKA is low and CLKAB high. It opens on the
    earlier of CLKA falling and CLKAB rising, and closes on the later of CLKA
    rising and CLKAB falling.
    """
    events = []
    for ours, theirs, opening in ((clock_edges(time, clka, False), clock_edges(time, clkab, True), True),
                                  (clock_edges(time, clka, True), clock_edges(time, clkab, False), False)):
        if not len(theirs):
            raise MeasureError("CLKAB has no edge to pair with CLKA")
        for instant in ours:
            partner = theirs[np.argmin(np.abs(theirs - instant))]
            if abs(partner - instant) > stimulus.PERIOD_NS * NS / 4:
                # An edge at either end of the record may have its partner outside it
                if min(instant - time[0], time[-1] - instant) < stimulus.PERIOD_NS * NS / 4:
                    continue
                raise MeasureError(f"no CLKAB edge within a quarter period of CLKA at {instant:g} s")
            events.append((min(instant, partner) if opening else max(instant, partner), opening))
    return sorted(events)


def latch_margins(time, clka, clkab, inputs, level):
    """Hold and setup of the latch inputs: changes must fall while the latches are closed.

    Hold runs from the closing edge before a change, setup from the change to
    the next opening edge. A change while the latches are open counts against
    both, by its distance to the edges on either side.
    """
    events = latch_events(time, clka, clkab)
    hold, setup = math.inf, math.inf
    changes = 0
    for value in inputs:
        for instant in edges(time, value, level):
            before = [event for event in events if event[0] < instant]
            after = [event for event in events if event[0] > instant]
            if not before or not after:
                continue
            (last, last_opening), (following, _) = before[-1], after[0]
            if last_opening:
                hold = min(hold, instant - following)
                setup = min(setup, last - instant)
            else:
                hold = min(hold, instant - last)
                setup = min(setup, following - instant)
            changes += 1
    if not changes:
        raise MeasureError("no latch input changed between latch edges")
    return hold, setup, changes


def edge_delay(time, reference, delayed, level):
    """Mean delay from each falling edge of reference to the next falling edge of delayed."""
    falls = directed_edges(time, reference, level, False)
    late = directed_edges(time, delayed, level, False)
    delays = []
    for instant in falls:
        after = [t for t in late if t > instant]
        if after:
            delays.append(after[0] - instant)
    if not delays:
        raise MeasureError("no falling edge of the delayed clock follows the reference")
    return float(np.mean(delays))


# Enable register's CLK to Q in the d_cosim bridge, from the typical Liberty
BRIDGE_RISE_NS = 0.259633
BRIDGE_FALL_NS = 0.24679
LIBERTY_BY_SUPPLY = {"1.08": "slow_1p08V_125C", "1.2": "typ_1p20V_25C", "1.32": "fast_1p32V_m40C"}


def liberty_clock_to_q(path, cell="sg13g2_dfrbpq_1", slew_ns=0.0966, load_pf=0.0234):
    """CLK to Q rise and fall of the enable register, at the bridge's grid point."""
    import opensta
    if not Path(path).is_file():
        raise MeasureError(f"no Liberty at {path}")
    try:
        return opensta.clock_to_q(path, cell, slew_ns, load_pf)
    except opensta.StaError as error:
        raise MeasureError(f"{path}: {error}") from None


def logic_delay_shift(rise_ns, fall_ns):
    """Later enables for setup, and earlier ones for hold, than the bridge gives."""
    later = max(rise_ns - BRIDGE_RISE_NS, fall_ns - BRIDGE_FALL_NS, 0.0)
    earlier = max(BRIDGE_RISE_NS - rise_ns, BRIDGE_FALL_NS - fall_ns, 0.0)
    return later, earlier


def corner_liberty(supply):
    try:
        key = f"{float(supply):g}"
    except ValueError:
        raise MeasureError(f"the logic supply '{supply}' is not a number") from None
    if key not in LIBERTY_BY_SUPPLY:
        raise MeasureError(f"no stdcell Liberty for a logic supply of {supply} V")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    return root / f"sg13g2_stdcell_{LIBERTY_BY_SUPPLY[key]}.lib"


# Latch inputs of the first, a middle and the first binary slice
LATCH_INPUTS = ("sp0", "sn0", "sp15", "sn15", "sp31", "sn31")


def main_function(args):
    table, time = load_whole("function")
    vdiff, clka = column(table, "vdiff"), column(table, "clka")
    codes = stimulus.sequences()["function"]
    updates = update_times(time, clka, "function")
    values = {}
    for code, update in zip(codes, updates):
        values.setdefault(code, []).append(settled(time, vdiff, update))
    means = {code: float(np.mean(found)) for code, found in values.items()}
    errors, _ = endpoint_errors(list(means), list(means.values()))
    # Repeated codes must agree too
    spread = max(max(found) - min(found) for found in values.values()) / abs(means[1023] - means[0]) * 1023
    value, where = worst(errors)
    print_figure("code_error_lsb", max(abs(value), spread))
    print_figure("code_error_worst", where)
    level = float(np.median(column(table, "avdd"))) / 2
    # Read both latch inputs, because a falling enable reaches SN before SP
    inputs = [column(table, name) for name in LATCH_INPUTS]
    hold, setup, changes = latch_margins(time, clka, column(table, "clkab"), inputs, level)
    print_figure("latch_input_changes", changes)
    later, earlier = args.logic_extra_ns, 0.0
    if args.logic_supply is not None:
        later, earlier = logic_delay_shift(*liberty_clock_to_q(corner_liberty(args.logic_supply)))
        print_figure("logic_later_ns", later)
        print_figure("logic_earlier_ns", earlier)
    print_figure("hold_margin_ns", hold / NS - earlier)
    if "clkd" in table:
        logic_level = float(np.max(column(table, "clk"))) / 2
        delay = edge_delay(time, column(table, "clk"), column(table, "clkd"), logic_level)
        print_figure("clk_to_clkd_ns", delay / NS)
    print_figure("setup_margin_ns", setup / NS - later)


# Sine record: 8 lead-in updates, then 13 cycles in 128 samples
SINE_LEAD_IN = 8
SINE_SAMPLES = 128
SINE_CYCLES = 13


def sine_period_means(time, vdiff, clka):
    """First update of the sine's record and the output's mean over each of its periods."""
    first = update_times(time, clka, "sine")[SINE_LEAD_IN]
    return first, period_average(time, vdiff, first, stimulus.PERIOD_NS * NS, SINE_SAMPLES)


def main_sine(args):
    table, time = load_whole("sine")
    vdiff, clka = column(table, "vdiff"), column(table, "clka")
    first, samples = sine_period_means(time, vdiff, clka)
    print_figure("sfdr_dbc", sfdr_dbc(samples, SINE_CYCLES))
    # The period mean still holds the end of the transition from the code before
    levels = [settled(time, vdiff, update) for update in update_times(time, clka, "sine")[SINE_LEAD_IN:]]
    print_figure("sfdr_settled_dbc", sfdr_dbc(levels, SINE_CYCLES))
    stop = first + SINE_SAMPLES * stimulus.PERIOD_NS * NS
    analog = window_mean(time, column(table, "psupply"), first, stop) * 1e3
    print_figure("analog_power_mw", analog)

    # Split the transistors' power by supply
    # VDD feeds the clock delay cells and buffer, the enable buffers and the
    # level shifters' inputs in transistors. The logic draws from no source.
    print_figure("avdd_power_mw", window_mean(time, column(table, "pavdd"), first, stop) * 1e3)
    print_figure("vdd_power_mw", window_mean(time, column(table, "pvdd"), first, stop) * 1e3)
    logic = logic_power(first, stop)
    print_figure("logic_power_mw", logic)
    print_figure("power_mw", analog + logic)


# The power row reads the logic at the kit's typical Liberty energies
TYPICAL_LOGIC_SUPPLY = "1.2"


def logic_power_command(folder, start, stop):
    """The estimate's command line for the window from start to stop, in seconds."""
    tools = Path(__file__).resolve().parent
    return [sys.executable, str(tools / "logic_power.py"),
            "--vcd", str(Path(folder) / "logic.vcd"),
            "--netlist", str(tools.parent / "build" / "logic" / "idac_digital_syn.v"),
            "--liberty", str(corner_liberty(TYPICAL_LOGIC_SUPPLY)),
            "--top", "idac_digital", "--scope", "idac_digital_cosim/core",
            "--clock", "CLKD", "--period-ns", f"{stimulus.PERIOD_NS:g}",
            "--start-ns", f"{start / NS:.4f}", "--window-ns", f"{(stop - start) / NS:.4f}"]


def logic_power(start, stop):
    """The logic's estimate from its own toggle count over the window."""
    import subprocess
    done = subprocess.run(logic_power_command(_folder(), start, stop), capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"logic power estimate failed: {done.stderr.strip()}")
    for line in done.stdout.splitlines():
        if line.startswith("logic_power_mw = "):
            return float(line.split("=")[1])
    raise MeasureError("logic power estimate printed no figure")


def step_record(name, index):
    table, time = load_whole(name)
    vdiff, clka = column(table, "vdiff"), column(table, "clka")
    update = update_times(time, clka, name)[index]
    before = window_mean(time, vdiff, update - 2 * NS, update - 0.5 * NS)
    after = window_mean(time, vdiff, time[-1] - 0.5 * NS, time[-1])
    return table, time, vdiff, update, before, after


def step_settling(time, vdiff, clka):
    """Full-scale step of the step bench, settled within its own period to 0.5 LSB.

    Returns the update instant, the LSB, the band, the start of the
    transition, the settling time and the level that the band is centred on
    (the mean of the last 1.5 ns before the next update).
    """
    codes = stimulus.sequences()["step"]
    update = update_times(time, clka, "step")[STEP_UPDATE]
    static = static_levels(time, vdiff, clka)
    lsb = abs(static[codes[-1]] - static[codes[0]]) / 1023
    band = 0.5 * lsb
    tail, stop = 1.5 * NS, update + 9.5 * NS
    begin, settle = settle_time(time, vdiff, update - 1 * NS, band, tail=tail, stop=stop)
    last = time[time <= stop][-1]
    final = window_mean(time, vdiff, last - tail, last)
    return {"update": update, "lsb": lsb, "band": band, "begin": begin, "settle": settle, "final": final,
            "static": static}


def main_step(args):
    table, time = load_whole("step")
    vdiff, clka = column(table, "vdiff"), column(table, "clka")
    codes = stimulus.sequences()["step"]
    updates = update_times(time, clka, "step")
    update = updates[STEP_UPDATE]
    step = step_settling(time, vdiff, clka)
    static, lsb, band = step["static"], step["lsb"], step["band"]
    before = window_mean(time, vdiff, update - 2 * NS, update - 0.5 * NS)
    after = static[codes[-1]]

    # Settle within this update's period, against the level just before the
    # next update, and against the held code's static level
    print_figure("settle_ns", step["settle"] / NS)
    begin, settle = settle_time(time, vdiff, update - 1 * NS, band, stop=update + 9.5 * NS, final=after)
    print_figure("settle_static_ns", settle / NS)
    middle = first_crossing(time, vdiff, (before + after) / 2, update - 1 * NS, after > before)
    print_figure("latency_ns", middle / NS - stimulus.opening_edge_ns(STEP_UPDATE))

    vlo = column(table, "vlo")
    quiet = window_mean(time, vlo, update - 2 * NS, update - 0.5 * NS)
    inside = (time > update) & (time < update + 10 * NS)
    print_figure("vlo_kick_mv", float(np.max(np.abs(vlo[inside] - quiet))) * 1e3)

    # Updates that hold their code, against the static level and the period's end
    holds = [(updates[index], static[codes[index]]) for index in HOLD_UPDATES]
    print_figure("kick_error_lsb", kick_error(time, vdiff, holds, lsb))
    print_figure("kick_error_period_lsb",
                 kick_error(time, vdiff, [(moment, settled(time, vdiff, moment)) for moment, _ in holds], lsb))
    print_figure("period_offset_lsb", period_offset(time, vdiff, holds, lsb))
    print_figure("vlo_peak_v", float(np.max(vlo[time >= update])))

    # Cell stacks over the record
    margins = stack_over_record(read_table(_folder() / "stack.txt"))
    least, cell, when = min(margins.values())
    kind = next(kind for kind in RECORD_DEVICES if margins[kind] == (least, cell, when))
    print(f"stack margin: least at the {kind} of cell {cell}, {when / NS:.3f} ns")
    print_figure("stack_margin_min_v", least)
    print_figure("stack_margin_cell", cell)
    print_figure("stack_margin_ns", when / NS)
    for kind in RECORD_DEVICES:
        print_figure(f"{kind}_margin_v", margins[kind][0])


# Update of the step bench from code 0 to 1023, and those that hold their
# code, the first after reset left out
STEP_UPDATE = 4
HOLD_UPDATES = (1, 2, 3, 5, 6)
KICK_READ_NS = 4.0
# Static windows: before the first clock edge, and at the end of the record
STATIC_WINDOW_NS = 2.0
STATIC_CHECK_NS = 10.0
STATIC_DRIFT_MAX_LSB = 0.02


def static_levels(time, vdiff, clka):
    """The output with the clock stopped: {first code: before the first clock edge, last code: record's end}.

    The first code is the reset state's, read before the clock first rises.
    The last is read after the clock has stopped, and the output must have
    stopped moving by then.
    """
    codes = stimulus.sequences()["step"]
    opening = (stimulus.FIRST_EDGE_NS - QUIET_MARGIN_NS) * NS
    first = window_mean(time, vdiff, opening - STATIC_WINDOW_NS * NS, opening)
    crossings = edges(time, clka, (clka.max() + clka.min()) / 2)
    if not len(crossings) or time[-1] - crossings[-1] < STATIC_CHECK_NS * NS + STATIC_WINDOW_NS * NS:
        raise MeasureError("the clock runs into the record's end, so no static level can be read")
    end = time[-1]
    last = window_mean(time, vdiff, end - STATIC_WINDOW_NS * NS, end)
    earlier = window_mean(time, vdiff, end - (STATIC_CHECK_NS + STATIC_WINDOW_NS) * NS, end - STATIC_CHECK_NS * NS)
    lsb = abs(last - first) / 1023
    if lsb == 0:
        raise MeasureError("the first and last codes give the same static output")
    if abs(last - earlier) > STATIC_DRIFT_MAX_LSB * lsb:
        raise MeasureError(f"the output still moves by {abs(last - earlier) / lsb:.3g} LSB at the record's end")
    return {codes[0]: first, codes[-1]: last}


def kick_error(time, vdiff, holds, lsb):
    """Worst output error 4 ns after an update that holds its code, in LSB.

    Each hold is (update instant, reference level). Against the held code's
    static level the error is what the VLO kick leaves; against the level at
    the end of the same period it is only the part that recovers within it.
    """
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    errors = [abs(float(np.interp(update + KICK_READ_NS * NS, time, vdiff)) - level) for update, level in holds]
    if not errors:
        raise MeasureError("no update to read the kick from")
    return max(errors) / lsb


def period_offset(time, vdiff, holds, lsb):
    """Worst offset of the end-of-period level from the held code's static level, in LSB."""
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    if not holds:
        raise MeasureError("no update to read the offset from")
    return max(abs(settled(time, vdiff, update) - level) for update, level in holds) / lsb


# Updates of the glitch bench: 511 to 512, the first that no longer holds 512,
# and an update that holds full scale after one that already held it
GLITCH_STEP = 4
GLITCH_STEP_END = 7
GLITCH_HOLD = 9


def level_before(time, value, update):
    """The output settled just before an update."""
    return window_mean(time, value, update - 2 * NS, update - 0.5 * NS)


def glitch_window(update):
    return update - 1 * NS, update + 9 * NS


def hold_area(time, value, update):
    """Area of the output against its level just before an update that holds its code, in V*s."""
    level = level_before(time, value, update)
    return glitch_area(time, value, *glitch_window(update), level, level, update)


def main_glitch(args):
    codes = stimulus.sequences()["glitch"]
    if not codes[GLITCH_HOLD - 2] == codes[GLITCH_HOLD - 1] == codes[GLITCH_HOLD] == CODES - 1:
        raise MeasureError("the glitch sequence does not hold full scale where the hold is read")
    table, time = load_whole("glitch")
    vdiff = column(table, "vdiff")
    updates = update_times(time, column(table, "clka"), "glitch")

    # Mid-scale transition against the ideal step
    update = updates[GLITCH_STEP]
    before = level_before(time, vdiff, update)
    after = level_before(time, vdiff, updates[GLITCH_STEP_END])
    step_time = first_crossing(time, vdiff, (before + after) / 2, update - 1 * NS, after > before)
    area = glitch_area(time, vdiff, *glitch_window(update), before, after, step_time)
    print_figure("impulse_pvs", area * 1e12)

    # Full-scale update that holds its code
    print_figure("hold_area_pvs", hold_area(time, vdiff, updates[GLITCH_HOLD]) * 1e12)


# A code read twice in one sweep must agree to this, or the sweep did not converge
REPEAT_MAX_LSB = 0.05


def merge_repeats(codes, values, limit=REPEAT_MAX_LSB):
    """One reading a code, after checking that repeated codes agree within limit LSB."""
    readings = {}
    for code, value in zip((int(code) for code in np.round(codes)), values):
        readings.setdefault(code, []).append(float(value))
    first = {code: found[0] for code, found in readings.items()}
    if 0 not in first or CODES - 1 not in first or first[CODES - 1] == first[0]:
        raise MeasureError("the sweep needs distinct readings at codes 0 and 1023")
    lsb = abs(first[CODES - 1] - first[0]) / (CODES - 1)
    for code, found in readings.items():
        spread = (max(found) - min(found)) / lsb
        if spread > limit:
            raise MeasureError(f"code {code} reads {spread:.3g} LSB apart within one sweep")
    return list(first), list(first.values())


STACK_DEVICES = {
    "source": [r"xunary\.xmq(\d+)_[0-3]\.", r"xbinary\.xms(\d+)\."],
    "cascode": [r"xunary\.xmc(\d+)\.", r"xbinary\.xmc(\d+)\."],
    "switch": [r"xsw(\d+)\.xmsp\."],
    "buffer": [r"xsw(\d+)\.xmbp\."],
}
# Devices of each kind in the 36 cells: four quarter sources a unary cell
STACK_COUNTS = {"source": 4 * UNARY + BINARY, "cascode": UNARY + BINARY,
                "switch": UNARY + BINARY, "buffer": UNARY + BINARY}


def _stack_cell(name, kind):
    """Cell number (unary 0 to 30, then binary 0 to 4) of a device column, or None."""
    for index, pattern in enumerate(STACK_DEVICES[kind]):
        found = re.search(r"^@n\.xdut\." + pattern + r"nsg13_hv_pmos\[vds\]$", name)
        if found:
            cell = int(found.group(1))
            return cell + UNARY if index else cell
    return None


def stack_margins(table):
    """Least margin beyond Vdsat of each device kind over the 36 cells.

    Returns {kind: (margin in V, cell)}, with the least source VDS and the
    least AVDD minus SRC under "source_vds" and "src_headroom".
    """
    avdd = column(table, "v(avdd)")[0]
    result = {}
    for kind in STACK_DEVICES:
        margins, drains = {}, {}
        for name in table:
            cell = _stack_cell(name, kind)
            if cell is None:
                continue
            vds = table[name][0]
            vdss = column(table, name[:-len("[vds]")] + "[vdss]")[0]
            if vds <= 0 or vdss <= 0:
                raise MeasureError(f"{name} reads {vds:g} V against a Vdsat of {vdss:g} V")
            margins[name] = (vds - vdss, cell)
            drains[name] = (vds, cell)
        if len(margins) != STACK_COUNTS[kind]:
            raise MeasureError(f"{len(margins)} {kind} devices in the stack table, not {STACK_COUNTS[kind]}")
        result[kind] = min(margins.values())
        if kind == "source":
            result["source_vds"] = min(drains.values())
    headroom = [(avdd - column(table, f"v(xdut.src{cell})")[0], cell) for cell in range(UNARY + BINARY)]
    result["src_headroom"] = min(headroom)
    return result


# Cell stacks in a whole-DAC record, both sides of every switch pair
RECORD_PREFIX = "@n.xdut.xcore.xanalog.xarray."
RECORD_DEVICES = {
    "source": STACK_DEVICES["source"],
    "cascode": STACK_DEVICES["cascode"],
    "switch": [r"xsw(\d+)\.xms([pn])\."],
    "buffer": [r"xsw(\d+)\.xmb([pn])\."],
}
RECORD_COUNTS = {"source": 4 * UNARY + BINARY, "cascode": UNARY + BINARY,
                 "switch": 2 * (UNARY + BINARY), "buffer": 2 * (UNARY + BINARY)}


def _record_device(name, kind):
    """(cell, side) of a device column in a whole-DAC record, side None for a source or cascode."""
    for index, pattern in enumerate(RECORD_DEVICES[kind]):
        found = re.search("^" + re.escape(RECORD_PREFIX) + pattern + r"nsg13_hv_pmos\[vds\]$", name)
        if found:
            side = found.group(2) if found.re.groups == 2 else None
            return int(found.group(1)) + (UNARY if index else 0), side
    return None


def switch_gate(cell, side):
    return f"v(xdut.xcore.xanalog.g{side}{cell})"


def stack_over_record(table):
    """Least margin beyond Vdsat of each device kind over a whole-DAC record.

    Returns {kind: (margin in V, cell, time in s)}. Sources and cascodes carry
    their cell's current throughout. A switch or buffer counts only while its
    side is ON, that is while its switch gate is at or below the other one.
    """
    time = column(table, "time")
    check_time(time)
    result = {}
    for kind in RECORD_DEVICES:
        found, least = 0, None
        for name in table:
            device = _record_device(name, kind)
            if device is None:
                continue
            found += 1
            cell, side = device
            vds = table[name]
            vdss = column(table, name[:-len("[vds]")] + "[vdss]")
            on = np.ones(len(time), dtype=bool)
            if side is not None:
                other = "n" if side == "p" else "p"
                on = column(table, switch_gate(cell, side)) <= column(table, switch_gate(cell, other))
            if not np.any(on):
                continue
            if np.any(vdss[on] <= 0):
                raise MeasureError(f"{name} reads a Vdsat of {np.min(vdss[on]):g} V while ON")
            margin = np.where(on, vds - vdss, np.inf)
            index = int(np.argmin(margin))
            candidate = (float(margin[index]), cell, float(time[index]))
            if least is None or candidate < least:
                least = candidate
        if found != RECORD_COUNTS[kind]:
            raise MeasureError(f"{found} {kind} devices in the record, not {RECORD_COUNTS[kind]}")
        result[kind] = least
    return result


def main_dnl(args):
    table = read_table(_folder() / "dnl.txt")
    codes, values = merge_repeats(column(table, "code"), column(table, "vdiff"))
    carries = major_carry_dnl(codes, values)
    value, where = worst(carries)
    print_figure("carry_max_lsb", abs(value))
    print_figure("carry_worst_code", where)

    # Stack at code 1023
    margins = stack_margins(read_table(_folder() / "stack.txt"))
    least, cell = min(margins[kind] for kind in STACK_DEVICES)
    print_figure("stack_margin_min_v", least)
    print_figure("stack_margin_cell", cell)
    for kind in STACK_DEVICES:
        print_figure(f"{kind}_margin_v", margins[kind][0])
    print_figure("source_vds_v", margins["source_vds"][0])
    print_figure("src_headroom_v", margins["src_headroom"][0])


def main_predict(args):
    states = read_table(_folder() / "states.txt")
    ramp = read_table(_folder() / "ramp.txt")
    codes = np.round(column(ramp, "code"))
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError("the ramp does not hold codes 0 to 1023 in order")
    if not np.array_equal(np.round(column(states, "state")), np.arange(UNARY + BINARY + 1)):
        raise MeasureError("the states do not run from 0 to 36 in order")
    readings, values = column(states, "vdiff"), column(ramp, "vdiff")
    # State 0 and code 0 both put every cell on IOUTN
    merge_repeats([0, 0, CODES - 1], [readings[0], values[0], values[-1]])
    value, where = prediction_error(readings, values)
    print_figure("error_lsb", abs(value))
    print_figure("error_code", where)
    print_figure("ramp_inl_max_lsb", float(np.max(np.abs(ramp_inl(column(ramp, "vdiff"))))))


# Test mode: two whole clock periods a reading, ending just before the next
# step takes effect, so the update kick of every period averages out alike
TEST_READ_PERIODS = 2
TEST_READ_GUARD_NS = 0.5
# TEST_BUSY falls within this of the instant that the rise predicts
TEST_BUSY_FALL_NS = 5.0
TEST_WEIGHTS = np.array([32] * UNARY + [1 << bit for bit in range(BINARY)], dtype=float)
# A step whose cell reads outside this share of its weight is a missed or repeated step
TEST_WEIGHT_SHARE = 0.5


def sequence_updates(time, busy, clka, test_en, steps):
    """When each step read takes effect, aligned on TEST_BUSY.

    Returns (latency, updates). The latency runs from the TEST_EN edge to the
    rise of TEST_BUSY, and every TEST_CLK edge, placed at the same CLK phase,
    acts after the same latency. updates[k] is the CLKA falling edge at which
    step k reaches the cells, and updates[steps] the one that ends the last.
    """
    check_time(time)
    level = float(np.max(test_en)) / 2
    if level <= 0:
        raise MeasureError("TEST_EN never rises")
    edge = (stimulus.TEST_EN_NS + stimulus.EDGE_NS / 2) * NS
    rise = first_crossing(time, busy, level, edge, True)
    latency = rise - edge
    low, high = stimulus.TEST_LATENCY_NS
    if not low * NS <= latency <= high * NS:
        raise MeasureError(f"TEST_BUSY rises {latency / NS:.3g} ns after TEST_EN, outside {low:g} to {high:g} ns")
    clock = [(instant + stimulus.EDGE_NS / 2) * NS for instant in stimulus.tester_clock_edges_ns(steps)]

    # Check that TEST_BUSY holds through the steps read and falls after the last
    falls = [instant for instant in directed_edges(time, busy, level, False) if instant > rise]
    if steps == stimulus.TEST_STEPS:
        expected = clock[-1] + latency
        if not falls or abs(falls[0] - expected) > TEST_BUSY_FALL_NS * NS:
            found = f"falls at {falls[0] / NS:.4g} ns" if falls else "never falls"
            raise MeasureError(f"TEST_BUSY {found}, where the end of step 36 puts it at {expected / NS:.4g} ns")
    elif falls:
        raise MeasureError(f"TEST_BUSY falls at {falls[0] / NS:.4g} ns, within the steps read")

    # Find the CLKA falling edge after each change of the enables
    openings = clock_edges(time, clka, False)
    updates = []
    for change in [rise] + [instant + latency for instant in clock]:
        later = openings[openings > change]
        if not len(later):
            raise MeasureError(f"no CLKA falling edge after {change / NS:.4g} ns")
        updates.append(float(later[0]))
    return latency, np.array(updates)


def step_readings(time, vdiff, updates):
    """Mean output of each step over its last whole clock periods."""
    period = stimulus.PERIOD_NS * NS
    readings = []
    for step, (start, end) in enumerate(zip(updates[:-1], updates[1:])):
        stop = end - TEST_READ_GUARD_NS * NS
        begin = stop - TEST_READ_PERIODS * period
        if begin < start + period:
            raise MeasureError(f"step {step} lasts {(end - start) / NS:.3g} ns, too short to settle and read")
        readings.append(window_mean(time, vdiff, begin, stop))
    return np.array(readings)


def cell_steps(readings, lsb):
    """Each cell's reading against step 0, in LSB, checked against the cell's weight."""
    steps = (np.asarray(readings[1:], dtype=float) - readings[0]) / lsb
    for index, (value, weight) in enumerate(zip(steps, TEST_WEIGHTS)):
        if abs(value - weight) > TEST_WEIGHT_SHARE * weight:
            raise MeasureError(f"step {index + 1} reads {value:.4g} LSB where its cell carries {weight:g}, "
                               "so a step was missed or repeated")
    return steps


def sequence_errors(readings, states):
    """Cell currents read through the sequencer against the DC readings, in LSB of the DC full scale.

    readings holds step 0 and the steps read after it, states the 37 DC states.
    Returns the errors of steps 1 onward, transient minus DC, and the LSB.
    """
    states = np.asarray(states, dtype=float)
    if len(states) != UNARY + BINARY + 1:
        raise MeasureError(f"the DC reading holds {len(states)} states, not {UNARY + BINARY + 1}")
    if not 2 <= len(readings) <= len(states):
        raise MeasureError(f"{len(readings)} steps read, not 2 to {len(states)}")
    lsb = (np.sum(states[1:]) - (len(states) - 1) * states[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("the DC cells do not add up to a positive full scale")
    dc = cell_steps(states, lsb)
    return cell_steps(readings, lsb) - dc[:len(readings) - 1], lsb


def main_test_mode(args):
    if not 2 <= args.steps <= stimulus.TEST_STEPS:
        raise MeasureError(f"a test-mode record reads 2 to {stimulus.TEST_STEPS} steps, not {args.steps}")
    states = read_table(_folder() / "states.txt")
    if not np.array_equal(np.round(column(states, "state")), np.arange(UNARY + BINARY + 1)):
        raise MeasureError("the DC states do not run from 0 to 36 in order")
    table, time = load_whole("test_mode")
    stop = stimulus.stop_ns("test_mode", args.steps) * NS
    if time[-1] < stop - 0.1 * NS:
        raise MeasureError(f"the record ends at {time[-1] / NS:.4g} ns, before {stop / NS:.4g} ns")
    latency, updates = sequence_updates(time, column(table, "busy"), column(table, "clka"),
                                         column(table, "test_en"), args.steps)
    print_figure("busy_latency_ns", latency / NS)
    readings = step_readings(time, column(table, "vdiff"), updates)
    errors, lsb = sequence_errors(readings, column(states, "vdiff"))
    print_figure("dc_lsb_mv", lsb * 1e3)
    print_figure("steps_read", len(readings))
    index = int(np.argmax(np.abs(errors)))
    print(f"test mode: worst cell at step {index + 1}, {errors[index]:+.4f} LSB against the DC reading")
    print_figure("error_lsb", float(abs(errors[index])))
    print_figure("error_step", index + 1)
    unary = errors[:UNARY]
    print_figure("unary_error_mean_lsb", float(np.mean(unary)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC measurements on bench tables")
    commands = parser.add_subparsers(dest="command", required=True)
    function = commands.add_parser("function")
    function.add_argument("--logic-extra-ns", type=float, default=0.0,
                          help="logic delay beyond the bridge's, at this corner")
    function.add_argument("--logic-supply",
                          help="logic supply in V, which picks the stdcell Liberty of the corner")
    for name in ("sine", "step", "glitch", "dnl", "predict"):
        commands.add_parser(name)
    test_mode = commands.add_parser("test_mode")
    test_mode.add_argument("--steps", type=int, default=stimulus.TEST_STEPS,
                           help="steps read from the start of the sequence, for a trial")
    args = parser.parse_args(argv)
    runs = {"function": main_function, "sine": main_sine, "step": main_step, "glitch": main_glitch,
            "dnl": main_dnl, "predict": main_predict, "test_mode": main_test_mode}
    try:
        runs[args.command](args)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
