"""ngspice sessions: one deck, one run folder, one thread, cached by content."""

from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .deck import Deck, included_files, keyed_text
from .init import Init


class SimulationError(Exception):
    pass


class Interrupted(Exception):
    """A SIGINT or SIGTERM ended the sessions."""

    def __init__(self, signal_number: int):
        super().__init__(signal.Signals(signal_number).name)
        self.signal_number = signal_number


class Sessions:
    """The ngspice children of this process, so that a signal can end them."""

    def __init__(self):
        self.children: set[subprocess.Popen] = set()
        self.stopped: int | None = None
        self.finished = 0
        self.cached = 0
        self.lock = threading.Lock()

    def start(self, arguments: list[str], **options) -> subprocess.Popen:
        if self.stopped:
            raise Interrupted(self.stopped)
        process = subprocess.Popen(arguments, **options)
        self.children.add(process)
        # a signal taken between the check above and the add must still end this child
        if self.stopped:
            self.end(process)
        return process

    def end(self, process: subprocess.Popen) -> None:
        try:
            os.kill(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def stop(self, signal_number: int) -> bool:
        """End every running child; False when an earlier signal already did."""
        if self.stopped:
            return False
        self.stopped = signal_number
        for process in list(self.children):
            self.end(process)
        return True

    def count(self, cached: bool) -> None:
        with self.lock:
            self.finished += 1
            self.cached += cached

    def reset(self) -> None:
        self.__init__()


sessions = Sessions()


@dataclass
class Result:
    deck: str
    key: str
    values: dict[str, float]
    absent: list[str]
    cpu_seconds: float
    cached: bool


_VALUE = re.compile(r"^([A-Za-z_][\w:/]*) = (.*)$")

# What ngspice prints when a meas finds no crossing. Whether that is fatal is
# decided by the deck's required names, not by the message.
_FAILED_MEASURE = re.compile(
    r"^(Error: measure\s+\S+\s+.*out of interval|Error: &\S+: no such variable\.?"
    r"|Warning from checkvalid: vector \S+ is not available.*| meas \S+ .* failed!)\s*$"
)
# ngspice keeps the first of two subckts of one name and only warns of the second, so that is fatal here
_ERROR = re.compile(r"\b(error|fatal|abort|aborted|singular matrix|timestep too small|not converge"
                    r"|redefinition of \.subckt)\b", re.I)


@lru_cache(maxsize=None)
def ngspice_version(executable: str) -> str:
    path = shutil.which(executable)
    if path is None:
        raise SimulationError(f"{executable} not found on PATH")
    done = subprocess.run([path, "-v"], capture_output=True, text=True, check=False)
    for line in done.stdout.splitlines():
        if "ngspice" in line.lower():
            return line.strip()
    raise SimulationError(f"{executable} -v printed no version line")


def _file_digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def cache_key(deck: Deck, base: Path, init: Init, executable: str = "ngspice") -> str:
    digest = hashlib.sha256()
    digest.update(keyed_text(deck.text, base, _file_digest).encode())
    digest.update(init.text.encode())
    digest.update(ngspice_version(executable).encode())
    for path in included_files(deck.text, base):
        digest.update(_file_digest(path).encode())
    digest.update(json.dumps([deck.required, deck.optional]).encode())
    return digest.hexdigest()


class Runner:
    def __init__(self, out: Path, jobs: int | None = None, executable: str = "ngspice", use_cache: bool = True, *,
                 init: Init):
        self.out = Path(out)
        self.init = init
        self.jobs = jobs or os.cpu_count() or 1
        self.executable = executable
        self.use_cache = use_cache
        self.slots = threading.BoundedSemaphore(self.jobs)

    def executor(self) -> Executor:
        """Sessions at once; any concurrent.futures executor can stand in."""
        return ThreadPoolExecutor(max_workers=self.jobs)

    def run(self, deck: Deck, fresh: bool = False) -> Result:
        folder_base = self.out / "run"
        key = cache_key(deck, Path.cwd(), self.init, self.executable)
        entry = self.out / "cache" / f"{key}.json"
        if self.use_cache and not fresh and entry.is_file():
            stored = json.loads(entry.read_text())
            return Result(deck.name, key, stored["values"], stored["absent"], stored["cpu_seconds"], cached=True)

        with self.slots:
            folder = folder_base / key
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            deck_path = folder / "deck.sp"
            deck_path.write_text(deck.text)
            self.init.write(folder)
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            stdout_path, stderr_path = folder / "stdout.txt", folder / "stderr.txt"
            with open(stdout_path, "w") as stdout, open(stderr_path, "w") as stderr:
                process = sessions.start(
                    [self.executable, "-b", "deck.sp"], cwd=folder, stdout=stdout, stderr=stderr, env=environment
                )
                try:
                    # wait4 gives this child's own CPU time, even with other sessions running
                    _, status, usage = os.wait4(process.pid, 0)
                except BaseException:
                    sessions.end(process)
                    os.waitpid(process.pid, 0)
                    raise
                finally:
                    sessions.children.discard(process)
                process.returncode = os.waitstatus_to_exitcode(status)
        if sessions.stopped:
            raise Interrupted(sessions.stopped)
        cpu_seconds = usage.ru_utime + usage.ru_stime
        done = subprocess.CompletedProcess(process.args, process.returncode, stdout_path.read_text(), stderr_path.read_text())

        values, absent = parse_output(deck, done.stdout, done.stderr, deck_path, done.returncode, self.init)
        result = Result(deck.name, key, values, absent, cpu_seconds, cached=False)
        if self.use_cache:
            entry.parent.mkdir(parents=True, exist_ok=True)
            temporary = entry.with_suffix(".tmp")
            temporary.write_text(json.dumps({"deck": deck.name, "values": values, "absent": absent, "cpu_seconds": cpu_seconds}))
            temporary.replace(entry)
        sessions.count(self.use_cache)
        return result


def parse_output(deck: Deck, stdout: str, stderr: str, deck_path: Path, returncode: int,
                 init: Init) -> tuple[dict[str, float], list[str]]:
    """Values the deck printed; any fault fails the whole session."""

    def fail(reason: str, line: str = "") -> SimulationError:
        where = f": {line.strip()}" if line else ""
        return SimulationError(f"{deck_path}: {reason}{where}")

    if returncode != 0:
        # the first fatal line, not a warning printed before it
        lines = [line for line in (stderr + stdout).splitlines() if line.strip()]
        first = next((line for line in lines if _ERROR.search(line)), lines[0] if lines else "")
        raise fail(f"ngspice exited with {returncode}", first)

    # the model bin of a device on a bin edge depends on the init
    unread = init.unread(stdout)
    if unread:
        raise fail(unread)

    for line in stderr.splitlines() + stdout.splitlines():
        if _FAILED_MEASURE.match(line):
            continue
        if _ERROR.search(line) and not _VALUE.match(line):
            raise fail("ngspice error", line)

    expected_required = set(deck.required)
    expected_optional = set(deck.optional)
    values: dict[str, float] = {}
    empty: set[str] = set()
    for line in stdout.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name not in expected_required and name not in expected_optional:
            continue
        if name in values or name in empty:
            raise fail(f"{name} printed twice", line)
        if text == "":
            empty.add(name)
            continue
        try:
            number = float(text)
        except ValueError:
            raise fail(f"{name} is not a number", line) from None
        if not math.isfinite(number):
            raise fail(f"{name} is not finite", line)
        values[name] = number

    for name in deck.required:
        if name not in values:
            cause = next((line for line in stderr.splitlines() + stdout.splitlines() if _FAILED_MEASURE.match(line)), "")
            raise fail(f"required value {name} missing", cause)
    absent = [name for name in deck.optional if name not in values]
    return values, absent
