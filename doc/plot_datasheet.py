import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MultipleLocator

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green"}
PSRR_CODES = [0, 16, 31]
STARTUP_RAMP_S = 1e-6
STARTUP_TAIL_S = 60e-6  # the bench runs this long after the ramp
WAKEUP_CASE = "low_s_1e-06_powerup_0"
WAKEUP_TAIL_S = 60e-6  # the bench runs this long after en rises
WAKEUP_SPAN_US = (-2.0, 14.0)
WAKEUP_COLUMNS = ["time", "v(en)", "v(vout)", "v(xdut.xcore.pbias)", "v(xdut.xcore.xbias.nbias)",
                  "v(xdut.xcore.xbias.running)", "v(xdut.xcore.xbias.start)"]
SHORT_PULSE_CORNER = "ss_cold"
SHORT_PULSE_CASE = "low_s_6e-08_powerup_0"
SHORT_PULSE_S = 60e-9
SUPPLY_DIP_STOP_S = 240e-6
SUPPLY_DIP_WINDOW_S = (36e-6, 58e-6)  # the first dip, 0.6 vdd for 2 us from 40 us
DISTORTION_HARMONICS = 10
DISTORTION_LIMIT_DB = -74
GAIN_NOMINAL = 16.0
GAIN_BAND = 0.01
TRIM_CODES = list(range(32))
FAMILY = {"cocgain": "black", "cocgain_x9": "tab:purple", "cocgain_x4": "tab:orange"}
BANDWIDTH_CORNER = "ss_cold"
MARGIN_CORNER = "ff_hot"
SIZE_IN = (6.4, 4.0)
DPI = 100


class DataError(Exception):
    pass


# READERS

def numbers(path, fields, where):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DataError(f"{path}: {where} is not numeric: {' '.join(fields)}") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}: {where} holds a value that is not finite")
    return values


def read_wrdata(path, names, span, start_within=0.0):
    """Columns of a file written by ngspice wrdata with wr_singlescale and wr_vecnames set. The
    scale must rise strictly and run from span[0] to span[1], so a run cut short is caught. A
    span[1] of None leaves the end to the caller, for a run whose length the data sets."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    if lines[0] != names:
        raise DataError(f"{path}: header {' '.join(lines[0])}, expected {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        rows.append(numbers(path, fields, f"line {number}"))
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} data lines")
    table = np.array(rows)
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: {names[0]} does not rise strictly")
    if not (math.isclose(scale[0], span[0], rel_tol=1e-6, abs_tol=start_within)
            and (span[1] is None or math.isclose(scale[-1], span[1], rel_tol=1e-6))):
        raise DataError(f"{path}: {names[0]} runs from {scale[0]:g} to {scale[-1]:g}, "
                        f"expected {span[0]:g} to {'its end' if span[1] is None else f'{span[1]:g}'}")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_csv(path, header):
    if not path.is_file():
        raise DataError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = [line for line in csv.reader(handle) if line]
    if not lines:
        raise DataError(f"{path}: empty")
    if [field.strip() for field in lines[0]] != header:
        raise DataError(f"{path}: header {','.join(lines[0])}, expected {','.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        rows.append(numbers(path, fields, f"line {number}"))
    if not rows:
        raise DataError(f"{path}: no data lines")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(header)}


def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: header {reader.fieldnames}, expected row,where,value,unit,netlist")
        values = {}
        for number, line in enumerate(reader, start=2):
            key = (line["row"], line["where"])
            if key in values:
                raise DataError(f"{path}: line {number} repeats {key[0]} at {key[1]}")
            values[key] = (line["value"], line["unit"], number)
    if not values:
        raise DataError(f"{path}: no data lines")
    return values


def recorded(values, spec, row, where, unit):
    """One figure of values.csv. Rows are parsed only when drawn from, so that an unrelated
    row which failed does not stop a plot."""
    path = spec / "values.csv"
    if (row, where) not in values:
        raise DataError(f"{path}: no {row} at {where}")
    value, found, number = values[(row, where)]
    if found != unit:
        raise DataError(f"{path}: {row} at {where} is in {found}, expected {unit}")
    return numbers(path, [value], f"line {number}")[0]


def log_figure(path, name):
    """A figure that a deck printed as 'name = number' in its run log, printed exactly once."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$")
    found = [match.group(1) for match in map(pattern.match, path.read_text().splitlines()) if match]
    if len(found) != 1:
        raise DataError(f"{path}: {name} printed {len(found)} times, expected once")
    return numbers(path, found, name)[0]


def conditions(run):
    """Supply and temperature, from the title line that signoff gives a deck ('* run at ss, 1.62 V,
    -40 C, ...') or, for a command bench, from the .temp and vdd lines of its header."""
    path = run / "run.sp"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    match = re.match(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C\b", lines[0] if lines else "")
    if match:
        return f"{match.group(2)} V, {match.group(3)} °C"
    header = run / "header.spice"
    text = header.read_text() if header.is_file() else ""
    temp = re.findall(r"^\.temp ([-\d.]+)$", text, re.M)
    vdd = re.findall(r"^\.param vdd=([\d.]+)$", text, re.M)
    if len(temp) != 1 or len(vdd) != 1:
        raise DataError(f"{path}: title line does not give process, supply and temperature, and "
                        f"{header} gives no single .temp and vdd")
    return f"{float(vdd[0]):g} V, {float(temp[0]):g} °C"


def agree(what, drawn, expected, tolerance):
    """Figures taken from a drawn curve must match values.csv, or the two come from different runs."""
    if not math.isclose(drawn, expected, rel_tol=tolerance):
        raise DataError(f"{what}: {drawn:.6g} from the curve, {expected:.6g} in values.csv")


def crossing(x, y, level, falling=True):
    """First point where y passes level, interpolated linearly as ngspice's meas WHEN does."""
    for k in range(1, len(y)):
        if (y[k - 1] > level >= y[k]) if falling else (y[k - 1] < level <= y[k]):
            return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])
    return None


# DRAWING

def new_chart(rows=1):
    chart = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = chart.subplots(rows, 1, sharex=True, squeeze=False)
    return chart, list(axes[:, 0])


def save(chart, out, name):
    path = out / f"cocgain_{name}.png"
    partial = path.with_name(path.name + ".part")
    chart.tight_layout()
    chart.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
    partial.replace(path)
    return path


def corner_runs(spec, bench, folder=lambda corner: corner):
    runs = {}
    for corner in CORNERS:
        run = spec / bench / folder(corner)
        if not run.is_dir():
            raise DataError(f"{run}: missing")
        runs[corner] = run
    return runs


def case_where(corner, case):
    """The 'where' of values.csv for a run folder's case, low_s_6e-08_powerup_0 as low_s=6e-08 powerup=0."""
    return f"{corner} {case.replace('_s_', '_s=').replace('_powerup_', ' powerup=')}"


def legend_label(corner, run):
    return f"{corner}, {conditions(run)}"


def drive_and_output(traces, drive_label, marker_label, time_label, title, span):
    """Two panels over one time axis: the drive above, vout below with a marker where it settles.
    traces maps each corner to (legend label, time in us, drive, vout, settling time in us)."""
    chart, (drive, output) = new_chart(2)
    for corner, (label, time_us, driven, vout, settled) in traces.items():
        drive.plot(time_us, driven, color=COLOURS[corner], label=label)
        output.plot(time_us, vout, color=COLOURS[corner])
        output.plot(settled, np.interp(settled, time_us, vout), "v", color=COLOURS[corner])
    output.plot([], [], "v", color="grey", label=marker_label)
    drive.set_ylabel(drive_label)
    output.set_ylabel("vout (V)")
    output.set_xlabel(time_label)
    output.set_xlim(*span)
    drive.set_title(title)
    drive.legend(fontsize=7, loc="lower right")
    output.legend(fontsize=7, loc="lower right")
    for axes in (drive, output):
        axes.grid(True, alpha=0.3)
    return chart


# PLOTS FROM THE SIGN-OFF RUN

def closed_loop(spec, values, corner, run):
    """The closed-loop curve of one run, its gain at 1 kHz and its -3 dB frequency, checked
    against the bandwidth row."""
    path = run / "closed_loop.dat"
    data = read_wrdata(path, ["frequency", "gain_db", "phase_deg"], (100, 100e6))
    gain_1k = np.interp(3.0, np.log10(data["frequency"]), data["gain_db"])
    frequency_3db = crossing(data["frequency"], data["gain_db"], gain_1k - 3)
    if frequency_3db is None:
        raise DataError(f"{path}: gain never falls 3 dB")
    agree(f"{path}: -3 dB frequency", frequency_3db / 1e3,
          recorded(values, spec, "bandwidth", corner, "kHz"), 0.005)
    return data, gain_1k, frequency_3db


def loop_gain(spec, values, corner, run):
    """The loop-gain curve of one run and its phase margin, checked against the phase margin row."""
    path = run / "loop_gain.dat"
    data = read_wrdata(path, ["frequency", "loopdb", "loopph"], (1e3, 1e9))
    unity = crossing(data["frequency"], data["loopdb"], 0.0)
    if unity is None:
        raise DataError(f"{path}: loop gain never falls through 0 dB")
    margin = 180 + np.interp(unity, data["frequency"], data["loopph"])
    agree(f"{path}: phase margin", margin, recorded(values, spec, "phase_margin", corner, "deg"), 0.005)
    return data, margin


def plot_bandwidth(spec, records, out):
    values = read_values(spec)
    curves = {}
    for corner, run in corner_runs(spec, "bandwidth").items():
        data, _, _ = closed_loop(spec, values, corner, run)
        curves[corner] = (legend_label(corner, run), data)

    chart, (gain, phase) = bode_chart(curves, "gain_db", "phase_deg", "Gain (dB)", 90)
    gain.set_title("Closed-loop gain, input pin to vout")
    return save(chart, out, "closed_loop")


def bode_chart(curves, gain_key, phase_key, gain_label, phase_step):
    chart, (gain, phase) = new_chart(2)
    for corner, (label, data) in curves.items():
        gain.semilogx(data["frequency"], data[gain_key], color=COLOURS[corner], label=label)
        phase.semilogx(data["frequency"], data[phase_key], color=COLOURS[corner])
    gain.set_ylabel(gain_label)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.yaxis.set_major_locator(MultipleLocator(phase_step))
    gain.legend(fontsize=7, loc="lower left")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    return chart, (gain, phase)


def plot_loop(spec, records, out):
    values = read_values(spec)
    curves = {}
    for corner, run in corner_runs(spec, "loop").items():
        data, _ = loop_gain(spec, values, corner, run)
        curves[corner] = (legend_label(corner, run), data)

    chart, (gain, phase) = bode_chart(curves, "loopdb", "loopph", "Loop gain (dB)", 180)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_title("Loop gain by double injection")
    return save(chart, out, "loop_gain")


def plot_family(spec, records, out):
    """The three macros' closed-loop gain at ss_cold, where the bandwidth is lowest, and their loop
    gain at ff_hot, where the phase margin is. The other macros' runs lie beside x16's."""
    chart, (closed, loop) = new_chart(2)
    for name, colour in FAMILY.items():
        macro_spec = spec.parent.parent / name / "spec"
        values = read_values(macro_spec)
        run = corner_runs(macro_spec, "bandwidth")[BANDWIDTH_CORNER]
        data, gain_1k, frequency_3db = closed_loop(macro_spec, values, BANDWIDTH_CORNER, run)
        closed.semilogx(data["frequency"], data["gain_db"], color=colour,
                        label=f"{name}, {frequency_3db / 1e3:.0f} kHz")
        closed.plot(frequency_3db, gain_1k - 3, "v", color=colour)

        run = corner_runs(macro_spec, "loop")[MARGIN_CORNER]
        data, margin = loop_gain(macro_spec, values, MARGIN_CORNER, run)
        loop.semilogx(data["frequency"], data["loopdb"], color=colour, label=f"{name}, {margin:.1f} deg")
    closed.set_ylabel("Closed-loop gain (dB)")
    closed.set_title(f"Closed loop at {BANDWIDTH_CORNER}, loop gain at {MARGIN_CORNER}")
    loop.set_ylabel("Loop gain (dB)")
    loop.set_xlabel("Frequency (Hz)")
    loop.axhline(0, color="grey", linewidth=0.8)
    loop.set_ylim(-40, None)
    for axes in (closed, loop):
        axes.legend(fontsize=7, loc="lower left")
        axes.grid(True, which="both", alpha=0.3)
    return save(chart, out, "family")


def plot_psrr(spec, records, out):
    values = read_values(spec)
    curves = {}
    for corner, run in corner_runs(spec, "psrr").items():
        worst = None
        for code in PSRR_CODES:
            data = read_wrdata(run / f"psrr_ac_c{code}.dat", ["frequency", "psrr_db"], (100, 100e6))
            if worst is not None and not np.array_equal(data["frequency"], worst["frequency"]):
                raise DataError(f"{run / f'psrr_ac_c{code}.dat'}: frequencies differ from code {PSRR_CODES[0]}")
            if worst is None:
                worst = data
            else:
                worst["psrr_db"] = np.minimum(worst["psrr_db"], data["psrr_db"])
        ripple = [recorded(values, spec, "psrr_10k", corner, "dB"), recorded(values, spec, "psrr_1m", corner, "dB")]
        curves[corner] = (legend_label(corner, run), worst, ripple)

    chart, (axes,) = new_chart()
    for corner, (label, data, ripple) in curves.items():
        axes.semilogx(data["frequency"], data["psrr_db"], color=COLOURS[corner], label=label)
        axes.semilogx([10e3, 1e6], ripple, "o", color=COLOURS[corner], markerfacecolor="none")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="100 mVpp ripple, transient")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title("Output-referred supply rejection, worst of codes 0, 16, 31")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", alpha=0.3)
    return save(chart, out, "psrr")


def plot_noise(spec, records, out):
    values = read_values(spec)
    curves = {}
    for corner, run in corner_runs(spec, "noise").items():
        path = run / "noise_input.dat"
        data = read_wrdata(path, ["frequency", "inoise_spectrum"], (1e3, 100e3))
        density = data["inoise_spectrum"] * 1e9
        agree(f"{path}: noise at 10 kHz", float(np.interp(4.0, np.log10(data["frequency"]), density)),
              recorded(values, spec, "noise_10k", corner, "nV/rtHz"), 0.001)
        curves[corner] = (legend_label(corner, run), data["frequency"], density)

    chart, (axes,) = new_chart()
    for corner, (label, frequency, density) in curves.items():
        axes.semilogx(frequency, density, color=COLOURS[corner], marker=".", label=label)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/rtHz)")
    axes.set_title("Input-referred noise at the input pin")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    return save(chart, out, "noise")


def plot_startup(spec, records, out):
    values = read_values(spec)
    runs = corner_runs(spec, "startup", lambda corner: f"{corner}_ramp_s_{STARTUP_RAMP_S:g}")
    curves = {}
    for corner, run in runs.items():
        # The transient's first saved point is 0.1 ns, not 0
        data = read_wrdata(run / "startup.dat", ["time", "v(vdd)", "v(vout)"],
                           (0, STARTUP_RAMP_S + STARTUP_TAIL_S), start_within=1e-9)
        settle = recorded(values, spec, "startup", f"{corner} ramp_s={STARTUP_RAMP_S:g}", "us")
        curves[corner] = (legend_label(corner, run), data, settle)

    last = STARTUP_RAMP_S * 1e6 + max(settle for label, data, settle in curves.values())
    traces = {corner: (label, data["time"] * 1e6, data["v(vdd)"], data["v(vout)"], STARTUP_RAMP_S * 1e6 + settle)
              for corner, (label, data, settle) in curves.items()}
    chart = drive_and_output(traces, "vdd (V)", "settled within 5 mV", "Time (us)",
                             f"Start-up, {STARTUP_RAMP_S * 1e6:g} us supply ramp",
                             (0, min(max(10, 2 * last), (STARTUP_RAMP_S + STARTUP_TAIL_S) * 1e6)))
    return save(chart, out, "startup")


def plot_wakeup(spec, records, out):
    values = read_values(spec)
    runs = corner_runs(spec, "wakeup", lambda corner: f"{corner}_{WAKEUP_CASE}")
    curves = {}
    for corner, run in runs.items():
        # The run's length follows en's edge, so its end is checked against that edge below
        path = run / "wakeup.dat"
        data = read_wrdata(path, WAKEUP_COLUMNS, (0, None), start_within=1e-9)
        end = data["time"][-1]
        # en also rises with the supply ramp, so the wake-up edge is the last rising crossing
        level = 0.5 * data["v(en)"].max()
        above = data["v(en)"] > level
        edges = np.flatnonzero(above[1:] & ~above[:-1]) + 1
        rise = None
        if len(edges):
            last = edges[-1]
            rise = crossing(data["time"][last - 1:last + 1], data["v(en)"][last - 1:last + 1], level, falling=False)
        if rise is None or not math.isclose(end - rise, WAKEUP_TAIL_S, rel_tol=1e-3):
            raise DataError(f"{path}: en does not rise {WAKEUP_TAIL_S * 1e6:g} us before the end")
        where = case_where(corner, WAKEUP_CASE)
        settle = recorded(values, spec, "wakeup", where, "us")
        curves[corner] = (legend_label(corner, run), (data["time"] - rise) * 1e6, data, settle)

    traces = {corner: (label, time_us, data["v(en)"], data["v(vout)"], settle)
              for corner, (label, time_us, data, settle) in curves.items()}
    chart = drive_and_output(traces, "en (V)", "within 0.22 mV", "Time from en rising (us)",
                             "Wake-up after 1 us with en low, vout settling near 0.9 V", WAKEUP_SPAN_US)
    return save(chart, out, "wakeup")


def plot_short_pulse(spec, records, out):
    values = read_values(spec)
    run = spec / "wakeup" / f"{SHORT_PULSE_CORNER}_{SHORT_PULSE_CASE}"
    path = run / "wakeup.dat"
    data = read_wrdata(path, WAKEUP_COLUMNS, (0, None), start_within=1e-9)
    end = data["time"][-1]
    level = 0.5 * data["v(en)"].max()
    below = data["v(en)"] < level
    falls = np.flatnonzero(below[1:] & ~below[:-1]) + 1
    if len(falls) != 1:
        raise DataError(f"{path}: en falls {len(falls)} times, expected once")
    fall = crossing(data["time"][falls[0] - 1:falls[0] + 1], data["v(en)"][falls[0] - 1:falls[0] + 1], level)
    if not math.isclose(end - fall, SHORT_PULSE_S + WAKEUP_TAIL_S, rel_tol=1e-3):
        raise DataError(f"{path}: en does not fall {(SHORT_PULSE_S + WAKEUP_TAIL_S) * 1e6:g} us before the end")
    where = case_where(SHORT_PULSE_CORNER, SHORT_PULSE_CASE)
    settle = recorded(values, spec, "wakeup_short", where, "us")

    time_us = (data["time"] - fall) * 1e6
    chart, (nodes, output) = new_chart(2)
    for name, label in [("v(en)", "en"), ("v(xdut.xcore.xbias.running)", "running"),
                        ("v(xdut.xcore.xbias.start)", "start"), ("v(xdut.xcore.pbias)", "pbias"),
                        ("v(xdut.xcore.xbias.nbias)", "nbias")]:
        nodes.plot(time_us, data[name], label=label)
    output.plot(time_us, data["v(vout)"], color="black")
    settled = SHORT_PULSE_S * 1e6 + settle
    output.plot(settled, np.interp(settled, time_us, data["v(vout)"]), "v", color="black",
                label=f"within 0.22 mV, {settle:.2f} us after en rises")
    nodes.set_ylabel("V")
    output.set_ylabel("vout (V)")
    output.set_xlabel("Time from en falling (us)")
    output.set_xlim(-0.1, 3.0)
    nodes.set_title(f"Bias after a {SHORT_PULSE_S * 1e9:g} ns en-low pulse, {legend_label(SHORT_PULSE_CORNER, run)}")
    nodes.legend(fontsize=7, loc="center right")
    output.legend(fontsize=7, loc="upper right")
    for axes in (nodes, output):
        axes.grid(True, alpha=0.3)
    return save(chart, out, "short_pulse")


def plot_supply_dip(spec, records, out):
    curves = {}
    for corner in CORNERS:
        run = records / "dip" / corner / "spec" / "supply_dip" / corner
        if not run.is_dir():
            raise DataError(f"{run}: missing (make dip writes it)")
        path = run / "supply_dip.dat"
        data = read_wrdata(path, ["time", "v(vdd)", "v(vout)"], (0, SUPPLY_DIP_STOP_S), start_within=1e-9)
        figure = log_figure(run / "run.log", "dip_2us_us")
        curves[corner] = (legend_label(corner, run), data, figure)
    start, stop = SUPPLY_DIP_WINDOW_S
    traces = {}
    for corner, (label, data, figure) in curves.items():
        inside = (data["time"] >= start) & (data["time"] <= stop)
        # the supply's return is the end of the dip's rising edge, where vdd is back at its level
        vdd, time = data["v(vdd)"][inside], data["time"][inside]
        bottom = int(np.argmin(vdd))
        back = crossing(time[bottom:], vdd[bottom:], vdd[0] * (1 - 1e-6), falling=False)
        if back is None:
            raise DataError(f"{corner}: vdd does not return within the first dip's window")
        time_us = (time - back) * 1e6
        traces[corner] = (label, time_us, vdd, data["v(vout)"][inside], figure)
    chart = drive_and_output(traces, "vdd (V)", "within 0.22 mV", "Time from the supply's return (us)",
                             "Recovery after a dip to 0.6 vdd for 2 us", (-3.0, 14.0))
    return save(chart, out, "supply_dip")


def plot_distortion(spec, records, out):
    values = read_values(spec)
    levels = {}
    for corner, run in corner_runs(spec, "distortion").items():
        data = read_wrdata(run / "distortion.dat", ["harmonic", "level_dbc"], (1, DISTORTION_HARMONICS))
        if not np.array_equal(data["harmonic"], np.arange(1, DISTORTION_HARMONICS + 1)):
            raise DataError(f"{run / 'distortion.dat'}: harmonics are not 1 to {DISTORTION_HARMONICS}")
        harmonics = data["level_dbc"][1:]
        thd = 10 * math.log10(np.sum(10 ** (harmonics / 10)))
        agree(f"{corner} distortion", thd, recorded(values, spec, "distortion", corner, "dB"), 1e-4)
        levels[corner] = (legend_label(corner, run), harmonics, thd)

    chart, (axes,) = new_chart()
    orders = np.arange(2, DISTORTION_HARMONICS + 1)
    width = 0.8 / len(levels)
    floor = -160
    for offset, (corner, (label, harmonics, thd)) in enumerate(levels.items()):
        axes.bar(orders - 0.4 + (offset + 0.5) * width, harmonics - floor, width, bottom=floor,
                 color=COLOURS[corner], label=f"{label}, THD {thd:.1f} dB")
    axes.axhline(DISTORTION_LIMIT_DB, color="grey", linestyle="--", label=f"THD limit {DISTORTION_LIMIT_DB} dB")
    axes.set_xticks(orders)
    axes.set_ylim(floor, -60)
    axes.set_xlabel("Harmonic")
    axes.set_ylabel("Level (dBc)")
    axes.set_title("Harmonics of an 800 mVpp output at 1 kHz into the ADC load")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(True, axis="y", alpha=0.3)
    return save(chart, out, "distortion")


def plot_montecarlo(spec, records, out):
    values = read_values(spec)
    path = spec / "values.csv"
    equal = {where: recorded(values, spec, row, where, "V/V") for row, where in values if row == "gain_mismatch"}
    if not equal:
        raise DataError(f"{path}: no gain_mismatch rows")
    places = {re.sub(r" sample \d+$", "", where) for where in equal}
    match = re.fullmatch(r"(\w+) vdd=([\d.]+)", places.pop()) if len(places) == 1 else None
    if not match:
        raise DataError(f"{path}: gain_mismatch rows are not samples of one corner and supply")

    # values.csv holds only the series network's sigma, so each sample's gain is read from its log
    series = {}
    for where, value in equal.items():
        run = spec / "montecarlo" / re.sub(r"[ =]", "_", where)
        log = run / "run.log"
        agree(f"{log}: gain_vv", log_figure(log, "gain_vv"), value, 1e-9)
        series[where] = log_figure(log, "gain_series16_vv")
    folders = {run.name for run in (spec / "montecarlo").glob("*_sample_*")}
    if folders != {re.sub(r"[ =]", "_", where) for where in equal}:
        raise DataError(f"{spec / 'montecarlo'}: sample folders differ from the gain_mismatch rows of {path}")

    gains = {"equal": np.array(list(equal.values())), "series16": np.array(list(series.values()))}
    sigmas = {}
    for network, gain in gains.items():
        rows = [key for key in values if key[0] == f"gain_sigma_{network}"]
        if len(rows) != 1:
            raise DataError(f"{path}: {len(rows)} gain_sigma_{network} rows, expected one")
        sigmas[network] = recorded(values, spec, *rows[0], "V/V")
        agree(f"{path}: gain_sigma_{network}", float(np.std(gain, ddof=1)), sigmas[network], 1e-6)

    chart, (axes,) = new_chart()
    low = min(gain.min() for gain in gains.values())
    high = max(gain.max() for gain in gains.values())
    bins = np.linspace(low, high, 21)
    labels = {"equal": "equal-area network", "series16": "sixteen series units"}
    colours = {"equal": "tab:blue", "series16": "tab:orange"}
    for network, gain in gains.items():
        axes.hist(gain, bins=bins, alpha=0.6, color=colours[network],
                  label=f"{labels[network]}, sigma {sigmas[network]:.4f} V/V")
    axes.set_xlabel("Gain at 1 kHz (V/V)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Gain over {len(gains['equal'])} mismatch samples, {match.group(1)}, {match.group(2)} V")
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    return save(chart, out, "gain_histogram")


def plot_offset_trim(spec, records, out):
    path = spec / "model" / "tt" / "offset_codes.csv"
    data = read_csv(path, ["code", "transistor_mv", "model_mv"])
    if list(data["code"]) != TRIM_CODES:
        raise DataError(f"{path}: {len(data['code'])} rows, expected codes 0 to 31 in order")

    chart, (axes,) = new_chart()
    axes.plot(data["code"], data["transistor_mv"], "o", color="black", markerfacecolor="none",
              label="transistors")
    axes.plot(data["code"], data["model_mv"], color="tab:blue", label="model")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input offset (mV)")
    axes.set_title("Input offset against trim code, tt")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    return save(chart, out, "offset_trim")


# PLOTS FROM THE MODEL RECORDS

def plot_offset_temperature(spec, records, out):
    path = records / "offset_temperature.csv"
    data = read_csv(path, ["temp_c", "code", "offset_mv"])
    temperatures = sorted(set(data["temp_c"]))
    curves = {}
    for temperature in temperatures:
        at = data["temp_c"] == temperature
        order = np.argsort(data["code"][at])
        codes = data["code"][at][order]
        if list(codes) != TRIM_CODES:
            raise DataError(f"{path}: codes at {temperature:g} C are not 0 to 31, each once")
        curves[temperature] = (codes, data["offset_mv"][at][order])

    chart, (axes,) = new_chart()
    # one line per temperature, keyed by a colour bar, since a legend of 27 entries does not fit
    scale = matplotlib.colors.Normalize(min(temperatures), max(temperatures))
    colours = matplotlib.colormaps["coolwarm"]
    for temperature, (codes, offset) in curves.items():
        axes.plot(codes, offset, color=colours(scale(temperature)), linewidth=1)
    bar = chart.colorbar(matplotlib.cm.ScalarMappable(norm=scale, cmap=colours), ax=axes)
    bar.set_label("Temperature (°C)")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input offset (mV)")
    axes.set_title("Model: input offset against trim code, tt fit")
    axes.grid(True, alpha=0.3)
    return save(chart, out, "offset_temperature")


def plot_psrr_model(spec, records, out):
    path = records / "psrr_model.csv"
    data = read_csv(path, ["freq_hz", "psrr_db"])
    if len(data["freq_hz"]) < 2 or data["freq_hz"][0] <= 0 or np.any(np.diff(data["freq_hz"]) <= 0):
        raise DataError(f"{path}: frequencies must be positive and rise strictly, over two points or more")

    chart, (axes,) = new_chart()
    axes.semilogx(data["freq_hz"], data["psrr_db"], color="tab:blue")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title("Model: supply rejection")
    axes.grid(True, which="both", alpha=0.3)
    return save(chart, out, "psrr_model")


def plot_gain_source(spec, records, out):
    path = records / "gain_source.csv"
    data = read_csv(path, ["source_ohm", "gain_vv"])
    source = data["source_ohm"]
    if len(source) < 2 or source[0] < 0 or np.any(np.diff(source) <= 0):
        raise DataError(f"{path}: source resistances must not be negative and must rise strictly")

    chart, (axes,) = new_chart()
    axes.axhspan(GAIN_NOMINAL * (1 - GAIN_BAND), GAIN_NOMINAL * (1 + GAIN_BAND), color="tab:green",
                 alpha=0.15, label=f"{GAIN_NOMINAL:g} V/V ± {GAIN_BAND:.0%}")
    axes.plot(source, data["gain_vv"], color="tab:blue", marker=".", label="model")
    if source[0] > 0 and source[-1] / source[0] >= 100:
        axes.set_xscale("log")
    axes.set_xlabel("Source resistance (ohm)")
    axes.set_ylabel("Gain (V/V)")
    axes.set_title("Model: gain against source resistance")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    return save(chart, out, "gain_source")


PLOTS = {
    "family": plot_family,
    "bandwidth": plot_bandwidth,
    "loop": plot_loop,
    "psrr": plot_psrr,
    "noise": plot_noise,
    "startup": plot_startup,
    "wakeup": plot_wakeup,
    "short_pulse": plot_short_pulse,
    "supply_dip": plot_supply_dip,
    "distortion": plot_distortion,
    "montecarlo": plot_montecarlo,
    "offset_trim": plot_offset_trim,
    "offset_temperature": plot_offset_temperature,
    "psrr_model": plot_psrr_model,
    "gain_source": plot_gain_source,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run and the model records.")
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/cocgain/spec",
                        help="the sign-off run's spec folder (default: %(default)s)")
    parser.add_argument("--records", type=Path, default=ROOT / "build/records",
                        help="the model records' folder (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="where the PNG files go (default: %(default)s)")
    parser.add_argument("--only", help="plots to draw, with commas between them: " + ", ".join(PLOTS))
    arguments = parser.parse_args()

    names = list(PLOTS)
    if arguments.only:
        names = [name.strip() for name in arguments.only.split(",") if name.strip()]
        unknown = [name for name in names if name not in PLOTS]
        if unknown or not names:
            parser.error(f"unknown plot {', '.join(unknown) or '(none given)'}; choose from {', '.join(PLOTS)}")
    if not arguments.out.is_dir():
        parser.error(f"{arguments.out}: no such folder")

    failed = []
    for name in names:
        try:
            path = PLOTS[name](arguments.spec, arguments.records, arguments.out)
        except DataError as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"plot_datasheet: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
