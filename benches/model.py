"""Model testbench: fits the Verilog-A model's parameters from block runs at this corner, then runs
the gain bench's fixture on the transistors and on the model, and prints how far the gains differ."""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

from spice_session import Ngspice, SimulationError, batch  # noqa: E402
from family import macro  # noqa: E402

OSDI = ROOT / "build" / "model" / "cocgain.osdi"
BITS = 5
CODES = 2 ** BITS
MID_CODE = 16
VCM = 0.7
PAD = 100.0

# Series wiring of the network in the top level, outside the array cell
INPUT_WIRES = ("RWVIN", "RBUSA")
FEEDBACK_WIRES = ("RBUSB", "RWFB")
OUTPUT_WIRES = ("RWOUT",)

# Fit windows. The choke closes the loop below about 1 Hz, and the second pole sits above 10 MHz.
OPEN_LOOP_BAND = (10.0, 100e3)
SUPPLY_BAND = (100.0, 10e6)
ROUT_FREQUENCY = 100e3
SWEEP = "ac dec 20 1 100meg"


class FitError(Exception):
    pass


def use(name):
    """Points the bench at one macro of the family: its wired netlist and its gain bench's deck."""
    global MACRO, TOP, GAIN_DECK
    MACRO = macro(name)
    TOP = ROOT / MACRO.wired
    GAIN_DECK = ROOT / "benches" / "gain.sp" if name == "cocgain" else ROOT / "build" / "benches" / name / "gain.sp"


use("cocgain")


# DECKS
NETWORK = """cocgain model: network
{includes}
XNET a b c 0 {network}
VA a 0 {va}
VB b 0 {vb}
VC c 0 {vc}
.end
"""

TRIM_PINS = "\n".join([f"ET{bit} t{bit} 0 vdd 0 0\nRT{bit} t{bit} trim{bit} 1k" for bit in range(BITS - 1, -1, -1)]
                      + ["REN vdd en 1k"])

# The macro at zero input, as the trim bench holds it
CLOSED = """cocgain model: closed loop at zero input
{includes}
VDD vdd 0 {{vdd}} ac 0
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k
RPAD vcm vin 100
{trim_pins}
{dut}
RADC vout adc 500
CADC adc 0 4p
.end
"""

# The top level's own body with the inn wire replaced by a choke, so the op-amp sees its real load
# and is open above a fraction of a hertz
OPEN = """cocgain model: open loop under the macro's load
{includes}
VDD vdd 0 {{vdd}} ac 0
VSS vss 0 0
VSIG pin 0 0.7
RPAD pin vin 100
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k
{trim_pins}
{body}
LDC inn_tap inn 1g
CAC drive inn 1
VAC drive 0 dc 0 ac 0
IOUT 0 vout dc 0 ac 0
RADC vout adc 500
CADC adc 0 4p
.end
"""

DUT_NODES = "vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0"


def transistor_instance():
    return f"XDUT {DUT_NODES} {MACRO.name}"


def model_instance(parameters):
    card = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f"NDUT {DUT_NODES} cocgain_model\n.model cocgain_model cocgain {card}"


def header_include():
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"'


def transistor_includes():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f'.include "{header}"\n.include "{netlist}"\n.include "{TOP}"'


def top_level():
    """The macro subcircuit's body and its resistors, read from the top-level netlist."""
    text = TOP.read_text()
    name = re.escape(MACRO.name)
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}\b", text, re.M | re.S)
    if not match:
        raise FitError(f"{TOP} has no {MACRO.name} subcircuit")
    body = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    core = re.search(rf"^\.subckt {name}_core (.*?)$(.*?)^\.ends {name}_core\b", text, re.M | re.S)
    if not core:
        raise FitError(f"{TOP} has no {MACRO.name}_core subcircuit")
    resistors = {}
    for line in re.findall(r"^(R\w+ .*)$", match.group(2) + core.group(2), re.M):
        fields = line.split()
        resistors[fields[0].upper()] = float(fields[3])
    for name in INPUT_WIRES + FEEDBACK_WIRES + OUTPUT_WIRES:
        if name not in resistors:
            raise FitError(f"{TOP} has no {name}")
    wire = [line.split()[1:3] for line in body if line.split()[0].upper() == "RWINN"]
    if wire != [["inn_tap", "inn"]]:
        raise FitError(f"the inn wire in {TOP} is not one RWINN from inn_tap to inn: {wire}")
    body = [line for line in body if line.split()[0].upper() != "RWINN"]
    return "\n".join(body), resistors


def run_batch(deck_text, path, names):
    """Runs a deck in batch mode in its own process and returns the figures that it prints."""
    path.write_text(deck_text)
    stdout = batch(path)
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", stdout, re.M)
        if len(found) != 1:
            raise SimulationError(f"{path.name}: {name} printed {len(found)} times")
        figures[name] = float(found[0])
        if not np.isfinite(figures[name]):
            raise SimulationError(f"{path.name}: {name} is {figures[name]}")
    return figures


# NETWORK
def measure_network(spice, folder, resistors):
    step = 1e-3
    deck = folder / "network.sp"
    includes = transistor_includes()
    deck.write_text(NETWORK.format(includes=includes, network=MACRO.network, va=VCM + step, vb=VCM,
                                   vc=VCM - MACRO.gain * step))
    spice.command(f"source {deck}")
    spice.command("op")
    current_a = -spice.value("i(va)")
    current_b = spice.value("i(vc)")
    if current_a <= 0 or current_b <= 0:
        raise FitError(f"network currents have the wrong sign: {current_a}, {current_b}")
    ra_array = step / current_a
    rb_array = MACRO.gain * step / current_b
    ra = ra_array + sum(resistors[name] for name in INPUT_WIRES)
    rb = rb_array + sum(resistors[name] for name in FEEDBACK_WIRES)
    return {"ra_array": ra_array, "rb_array": rb_array, "ra": ra, "rb": rb}


# OP-AMP
def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def supply_path(frequency, inside, low, zero, pole, a0, fp):
    """The model's supply terms at its output source: kin through the gain stage, and
    aps (1 + s/wz) / (1 + s/wp)^2 around it."""
    return inside * single_pole(frequency, a0, fp) + low * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole) ** 2


def fit_log(function, frequency, response, band, starts, logged, label):
    """Fits function(f, *p) to a complex response in log magnitude and phase, with the parameters
    at the indices in logged fitted as logarithms. The best of the starts is kept."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise FitError(f"{label}: fewer than 10 points in {band}")
    f, h = frequency[inside], response[inside]

    def unpack(p):
        return [np.exp(value) if index in logged else value for index, value in enumerate(p)]

    def residual(p):
        ratio = np.log(function(f, *unpack(p)) / h)
        return np.concatenate([ratio.real, ratio.imag])

    best = None
    for start in starts:
        packed = [np.log(value) if index in logged else value for index, value in enumerate(start)]
        fit = least_squares(residual, packed)
        if fit.success and np.all(np.isfinite(fit.x)) and (best is None or fit.cost < best[0]):
            best = (fit.cost, unpack(fit.x))
    if best is None:
        raise FitError(f"{label}: no fit converged")
    parameters = best[1]
    error = float(np.max(abs(abs(function(f, *parameters) / h) - 1)))
    return [float(value) for value in parameters], error


def measure_open_loop(spice, folder, body):
    deck = folder / "open_loop.sp"
    includes = transistor_includes()
    deck.write_text(OPEN.format(includes=includes, trim_pins=TRIM_PINS, body=body))
    spice.command(f"source {deck}")
    spice.command(f"alter @et4[gain]={MID_CODE >> 4}")

    # differential drive
    spice.command("alter @vac[acmag]=1")
    spice.command(SWEEP)
    frequency = spice.vector("frequency").real
    gain = spice.vector("v(vout)") / (spice.vector("v(xcore.inp)") - spice.vector("v(inn)"))
    below = np.flatnonzero(abs(gain) < 1)
    if below.size == 0:
        raise FitError("the open-loop gain never falls below 1")
    unity = frequency[below[0]]

    # current into vout
    spice.command("alter @vac[acmag]=0")
    spice.command("alter @iout[acmag]=1")
    spice.command(f"ac lin 1 {ROUT_FREQUENCY} {ROUT_FREQUENCY}")
    impedance = complex(spice.vector("v(vout)")[0])

    a0 = abs(gain[np.argmin(abs(frequency - OPEN_LOOP_BAND[0]))])
    pole = frequency[np.argmin(abs(abs(gain) - a0 / np.sqrt(2)))]
    (a0, fp), gain_error = fit_log(single_pole, frequency, gain, OPEN_LOOP_BAND, [[a0, pole]], (0, 1),
                                    "open-loop gain")
    return {"a0": a0, "fp": fp, "unity": unity, "open_loop_fit_error": gain_error, "zout": impedance}


def output_resistance(zout, network):
    """The op-amp's own output resistance at ROUT_FREQUENCY, less the network and ADC load."""
    omega = 2 * np.pi * ROUT_FREQUENCY
    load = 1 / (1 / (500 + 1 / (1j * omega * 4e-12)) + 1 / network["rb"])
    return abs(1 / (1 / zout - 1 / load))


# OFFSET AND CLOSED-LOOP SUPPLY REJECTION
def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def set_code(spice, code):
    for bit, level in enumerate(code_bits(code)):
        spice.command(f"alter @et{bit}[gain]={level}")


def closed_loop(spice, deck, temperatures, read_offset):
    """Offset at every code and temperature, the supply current at code 16 and the supply
    rejection at code 16, the last two at the first temperature."""
    spice.command(f"source {deck}")
    offsets = {}
    for temp in temperatures:
        spice.command(f"option temp={temp}")
        readings = []
        for code in range(CODES):
            set_code(spice, code)
            spice.command("op")
            readings.append(read_offset(spice))
        offsets[temp] = np.array(readings)

    spice.command(f"option temp={temperatures[0]}")
    set_code(spice, MID_CODE)
    spice.command("op")
    supply_current = -spice.value("i(vdd)")
    spice.command("alter @vdd[acmag]=1")
    spice.command("ac dec 20 100 10meg")
    ripple = (spice.vector("frequency").real, spice.vector("v(vout)"))
    return offsets, supply_current, ripple


def rejection_db(ripple, frequency):
    return float(-20 * np.log10(np.interp(np.log(frequency), np.log(ripple[0]), abs(ripple[1]))))


def supply_path_equivalent(ripple, parameters):
    """The model's supply term at its output source that gives the closed-loop ripple measured on
    the transistors, from the nodal equations of the zero-input fixture (vcm behind 1 kOhm, the
    pad and R_A to inn, R_B to vout, the ADC load on vout)."""
    frequency, measured = ripple
    ra, rb, rout = parameters["ra"] + PAD, parameters["rb"], parameters["rout"]
    equivalent = []
    for f, value in zip(frequency, measured):
        s = 2j * np.pi * f
        gain = parameters["a0"] / (1 + s / (2 * np.pi * parameters["fp"]))
        adc = 1 / (500 + 1 / (s * 4e-12))
        # unknowns vcm, inn, vout; the source is vcm + gain (vcm - inn) + supply term
        matrix = np.array([
            [1 / 1e3 + 1 / ra, -1 / ra, 0],
            [-1 / ra, 1 / ra + 1 / rb, -1 / rb],
            [-(1 + gain) / rout, gain / rout - 1 / rb, 1 / rout + 1 / rb + adc]])
        response = np.linalg.solve(matrix, np.array([0, 0, 1 / rout]))[2]
        equivalent.append(value / response)
    return frequency, np.array(equivalent)


def fit_supply(ripple, parameters):
    frequency, equivalent = supply_path_equivalent(ripple, parameters)
    a0, fp = parameters["a0"], parameters["fp"]

    def function(f, inside, low, zero, pole):
        return supply_path(f, inside, low, zero, pole, a0, fp)

    first = equivalent[np.argmin(abs(frequency - SUPPLY_BAND[0]))].real
    last = abs(equivalent[np.argmin(abs(frequency - SUPPLY_BAND[1]))])
    starts = [[inside, low, zero, pole]
              for inside in (first / a0, 0.0, -first / a0) for low in (first, -first, last, -last)
              for zero in (1e3, 1e4, 1e5) for pole in (3e5, 1e6, 3e6)]
    (kin, aps, fzps, fps), error = fit_log(function, frequency, equivalent, SUPPLY_BAND, starts, (2, 3),
                                           "supply gain")
    return {"kin": kin, "aps": aps, "fzps": fzps, "fps": fps, "supply_fit_error": error}


def fit_offsets(offsets, tnom):
    """vos0 + tcvos dt + sum(w_i b_i) (1 + tcw dt), from the offsets at two temperatures."""
    bits = np.array([[1.0] + code_bits(code) for code in range(CODES)])
    fits = {}
    for temp, readings in offsets.items():
        coefficients, *_ = np.linalg.lstsq(bits, readings, rcond=None)
        fits[temp] = (coefficients, float(np.max(abs(readings - bits @ coefficients))))
    other = [temp for temp in offsets if temp != tnom]
    if tnom not in offsets or len(other) != 1:
        raise FitError(f"offsets need tnom and one other temperature, got {sorted(offsets)}")
    (at_nom, residual), (at_other, _) = fits[tnom], fits[other[0]]
    dt = other[0] - tnom
    steps_nom, steps_other = at_nom[1:], at_other[1:]
    if abs(steps_nom[-1]) < 1e-6:
        raise FitError(f"the top trim bit moves the offset by {steps_nom[-1]} V only")
    return {
        "vos0": float(at_nom[0]), "tcvos": float((at_other[0] - at_nom[0]) / dt),
        **{f"w{bit}": float(steps_nom[bit]) for bit in range(BITS)},
        "tcw": float((np.dot(steps_other, steps_nom) / np.dot(steps_nom, steps_nom) - 1) / dt),
        "offset_fit_error": residual,
    }


def transistor_offset(spice):
    return spice.value("v(xdut.xcore.inp)") - spice.value("v(xdut.inn)")


def model_offset(parameters):
    """The model's input offset, from its output at zero input and its noise gain."""
    noise_gain = 1 + parameters["rb"] / (parameters["ra"] + PAD)

    def read(spice):
        return -(spice.value("v(vout)") - spice.value("v(vcm)")) / noise_gain
    return read


# GAIN IN THE GAIN BENCH'S FIXTURE
def gain_decks(parameters):
    text = GAIN_DECK.read_text()
    top_include = f".include $ROOT/{MACRO.wired}"
    dut = transistor_instance()
    if text.count(top_include) != 1 or text.count(dut) != 1 or text.count(".control") != 1:
        raise FitError(f"{GAIN_DECK} does not hold the expected fixture")
    transistors = text.replace(top_include, transistor_includes())
    transistors = transistors.replace(".control", ".control\nset num_threads=1", 1)
    model = text.replace(top_include, header_include())
    model = model.replace(dut, model_instance(parameters))
    model = model.replace(".control", f".control\npre_osdi {OSDI}\nset num_threads=1", 1)
    return transistors, model


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        if len(sys.argv) != 2:
            raise KeyError("give the macro's name, such as cocgain")
        use(sys.argv[1])
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        transistor_includes()
    except (KeyError, ValueError) as error:
        print(f"model bench: corner not given: {error}", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"model bench: {OSDI} is missing; run make model", file=sys.stderr)
        return 1
    temperatures = [temp, 85.0 if temp < 56 else 27.0]

    with open(folder / "ngspice.log", "w") as log:
        try:
            body, resistors = top_level()
            spice = Ngspice(log)
            spice.command("set num_threads=1")
            spice.command(f"osdi {OSDI}")

            # block runs
            network = measure_network(spice, folder, resistors)
            amplifier = measure_open_loop(spice, folder, body)
            rout = output_resistance(amplifier["zout"], network) + sum(resistors[name] for name in OUTPUT_WIRES)
            deck = folder / "closed_loop.sp"
            deck.write_text(CLOSED.format(includes=transistor_includes(), trim_pins=TRIM_PINS, dut=transistor_instance()))
            offsets, supply_current, ripple = closed_loop(spice, deck, temperatures, transistor_offset)
            trim = fit_offsets(offsets, temp)
            supply = fit_supply(ripple, {"ra": network["ra"], "rb": network["rb"], "rout": rout, **amplifier})

            parameters = {
                "ra": network["ra"], "rb": network["rb"],
                "a0": amplifier["a0"], "fp": amplifier["fp"], "rout": rout,
                "tnom": temp, "vos0": trim["vos0"], "tcvos": trim["tcvos"],
                **{f"w{bit}": trim[f"w{bit}"] for bit in range(BITS)}, "tcw": trim["tcw"],
                "vdd0": vdd, "kin": supply["kin"], "aps": supply["aps"], "fzps": supply["fzps"], "fps": supply["fps"],
                "idd": supply_current,
            }

            # the model in the same fixtures
            deck = folder / "closed_loop_model.sp"
            deck.write_text(CLOSED.format(includes=header_include(), trim_pins=TRIM_PINS, dut=model_instance(parameters)))
            model_offsets, _, model_ripple = closed_loop(spice, deck, [temp], model_offset(parameters))
            transistors, model = gain_decks(parameters)
            gain_transistors = run_batch(transistors, folder / "gain_transistors.sp", ["gain_vv"])["gain_vv"]
            gain_model = run_batch(model, folder / "gain_model.sp", ["gain_vv"])["gain_vv"]
        except (SimulationError, FitError, OSError) as error:
            print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
            return 1

    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    with open(folder / "offset_codes.csv", "w") as table:
        table.write("code,transistor_mv,model_mv\n")
        for code in range(CODES):
            table.write(f"{code},{offsets[temp][code] * 1e3:.6g},{model_offsets[temp][code] * 1e3:.6g}\n")

    with open(folder / "supply_rejection.csv", "w") as table:
        table.write("freq_hz,transistor_db,model_db\n")
        for index, frequency in enumerate(ripple[0]):
            table.write(f"{frequency:.6g},{-20 * np.log10(abs(ripple[1][index])):.6g},"
                        f"{-20 * np.log10(abs(model_ripple[1][index])):.6g}\n")

    difference = (gain_model - gain_transistors) / gain_transistors * 100
    figures = {
        "gain_transistors_vv": gain_transistors, "gain_model_vv": gain_model,
        "gain_difference_pct": difference, "gain_error_pct": abs(difference),
        "ra_ohm": network["ra"], "rb_ohm": network["rb"], "ratio": network["rb"] / network["ra"],
        "a0_db": 20 * np.log10(amplifier["a0"]), "fp_hz": amplifier["fp"],
        "gbw_mhz": amplifier["a0"] * amplifier["fp"] / 1e6, "unity_mhz": amplifier["unity"] / 1e6,
        "open_loop_fit_error": amplifier["open_loop_fit_error"], "rout_ohm": rout,
        "kin_uv_per_v": supply["kin"] * 1e6, "aps_db": 20 * np.log10(abs(supply["aps"])), "fzps_khz": supply["fzps"] / 1e3,
        "fps_khz": supply["fps"] / 1e3,
        "supply_fit_error": supply["supply_fit_error"],
        "vos0_mv": trim["vos0"] * 1e3, "tcvos_uv_per_k": trim["tcvos"] * 1e6,
        **{f"w{bit}_mv": trim[f"w{bit}"] * 1e3 for bit in range(BITS)},
        "tcw_ppm_per_k": trim["tcw"] * 1e6, "offset_fit_error_mv": trim["offset_fit_error"] * 1e3,
        "offset_model_error_mv": float(np.max(abs(model_offsets[temp] - offsets[temp]))) * 1e3,
        "idd_ua": supply_current * 1e6,
        "psrr_10k_db": rejection_db(ripple, 10e3), "model_psrr_10k_db": rejection_db(model_ripple, 10e3),
        "psrr_1m_db": rejection_db(ripple, 1e6), "model_psrr_1m_db": rejection_db(model_ripple, 1e6),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
