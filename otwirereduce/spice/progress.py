"""A line on stderr as each session ends, and the totals."""

from __future__ import annotations

import sys
import threading
import time
from typing import TextIO

from .runner import Result


class Progress:
    def __init__(self, stream: TextIO | None = None):
        self.stream = stream
        self.lock = threading.Lock()
        self.planned = 0
        self.done = 0
        self.cached = 0
        self.runs = 0
        self.cpu_seconds = 0.0
        self.started = time.monotonic()

    def _print(self, line: str) -> None:
        print(line, file=self.stream or sys.stderr, flush=True)

    def plan(self, sessions: int) -> None:
        with self.lock:
            self.planned += sessions

    def session(self, label: str, runs: int, result: Result) -> None:
        with self.lock:
            self.done += 1
            self.cached += result.cached
            self.runs += runs
            self.cpu_seconds += result.cpu_seconds
            cost = "from the cache" if result.cached else f"{result.cpu_seconds:.1f} CPU s"
            self._print(f"{label}: {runs} runs, {cost}; session {self.done} of {self.planned} planned")

    def finish(self) -> None:
        wall = time.monotonic() - self.started
        self._print(
            f"{self.done} sessions, {self.cached} of them from the cache, {self.runs} runs, "
            f"{self.cpu_seconds:.0f} CPU s, {wall:.0f} s wall"
        )
