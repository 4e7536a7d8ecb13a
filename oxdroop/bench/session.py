import ctypes
import logging
import ctypes.util
import math
import os
import re
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy

BACKENDS = ("inspice", "ctypes")
LIBRARY_FALLBACK = Path("/usr/local/lib/libngspice.so")

# libngspice is built with OpenMP for BSIM3 and BSIM4. Before each device load it calls
# omp_set_num_threads from its own num_threads variable (default 2), so the set below is
# what keeps it to one thread, and OMP_NUM_THREADS only covers the runtime's start.
SETUP_COMMANDS = ("set nomoremode", "set num_threads=1")

PROBLEM = re.compile(r"\b(errors?|warnings?)\b", re.IGNORECASE)
DECK_LINES = re.compile(r"Number of lines in the deck\s*=\s*\d+")
OPTION_LINE = re.compile(r"^\s*(\w+)\s*(?:\([^)]*\))?\s*=\s*(\S+)\s*$")
NAME = re.compile(r"[A-Za-z_]\w*")
VERSION = re.compile(r"\bngspice-\S+")

# Kit model notices that are passed. The ss corner's nfet_01v8 bins carry a negative Eta0, and the bin of
# the flops' 0.18 um nfets a negative Nfactor as well. BSIM 4.5 reports them each time the devices are set
# up. The values are the kit's own and are used as shipped. Any other line with "warning" still fails.
KNOWN_NOTICES = (
    re.compile(r"^Checking parameters for BSIM 4\.5 model [\w.:]+:nshort_model\.\d+$"),
    re.compile(r"^Warning: Eta0 = -[0-9.e+-]+ is negative\.$"),
    re.compile(r"^Warning: Nfactor = -[0-9.e+-]+ is negative\.$"),
)

_process = {"engine": None, "session": None}


class SessionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    plot: str
    vectors: dict[str, numpy.ndarray]
    supply: float


def known_notice(line: str) -> bool:
    return any(pattern.match(line.strip()) for pattern in KNOWN_NOTICES)


def checked_tolerance(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SessionError(f"supply tolerance {value!r} is not a number of volts")
    if not 0 < value < math.inf:
        raise SessionError(f"supply tolerance {value!r} V is not a positive finite number")
    return float(value)


# INSPICE
class InSpiceEngine:
    name = "inspice"

    def __init__(self):
        from InSpice.Spice.NgSpice import Shared

        self._module = Shared
        self._refused = Shared.NgSpiceCommandError
        try:
            self._shared = Shared.NgSpiceShared.new_instance()
        except (OSError, NameError) as error:
            raise SessionError(f"InSpice cannot start libngspice: {error}") from error
        self.used = False

    def restart(self):
        # InSpice 1.7 has no reset, so ngSpice_Reset is declared on its cffi handle and its own
        # init is run again. That init expects the plain id that it replaced by a pointer.
        self._module.ffi.cdef("int ngSpice_Reset(void);", override=True)
        status = self._shared._ngspice_shared.ngSpice_Reset()
        if status:
            raise SessionError(f"ngSpice_Reset returned {status}")
        self._shared._ngspice_id = self._shared._ngspice_id[0]
        try:
            self._shared._init_ngspice(False)
        except NameError as error:
            raise SessionError(str(error)) from error

    def _output(self):
        return self._shared.stdout.splitlines(), self._shared.stderr.splitlines()

    def command(self, text: str) -> tuple[list[str], list[str]]:
        # InSpice raises on every stderr line it does not know. The session judges the
        # same lines by a stricter rule of its own, so both backends fail alike.
        try:
            self._shared.exec_command(text)
        except self._refused:
            pass
        except NameError as error:
            raise SessionError(str(error)) from error
        return self._output()

    def circuit(self, lines: list[str]) -> tuple[list[str], list[str]]:
        try:
            self._shared.load_circuit("\n".join(lines))
        except NameError as error:
            raise SessionError(str(error)) from error
        return self._output()

    def current_plot(self) -> str:
        return self._shared.last_plot

    def read(self, plot: str, names: list[str]) -> tuple[list[str], dict[str, numpy.ndarray]]:
        content = self._shared.plot(None, plot)
        found = {name: numpy.array(content[name].to_waveform(to_real=True), dtype=float)
                 for name in names if name in content}
        return list(content), found


# CTYPES
class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


TextCallback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ExitCallback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                ctypes.c_void_p)


def library_path() -> str:
    return os.environ.get("NGSPICE_LIBRARY_PATH") or ctypes.util.find_library("ngspice") or str(LIBRARY_FALLBACK)


class CtypesEngine:
    name = "ctypes"

    def __init__(self):
        path = library_path()
        try:
            library = ctypes.CDLL(path)
        except OSError as error:
            raise SessionError(f"cannot load libngspice from {path}: {error}") from error

        library.ngSpice_Init.argtypes = [TextCallback, TextCallback, ExitCallback,
                                         ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self._library = library

        self._stdout: list[str] = []
        self._stderr: list[str] = []
        self.exits: list[int] = []
        self.used = False
        self._callbacks = (TextCallback(self._text), TextCallback(self._status), ExitCallback(self._exit))
        self._initialise()

    def _initialise(self):
        status = self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        if status:
            raise SessionError(f"ngSpice_Init returned {status}")

    def restart(self):
        status = self._library.ngSpice_Reset()
        if status:
            raise SessionError(f"ngSpice_Reset returned {status}")
        self._initialise()
        self._drain()

    def _text(self, message, identifier, user):
        stream, _, content = message.decode("utf-8", "replace").partition(" ")
        if stream == "stderr":
            self._stderr.append(content)
        elif stream == "stdout":
            self._stdout.append(content)
        else:
            self._stdout.append(f"{stream} {content}")
        return 0

    def _status(self, message, identifier, user):
        return 0

    def _exit(self, status, immediate, quitting, identifier, user):
        self.exits.append(status)
        return status

    def _drain(self) -> tuple[list[str], list[str]]:
        output, errors = self._stdout, self._stderr
        self._stdout, self._stderr = [], []
        if self.exits:
            errors = errors + [f"Error: ngspice asked to exit with status {self.exits[-1]}"]
        return output, errors

    def command(self, text: str) -> tuple[list[str], list[str]]:
        self._drain()
        status = self._library.ngSpice_Command(text.encode("ascii"))
        if status:
            raise SessionError(f"ngSpice_Command {text!r} returned {status}")
        return self._drain()

    def circuit(self, lines: list[str]) -> tuple[list[str], list[str]]:
        encoded = [line.encode("utf-8") for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        self._drain()
        status = self._library.ngSpice_Circ(array)
        if status:
            raise SessionError(f"ngSpice_Circ returned {status}")
        return self._drain()

    def current_plot(self) -> str:
        return self._library.ngSpice_CurPlot().decode()

    def read(self, plot: str, names: list[str]) -> tuple[list[str], dict[str, numpy.ndarray]]:
        listed = self._library.ngSpice_AllVecs(plot.encode())
        available = []
        index = 0
        while listed[index] is not None:
            available.append(listed[index].decode())
            index += 1

        found = {}
        for name in names:
            if name not in available:
                continue
            pointer = self._library.ngGet_Vec_Info(f"{plot}.{name}".encode())
            if not pointer or not pointer.contents.real:
                raise SessionError(f"vector {name} of {plot} has no real data")
            info = pointer.contents
            found[name] = numpy.ctypeslib.as_array(info.real, (info.length,)).copy()
        return available, found


def open_engine(choice: str | None):
    if choice == "ctypes":
        return CtypesEngine()
    try:
        return InSpiceEngine()
    except ImportError as error:
        if choice == "inspice":
            raise SessionError(f"InSpice cannot be imported: {error}") from error
    return CtypesEngine()


# SESSION
class Session:
    def __init__(self, run_dir: Path, backend: str | None = None):
        choice = backend or os.environ.get("OXDROOP_BACKEND") or None
        if choice is not None and choice not in BACKENDS:
            raise SessionError(f"unknown backend {choice!r}, expected one of {', '.join(BACKENDS)}")
        if _process["session"] is not None:
            raise SessionError("another session is open in this process")

        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)

        # Two bindings in one process would share the library's global state, so the first
        # one opened is the only one this process gets.
        engine = _process["engine"]
        if engine is None:
            os.environ["OMP_NUM_THREADS"] = "1"
            with self._inside():
                engine = open_engine(choice)
            _process["engine"] = engine
        elif choice is not None and engine.name != choice:
            raise SessionError(f"libngspice is already driven through {engine.name} in this process")
        self._engine = engine
        self.backend = engine.name
        self._open = True

        self._loaded = False
        self._kept: str | None = None
        self._plots: set[str] = set()
        self.clock = {"tran": 0.0, "trans": 0, "load": 0.0, "loads": 0}  # ngspice's own seconds and calls
        for command in SETUP_COMMANDS:
            self._run(command)
        banner = self._query("version -f")
        match = VERSION.search("\n".join(banner))
        if match is None:
            raise SessionError("ngspice printed no version: " + " | ".join(banner))
        self.version = match.group(0)
        _process["session"] = self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    @contextmanager
    def _inside(self):
        # libngspice reads .spiceinit and resolves relative paths from the working directory,
        # so every call runs in run_dir and the caller's directory is put back after it.
        previous = os.getcwd()
        os.chdir(self.run_dir)
        try:
            yield
        finally:
            os.chdir(previous)

    def _require_open(self):
        if not self._open:
            raise SessionError("the session is closed")

    def _require_loaded(self):
        self._require_open()
        if not self._loaded:
            raise SessionError("no deck is loaded")

    def _judge(self, action: str, output: list[str], errors: list[str]):
        output = [line for line in output if not known_notice(line)]
        errors = [line for line in errors if not known_notice(line)]
        flagged = [line for line in output + errors if PROBLEM.search(line)]
        flagged += [line for line in errors if line.strip() and not line.startswith("Note:") and line not in flagged]
        if flagged:
            raise SessionError(f"{action}: " + " | ".join(line.strip() for line in flagged))

    def _run(self, command: str) -> list[str]:
        with self._inside():
            output, errors = self._engine.command(command)
        self._judge(command, output, errors)
        return output

    def _query(self, command: str) -> list[str]:
        # A listing is data, and the option listing holds the heading "Truncation error
        # correction", so only its stderr is judged.
        with self._inside():
            output, errors = self._engine.command(command)
        self._judge(command, [], errors)
        return output

    def current_plot(self) -> str:
        return self._engine.current_plot()

    # LOAD
    def load(self, deck: str) -> None:
        started = monotonic()
        try:
            self._load(deck)
        finally:
            self.clock["load"] += monotonic() - started
            self.clock["loads"] += 1

    def _load(self, deck: str) -> None:
        self._require_open()
        lines = [line for line in deck.splitlines() if line.strip()]
        if not lines or deck.splitlines()[0].strip() == "":
            raise SessionError("the deck has no title line")
        if lines[-1].strip().lower() != ".end":
            raise SessionError("the deck does not end with .end")

        # Every circuit loaded after the first takes longer even after remcirc (4 s, then 13 s,
        # then 26 s with the sky130 models), so the library is reset before each further load.
        if self._engine.used:
            self._loaded = False
            self._kept = None
            self._plots.clear()
            with self._inside():
                self._engine.restart()
            for command in SETUP_COMMANDS:
                self._run(command)
        self._engine.used = True
        with self._inside():
            output, errors = self._engine.circuit(lines)
        self._judge("load", output, errors)

        with self._inside():
            output, errors = self._engine.command("rusage decklineno")
        if not any(DECK_LINES.search(line) for line in output):
            raise SessionError("no circuit is loaded after the deck: " + " | ".join(output + errors))
        self._judge("rusage decklineno", output, errors)
        self._loaded = True
        self._plots.add(self.current_plot())

    # ALTER
    def alter(self, params: dict[str, float]) -> None:
        self._require_loaded()
        for name, value in params.items():
            if not NAME.fullmatch(name):
                raise SessionError(f"parameter name {name!r} is not a SPICE name")
            try:
                number = float(value)
            except (TypeError, ValueError) as error:
                raise SessionError(f"parameter {name} is not a number: {value!r}") from error
            if not math.isfinite(number):
                raise SessionError(f"parameter {name} is {number}")
            self._run(f"alterparam {name}={number!r}")
        self._run("reset")

    # TRAN
    def _variable(self, name: str) -> str | None:
        if self._query(f"echo $?{name}") != ["1"]:
            return None
        return " ".join(self._query(f"echo ${name}"))

    def _effective_options(self) -> dict[str, str]:
        found = {}
        for line in self._query("option"):
            match = OPTION_LINE.match(line)
            if match:
                found[match.group(1).lower()] = match.group(2)
        return found

    def _check_options(self, options: dict):
        effective = self._effective_options()
        for name, value in options.items():
            shown = effective[name.lower()]
            try:
                taken = math.isclose(float(shown), float(value), rel_tol=1e-5)
            except ValueError:
                taken = shown.lower() == str(value).lower()
            if not taken:
                raise SessionError(f"option {name}={value} was not taken, ngspice shows {shown}")

    def _simulate(self, command: str, stop: float, names: list[str], supply: tuple[str, float],
                  tolerance: float, options: dict) -> Run:
        started = monotonic()
        try:
            self._run(command)
        finally:
            self.clock["tran"] += monotonic() - started
            self.clock["trans"] += 1

        # NEW PLOT
        plot = self.current_plot()
        if plot in self._plots:
            raise SessionError(f"{command}: no new plot, ngspice is still on {plot}")
        self._plots.add(plot)
        if self._kept is not None:
            self._run(f"destroy {self._kept}")
        self._kept = plot
        if options:
            self._check_options(options)

        # VECTORS
        node, requested = supply
        wanted = list(dict.fromkeys([*names, node]))
        available, vectors = self._engine.read(plot, wanted)
        missing = [name for name in wanted if name not in vectors]
        if missing:
            raise SessionError(f"{plot} has no vector {', '.join(missing)} (it has {', '.join(sorted(available))})")

        # WHOLE WINDOW
        time = vectors["time"]
        if len(time) < 2 or abs(time[-1] - stop) > 1e-6 * stop:
            reached = time[-1] if len(time) else 0.0
            raise SessionError(f"{command}: the run ended at {reached:.6g} s, not at {stop:.6g} s")

        # SUPPLY
        deviation = vectors[node] - requested
        worst = int(numpy.argmax(numpy.abs(deviation)))
        read_back = float(vectors[node][worst])
        if abs(deviation[worst]) > tolerance:
            raise SessionError(f"supply {node} reads {read_back:.6f} V against {requested:.6f} V requested")
        return Run(plot=plot, vectors={name: vectors[name] for name in names}, supply=read_back)

    def tran(self, step: float, stop: float, max_step: float | None, vectors: list[str],
             supply: tuple[str, float], *, supply_tolerance: float, options: dict | None = None) -> Run:
        self._require_loaded()
        tolerance = checked_tolerance(supply_tolerance)
        options = dict(options or {})
        names = list(dict.fromkeys(["time", *vectors]))
        command = f"tran {float(step)!r} {float(stop)!r}"
        if max_step is not None:
            command += f" 0 {float(max_step)!r}"

        if options:
            known = self._effective_options()
            for name in options:
                if not NAME.fullmatch(name) or name.lower() not in known:
                    raise SessionError(f"option {name!r} is not one that ngspice lists")

        # The options go back by reset, which re-reads the deck's own options and keeps the
        # alterparam values. Unsetting an option variable crashes ngspice 45.
        before = {}
        try:
            for name, value in options.items():
                before[name] = self._variable(name)
                self._run(f"option {name}={value}")
            return self._simulate(command, stop, names, supply, tolerance, options)
        finally:
            if before:
                self._run("reset")
                for name, value in before.items():
                    if self._variable(name) != value:
                        raise SessionError(f"option {name} was not restored to {value}")

    # CLOSE
    def close(self) -> None:
        if not self._open:
            return
        try:
            self._run("destroy all")
            if self._loaded:
                self._run("remcirc")
        finally:
            self._open = False
            self._loaded = False
            _process["session"] = None
