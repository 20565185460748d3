import io
import re

from otwirereduce.spice import Result
from otwirereduce.spice.progress import Progress


def result(cpu_seconds, cached=False):
    return Result("deck", "key", {}, [], cpu_seconds, cached)


def test_a_line_per_session_and_the_totals():
    stream = io.StringIO()
    progress = Progress(stream)
    progress.plan(3)
    progress.session("sky130_fd_sc_hd__inv_2 logic", 2, result(8.25))
    progress.session("sky130_fd_sc_hd__buf_8 arcs round 1", 170, result(40.0, cached=True))
    progress.plan(2)
    progress.session("sky130_fd_sc_hd__buf_8 arcs round 2, part 1 of 2", 114, result(31.5))
    progress.finish()

    lines = stream.getvalue().splitlines()
    assert lines[:3] == [
        "sky130_fd_sc_hd__inv_2 logic: 2 runs, 8.2 CPU s; session 1 of 3 planned",
        "sky130_fd_sc_hd__buf_8 arcs round 1: 170 runs, from the cache; session 2 of 3 planned",
        "sky130_fd_sc_hd__buf_8 arcs round 2, part 1 of 2: 114 runs, 31.5 CPU s; session 3 of 5 planned",
    ]
    assert re.fullmatch(r"3 sessions, 1 of them from the cache, 286 runs, 80 CPU s, \d+ s wall", lines[3])


def test_nothing_run_still_gives_totals():
    stream = io.StringIO()
    Progress(stream).finish()
    assert re.fullmatch(r"0 sessions, 0 of them from the cache, 0 runs, 0 CPU s, \d+ s wall\n", stream.getvalue())
