import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_records  # noqa: E402
from model import PAD, FitError  # noqa: E402
from spice_session import SimulationError  # noqa: E402

# Every term large enough to see, and bit weights unequal so that a swapped bit order shows
PARAMETERS = {
    "ra": 5.0e3, "rb": 80.0e3, "a0": 6.0e3, "fp": 2.0e3, "rout": 20.0,
    "tnom": 27.0, "vos0": 1.5e-3, "tcvos": 20e-6,
    "w0": 0.4e-3, "w1": -0.9e-3, "w2": 1.7e-3, "w3": 3.1e-3, "w4": -6.3e-3, "tcw": 2e-3,
    "vdd0": 1.8, "kin": 3e-5, "aps": -0.05, "fzps": 2e4, "fps": 5e5, "idd": 123e-6,
}
SWEEP = 100 * 10 ** (np.arange(101) / 20)  # ac dec 20 100 10meg


def input_offset(p, code, temp):
    dt = temp - p["tnom"]
    steps = sum(p[f"w{bit}"] for bit in range(5) if code >> bit & 1)
    return p["vos0"] + p["tcvos"] * dt + steps * (1 + p["tcw"] * dt)


def supply_term(p, frequency):
    s = 2j * np.pi * frequency
    stage = p["a0"] / (1 + s / (2 * np.pi * p["fp"]))
    return p["kin"] * stage + p["aps"] * (1 + s / (2 * np.pi * p["fzps"])) / (1 + s / (2 * np.pi * p["fps"])) ** 2


def zero_input_fixture(p, frequency, vos=0.0, supply=0.0):
    """vcm and vout of the closed-loop fixture at zero input, from its own nodal equations."""
    s = 2j * np.pi * frequency
    stage = p["a0"] / (1 + s / (2 * np.pi * p["fp"]))
    g_in, g_fb, g_out, g_cm = 1 / (p["ra"] + PAD), 1 / p["rb"], 1 / p["rout"], 1e-3
    g_adc = s * 4e-12 / (1 + s * 500 * 4e-12)

    # unknowns vcm, inn, vout; the output source is vcm + stage (vcm - inn - vos) + supply
    matrix = np.array([
        [g_cm + g_in, -g_in, 0],
        [-g_in, g_in + g_fb, -g_fb],
        [-(1 + stage) * g_out, stage * g_out - g_fb, g_out + g_fb + g_adc]])
    vcm, _, vout = np.linalg.solve(matrix, [0, 0, (supply - stage * vos) * g_out])
    return vcm, vout


# FITS
def test_single_pole_fit():
    frequency = np.logspace(0, 8, 161)
    response = model.single_pole(frequency, 4500.0, 1300.0)

    # outside the band the response is not the one-pole stage, and must not count
    response[frequency < model.OPEN_LOOP_BAND[0]] *= 0.2
    response[frequency > model.OPEN_LOOP_BAND[1]] *= 3j
    fit, error = model.fit_log(model.single_pole, frequency, response, model.OPEN_LOOP_BAND, [[1e3, 1e4]], (0, 1),
                               "gain")
    assert fit == pytest.approx([4500.0, 1300.0], rel=1e-3)
    assert error < 1e-6


def supply_function(f, inside, low, zero, pole):
    return model.supply_path(f, inside, low, zero, pole, PARAMETERS["a0"], PARAMETERS["fp"])


@pytest.mark.parametrize("kin, aps", [(3e-5, -0.05), (-2e-5, 0.02)])
@pytest.mark.parametrize("poor_first", [True, False])
def test_supply_fit_keeps_the_best_start(kin, aps, poor_first):
    truth = [kin, aps, 2e4, 5e5]
    response = supply_function(SWEEP, *truth)
    good, poor = [0.0, aps, 1e5, 3e6], [0.0, -aps, 1e3, 3e5]

    # the poor start alone lands elsewhere
    alone, error = model.fit_log(supply_function, SWEEP, response, model.SUPPLY_BAND, [poor], (2, 3), "supply")
    assert error > 0.5

    starts = [poor, good] if poor_first else [good, poor]
    fit, error = model.fit_log(supply_function, SWEEP, response, model.SUPPLY_BAND, starts, (2, 3), "supply")
    assert fit == pytest.approx(truth, rel=1e-4)
    assert error < 1e-6


def test_fit_needs_ten_points_in_band():
    frequency = np.linspace(1e3, 1e4, 10)
    response = model.single_pole(frequency, 100.0, 3e3)
    model.fit_log(model.single_pole, frequency, response, (1e3, 1e4), [[100.0, 3e3]], (0, 1), "gain")
    with pytest.raises(FitError):
        model.fit_log(model.single_pole, frequency, response, (1.5e3, 1e4), [[100.0, 3e3]], (0, 1), "gain")


# SUPPLY TERM BEHIND THE CLOSED LOOP
@pytest.mark.parametrize("kin, aps", [(3e-5, -0.05), (-2e-5, 0.02)])
def test_supply_equivalent_and_fit(kin, aps):
    p = {**PARAMETERS, "kin": kin, "aps": aps}
    term = supply_term(p, SWEEP)
    ripple = np.array([zero_input_fixture(p, f, supply=value)[1] for f, value in zip(SWEEP, term)])
    frequency, equivalent = model.supply_path_equivalent((SWEEP, ripple), p)
    assert np.allclose(equivalent, term, rtol=1e-9, atol=0)

    fit = model.fit_supply((SWEEP, ripple), p)
    assert [fit[name] for name in ("kin", "aps", "fzps", "fps")] == pytest.approx([kin, aps, 2e4, 5e5], rel=1e-4)


# OFFSET FIT
def offsets_at(p, temperatures):
    return {temp: np.array([input_offset(p, code, temp) for code in range(32)]) for temp in temperatures}


@pytest.mark.parametrize("temperatures", [(27.0, 85.0), (85.0, 27.0), (27.0, -40.0)])
def test_offset_fit(temperatures):
    fit = model.fit_offsets(offsets_at(PARAMETERS, temperatures), 27.0)
    for name in ("vos0", "tcvos", "w0", "w1", "w2", "w3", "w4", "tcw"):
        assert fit[name] == pytest.approx(PARAMETERS[name], rel=1e-6, abs=1e-12), name
    assert fit["offset_fit_error"] < 1e-12


@pytest.mark.parametrize("temperatures, top", [
    pytest.param((0.0, 85.0), -6.3e-3, id="no_tnom"),
    pytest.param((27.0, 85.0, -40.0), -6.3e-3, id="three"),
    pytest.param((27.0,), -6.3e-3, id="tnom_alone"),
    pytest.param((27.0, 85.0), 0.0, id="idle_top_bit"),
    pytest.param((85.0,), -6.3e-3, id="other_alone"),
])
def test_offset_fit_rejects(temperatures, top):
    offsets = offsets_at({**PARAMETERS, "w4": top}, temperatures)
    with pytest.raises(FitError):
        model.fit_offsets(offsets, 27.0)


# SMALL MEASUREMENTS
def test_output_resistance_of_a_known_stage():
    network = {"rb": 80e3}
    omega = 2 * np.pi * model.ROUT_FREQUENCY
    load = 1 / (1 / (500 + 1 / (1j * omega * 4e-12)) + 1 / network["rb"])
    zout = 1 / (1 / 730.0 + 1 / load)
    assert model.output_resistance(zout, network) == pytest.approx(730.0, rel=1e-9)


def test_rejection_reads_a_known_ripple():
    ripple = (SWEEP, 1j * 10.0 / SWEEP)  # -20 dB/dec, 60 dB at 10 kHz
    assert model.rejection_db(ripple, 10e3) == pytest.approx(60.0, abs=1e-6)
    assert model.rejection_db(ripple, 1e6) == pytest.approx(100.0, abs=1e-6)
    assert model.rejection_db(ripple, 15e3) == pytest.approx(60 + 20 * np.log10(1.5), abs=0.02)


# TOP LEVEL
def test_top_level_of_the_design():
    body, resistors = model.top_level()
    names = [line.split()[0] for line in body.splitlines()]
    assert "RWINN" not in names and {"XCORE", "XNET", "RBUSA", "RBUSB"} <= set(names)
    # The opened copy for the loop bench repeats the macro's resistors
    listed = {line.split()[0]: float(line.split()[3]) for line in model.TOP.read_text().splitlines()
              if line.startswith("R")}
    assert resistors == listed
    assert {"RWVIN", "RBUSA", "RBUSB", "RWFB", "RWOUT"} <= set(resistors)


@pytest.mark.parametrize("old, new", [
    ("RBUSB array_vout net_vout", "* RBUSB array_vout net_vout"),
    ("RWINN inn_tap inn ", "RWINN inn_tap vcm "),
    ("RWINN inn_tap inn ", "RWINN inn inn_tap "),
    (".ends cocgain\n", ".ends\n"),
])
def test_top_level_garbled(tmp_path, monkeypatch, old, new):
    # The first copy is the macro's own, the second the opened one of the loop bench
    text = model.TOP.read_text()
    assert text.count(old) >= 1
    (tmp_path / "cocgain.spice").write_text(text.replace(old, new, 1))
    monkeypatch.setattr(model, "TOP", tmp_path / "cocgain.spice")
    with pytest.raises(FitError):
        model.top_level()


# BATCH RUNS
def printing(*lines):
    shown = "\n".join(f'echo "{line}"' for line in lines)
    return f"run_batch check\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{shown}\n.endc\n.end\n"


def test_batch_reads_printed_figures(tmp_path):
    figures = model.run_batch(printing("gain_vv = -16.02", "phase_deg = 179.5"), tmp_path / "good.sp",
                              ["gain_vv", "phase_deg"])
    assert figures == {"gain_vv": -16.02, "phase_deg": 179.5}


@pytest.mark.parametrize("lines", [
    ("phase_deg = 179.5",),
    ("gain_vv = -16.02", "gain_vv = -16.02"),
    ("gain_vv = nan",),
    ("gain_vv = inf",),
])
def test_batch_rejects(tmp_path, lines):
    with pytest.raises(SimulationError):
        model.run_batch(printing(*lines), tmp_path / "bad.sp", ["gain_vv"])


# GAIN DECKS
def test_gain_decks(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    transistors, model_deck = model.gain_decks(PARAMETERS)
    assert "XDUT" in transistors and "netlist.spice" in transistors
    assert "XDUT" not in model_deck and "NDUT" in model_deck and "pre_osdi" in model_deck

    text = model.GAIN_DECK.read_text()
    changed = text.replace("trim1 trim0 en vdd 0 cocgain", "trim0 trim1 en vdd 0 cocgain")
    assert changed != text
    (tmp_path / "gain.sp").write_text(changed)
    monkeypatch.setattr(model, "GAIN_DECK", tmp_path / "gain.sp")
    with pytest.raises(FitError):
        model.gain_decks(PARAMETERS)


# COMPILED MODEL
OFFSET_CODES = (0, 5, 26, 31)
HOT = 87.0
RIPPLE_FREQUENCY = 10e3


def with_control(deck, osdi, lines):
    assert deck.endswith(".end\n")
    control = [".control", f"pre_osdi {osdi}", "set num_threads=1", "set numdgt=10", *lines, ".endc", ".end"]
    return deck.removesuffix(".end\n") + "\n".join(control) + "\n"


def closed_loop_deck(osdi):
    lines = [f"option temp={HOT}"]
    for code in OFFSET_CODES:
        lines += [f"alter @et{bit}[gain]={code >> bit & 1}" for bit in range(5)]
        lines += ["op", f"let offset_{code} = v(vout) - v(vcm)", f"print offset_{code}"]
    lines += ["option temp=27", "op", "let idd_a = -i(vdd)", "print idd_a",
              "alter @vdd[acmag]=1", f"ac lin 1 {RIPPLE_FREQUENCY} {RIPPLE_FREQUENCY}",
              "let ripple_re = real(v(vout))", "let ripple_im = imag(v(vout))", "print ripple_re ripple_im"]
    deck = model.CLOSED.format(includes=".param vdd=1.8", trim_pins=model.TRIM_PINS,
                               dut=model.model_instance(PARAMETERS))
    return with_control(deck, osdi, lines)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    done = subprocess.run(["openvaf", str(ROOT / "model/cocgain.va"), "-o", "cocgain.osdi"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_model_gain_at_1k(compiled):
    deck = model_records.GAIN.format(vdd=1.8, dut=model.model_instance(PARAMETERS))
    lines = ["ac lin 1 1k 1k", "let gain_re = real(v(vout) / v(pin))", "let gain_im = imag(v(vout) / v(pin))",
             "print gain_re gain_im"]
    deck = with_control(deck, compiled / "cocgain.osdi", lines)
    figures = model.run_batch(deck, compiled / "gain.sp", ["gain_re", "gain_im"])
    p = PARAMETERS
    ideal = p["rb"] / (p["ra"] + PAD)
    loop = model.single_pole(1e3, p["a0"], p["fp"])
    expected = -ideal / (1 + (1 + ideal) / loop)
    assert abs(complex(figures["gain_re"], figures["gain_im"]) / expected - 1) < 1e-4


@pytest.fixture(scope="module")
def closed_loop(compiled):
    names = [f"offset_{code}" for code in OFFSET_CODES] + ["idd_a", "ripple_re", "ripple_im"]
    return model.run_batch(closed_loop_deck(compiled / "cocgain.osdi"), compiled / "closed.sp", names)


class Readings(dict):
    def value(self, name):
        return self[name]


@pytest.mark.parametrize("code", OFFSET_CODES)
def test_model_offset(closed_loop, code):
    p = PARAMETERS
    vos = input_offset(p, code, HOT)
    output = closed_loop[f"offset_{code}"]
    vcm, vout = zero_input_fixture(p, 0.0, vos=vos)
    assert output == pytest.approx((vout - vcm).real, rel=1e-6)

    # the bench's own reading, within the loop-gain error
    read = model.model_offset(p)
    assert read(Readings({"v(vout)": output, "v(vcm)": 0.0})) == pytest.approx(vos, rel=0.005)


def test_model_supply_current(closed_loop):
    assert closed_loop["idd_a"] == pytest.approx(PARAMETERS["idd"], rel=1e-9)


@pytest.mark.parametrize("level", [0.65, 0.75])
def test_model_with_en_low_follows_its_input(compiled, level):
    deck = model_records.GAIN.format(vdd=1.8, dut=model.model_instance(PARAMETERS))
    assert deck.count("REN vdd en 1k") == 1 and deck.count("VSIG pin 0 dc 0.7 ac 1") == 1
    deck = deck.replace("REN vdd en 1k", "REN 0 en 1k").replace("VSIG pin 0 dc 0.7 ac 1", f"VSIG pin 0 dc {level} ac 1")
    lines = ["op", "let vout_v = v(vout)", "let idd_a = -i(vdd)", "print vout_v idd_a"]
    figures = model.run_batch(with_control(deck, compiled / "cocgain.osdi", lines), compiled / "off.sp",
                              ["vout_v", "idd_a"])
    assert figures["vout_v"] == pytest.approx(level, abs=1e-9)
    assert abs(figures["idd_a"]) < 1e-12


def test_model_supply_rejection(closed_loop):
    ripple = complex(closed_loop["ripple_re"], closed_loop["ripple_im"])
    term = supply_term(PARAMETERS, RIPPLE_FREQUENCY)
    assert ripple == pytest.approx(zero_input_fixture(PARAMETERS, RIPPLE_FREQUENCY, supply=term)[1], rel=1e-6)
    _, equivalent = model.supply_path_equivalent(([RIPPLE_FREQUENCY], [ripple]), PARAMETERS)
    assert equivalent[0] == pytest.approx(term, rel=1e-6)


# RECORDS
def test_load_parameters(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(PARAMETERS))
    assert model_records.load_parameters(path) == PARAMETERS


@pytest.mark.parametrize("name", model_records.REQUIRED)
def test_load_parameters_missing_key(tmp_path, name):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({key: value for key, value in PARAMETERS.items() if key != name}))
    with pytest.raises(ValueError):
        model_records.load_parameters(path)


@pytest.mark.parametrize("value", [
    "NaN", "Infinity", "-Infinity", "null", '"5e3"', "true",
])
def test_load_parameters_bad_value(tmp_path, value):
    text = json.dumps(PARAMETERS)
    assert '"rb": 80000.0' in text
    path = tmp_path / "parameters.json"
    path.write_text(text.replace('"rb": 80000.0', f'"rb": {value}'))
    with pytest.raises(ValueError):
        model_records.load_parameters(path)
