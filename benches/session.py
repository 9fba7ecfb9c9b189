"""One ngspice circuit kept loaded through the shared library, for benches that run many analyses."""
import ctypes
import os
from pathlib import Path

LIBRARY = "libngspice.so.0"


class SessionError(RuntimeError):
    pass


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def fatal_lines(lines):
    """Lines of an ngspice log that void a run."""
    # A failed operating point falls back to a transient one, which can leave
    # latches or loops in a state that no real power-up reaches. A line that the
    # parser drops is only a warning to ngspice, and an empty circuit crashes it.
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
            or "is not a valid" in line
            or "simulation interrupted" in line.lower() or "doanalyses" in line.lower()
            or "transient op started" in line.lower()]


class Session:
    """ngspice as a library, with one deck sourced once.

    The deck's random draws (the kit's mismatch) are made when it is read, so every
    analysis of the session sees the same sample, and the kit's models load once.
    The library keeps global state, so a process holds one session at a time.
    """

    _active = False

    def __init__(self, workdir, deck, osdi, log):
        if Session._active:
            raise SessionError("one ngspice session per process")
        self.workdir = Path(workdir)
        self.log_path = Path(log)
        self.lines = []
        self.written = 0
        self.log_path.write_text("")
        self.exited = None
        try:
            self.library = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SessionError(f"ngspice's shared library {LIBRARY} cannot be loaded: {error}") from None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _DATA(lambda *_: 0), _INIT_DATA(lambda *_: 0), _RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        Session._active = True

        # the library reads no start-up file from the run folder
        os.chdir(self.workdir)
        for path in osdi:
            self.command(f"osdi {path}")
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command(f"source {Path(deck).name}")

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one control command; any error in what it printed voids the run."""
        start = len(self.lines)
        self.lines.append(f"> {text}")
        status = self.library.ngSpice_Command(text.encode())
        self.save_log()
        problems = fatal_lines(self.lines[start + 1:])
        if status != 0 or self.exited is not None or problems:
            detail = problems[0] if problems else f"status {status}, exit {self.exited}"
            raise SessionError(f"ngspice failed on '{text}' in {self.workdir}: {detail}")

    def commands(self, texts):
        for text in texts:
            self.command(text)

    def plots(self):
        """Names of every plot, newest first."""
        self.library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        names, pointer = [], self.library.ngSpice_AllPlots()
        while pointer[len(names)]:
            names.append(pointer[len(names)].decode())
        return names

    def save_log(self):
        with self.log_path.open("a") as log:
            log.writelines(line + "\n" for line in self.lines[self.written:])
        self.written = len(self.lines)
