"""Liberty and Verilog text of a characterised library."""

from __future__ import annotations

from pathlib import Path

from .model import Cell, Library, Pin
from .table import Table


def _number(value: float) -> str:
    return f"{value:.10g}"


def _row(values) -> str:
    return '"' + ", ".join(_number(v) for v in values) + '"'


class _Text:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attribute(self, name: str, value, quoted: bool = False) -> None:
        if isinstance(value, float):
            value = _number(value)
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, text: str) -> None:
        self.line(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def table(self, name: str, template: str, table: Table) -> None:
        self.open(f"{name} ({template})")
        self.line(f"index_1 ({_row(table.index_1)});")
        self.line(f"index_2 ({_row(table.index_2)});")
        rows = [_row(row) for row in table.values]
        self.line("values ( \\")
        for number, row in enumerate(rows):
            self.line("  " + row + (", \\" if number < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()


def _templates(library: Library) -> dict[tuple[int, int], str]:
    sizes = set()
    for cell in library.cells:
        for pin in cell.pins:
            for arc in pin.timing:
                sizes.add((len(arc.cell_rise.index_1), len(arc.cell_rise.index_2)))
            for power in pin.internal_power:
                sizes.add((len(power.rise_power.index_1), len(power.rise_power.index_2)))
    return {size: f"delay_{size[0]}_{size[1]}" for size in sorted(sizes)}


def liberty_text(library: Library) -> str:
    header = library.header
    text = _Text()
    if library.comment:
        for line in library.comment.splitlines():
            text.line(f"/* {line} */")
    text.open(f"library ({library.name})")
    text.line('technology (cmos);')
    text.attribute("delay_model", "table_lookup")
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        text.attribute(name, getattr(header, name), quoted=True)
    scale, unit = header.capacitive_load_unit
    text.line(f"capacitive_load_unit ({_number(scale)}, {unit});")
    for name in (
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ):
        text.attribute(name, float(getattr(header, name)))
    text.attribute("nom_process", float(header.nom_process))
    text.attribute("nom_voltage", float(library.vdd))
    text.attribute("nom_temperature", float(library.temp))
    text.attribute("default_operating_conditions", library.corner, quoted=True)
    text.open(f"operating_conditions ({library.corner})")
    text.attribute("process", float(header.nom_process))
    text.attribute("voltage", float(library.vdd))
    text.attribute("temperature", float(library.temp))
    text.close()
    supplies = sorted({pg.voltage_name for cell in library.cells for pg in cell.pg_pins})
    for supply in supplies:
        volts = header.voltage_map.get(supply)
        if volts is None:
            raise ValueError(f"supply {supply} is not in the kit's voltage_map")
        text.line(f"voltage_map ({supply}, {_number(volts)});")
    text.attribute("default_max_transition", float(max(_input_limits(library))))

    transitions, voltages, rows = header.driver_waveform_table
    text.open("lu_table_template (driver_waveform_template)")
    text.attribute("variable_1", "input_net_transition")
    text.attribute("variable_2", "normalized_voltage")
    text.line(f"index_1 ({_row(transitions)});")
    text.line(f"index_2 ({_row(voltages)});")
    text.close()
    text.open("normalized_driver_waveform (driver_waveform_template)")
    text.attribute("driver_waveform_name", header.driver_waveform.name, quoted=True)
    text.line(f"index_1 ({_row(transitions)});")
    text.line(f"index_2 ({_row(voltages)});")
    text.line("values ( \\")
    for number, row in enumerate(rows):
        text.line("  " + _row(row) + (", \\" if number < len(rows) - 1 else " \\"))
    text.line(");")
    text.close()

    templates = _templates(library)
    for (rows_count, columns), name in templates.items():
        text.open(f"lu_table_template ({name})")
        text.attribute("variable_1", "input_net_transition")
        text.attribute("variable_2", "total_output_net_capacitance")
        text.line(f"index_1 ({_row(range(1, rows_count + 1))});")
        text.line(f"index_2 ({_row(range(1, columns + 1))});")
        text.close()
        text.open(f"power_lut_template (power_{rows_count}_{columns})")
        text.attribute("variable_1", "input_transition_time")
        text.attribute("variable_2", "total_output_net_capacitance")
        text.line(f"index_1 ({_row(range(1, rows_count + 1))});")
        text.line(f"index_2 ({_row(range(1, columns + 1))});")
        text.close()

    for cell in library.cells:
        _cell(text, cell, templates, header.driver_waveform.name)
    text.close()
    return "\n".join(text.lines) + "\n"


def _input_limits(library: Library):
    for cell in library.cells:
        for pin in cell.pins:
            if pin.max_transition is not None:
                yield pin.max_transition


def _cell(text: _Text, cell: Cell, templates, waveform: str) -> None:
    text.open(f"cell ({cell.name})")
    text.attribute("area", float(cell.area))
    text.attribute("cell_leakage_power", float(cell.cell_leakage_power))
    text.attribute("driver_waveform_rise", waveform, quoted=True)
    text.attribute("driver_waveform_fall", waveform, quoted=True)
    for state in cell.leakage:
        text.open("leakage_power ()")
        text.attribute("when", state.when, quoted=True)
        text.attribute("value", float(state.value))
        text.close()
    for pg in cell.pg_pins:
        text.open(f"pg_pin ({pg.name})")
        text.attribute("pg_type", pg.pg_type)
        text.attribute("voltage_name", pg.voltage_name)
        text.close()
    power = next(pg.name for pg in cell.pg_pins if pg.pg_type == "primary_power")
    ground = next(pg.name for pg in cell.pg_pins if pg.pg_type == "primary_ground")
    for pin in cell.pins:
        _pin(text, pin, templates, power, ground)
    text.close()


def _pin(text: _Text, pin: Pin, templates, power: str, ground: str) -> None:
    text.open(f"pin ({pin.name})")
    text.attribute("direction", pin.direction)
    text.attribute("related_power_pin", power)
    text.attribute("related_ground_pin", ground)
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            text.attribute(name, float(value))
    if pin.function:
        text.attribute("function", pin.function, quoted=True)
    for arc in pin.timing:
        size = (len(arc.cell_rise.index_1), len(arc.cell_rise.index_2))
        text.open("timing ()")
        text.attribute("related_pin", arc.related_pin, quoted=True)
        text.attribute("timing_sense", arc.timing_sense)
        text.attribute("timing_type", arc.timing_type)
        if arc.when:
            text.attribute("when", arc.when, quoted=True)
        text.table("cell_rise", templates[size], arc.cell_rise)
        text.table("rise_transition", templates[size], arc.rise_transition)
        text.table("cell_fall", templates[size], arc.cell_fall)
        text.table("fall_transition", templates[size], arc.fall_transition)
        text.close()
    for power in pin.internal_power:
        size = (len(power.rise_power.index_1), len(power.rise_power.index_2))
        text.open("internal_power ()")
        text.attribute("related_pin", power.related_pin, quoted=True)
        if power.when:
            text.attribute("when", power.when, quoted=True)
        text.table("rise_power", f"power_{size[0]}_{size[1]}", power.rise_power)
        text.table("fall_power", f"power_{size[0]}_{size[1]}", power.fall_power)
        text.close()
    text.close()


def specify_delays(cell: Cell) -> list[tuple[str, str, float, float]]:
    """Each arc's rise and fall delay at the cell's reference slew and load."""
    if cell.reference is None:
        raise ValueError(f"{cell.name} has no reference point for its Verilog delays")
    slew, load = cell.reference
    delays = []
    for pin in cell.pins:
        for arc in pin.timing:
            delays.append((arc.related_pin, pin.name, arc.cell_rise.at(slew, load), arc.cell_fall.at(slew, load)))
    return delays


def verilog_text(cell: Cell, comment: str, time_unit: str = "1ns") -> str:
    """A functional model with one continuous assignment per output."""
    delays = specify_delays(cell)
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    ports = [pin.name for pin in cell.pins]
    slew, load = cell.reference
    # specify delays are written in the library's own time unit
    precision = "1ps" if time_unit.endswith("ns") else "1fs"
    lines = [f"// {comment}", f"`timescale {time_unit} / {precision}", "", f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {pin.name};" for pin in outputs]
    lines.append("")
    for pin in outputs:
        expression = pin.function.replace("!", "~")
        lines.append(f"  assign {pin.name} = {expression};")
    lines += ["", f"  // Liberty delays at input transition {_number(slew)} and load {_number(load)}", "  specify"]
    for related, output, rise, fall in delays:
        lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def write(library: Library, folder: Path, comment: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "otwirereduce.lib"
    path.write_text(liberty_text(library))
    verilog = folder / "verilog"
    verilog.mkdir(exist_ok=True)
    for cell in library.cells:
        (verilog / f"{cell.name}.v").write_text(verilog_text(cell, comment, library.header.time_unit))
    return path
