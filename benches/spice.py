"""One ngspice session through libngspice, for benches that decide each step from the last."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

LIBRARY_CANDIDATES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0")
GMIN_DEFAULT = 1e-12
RETRIES = ((0.0, GMIN_DEFAULT), (0.0, 1e-13), (1e-3, 1e-14), (-1e-3, 1e-13))
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MISMATCH_LIBRARY = re.compile(r"^\.lib\s+\S+\s+\S+_mismatch\s*$", re.IGNORECASE | re.MULTILINE)
HBT = "npn13g2"
# Commands that KLU may fail where Sparse converges
ANALYSES = ("op", "dc")


class SpiceError(RuntimeError):
    pass


def draws_mismatch(header_text):
    """Whether the sign-off's header loads the kit's mismatch libraries."""
    if ".lib" not in header_text.lower():
        raise SpiceError("header loads no model library")
    return bool(MISMATCH_LIBRARY.search(header_text))


def lumped(text, mismatch):
    """The netlist with identical parallel instances as one instance of multiplicity m.

    The drawn arrays are a thousand units on seven sets of nets. ngspice adds gmin to every
    junction and the shunt to every node, so the units also carry a thousand times the simulator's
    own leakage, and they make every operating point five times slower. One instance with m = N is
    the same circuit without that. With mismatch every unit draws its own area, so then only HBTs
    with base tied to emitter are lumped, with mm_ok=0. They carry leakage alone. One draw for a
    lump of 336 would spread its leakage like 34 junctions, against about 2 for independent units,
    so the lump keeps its mean leakage and leaves that small spread out.
    """
    lines = text.splitlines()
    kept = []
    lumps = {}
    subcircuit = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            subcircuit = fields[1] if fields[0].lower() == ".subckt" and len(fields) > 1 else None
        continued = index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")
        if not fields or fields[0][0] not in "xX" or continued:
            kept.append(line)
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = [field for field in fields[1:] if "=" in field]
        if len(nodes) < 2:
            raise SpiceError(f"instance without nodes: {line}")
        multiplicity = 1.0
        others = []
        for parameter in parameters:
            key, value = parameter.split("=", 1)
            if key.lower() == "m":
                multiplicity = float(value)
            else:
                others.append(parameter)
        switched_off = nodes[-1].lower() == HBT and len(nodes) == 5 and nodes[1] == nodes[2]
        if mismatch and not switched_off:
            kept.append(line)
            continue
        if mismatch and not any(parameter.lower().startswith("mm_ok=") for parameter in others):
            others.append("mm_ok=0")
        key = (subcircuit, tuple(nodes), tuple(others))
        if key in lumps:
            lumps[key][1] += multiplicity
            continue
        lumps[key] = [fields[0], multiplicity, nodes, others]
        kept.append(lumps[key])
    written = []
    for item in kept:
        if isinstance(item, list):
            name, multiplicity, nodes, others = item
            suffix = [f"m={multiplicity:g}"] if multiplicity != 1 else []
            item = " ".join([name] + nodes + others + suffix)
        written.append(item)
    return "\n".join(written) + "\n"


def lumped_netlist(environment):
    """The run's netlist, lumped, written into the run folder."""
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    source = Path(environment["SIGNOFF_NETLIST"])
    target = Path(environment.get("SIGNOFF_DIR", ".")) / "lumped.spice"
    if source.resolve() == target.resolve():
        raise SpiceError(f"{source} is already the lumped netlist")
    target.write_text(lumped(source.read_text(), draws_mismatch(header)))
    return target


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


def spiceinit():
    """A .spiceinit for batch runs: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in kit_osdi_paths()]
    return "\n".join(lines) + "\n"


class Session:
    """Loads a deck once, then runs operating points and reads node voltages."""

    def __init__(self, deck_lines, log_path=None, klu=False):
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
        self.deck_lines = list(deck_lines)
        self.sources = {}
        self.options = {}
        self.load()
        self.klu = False
        if klu:
            self.send("option klu")
            self.klu = True

    def load(self):
        lines = [line.encode() for line in self.deck_lines] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self.errors.clear()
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
        try:
            self.send(text)
        except SpiceError:
            if not (self.klu and text.split()[0].lower() in ANALYSES):
                raise
            self.use_sparse()
            self.send(text)
        self.remember(text)

    def use_sparse(self):
        """The deck again with Sparse, and the sources and options set so far.

        KLU fails now and then where Sparse converges, and the failed circuit then fails at later
        points with either solver. The rest of the session keeps Sparse.
        """
        self.klu = False
        self.send("remcirc")
        self.load()
        self.send("option sparse")
        for setting in list(self.options.values()) + list(self.sources.values()):
            self.send(setting)

    def remember(self, text):
        """Source values and options, which a reloaded deck takes again."""
        words = text.split()
        if words[0].lower() == "alter":
            self.sources[words[1].lower()] = text
        elif words[0].lower() == "option":
            for word in words[1:]:
                self.options[word.split("=")[0].lower()] = f"option {word}"

    def send(self, text):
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
