import ctypes
import math
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(Exception):
    pass


def batch(path):
    """Runs the deck at path with ngspice -b in its own folder, keeps the output beside it as a
    .log file, and returns what ngspice printed on stdout. An error line voids the run."""
    path = Path(path)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path.name}: ngspice exited with status {result.returncode}, see {log.name}")
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "timestep too small" in lowered:
            raise SimulationError(f"{path.name}: {line.strip()}")
    return result.stdout


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)


class Ngspice:
    """One shared-library ngspice session; every line it prints goes to the log, and an error line
    fails the command that caused it."""

    def __init__(self, log):
        self.log = log
        self.errors = []
        self.stepped = False
        self.stepped_commands = 0
        self.lib = ctypes.CDLL("libngspice.so.0")
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (SEND_CHAR(self._output), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit))
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)

    def _output(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        lowered = body.lower()
        if lowered.startswith(("error", "fatal")) or "aborted" in lowered or "timestep too small" in lowered:
            self.errors.append(body.strip())
        if "gmin stepping" in lowered or "source stepping" in lowered:
            self.stepped = True
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Runs one command. stepped_commands counts those whose solution needed gmin or source
        stepping."""
        self.errors.clear()
        self.stepped = False
        status = self.lib.ngSpice_Command(text.encode())
        self.stepped_commands += self.stepped
        if status != 0 or self.errors:
            raise SimulationError(f"'{text}': " + ("; ".join(self.errors) or f"status {status}"))

    def _info(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1:
            raise SimulationError(f"no vector {name}")
        return info.contents

    def value(self, name):
        info = self._info(name)
        if not info.v_realdata:
            raise SimulationError(f"{name} is not a real vector")
        number = info.v_realdata[info.v_length - 1]
        if not math.isfinite(number):
            raise SimulationError(f"{name} is {number}")
        return number

    def vector(self, name):
        """The whole vector, real or complex, as a numpy array."""
        info = self._info(name)
        if info.v_realdata:
            data = np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        elif info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(info.v_length, 2))
            data = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            raise SimulationError(f"{name} holds no data")
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"{name} is not finite")
        return data
