from pathlib import Path

import pytest

from otwirereduce.staging import Staged


def names(folder: Path) -> list[str]:
    return sorted(path.name for path in folder.iterdir())


def test_published_files_take_their_names(tmp_path):
    with Staged() as staged:
        staged.path(tmp_path / "a.csv").write_text("a")
        staged.path(tmp_path / "b.json").write_text("b")
        assert names(tmp_path) == [".a.csv.part", ".b.json.part"]
        assert staged.publish() == []
    assert names(tmp_path) == ["a.csv", "b.json"]
    assert (tmp_path / "a.csv").read_text() == "a"


def test_publish_names_what_it_replaced(tmp_path):
    (tmp_path / "b.json").write_text("old")
    with Staged() as staged:
        staged.path(tmp_path / "a.csv").write_text("a")
        staged.path(tmp_path / "b.json").write_text("new")
        assert staged.publish() == [tmp_path / "b.json"]
    assert (tmp_path / "b.json").read_text() == "new"


def test_an_error_leaves_no_staged_file_and_the_old_ones_alone(tmp_path):
    (tmp_path / "a.csv").write_text("old")
    with pytest.raises(KeyboardInterrupt):
        with Staged() as staged:
            staged.path(tmp_path / "a.csv").write_text("new")
            staged.path(tmp_path / "b.json").write_text("b")
            raise KeyboardInterrupt
    assert names(tmp_path) == ["a.csv"]
    assert (tmp_path / "a.csv").read_text() == "old"


def test_a_file_staged_but_never_written_fails_and_nothing_is_published(tmp_path):
    with Staged() as staged:
        staged.path(tmp_path / "a.csv").write_text("a")
        staged.path(tmp_path / "b.json")
        with pytest.raises(FileNotFoundError, match=r"\.b\.json\.part was staged but never written"):
            staged.publish()
    assert names(tmp_path) == []


def test_a_name_staged_twice_fails(tmp_path):
    with Staged() as staged:
        staged.path(tmp_path / "a.csv")
        with pytest.raises(ValueError, match="staged twice"):
            staged.path(tmp_path / "a.csv")
