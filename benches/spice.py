"""One ngspice session through libngspice, for benches that decide each step from the last."""

import ctypes
import ctypes.util
import os
from pathlib import Path

LIBRARY_CANDIDATES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")
GMIN_DEFAULT = 1e-12
RETRIES = ((0.0, GMIN_DEFAULT), (0.0, 1e-13), (1e-3, 1e-14), (-1e-3, 1e-13))
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library_path():
    for candidate in LIBRARY_CANDIDATES:
        if Path(candidate).exists():
            return candidate
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice not found")
    return found


def kit_osdi_paths():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / name for name in OSDI_MODELS]
    for path in paths:
        if not path.exists():
            raise SpiceError(f"kit model {path} is missing")
    return paths


class Session:
    """Loads a deck once, then runs operating points and reads node voltages."""

    def __init__(self, deck_lines, log_path=None):
        self.log = open(log_path, "w", buffering=1) if log_path else None
        self.errors = []
        self.library = ctypes.CDLL(_library_path())
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")
        for path in kit_osdi_paths():
            self.command(f"osdi {path}")
        lines = [line.encode() for line in deck_lines] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        if self.library.ngSpice_Circ(array) != 0 or self.errors:
            raise SpiceError("deck did not load: " + "; ".join(self.errors[-5:]))

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        if self.log:
            self.log.write(line + "\n")
        lowered = line.lower()
        if "error" in lowered and "stderr" in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.errors.clear()
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"ngspice refused '{text}'")
        if self.errors:
            raise SpiceError(f"'{text}': " + "; ".join(self.errors[-5:]))

    def operating_point(self, temperature):
        # Near the comparator's balance gmin stepping fails now and then, and which point fails
        # depends on the stepping. We then retry with a smaller gmin, and a millikelvin away,
        # before giving up. The searches stop at 50 mK.
        failure = None
        for nudge, gmin in RETRIES:
            self.command(f"option temp={temperature + nudge} gmin={gmin}")
            try:
                self.command("op")
                return
            except SpiceError as error:
                failure = error
            finally:
                if gmin != GMIN_DEFAULT:
                    self.command(f"option gmin={GMIN_DEFAULT}")
        raise failure

    def voltage(self, node):
        info = self.library.ngGet_Vec_Info(node.encode())
        if not info or info.contents.length < 1:
            raise SpiceError(f"no vector {node}")
        return info.contents.real[info.contents.length - 1]

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def set_source(self, name, value):
        self.command(f"alter {name} dc={value}")
