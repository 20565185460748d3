import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from helpers import kit_init
from otwirereduce.spice.deck import Deck
from otwirereduce.spice.runner import Interrupted, Runner, sessions

ROOT = Path(__file__).resolve().parent.parent
FAKE = Path(__file__).parent / "cases" / "runner" / "fake_ngspice"

# polls of 0.1 s while waiting for the stand-in sessions to start
POLLS = 600


def started(log: Path, count: int) -> list[int]:
    for _ in range(POLLS):
        found = log.read_text().split() if log.exists() else []
        if len(found) >= count:
            return [int(pid) for pid in found]
        time.sleep(0.1)
    raise AssertionError(f"{count} sessions did not start")


def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # an ended child that nobody has reaped yet is a zombie, not a running session
    return Path(f"/proc/{pid}/stat").read_text().split()[2] != "Z"


def deck(number: int) -> Deck:
    return Deck(f"wait {number}", f"wait {number}\n.end\n", required=["x"])


@pytest.fixture
def log(tmp_path, monkeypatch):
    path = tmp_path / "started.txt"
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(path))
    sessions.reset()
    yield path
    sessions.reset()


def test_stop_ends_running_sessions_and_starts_no_more(tmp_path, log):
    runner = Runner(tmp_path / "out", jobs=2, executable=str(FAKE), init=kit_init())
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(runner.run, deck(number)) for number in range(3)]
        pids = started(log, 2)
        assert sessions.stop(signal.SIGTERM)
        for future in futures:
            with pytest.raises(Interrupted):
                future.result()

    assert not any(alive(pid) for pid in pids)
    # the third waited for a slot and never started
    assert len(log.read_text().split()) == 2
    assert not (tmp_path / "out" / "cache").exists()
    assert sessions.finished == 0 and not sessions.children


def test_second_stop_does_nothing(log):
    assert sessions.stop(signal.SIGINT)
    assert not sessions.stop(signal.SIGTERM)
    assert sessions.stopped == signal.SIGINT


def test_run_after_stop_fails_at_once(tmp_path, log):
    sessions.stop(signal.SIGINT)
    with pytest.raises(Interrupted):
        Runner(tmp_path, jobs=1, executable=str(FAKE), init=kit_init()).run(deck(0))
    assert not log.exists()


@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_signal_to_the_process_ends_the_command(tmp_path, number, code):
    # ngspice is the stand-in, found first on PATH; the process alone gets the signal, not its group
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").symlink_to(FAKE)
    log = tmp_path / "started.txt"
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FAKE_NGSPICE_LOG=str(log))
    command = [sys.executable, "-m", "otwirereduce.cli", "--jobs", "2", "liberty", "--cells", "inv_2,buf_8,nand2_1",
               "--out", str(tmp_path / "lib"), "--run-folder", str(tmp_path / "run")]
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)
    try:
        pids = started(log, 2)
        process.send_signal(number)
        out, err = process.communicate(timeout=60)
    finally:
        process.kill()

    assert process.returncode == code
    assert err.splitlines()[-1] == "otwirereduce: interrupted; 0 sessions finished and cached"
    assert "Traceback" not in err
    assert not any(alive(pid) for pid in pids)
    assert len(log.read_text().split()) == 2
    assert not (tmp_path / "run" / "cache").exists()
    assert not (tmp_path / "lib").joinpath("tt_025C_1v80", "otwirereduce.lib").exists()
