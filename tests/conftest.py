import pytest


@pytest.fixture
def out(tmp_path):
    return tmp_path / "out"


@pytest.fixture
def run_folder(tmp_path):
    return tmp_path / "run"


@pytest.fixture
def folders(out, run_folder):
    return ["--out", str(out), "--run-folder", str(run_folder)]
