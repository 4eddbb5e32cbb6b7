# Persistent ngspice session

import ctypes
import os
import pathlib

import numpy as np

LIBRARY_PATH = "/usr/local/lib/libngspice.so"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Lines that mark a failed command, matched in lower case
ERROR_PATTERNS = (
    "error",
    "timestep too small",
    "aborted",
    "interrupted",
    "singular matrix",
    "no convergence",
    "iteration limit",
    "fatal",
    "could not find",
    "unknown model type",
    "no such vector",
    "no such command",
)

# Scale vector of each plot type
SCALES = {
    "tran": ("time",),
    "ac": ("frequency",),
    "noise": ("frequency",),
    "dc": ("v-sweep", "i-sweep", "temp-sweep", "res-sweep"),
}


class SimulationError(Exception):
    pass


def find_errors(lines):
    return [line for line in lines if any(pattern in line.lower() for pattern in ERROR_PATTERNS)]


def check_analysis(lines, previous_plot, plot, seen_plots, scale, stop, vectors):
    errors = find_errors(lines)
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0].strip()}")

    # ngspice keeps the previous plot current when an analysis fails
    if not plot or plot == previous_plot or plot in seen_plots:
        raise SimulationError(f"analysis made no new plot (current plot {plot!r})")

    if stop is not None:
        if scale is None or len(scale) == 0:
            raise SimulationError(f"plot {plot} has no scale")
        last = float(np.real(scale[-1]))
        first = float(np.real(scale[0]))
        rising = last >= first
        tolerance = 1e-6 * max(abs(stop), abs(last - first))
        reached = abs(last - stop) <= tolerance or (last > stop if rising else last < stop)
        if not reached:
            raise SimulationError(f"plot {plot} stops at {last:.6g}, expected {stop:.6g}")

    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {name} in plot {plot} has non-finite values")


def write_bench(path, title, lines):
    includes = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise SimulationError(f"{variable} is not set")
        if not pathlib.Path(value).is_file():
            raise SimulationError(f"{variable} names a missing file: {value}")
        includes.append(f".include {pathlib.Path(value).resolve()}")
    body = [title, *includes, *lines]
    if not body[-1].strip().lower() == ".end":
        body.append(".end")
    path = pathlib.Path(path)
    path.write_text("\n".join(body) + "\n")
    return path


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Engine:
    """The one libngspice instance of this process."""

    def __init__(self, library_path):
        self.lines = []
        self.exited = None
        self.seen_plots = set()
        self.osdi_loaded = False
        self.owner = None

        # Bind the shared library
        library = ctypes.CDLL(library_path)
        library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData,
                                         _SendInitData, _BGThreadRunning, ctypes.c_void_p]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngSpice_CurPlot.argtypes = []
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllPlots.argtypes = []
        library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library = library

        # Keep the callbacks referenced for the life of the library
        self._callbacks = (
            _SendChar(self._print),
            _SendStat(lambda text, ident, user: 0),
            _ControlledExit(self._exit),
            _SendData(0),
            _SendInitData(0),
            _BGThreadRunning(lambda running, ident, user: 0),
        )
        library.ngSpice_Init(*self._callbacks, None)
        self.startup_lines = list(self.lines)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _exit(self, status, immediate, quit_request, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited with status {self.exited}")
        mark = len(self.lines)

        # The return code is 0 even for a failed command, so only the printed lines tell
        self.library.ngSpice_Command(text.encode())
        lines = self.lines[mark:]
        if self.exited is not None:
            raise SimulationError(f"ngspice exited with status {self.exited} on '{text}'")
        return lines

    def current_plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else None

    def plots(self):
        return _strings(self.library.ngSpice_AllPlots())

    def vector_names(self, plot):
        return _strings(self.library.ngSpice_AllVecs(plot.encode()))

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            return None
        info = pointer.contents
        length = info.v_length
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(info.v_compdata, shape=(length * 2,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        return np.zeros(0)


def _strings(pointer):
    names = []
    if not pointer:
        return names
    index = 0
    while pointer[index]:
        names.append(pointer[index].decode())
        index += 1
    return names


_engine = None


def engine(library_path=LIBRARY_PATH):
    global _engine
    if _engine is None:
        _engine = _Engine(library_path)
    return _engine


class Session:
    def __init__(self, deck, library_path=LIBRARY_PATH):
        self.deck = pathlib.Path(deck)
        if not self.deck.is_file():
            raise SimulationError(f"no deck at {self.deck}")
        self.engine = engine(library_path)
        self.engine.owner = self
        self.log = []

        # A startup file in the working directory runs during init
        errors = find_errors(self.engine.startup_lines)
        if errors:
            raise SimulationError(f"ngspice startup (.spiceinit) failed: {errors[0].strip()}")

        # Load the PDK models once per process
        if not self.engine.osdi_loaded:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise SimulationError("PDK_ROOT is not set")
            kit = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
            for name in OSDI_FILES:
                path = kit / "osdi" / name
                if not path.is_file():
                    raise SimulationError(f"missing OSDI model {path}")
                self.run(f"osdi {path}")
            self.run(f"setcs sourcepath = ( $sourcepath {kit / 'models'} )")
            self.engine.osdi_loaded = True
        self.run("set num_threads=1")

        # Load the deck
        self.engine.seen_plots.update(self.engine.plots())
        self.run(f"source {self.deck.resolve()}")
        self.engine.seen_plots.update(self.engine.plots())

    def _check_owner(self):
        # libngspice runs whichever circuit was sourced last
        if self.engine.owner is not self:
            raise SimulationError(f"another session has loaded its deck since {self.deck.name}")

    def run(self, command):
        self._check_owner()
        lines = self.engine.command(command)
        self.log.extend(lines)
        errors = find_errors(lines)
        if errors:
            raise SimulationError(f"'{command}' failed: {errors[0].strip()}")
        return lines

    def alter(self, device, value):
        return self.run(f"alter {device} {value}")

    def analysis(self, command, stop=None):
        self._check_owner()
        previous = self.engine.current_plot()
        seen = set(self.engine.seen_plots)
        lines = self.engine.command(command)
        self.log.extend(lines)
        plot = self.engine.current_plot()
        created = [name for name in self.engine.plots() if name not in seen]
        self.engine.seen_plots.update(created)
        if plot:
            self.engine.seen_plots.add(plot)

        # Gather every plot the command made (noise makes a spectrum and a total)
        vectors = {}
        scale = None
        if plot and plot != previous and plot not in seen:
            for name in sorted(created, key=lambda item: item != plot):
                values = {vector: self.engine.vector(f"{name}.{vector}")
                          for vector in self.engine.vector_names(name)}
                vectors.update({f"{name}.{vector}": array for vector, array in values.items()})
                candidates = SCALES.get(name.rstrip("0123456789"), ())
                if scale is None:
                    scale = next((values[vector] for vector in candidates if vector in values), None)

        check_analysis(lines, previous, plot, seen, scale, stop, vectors)
        return plot

    def noise(self, command):
        """Run a .noise analysis and name the spectrum plot that it made, since earlier ones stay in ngspice."""
        before = set(self.engine.plots())
        self.analysis(command)
        made = [name for name in self.engine.plots() if name not in before
                and "onoise_spectrum" in self.engine.vector_names(name)]
        if len(made) != 1:
            raise SimulationError(f"the noise analysis made {len(made)} spectra")
        return made[0]

    def vector(self, name):
        self._check_owner()
        values = self.engine.vector(name)
        if values is None:
            raise SimulationError(f"no vector {name} in plot {self.engine.current_plot()}")
        return values
