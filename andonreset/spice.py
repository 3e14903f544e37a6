import _ctypes
import ctypes
import ctypes.util
import math
import os
import re
import subprocess

import numpy as np

# numdgt=15: wrdata prints time with 9 digits by default, and the points ngspice adds at the end of
# a run (0.3 ps apart near 0.4 ms) then read as one time
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=15")
FAILURES = ("Error", "error:", "aborted", "Timestep too small", "no such command")
FIGURE = re.compile(r"^([a-z0-9_]+) *= *(\S*)")


class SpiceError(Exception):
    pass


def _check(lines, what):
    bad = [line for line in lines if any(word in line for word in FAILURES)]
    if bad:
        raise SpiceError(f"{what}: " + " | ".join(bad[:5]))


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.strip()]
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from error
    if not rows:
        raise SpiceError(f"{path} is empty")
    header = rows[0]
    if _number(header[0]):
        raise SpiceError(f"{path} has no header line")
    if len(set(header)) != len(header):
        raise SpiceError(f"{path} repeats a column name (wr_singlescale unset?)")
    for row in rows[1:]:
        if len(row) != len(header):
            raise SpiceError(f"{path}: a row of {len(row)} cells under {len(header)} names")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if len(data) < 2:
        raise SpiceError(f"{path} holds fewer than 2 rows")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SpiceError(f"{path}: {header[0]} is not increasing")
    columns = {header[0]: data[:, 0]}
    for name in names:
        if name not in header:
            raise SpiceError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def run_batch(deck_path, workdir, timeout=3600):
    deck_path = os.path.abspath(deck_path)
    if not os.path.isfile(deck_path):
        raise SpiceError(f"no deck {deck_path}")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("".join(line + "\n" for line in SETTINGS))
    try:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, timeout=timeout,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice on {deck_path}: {error}") from error
    lines = done.stdout.decode(errors="replace").splitlines()
    if done.returncode != 0:
        raise SpiceError(f"ngspice on {deck_path} exited {done.returncode}: " + " | ".join(lines[-5:]))
    _check(lines, deck_path)
    return lines


def figures(lines):
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"malformed number in: {line}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is {text}")
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        found[name] = value
    return found


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.POINTER(ctypes.c_double)), ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_Running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SpiceError("libngspice not found (set NGSPICE_LIBRARY)")
    try:
        lib = ctypes.CDLL(path)
    except OSError as error:
        raise SpiceError(f"cannot load {path}: {error}") from error
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    lib.ngSpice_CurPlot.restype = ctypes.c_char_p
    lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    return lib


class Session:
    # libngspice holds one simulator per process
    _open = False

    def __init__(self):
        if Session._open:
            raise SpiceError("an ngspice session is already open in this process")
        self._lib = _library()
        self._lines = []
        self._exited = None
        self._callbacks = (_SendChar(self._print), _SendStat(lambda text, ident, user: 0),
                           _Exit(self._exit), _Running(lambda running, ident, user: 0))
        printer, status, exit_, running = self._callbacks
        if self._lib.ngSpice_Init(printer, status, exit_, None, None, running, None) != 0:
            raise SpiceError("ngspice did not start")
        Session._open = True
        self._alive = True
        self._circuits = 0
        for line in SETTINGS:
            self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._lines.append(line)
        return 0

    def _exit(self, status, immediate, quit, ident, user):
        self._exited = status
        return 0

    def _plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def command(self, text):
        if not self._alive:
            raise SpiceError("the ngspice session is closed")
        self._lines = []
        code = self._lib.ngSpice_Command(text.encode())
        lines = self._lines
        if self._exited is not None:
            self.close()
            raise SpiceError(f"ngspice exited ({self._exited}) on: {text}")
        if code != 0:
            raise SpiceError(f"ngspice failed on: {text}: " + " | ".join(lines[-5:]))
        _check(lines, text)
        return lines

    def load(self, deck_path):
        deck_path = os.path.abspath(deck_path)
        if not os.path.isfile(deck_path):
            raise SpiceError(f"no deck {deck_path}")
        if any(c.isspace() for c in deck_path):
            raise SpiceError(f"deck path holds a space: {deck_path}")
        lines = self.command(f"source {deck_path}")
        self._circuits += 1
        return lines

    def run(self, analysis):
        # old plots go: every vector comes from this run
        self.command("destroy all")
        lines = self.command(analysis)
        plot = self._plot()
        if plot == "const":
            raise SpiceError(f"{analysis} made no data: " + " | ".join(lines[-5:]))
        names = self._lib.ngSpice_AllVecs(plot.encode())
        k = 0
        while names[k] is not None:
            self.vector(names[k].decode())
            k += 1
        return lines

    def vector(self, name):
        if not self._alive:
            raise SpiceError("the ngspice session is closed")
        if self._plot() == "const":
            raise SpiceError(f"no analysis has run: no vector {name}")
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in plot {self._plot()}")
        info = info.contents
        n = info.v_length
        if n < 1:
            raise SpiceError(f"vector {name} is empty")
        if info.v_realdata:
            data = np.ctypeslib.as_array(info.v_realdata, shape=(n,)).copy()
        elif info.v_compdata:
            data = np.ctypeslib.as_array(info.v_compdata, shape=(2 * n,)).copy().view(complex)
        else:
            raise SpiceError(f"vector {name} holds no data")
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"vector {name} holds nan or inf")
        return data

    def close(self):
        # unload the library: after a fatal error it accepts nothing until reloaded
        # quit with two kit-model circuits loaded corrupts the heap: remove them first
        if self._alive:
            self._alive = False
            for _ in range(self._circuits):
                self._lib.ngSpice_Command(b"remcirc")
            self._lib.ngSpice_Command(b"quit")
            _ctypes.dlclose(self._lib._handle)
            self._lib = None
            Session._open = False

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
