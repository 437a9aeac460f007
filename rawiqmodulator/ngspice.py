"""An ngspice session held in this process through the shared library, for searches that decide between runs."""

import contextlib
import ctypes
import ctypes.util
import os
import shutil
import time
from ctypes import CFUNCTYPE, c_bool, c_char_p, c_int, c_void_p
from pathlib import Path

from .schematic import FAILURE, SchematicError

SEND_CHAR = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
SEND_STAT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
CONTROLLED_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
SEND_DATA = CFUNCTYPE(c_int, c_void_p, c_int, c_int, c_void_p)
SEND_INIT_DATA = CFUNCTYPE(c_int, c_void_p, c_int, c_void_p)
BG_THREAD_RUNNING = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


class SessionError(SchematicError):
    """A session command that failed or printed an error."""


class _Engine:
    """The shared library, which can be started only once in a process."""

    def __init__(self):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as err:
            raise SessionError(f"ngspice's shared library cannot be loaded: {err}") from None
        self.lines = []
        self.exits = []
        # kept here, so that they outlive the library's use of them
        self.callbacks = (
            SEND_CHAR(self._on_text),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._on_exit),
            SEND_DATA(0),
            SEND_INIT_DATA(0),
            BG_THREAD_RUNNING(lambda running, ident, user: 0),
        )
        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, SEND_DATA, SEND_INIT_DATA, BG_THREAD_RUNNING, c_void_p]
        self.library.ngSpice_Command.argtypes = [c_char_p]
        self.library.ngSpice_Init(*self.callbacks, None)

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exits.append(status)
        return 0


_engine = None


class Session:
    """ngspice with one circuit loaded, run command by command in a folder of its own.

    The library reads .spiceinit from the working folder when it starts, where batch ngspice also
    reads it from $SPICE_USERINIT_DIR or $HOME, so the settings that signoff gives ngspice there are
    copied into the folder first. A session is one mismatch draw: alterparam and reset keep it, and
    so does option temp.
    """

    def __init__(self, folder, log):
        global _engine
        self.folder = Path(folder).resolve()
        local_init = self.folder / ".spiceinit"
        if not local_init.exists():
            for variable in ("SPICE_USERINIT_DIR", "HOME"):
                found = Path(os.environ.get(variable, "/nonexistent")) / ".spiceinit"
                if found.is_file():
                    shutil.copyfile(found, local_init)
                    break
        with contextlib.chdir(self.folder):
            if _engine is None:
                _engine = _Engine()
        self.engine = _engine
        self.log = open(log, "w")

    def command(self, text):
        """Run one command in the session's folder and return the lines it printed; any error raises."""
        engine = self.engine
        start = len(engine.lines)
        self.log.write(f"> {text}\n")
        began = time.monotonic()
        with contextlib.chdir(self.folder):
            status = engine.library.ngSpice_Command(text.encode())
        printed = engine.lines[start:]
        self.log.write("".join(line + "\n" for line in printed))
        self.log.write(f"> {time.monotonic() - began:.2f} s\n")
        self.log.flush()

        failures = [line for line in printed if FAILURE.search(line) or "no such command" in line.lower()]
        if status != 0 or failures or engine.exits:
            reason = failures[0] if failures else f"ngspice ended with status {engine.exits[-1]}" if engine.exits else f"status {status}"
            raise SessionError(f"'{text}': {reason.strip()}; see {self.log.name}")
        return printed

    def load(self, deck):
        self.command(f"source {Path(deck).resolve()}")

    def close(self):
        self.log.close()

