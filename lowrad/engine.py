"""ngspice as a shared library, one instance per worker process.

A worker loads a bench deck once, which parses the models once, and then
runs every case of the bench by alterparam, reset and a new analysis. The
kit's start-up variables (ngbehavior) are set before each load, because
libngspice reads no .spiceinit outside its working folder. Any
ngspice error, an unknown parameter or an analysis that stops short raises
EngineError, which a bench never reads as an upset, a pass or a zero.
"""

import ctypes
import ctypes.util
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FAILURE = re.compile(
    r"\berror\b|timestep too small|aborted|singular matrix|not converge|no convergence"
    r"|could not find|unknown (?:parameter|model|subckt)",
    re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)


class EngineError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    chosen = os.environ.get("LOWRAD_LIBNGSPICE")
    if chosen:
        if not Path(chosen).is_file():
            raise EngineError(f"$LOWRAD_LIBNGSPICE names no file: {chosen}")
        return chosen
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
        candidate = Path(folder) / "libngspice.so"
        if candidate.is_file():
            return str(candidate)
    raise EngineError("libngspice not found (set $LOWRAD_LIBNGSPICE)")


def parameter_names(text):
    """Names of the .param lines of a deck, lower case."""
    names = set()
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match:
            for assignment in re.findall(r"(\w+)\s*=", match.group(1)):
                names.add(assignment.lower())
    return names


def preloads(text):
    """Compiled models that a deck's .control block loads with pre_osdi."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith(".control"):
            inside = True
        elif keyword.startswith(".endc"):
            inside = False
        elif inside and keyword == "pre_osdi":
            if len(words) != 2:
                raise EngineError(f"pre_osdi takes one file: {line.strip()}")
            found.append(words[1].strip("'\""))
    return found


def strip_control(text):
    """The deck without its .control block, which is for ngspice -b runs."""
    kept, inside = [], False
    for line in text.splitlines():
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            inside = True
        elif keyword.startswith(".endc"):
            inside = False
        elif not inside:
            kept.append(line)
    if inside:
        raise EngineError("deck has .control without .endc")
    return "\n".join(kept)


class Engine:
    """The process's one libngspice instance."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.output = []
        self.exited = None
        self.parameters = set()
        self.loaded = False
        self.osdi = set()
        self.runs = 0
        self.library = ctypes.CDLL(library_path())
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

        # the callbacks must outlive the library's use of them
        self._callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(self._send_stat),
                           _EXIT(self._exit), _RUNNING(self._running))
        status = self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1],
                                           self._callbacks[2], None, None,
                                           self._callbacks[3], None)
        if status != 0:
            raise EngineError(f"ngSpice_Init returned {status}")
        self.command("set num_threads=1")

    # callbacks
    def _send_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _running(self, running, ident, user):
        return 0

    # commands
    def _failures(self, start):
        found = []
        for line in self.output[start:]:
            if line.startswith("stderr") and FAILURE.search(line):
                found.append(line[len("stderr"):].strip())
        return found

    def _check(self, start, what):
        failures = self._failures(start)
        if self.exited is not None:
            failures.append(f"ngspice exited with status {self.exited}")
        if failures:
            log = self.folder / "ngspice.log"
            log.write_text("\n".join(self.output[start:]) + "\n")
            raise EngineError(f"{what}: {failures[0]} (see {log})")

    def command(self, text):
        if self.exited is not None:
            raise EngineError("ngspice has exited; this worker cannot run again")
        start = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        self._check(start, text.split()[0] if text.split() else "command")
        if status != 0:
            raise EngineError(f"ngspice refused the command {text!r} (status {status})")

    def load(self, deck, startup=()):
        """Parse a deck, models included; its .control block is left out.

        startup holds the kit's start-up lines (set ngbehavior=hsa), which
        ngspice reads when it parses a deck, so they go before it.
        """
        text = strip_control(deck)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text("".join(line + "\n" for line in startup))
        startup = list(startup)
        for line in startup:
            if line.split()[:1] != ["set"]:
                raise EngineError(f"start-up line is not a set command: {line!r}")
        # a mode left over from an earlier deck of this process must not carry on
        if not any(re.match(r"set\s+ngbehavior\s*=", line) for line in startup):
            startup.insert(0, "unset ngbehavior")
        for line in startup:
            self.command(line)
        for path in preloads(deck):
            if path not in self.osdi:
                if not Path(path).is_file():
                    raise EngineError(f"compiled model not found: {path}")
                self.command(f"osdi {path}")
                self.osdi.add(path)
        if self.loaded:
            self.command("remcirc")
        lines = [line.encode() for line in text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        start = len(self.output)
        began = time.monotonic()
        status = self.library.ngSpice_Circ(array)
        self._check(start, "loading the deck")
        if status != 0:
            raise EngineError(f"ngspice could not load the deck (status {status})")
        self.parameters = parameter_names(text)
        self.loaded = True
        self.load_seconds = time.monotonic() - began

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise EngineError(f"no vector {name} after the analysis")
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            raise EngineError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def run(self, parameters, analysis, stop, vectors, saved=()):
        """One analysis with some .param values changed, and the vectors asked for."""
        if not self.loaded:
            raise EngineError("no deck loaded")
        start = len(self.output)
        for name, value in parameters.items():
            if name.lower() not in self.parameters:
                raise EngineError(f"the deck has no parameter {name}")
            self.command(f"alterparam {name}={value}")
        # reset takes the new parameters and restarts the XSPICE models,
        # whose state a second analysis would otherwise inherit
        self.command("reset")
        self.command("save all " + " ".join(saved) if saved else "save all")
        self.command(analysis)
        found = {name: self.vector(name) for name in ("time",) + tuple(vectors)}
        if found["time"][-1] < stop * (1 - 1e-9):
            self._check(start, analysis)
            raise EngineError(f"{analysis}: stopped at {found['time'][-1]:.6g} s of {stop:.6g} s")
        self.command("destroy all")
        del self.output[:start]
        self.runs += 1
        return found


_engine = None


def engine(folder):
    """The worker's engine, made on first use."""
    global _engine
    if _engine is None:
        _engine = Engine(folder)
    return _engine


# Worker pool

def worker_count(requested=None, tasks=None):
    """Workers allowed by the process's CPU affinity, the request and the work."""
    allowed = len(os.sched_getaffinity(0))
    chosen = os.environ.get("LOWRAD_WORKERS")
    if requested is None and chosen:
        try:
            requested = int(chosen)
        except ValueError:
            raise EngineError(f"$LOWRAD_WORKERS is not a whole number: {chosen!r}") from None
    count = allowed if requested is None else min(requested, allowed)
    if tasks is not None:
        count = min(count, tasks)
    if count < 1:
        raise EngineError(f"no worker allowed (affinity {allowed}, asked {requested})")
    return count


_deck = None
_measure = None
_folder = None
_startup = ()


def _start(deck, folder, measure, startup=()):
    global _deck, _measure, _folder, _startup
    _folder = Path(folder) / f"worker-{os.getpid()}"
    _folder.mkdir(parents=True, exist_ok=True)
    os.chdir(_folder)
    _deck, _measure, _startup = deck, measure, tuple(startup)


def _loaded():
    # loaded on the first task, so that a deck error reaches the caller as
    # an EngineError and not as a broken pool
    worker = engine(_folder)
    if not worker.loaded:
        worker.load(_deck, _startup)
    return worker


def _run(case):
    return _measure(_loaded(), case)


def run_request(request):
    """Whole waveforms from a worker of any pool, whatever its own measure."""
    return waveforms(_loaded(), request)


@dataclass(frozen=True)
class Request:
    """One analysis and the vectors to bring back whole."""
    parameters: tuple
    analysis: str
    stop: float
    vectors: tuple
    saved: tuple = ()


def waveforms(worker, request):
    return worker.run(dict(request.parameters), request.analysis, request.stop,
                      request.vectors, request.saved)


class Pool:
    """Processes that each hold one loaded deck and run cases on it.

    measure(engine, case) runs in the worker and returns what the bench
    needs from one case, so that waveforms stay in the worker. startup is
    the kit's start-up lines (Kit.startup), set before the deck is loaded.
    """

    def __init__(self, deck, folder, measure, workers=None, tasks=None, name="bench",
                 startup=()):
        self.count = worker_count(workers, tasks)
        self.name = name
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        context = multiprocessing.get_context("spawn")
        self.executor = ProcessPoolExecutor(
            self.count, mp_context=context, initializer=_start,
            initargs=(deck, str(self.folder.resolve()), measure, tuple(startup)))

    def map(self, cases, progress=True):
        """Results in the order of cases."""
        cases = list(cases)
        results = [None] * len(cases)
        futures = {self.executor.submit(_run, case): index for index, case in enumerate(cases)}
        done, step = 0, max(1, len(cases) // 8)
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                done += 1
                if progress and len(cases) > 8 and (done % step == 0 or done == len(cases)):
                    print(f"{self.name}: {done}/{len(cases)} runs", file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        self.runs += len(cases)
        return results

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
