"""The files that `wire` writes: the ladder subckt, the SPEF D_NET and the CSV summary."""

from __future__ import annotations

import csv
from collections.abc import Callable
from pathlib import Path

from ..kit import Kit
from ..spef import Conn, Net, write_spef
from ..staging import Staged
from .build import Wire

COLUMNS = (
    "layer", "width_um", "length_um", "spacing_um", "temp_c", "extrapolated", "corner",
    "section", "segments", "ladder_error_pct",
    "r_ohm", "r_magic_ohm", "c_ff", "r_per_um_ohm", "c_per_um_ff",
    "rs_ohm_sq", "rs_tref_ohm_sq", "tref_c", "bias_um", "tc1", "tc2",
    "h_um", "t_um", "eps_r",
)


def subckt_text(wire: Wire, command: str) -> str:
    spec, ladder = wire.spec, wire.ladder
    title = (f"{spec.layer} {spec.width:g} x {spec.length:g} um at {spec.temp:g} C: "
             f"R {wire.resistance:.6g} ohm, C {wire.capacitance * 1e15:.6g} fF, {ladder.segments} {ladder.section} sections")
    return f"* Written by {command}\n" + ladder.subckt(title)


def spef_net(kit: Kit, wire: Wire) -> Net:
    """The ladder as a D_NET from the driver's output pin to the receiver's input pin."""
    driver, receiver = kit.netlist(kit.wire_driver), kit.netlist(kit.wire_receiver)
    name = wire.spec.name
    pins = {"near": f"drv:{driver.outputs[0]}", "far": f"load:{receiver.inputs[0]}"}

    def node(at) -> str:
        return pins[at] if isinstance(at, str) else f"{name}:{at}"

    return Net(
        name=name,
        conns=(Conn(pins["near"], "O", driver.name), Conn(pins["far"], "I", receiver.name)),
        caps=tuple((node(at), farads) for at, farads in wire.ladder.capacitors()),
        resistors=tuple((node(a), node(b), ohms) for a, b, ohms in wire.ladder.resistors()),
    )


def summary_row(wire: Wire, corner: str) -> dict[str, str]:
    spec, fit, metal = wire.spec, wire.fit, wire.metal
    error = wire.errors.get(wire.ladder.segments)
    return {
        "layer": spec.layer,
        "width_um": f"{spec.width:g}",
        "length_um": f"{spec.length:g}",
        "spacing_um": "" if spec.spacing is None else f"{spec.spacing:g}",
        "temp_c": f"{spec.temp:g}",
        "extrapolated": "yes" if wire.extrapolated else "no",
        "corner": corner,
        "section": wire.ladder.section,
        "segments": str(wire.ladder.segments),
        "ladder_error_pct": "" if error is None else f"{error.pct:.4f}",
        "r_ohm": f"{wire.resistance:.6g}",
        "r_magic_ohm": f"{wire.magic_resistance:.6g}",
        "c_ff": f"{wire.capacitance * 1e15:.6g}",
        "r_per_um_ohm": f"{wire.resistance / spec.length:.6g}",
        "c_per_um_ff": f"{wire.c_per_um * 1e15:.6g}",
        "rs_ohm_sq": f"{fit.sheet_at(spec.temp):.6g}",
        "rs_tref_ohm_sq": f"{fit.sheet:.6g}",
        "tref_c": f"{fit.tref:g}",
        "bias_um": f"{fit.bias:.6g}",
        "tc1": f"{fit.tc1:.6g}",
        "tc2": f"{fit.tc2:.6g}",
        "h_um": f"{metal.height:g}",
        "t_um": f"{metal.thickness:g}",
        "eps_r": f"{metal.eps_r:.6g}",
    }


def write_wire(kit: Kit, wire: Wire, corner: str, folder: Path, command: str,
               note: Callable[[str], None] = lambda line: None) -> list[Path]:
    """The three files, renamed into place together; note names each file replaced."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = wire.spec.name
    subckt, spef, summary = (folder / f"{name}.{suffix}" for suffix in ("sp", "spef", "csv"))
    with Staged() as staged:
        staged.path(subckt).write_text(subckt_text(wire, command))
        write_spef(staged.path(spef), name, [spef_net(kit, wire)], program="otwirereduce wire")
        with open(staged.path(summary), "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=COLUMNS)
            writer.writeheader()
            writer.writerow(summary_row(wire, corner))
        for path in staged.publish():
            note(f"replaced {path}")
    return [subckt, spef, summary]
