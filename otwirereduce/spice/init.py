"""The start-up file of every ngspice run, and the check that the run read it."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# Modes in the order ngspice 45 prints them
MODES = ("hs", "ps", "xs", "lt", "ki", "ll", "s3", "eg", "spe", "a")

# Appended to the kit's file: ngspice's own threads, and the digits that the parser reads
RUNNER_LINES = ("set num_threads=1", "set numdgt=10")

_BEHAVIOUR = re.compile(r"^[ \t]*set[ \t]+ngbehavior[ \t]*=[ \t]*(\S+)", re.I | re.M)
_SELECTED = re.compile(r"^Note: Compatibility modes selected:((?: \S+)*)[ \t]*$", re.M)
_NONE = re.compile(r"^Note: No compatibility mode selected!", re.M)


class InitError(Exception):
    pass


@dataclass(frozen=True)
class Init:
    """The kit's start-up file, written as `.spiceinit` in each run folder, then the runner's lines."""

    source: Path
    text: str

    @classmethod
    def read(cls, path: Path) -> Init:
        path = Path(path)
        if not path.is_file():
            raise InitError(f"{path}: the kit's ngspice start-up file is missing")
        kit_text = path.read_text()
        return cls(path, kit_text.rstrip("\n") + "\n" + "\n".join(RUNNER_LINES) + "\n")

    @property
    def modes(self) -> tuple[str, ...]:
        """Modes that the file's last ngbehavior sets, matched as ngspice matches them.

        ngspice drops hs beside ps and several modes beside spe. Those rules are not
        followed here, so such a file fails every run rather than passing one.
        """
        found = _BEHAVIOUR.findall(self.text)
        if not found:
            return ()
        value = found[-1].strip("\"'").lower()
        return tuple(mode for mode in MODES if mode in value)

    def write(self, folder: Path) -> None:
        (Path(folder) / ".spiceinit").write_text(self.text)

    def unread(self, stdout: str) -> str | None:
        """Why ngspice's output shows that it ran without this file, or None."""
        selected = _SELECTED.findall(stdout)
        if selected:
            shown = tuple(selected[-1].split())
            if shown == self.modes:
                return None
            return f"ngspice ran in modes {' '.join(shown)}, and {self.source} sets {self.shown_modes}"
        if _NONE.search(stdout):
            if not self.modes:
                return None
            return f"ngspice ran in no compatibility mode, and {self.source} sets {self.shown_modes}"
        return "ngspice printed no compatibility mode line"

    @property
    def shown_modes(self) -> str:
        return " ".join(self.modes) if self.modes else "none"
