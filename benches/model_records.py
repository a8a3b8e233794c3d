"""Long records from the Verilog-A model, with the parameters that one model bench run fitted:
offset at every code over temperature, supply rejection against frequency, and gain against the
source resistance. Usage: model_records.py PARAMETERS_JSON OUT_FOLDER"""
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import CLOSED, CODES, OSDI, TRIM_PINS, closed_loop, model_instance, model_offset  # noqa: E402
from spice_session import Ngspice, SimulationError  # noqa: E402

TEMPERATURES = sorted(set(range(-40, 90, 5)) | {27})
SOURCES = range(0, 525, 25)
REQUIRED = ("ra", "rb", "a0", "fp", "rout", "tnom", "vos0", "tcvos", "w0", "w1", "w2", "w3", "w4", "tcw",
            "vdd0", "kin", "aps", "fzps", "fps", "idd")

GAIN = """cocgain records: gain against source resistance
.param vdd={vdd}
VDD vdd 0 {{vdd}}
VSIG pin 0 dc 0.7 ac 1
RPAD pin vin 100
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* ENABLE, high through 1 kOhm
REN vdd en 1k
{dut}
RADC vout adc 500
CADC adc 0 4p
.end
"""


def load_parameters(path):
    parameters = json.loads(Path(path).read_text())
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{path}: {name} is {value!r}")
    return parameters


def closed_loop_records(spice, folder, parameters):
    """Offset at every code and temperature, and the supply rejection at tnom, from the model
    bench's own closed-loop run."""
    deck = folder / "records_offset.sp"
    deck.write_text(CLOSED.format(includes=f".param vdd={parameters['vdd0']}", trim_pins=TRIM_PINS,
                                  dut=model_instance(parameters)))
    temperatures = [parameters["tnom"]] + [temp for temp in TEMPERATURES if temp != parameters["tnom"]]
    offsets, _, (frequency, ripple) = closed_loop(spice, deck, temperatures, model_offset(parameters))
    rows = [(temp, code, offsets[temp][code] * 1e3) for temp in sorted(offsets) for code in range(CODES)]
    return rows, list(zip(frequency, -20 * np.log10(abs(ripple))))


def gain_against_source(spice, folder, parameters):
    deck = folder / "records_gain.sp"
    deck.write_text(GAIN.format(vdd=parameters["vdd0"], dut=model_instance(parameters)))
    spice.command(f"source {deck}")
    spice.command(f"option temp={parameters['tnom']}")
    rows = []
    for source in SOURCES:
        # a zero resistor is not allowed, so the pad is shorted by a milliohm
        spice.command(f"alter rpad={max(source, 1e-3)}")
        spice.command("ac lin 1 1k 1k")
        rows.append((source, abs(spice.vector("v(vout)")[0] / spice.vector("v(pin)")[0])))
    return rows


def write(path, header, rows):
    with open(path, "w") as table:
        table.write(header + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main():
    if len(sys.argv) != 3:
        print("usage: model_records.py PARAMETERS_JSON OUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        print(f"model records: {OSDI} is missing; run make model", file=sys.stderr)
        return 1
    try:
        parameters = load_parameters(sys.argv[1])
        with open(folder / "ngspice.log", "w") as log:
            spice = Ngspice(log)
            spice.command("set num_threads=1")
            spice.command(f"osdi {OSDI}")
            offsets, rejection = closed_loop_records(spice, folder, parameters)
            gains = gain_against_source(spice, folder, parameters)
    except (OSError, ValueError, SimulationError) as error:
        print(f"model records: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write(folder / "offset_temperature.csv", "temp_c,code,offset_mv", offsets)
    write(folder / "psrr_model.csv", "freq_hz,psrr_db", rejection)
    write(folder / "gain_source.csv", "source_ohm,gain_vv", gains)
    at_pad = dict(gains)[100]
    print(f"records: {len(offsets)} offsets, {len(rejection)} rejection points, gain {at_pad:.5g} V/V at 100 Ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
