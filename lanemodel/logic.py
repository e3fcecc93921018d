"""The RTL through Verilator, driven from Python."""

import ctypes
import fcntl
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HARNESS = Path(__file__).with_name("harness.cpp")
BUILD = ROOT / "build" / "logic"
TOP = "rx_logic"

PORTS = (
    "clk_ctl", "rst_n", "lane_en", "idle_req", "reg_addr", "reg_wr", "reg_wdata", "reg_rdata",
    "locked", "cal_fail", "idle", "ck2g_d", "ck2g_e", "dq", "eq", "rclk", "word",
    "pd", "park", "div_rst", "cal",
    "sgn_i_d", "sgn_q_d", "th_d", "dl_d", "sgn_i_e", "sgn_q_e", "th_e", "dl_e",
    "trim_d0", "trim_d1", "trim_e0", "trim_e1",
)
PORT = {name: index for index, name in enumerate(PORTS)}
EVENTS = ("d_rise", "d_fall", "e_rise", "e_fall", "dq_set", "eq_set", "ctl_rise", "ctl_fall")
EVENT = {name: index for index, name in enumerate(EVENTS)}
EVENT_LIMIT = 64


class LogicError(RuntimeError):
    pass


def sources(folder=ROOT / "rtl"):
    found = sorted(Path(folder).glob("*.sv"))
    if not found:
        raise LogicError(f"no SystemVerilog sources in {folder}")
    return found


def _stale(library, inputs):
    if not library.is_file():
        return True
    built = library.stat().st_mtime
    return any(path.stat().st_mtime > built for path in inputs)


def build(rtl=None, folder=BUILD, name="liblogic.so"):
    """Shared library of the RTL and the harness, rebuilt when a source is newer.

    The build holds an exclusive lock on the folder, so that runs starting at
    once wait for one build and then load the same library.
    """
    rtl = [Path(path) for path in (rtl or sources())]
    for path in rtl:
        if not path.is_file():
            raise LogicError(f"no RTL source at {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / name
    inputs = rtl + [HARNESS]

    with open(folder / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not _stale(library, inputs):
            return library
        verilator = shutil.which("verilator")
        if verilator is None:
            raise LogicError("verilator is not on PATH, so the logic cannot be built")

        objects = folder / f"obj_{library.stem}"
        shutil.rmtree(objects, ignore_errors=True)
        log = folder / f"{library.stem}.log"
        command = [
            verilator, "--cc", "--exe", "--build", "-j", "1", "-Wno-fatal",
            "--top-module", TOP, "--Mdir", str(objects), "-o", library.name,
            "-CFLAGS", "-fPIC -O2", "-LDFLAGS", "-shared",
            "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2",
            *[str(path) for path in rtl], str(HARNESS),
        ]
        print(f"building the logic with Verilator into {library}", flush=True)
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
        built = objects / library.name
        if result.returncode != 0 or not built.is_file():
            tail = "\n".join(log.read_text().splitlines()[-30:])
            raise LogicError(f"Verilator build failed (exit {result.returncode}), log {log}:\n{tail}")

        # replace the library in one step, so a reader never sees half a file
        partial = folder / f".{library.name}.{os.getpid()}"
        shutil.copy2(built, partial)
        os.replace(partial, library)
        return library


def _load(library):
    lib = ctypes.CDLL(str(library))
    lib.logic_new.restype = ctypes.c_void_p
    lib.logic_delete.argtypes = [ctypes.c_void_p]
    lib.logic_set.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_uint32]
    lib.logic_get.argtypes = [ctypes.c_void_p, ctypes.c_int]
    lib.logic_get.restype = ctypes.c_uint32
    lib.logic_eval.argtypes = [ctypes.c_void_p]
    lib.logic_snapshot.argtypes = [ctypes.c_void_p, ctypes.c_void_p]
    lib.logic_port_count.restype = ctypes.c_int
    lib.logic_port_name.argtypes = [ctypes.c_int]
    lib.logic_port_name.restype = ctypes.c_char_p
    pointer = ctypes.c_void_p
    lib.logic_events.argtypes = [ctypes.c_void_p, ctypes.c_int, pointer, pointer, pointer, pointer,
                                 pointer, ctypes.c_int]
    lib.logic_events.restype = ctypes.c_int
    lib.logic_control.argtypes = [ctypes.c_void_p, ctypes.c_long, ctypes.c_int]
    lib.logic_control.restype = ctypes.c_long

    # check the harness against the port list here
    names = tuple(lib.logic_port_name(k).decode() for k in range(lib.logic_port_count()))
    if names != PORTS:
        raise LogicError(f"the harness in {library} has ports {names}, not {PORTS}")
    return lib


_LIBRARIES = {}


class Logic:
    """One instance of rx_logic: set inputs, apply clock edges, read outputs."""

    def __init__(self, library=None):
        library = Path(library or build())
        if library not in _LIBRARIES:
            _LIBRARIES[library] = _load(library)
        self.lib = _LIBRARIES[library]
        self.handle = ctypes.c_void_p(self.lib.logic_new())
        self._words = np.zeros(EVENT_LIMIT, dtype=np.uint16)
        self._word_events = np.zeros(EVENT_LIMIT, dtype=np.int32)
        self._word_count = np.zeros(1, dtype=np.int32)
        self._snapshot = np.zeros(len(PORTS), dtype=np.uint32)
        self._pointers = {}
        self._word_address = self._words.ctypes.data
        self._event_address = self._word_events.ctypes.data
        self._count_address = self._word_count.ctypes.data

    def close(self):
        if self.handle:
            self.lib.logic_delete(self.handle)
            self.handle = None

    def __del__(self):
        self.close()

    def set(self, name, value, evaluate=True):
        self.lib.logic_set(self.handle, PORT[name], int(value))
        if evaluate:
            self.lib.logic_eval(self.handle)

    def get(self, name):
        return int(self.lib.logic_get(self.handle, PORT[name]))

    def outputs(self, names):
        return {name: self.get(name) for name in names}

    def snapshot(self):
        """Every port, in the order of PORTS."""
        self.lib.logic_snapshot(self.handle, self._snapshot.ctypes.data)
        return self._snapshot.copy()

    def events(self, kinds, values, count=None):
        """Apply events in order until a watched output changes.

        Returns (stop, words, word_events): the index of the event after which
        a watched output changed (count when none did), and the words seen at
        rising edges of rclk with the index of the event of each.
        """
        if kinds.dtype != np.int32 or values.dtype != np.uint32 or not (
                kinds.flags.c_contiguous and values.flags.c_contiguous):
            raise LogicError("events need contiguous int32 kinds and uint32 values")
        count = kinds.size if count is None else count
        if count > EVENT_LIMIT or count > kinds.size or count > values.size:
            raise LogicError(f"{count} events in one call, more than {EVENT_LIMIT} or than given")
        stop = self.lib.logic_events(
            self.handle, count, self._pointer(kinds), self._pointer(values),
            self._pointer(self._words), self._pointer(self._word_events),
            self._pointer(self._word_count), EVENT_LIMIT)
        if stop < 0:
            raise LogicError("unknown event kind")
        count = int(self._word_count[0])
        return stop, self._words[:count], self._word_events[:count]

    def events_at(self, kinds, values, count):
        """events() on arrays whose addresses the caller keeps valid (kinds int32, values uint32)."""
        stop = self.lib.logic_events(self.handle, count, kinds, values, self._word_address,
                                     self._event_address, self._count_address, EVENT_LIMIT)
        if stop < 0:
            raise LogicError("unknown event kind")
        count = int(self._word_count[0])
        return stop, self._words[:count], self._word_events[:count]

    def _pointer(self, array):
        # keep each array alive with its address, so the address stays valid
        key = id(array)
        if key not in self._pointers or self._pointers[key][0] is not array:
            self._pointers[key] = (array, array.ctypes.data)
        return self._pointers[key][1]

    def control(self, cycles, stop=True):
        """Run clk_ctl alone; edges applied, stopping after one that changed a watched output."""
        return int(self.lib.logic_control(self.handle, int(cycles), int(stop)))

    def tick(self):
        """One clk_ctl period, rising then falling edge."""
        self.control(1, stop=False)

    def write(self, address, value):
        """Register write over one clk_ctl period."""
        self.set("reg_addr", address, False)
        self.set("reg_wdata", value, False)
        self.set("reg_wr", 1)
        self.tick()
        self.set("reg_wr", 0)

    def read(self, address):
        """Register read: address presented, value valid after the next rising clk_ctl."""
        self.set("reg_addr", address)
        self.tick()
        return self.get("reg_rdata")
