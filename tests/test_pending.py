from pathlib import Path

import pytest

from otwirereduce.pending import PendingError, Row, gate_rows, read_rows, tool_rows

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff/pending"
CASES = Path(__file__).parent / "cases" / "pending"


def pending_file(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# the project's own list

def test_project_list_has_no_gate():
    rows = read_rows(PENDING)
    assert rows
    assert gate_rows(rows) == []


def test_project_list_with_a_gate_added(tmp_path):
    text = PENDING.read_text() + "otwirereduce:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80   off by 7%\n"
    rows = read_rows(pending_file(tmp_path, text))
    assert [row.key for row in gate_rows(rows)] == ["otwirereduce:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80"]


# gates

GATES = [
    "otwirereduce:arcs",
    "otwirereduce:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80",
    "otwirereduce:reference",
    "otwirereduce:reference:tt_025C_1v80/sky130_fd_sc_hd__inv_2",
    "otwirereduce:*:sky130_fd_sc_hd__inv_2",
    "otwirereduce:arc*",
    "otwirereduce:spec:wire_ladder",
    "otwirereduce:spec",
    "miss:liberty:median",
    "miss:liberty:extracted-median",
    "miss:reduce:unseen",
    "miss:reduce:unseen_nets",
    "miss:sta:timed-path",
    "miss:sta:timed_path",
    "miss:sta:long-timed-path-error",
    "miss:reduce:whole-path",
    "miss:reduce:whole_path/met1",
    "miss:reduce:path-bound",
    "miss:liberty:off-grid",
    "miss:liberty:inv_2/off_grid",
    "miss:device:playback",
    "miss:device:pfet_01v8_hvt/playback",
    "miss:liberty:gate",
    "miss:reduce:near-end-gate",
    "miss:gate:dfxtp_1",
    "miss:liberty:Median",
]


@pytest.mark.parametrize("key", GATES)
def test_gate_found(tmp_path, key):
    rows = read_rows(pending_file(tmp_path, f"{key}   open\n"))
    assert gate_rows(rows) == [Row(key, "open", 1)]


def test_gates_at_both_ends():
    rows = read_rows(CASES / "ends")
    assert [(row.key, row.line) for row in gate_rows(rows)] == [
        ("otwirereduce:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80", 1),
        ("miss:reduce:playback", 5),
    ]


def test_unbuilt_part_may_be_a_gate(tmp_path):
    rows = read_rows(pending_file(tmp_path, "unbuilt:reduce:playback   not built\nmiss:reduce:playback   off by 7%\n"))
    assert [row.key for row in gate_rows(rows)] == ["miss:reduce:playback"]


# allowed rows

def test_allowed_rows():
    rows = read_rows(CASES / "allowed")
    assert len(rows) == 7
    assert gate_rows(rows) == []


@pytest.mark.parametrize(
    "key",
    [
        "unbuilt:study:pathology",
        "unbuilt:format:gateway",
        "unbuilt:reduce:untimed-paths",
        "unbuilt:wire:off-gridded",
        "unbuilt:reduce:path",
        "unbuilt:reduce:timed",
        "otwirereduce:liberty:reference_point",
        "unbuilt:arcsine:table",
    ],
)
def test_word_inside_another_word(tmp_path, key):
    rows = read_rows(pending_file(tmp_path, f"{key}   open\n"))
    assert gate_rows(rows) == []


def test_tool_rows():
    rows = read_rows(CASES / "allowed")
    assert [row.key for row in tool_rows(rows)] == ["otwirereduce:logic:sky130_fd_sc_hd__nand2_1"]


def test_row_fields(tmp_path):
    text = "# open items\n\nunbuilt:wire:command \t the ladder is not built  \n"
    assert read_rows(pending_file(tmp_path, text)) == [Row("unbuilt:wire:command", "the ladder is not built", 3)]


def test_gate_rows_of_a_garbled_row():
    with pytest.raises(PendingError):
        gate_rows([Row("otwirereduce", "no check", 1)])


# garbled lists

def test_missing_file(tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        read_rows(tmp_path / "pending")


def test_key_without_reason(tmp_path):
    path = pending_file(tmp_path, "unbuilt:wire:command   the ladder\nunbuilt:reduce:command\n")
    with pytest.raises(PendingError, match=":2: .* has no reason"):
        read_rows(path)


@pytest.mark.parametrize(
    "key",
    ["unbuilt:wire:ladder(3)", "unbuilt:wire:lädder", "unbuilt:wire:a,b", 'unbuilt:wire:"ladder"'],
)
def test_key_with_a_stray_character(tmp_path, key):
    with pytest.raises(PendingError, match="character"):
        read_rows(pending_file(tmp_path, f"{key}   open\n"))


@pytest.mark.parametrize("key", ["unbuilt", "otwirereduce:", ":arcs", "unbuilt::command"])
def test_key_with_too_few_parts(tmp_path, key):
    with pytest.raises(PendingError, match="not PART:ITEM"):
        read_rows(pending_file(tmp_path, f"{key}   open\n"))


def test_duplicate_key(tmp_path):
    text = "unbuilt:wire:command   first\nunbuilt:sta:command   other\nunbuilt:wire:command   again\n"
    with pytest.raises(PendingError, match=":3: key unbuilt:wire:command is already given on line 1"):
        read_rows(pending_file(tmp_path, text))
