"""Process kit facts, read from the kit's own files at run time."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from liberty.parser import parse_liberty

from .spice.init import Init, InitError


class KitError(Exception):
    pass


# Vacuum permittivity (F/m)
EPSILON_0 = 8.8541878128e-12


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class DriverWaveform:
    """Normalized input edge: time per unit of input transition at each voltage fraction."""

    name: str
    voltages: tuple[float, ...]
    times: tuple[float, ...]

    def points(self, transition: float) -> list[tuple[float, float]]:
        return [(t * transition, v) for t, v in zip(self.times, self.voltages)]

    def ramp_span(self) -> float:
        """Time from 0 to full swing per unit of input transition; the decks drive a straight ramp."""
        start, end = self.times[0], self.times[-1]
        for time, volts in zip(self.times, self.voltages):
            if abs((time - start) / (end - start) - volts) > 1e-6:
                raise KitError(f"driver waveform {self.name!r} is not a straight ramp")
        return end - start


@dataclass(frozen=True)
class LibertyHeader:
    """What a written library must share with the kit's library of the same corner."""

    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    driver_waveform: DriverWaveform
    driver_waveform_table: tuple[tuple[float, ...], tuple[float, ...], tuple[tuple[float, ...], ...]]
    voltage_map: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass(frozen=True)
class Bin:
    """Validity box of one binned model, in µm."""

    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w: float, l: float) -> bool:
        slack = 1e-6
        return (
            self.lmin * (1 - slack) <= l <= self.lmax * (1 + slack)
            and self.wmin * (1 - slack) <= w <= self.wmax * (1 + slack)
        )


@dataclass(frozen=True)
class DeviceModel:
    name: str
    polarity: str
    bins: tuple[Bin, ...]

    def least_length(self, w: float) -> float:
        lengths = [box.lmin for box in self.bins if box.holds(w, box.lmin)]
        if not lengths:
            raise KitError(f"{self.name}: no model bin holds W = {w:g} um (bins hold W {self.width_ranges()})")
        return min(lengths)

    def width_ranges(self) -> str:
        """The widths that the bins hold, touching ranges joined: '0.42 to 1010 um'."""
        joined: list[list[float]] = []
        for low, high in sorted((box.wmin, box.wmax) for box in self.bins):
            if joined and low <= joined[-1][1] * (1 + 1e-6):
                joined[-1][1] = max(joined[-1][1], high)
            else:
                joined.append([low, high])
        return ", ".join(f"{low:g} to {high:g} um" for low, high in joined)

    def check_size(self, w: float, l: float) -> None:
        if not any(box.holds(w, l) for box in self.bins):
            wmin, wmax = min(b.wmin for b in self.bins), max(b.wmax for b in self.bins)
            lmin, lmax = min(b.lmin for b in self.bins), max(b.lmax for b in self.bins)
            raise KitError(
                f"{self.name}: W = {w:g} um, L = {l:g} um lies in no model bin "
                f"(W {wmin:g} to {wmax:g} um, L {lmin:g} to {lmax:g} um)"
            )


@dataclass(frozen=True)
class MetalLayer:
    """One routing metal: Magic's geometry and capacitance, and the kit's resistor model."""

    name: str
    resistor: str
    height: float
    thickness: float
    area_cap: float
    min_width: float
    min_spacing: float
    min_area: float
    magic_sheet: float
    sources: dict[str, str] = field(default_factory=dict)

    @property
    def eps_r(self) -> float:
        """Effective dielectric constant of a plate at the layer's height over the substrate."""
        return self.area_cap * self.height / (EPSILON_0 * 1e-6)


@dataclass(frozen=True)
class CellNetlist:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    pg_pins: tuple[PgPin, ...]
    devices: int

    def nodes(self, power: str = "vdd", ground: str = "0", prefix: str = "p_") -> list[str]:
        """Deck node of each port: wells on their rail, signals as prefix plus name."""
        kinds = {pg.name: pg.pg_type for pg in self.pg_pins}
        nodes = []
        for port in self.ports:
            if port not in kinds:
                nodes.append(prefix + port)
            else:
                nodes.append(power if kinds[port] in ("primary_power", "nwell") else ground)
        return nodes


_PERCENTAGES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

_THRESHOLDS = _PERCENTAGES + (
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
)

_UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)


def _strip_quotes(value) -> str:
    return str(value).strip().strip('"')


def _numbers(text: str) -> tuple[float, ...]:
    return tuple(float(v) for v in _strip_quotes(text).replace(",", " ").split())


def read_liberty_header(path: Path) -> LibertyHeader:
    """Parse the library-level attributes of a Liberty file, up to its first cell."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: Liberty file not found")
    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {error}") from None

    found: dict[str, object] = {}
    for attr in library.attributes:
        if attr.name in found and attr.name in _THRESHOLDS + _UNITS:
            raise KitError(f"{path}: header gives {attr.name} twice")
        found.setdefault(attr.name, attr.value)

    def attribute(name: str):
        if name not in found:
            raise KitError(f"{path}: header has no {name}")
        return found[name]

    numbers = {}
    for name in _THRESHOLDS:
        try:
            numbers[name] = float(_strip_quotes(attribute(name)))
        except ValueError:
            raise KitError(f"{path}: {name} is not a number") from None
    _check_thresholds(path, numbers)
    units = {name: _strip_quotes(attribute(name)) for name in _UNITS}

    load_unit = None
    voltage_map = {}
    for attr in library.attributes:
        if attr.name == "capacitive_load_unit":
            scale, unit = attr.value
            load_unit = (float(scale), _strip_quotes(unit))
        elif attr.name == "voltage_map":
            supply, volts = attr.value
            voltage_map[_strip_quotes(supply)] = float(volts)
    if load_unit is None:
        raise KitError(f"{path}: header has no capacitive_load_unit")

    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise KitError(f"{path}: header has no normalized_driver_waveform")
    group = waveforms[0]
    try:
        transitions = tuple(float(v) for v in group.get_array("index_1").ravel())
        voltages = tuple(float(v) for v in group.get_array("index_2").ravel())
        values = group.get_array("values")
    except Exception:
        raise KitError(f"{path}: normalized_driver_waveform does not parse") from None
    if values.shape != (len(transitions), len(voltages)):
        raise KitError(f"{path}: normalized_driver_waveform values do not fit its indexes")
    rows = tuple(tuple(float(v) for v in row) for row in values)
    name = _strip_quotes(group.get("driver_waveform_name") or "")

    return LibertyHeader(
        **units,
        capacitive_load_unit=load_unit,
        **numbers,
        driver_waveform=_unit_waveform(path, name, transitions, voltages, rows),
        driver_waveform_table=(transitions, voltages, rows),
        voltage_map=voltage_map,
    )


def _check_thresholds(path: Path, numbers: dict[str, float]) -> None:
    # Refuse 0 and 100 too: an edge that settles towards a rail never crosses a threshold set at it
    for name in _PERCENTAGES:
        value = numbers[name]
        if not 0.0 < value < 100.0:
            raise KitError(f"{path}: {name} is {value:g}, not strictly between 0 and 100")

    for edge in ("rise", "fall"):
        lower_name, upper_name = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        lower, upper = numbers[lower_name], numbers[upper_name]
        if not lower < upper:
            raise KitError(f"{path}: {lower_name} {lower:g} is not below {upper_name} {upper:g}")

    derate = numbers["slew_derate_from_library"]
    if not (math.isfinite(derate) and derate > 0.0):
        raise KitError(f"{path}: slew_derate_from_library is {derate:g}, not a positive number")


def _header_text(path: Path) -> str:
    lines = []
    with open(path) as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
        else:
            raise KitError(f"{path}: no cell group after the header")
    return "".join(lines) + "}\n"


def _unit_waveform(path, name, transitions, voltages, rows) -> DriverWaveform:
    if transitions[0] <= 0 or list(transitions) != sorted(set(transitions)):
        raise KitError(f"{path}: normalized_driver_waveform transitions must be positive and increasing")
    # Every row must be the same shape scaled by its transition; only then is one
    # normalized edge exact at transitions between the table's rows.
    unit = [t / transitions[0] for t in rows[0]]
    for transition, row in zip(transitions, rows):
        for expected, time in zip(unit, row):
            if abs(expected * transition - time) > 1e-6 * max(1.0, abs(time)):
                raise KitError(f"{path}: driver waveform does not scale with the transition")
    if list(voltages) != sorted(voltages) or voltages[0] != 0.0 or voltages[-1] != 1.0:
        raise KitError(f"{path}: driver waveform voltages must rise from 0 to 1")
    return DriverWaveform(name=name, voltages=tuple(voltages), times=tuple(unit))


# Kit names are exact; only the SPICE keywords may be in either case
_SUBCKT = re.compile(r"^(?i:\.subckt)\s+(\S+)", flags=re.M)
_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$", flags=re.M)
_CELL_GROUP = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)', flags=re.M)
_DELAY_TABLE = re.compile(
    r'cell_(?:rise|fall)\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]+)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]+)"'
)
_TEMPLATE = re.compile(r'lu_table_template\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*)\}')
_GRID_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def _templates(text: str) -> dict[str, tuple[tuple[str, ...], tuple[int, ...]]]:
    """Each lu_table_template of a Liberty header: its variables and how many indexes each gives."""
    found = {}
    for match in _TEMPLATE.finditer(text):
        body = match.group(2)
        variables = tuple(re.findall(r'variable_\d\s*:\s*"?(\w+)"?\s*;', body))
        counts = tuple(len(_numbers(index)) for index in re.findall(r'index_\d\s*\(\s*"([^"]*)"\s*\)', body))
        found[match.group(1)] = (variables, counts)
    return found


def _read_kit_file(path: Path, what: str) -> str:
    if not path.is_file():
        raise KitError(f"{path}: {what} not found")
    return path.read_text()


def _liberty_cells(text: str) -> dict[str, tuple[int, int]]:
    """Start and end of each cell group in a Liberty text; the first group wins if a name repeats."""
    marks = [(match.group(1), match.start()) for match in _CELL_GROUP.finditer(text)]
    ends = [start for _, start in marks[1:]] + [len(text)]
    spans: dict[str, tuple[int, int]] = {}
    for (name, start), end in zip(marks, ends):
        spans.setdefault(name, (start, end))
    return spans


def _tech_sections(path: Path) -> dict[str, list[tuple[int, str]]]:
    """Lines of each top-level section of a Magic tech file, comments dropped, with their numbers."""
    if not path.is_file():
        raise KitError(f"{path}: Magic tech file not found")
    sections: dict[str, list[tuple[int, str]]] = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        stripped = line.split("#", 1)[0].strip()
        if not stripped:
            continue
        if current is None:
            current = sections.setdefault(stripped.split()[0], [])
        elif stripped == "end" and not line[0].isspace():
            current = None
        else:
            current.append((number, stripped))
    return sections


def _tech_number(path: Path, number: int, text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}:{number}: {text!r} is not a number") from None


def _expand(types: str, aliases: dict[str, str]) -> set[str]:
    found = set()
    for name in types.split(","):
        if name in aliases:
            found |= _expand(aliases[name], aliases)
        else:
            found.add(name)
    return found


class Kit:
    """One process kit. Subclasses hold the paths and names of one kit."""

    name = ""
    drivers: tuple[str, ...] = ()
    temperature_range: tuple[float, float]

    def corners(self) -> dict[str, Corner]:
        raise NotImplementedError

    def model_line(self, corner: Corner) -> str:
        """The deck line that loads the kit's models of a corner's section."""
        raise NotImplementedError

    @property
    def ngspice_init(self) -> Init:
        """The kit's own ngspice start-up file, which every run folder holds as .spiceinit."""
        raise NotImplementedError

    def corner(self, name: str) -> Corner:
        corners = self.corners()
        if name not in corners:
            raise KitError(f"kit {self.name} has no corner {name}; it has {', '.join(sorted(corners))}")
        return corners[name]


class Sky130A(Kit):
    name = "sky130A"
    library = "sky130_fd_sc_hd"

    _pg_types = {
        "VPWR": "primary_power",
        "VGND": "primary_ground",
        "VPB": "nwell",
        "VNB": "pwell",
    }

    # Shipped corners whose libraries the project characterises
    _corner_names = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

    # Devices that `device` characterises as drivers
    drivers = (
        "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt",
        "sky130_fd_pr__pfet_01v8_lvt",
        "sky130_fd_pr__nfet_g5v0d10v5",
    )

    # The 5 V device runs from its own supply, not the core corner's
    _device_supplies = {"sky130_fd_pr__nfet_g5v0d10v5": {"tt": 5.0, "ss": 4.5, "ff": 5.5}}

    # Range over which the kit's models are characterised
    temperature_range = (-40.0, 125.0)

    # Routing metals: Magic type and resistor model
    _metals = {
        "met1": ("allm1", "sky130_fd_pr__res_generic_m1"),
        "met2": ("allm2", "sky130_fd_pr__res_generic_m2"),
        "met3": ("allm3", "sky130_fd_pr__res_generic_m3"),
        "met4": ("allm4", "sky130_fd_pr__res_generic_m4"),
        "met5": ("allm5", "sky130_fd_pr__res_generic_m5"),
    }
    metals = tuple(_metals)

    # Cells that drive and receive a wire
    wire_driver = "sky130_fd_sc_hd__buf_8"
    wire_receiver = "sky130_fd_sc_hd__inv_2"

    def __init__(self, pdk_root: Path | None = None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.root = Path(root) / self.name
        if not self.root.is_dir():
            raise KitError(f"{self.root}: kit not found")

    @property
    def model_library(self) -> Path:
        return self.root / "libs.tech/combined/sky130.lib.spice"

    def model_line(self, corner: Corner) -> str:
        return f'.lib "{self.model_library}" {corner.section}'

    @cached_property
    def ngspice_init(self) -> Init:
        # set ngbehavior=hsa picks the bin of a device on a bin edge, such as the hd cells' pfets at W = 1 um
        try:
            return Init.read(self.root / "libs.tech/ngspice/spinit")
        except InitError as error:
            raise KitError(str(error)) from None

    @property
    def cell_netlists(self) -> Path:
        return self.root / f"libs.ref/{self.library}/spice/{self.library}.spice"

    @property
    def cell_lef(self) -> Path:
        return self.root / f"libs.ref/{self.library}/lef/{self.library}.lef"

    @property
    def device_models(self) -> Path:
        return self.root / "libs.tech/combined/continuous/models_fet.spice"

    @property
    def magic_tech(self) -> Path:
        return self.root / f"libs.tech/magic/{self.name}.tech"

    @cached_property
    def _tech(self) -> dict[str, list[tuple[int, str]]]:
        return _tech_sections(self.magic_tech)

    def metal(self, name: str) -> MetalLayer:
        """Geometry, capacitance to substrate and minimum width of a routing metal, from the Magic tech file."""
        if name not in self._metals:
            raise KitError(f"kit {self.name} has no routing layer {name!r}; it has {', '.join(self.metals)}")
        magic_type, resistor = self._metals[name]
        path = self.magic_tech
        sections = self._tech
        for section in ("aliases", "extract", "drc", "cifoutput"):
            if section not in sections:
                raise KitError(f"{path}: no {section} section")
        aliases = {}
        for _, line in sections["aliases"]:
            words = line.split()
            if len(words) == 2:
                aliases[words[0]] = words[1]
        wanted = _expand(magic_type, aliases)

        def where(number: int) -> str:
            return f"{path}:{number}"

        # extract style: the first style, its default variant
        facts: dict[str, tuple[int, list[str]]] = {}
        units = None
        styles = 0
        variants_hold = True
        for number, line in sections["extract"]:
            words = line.split()
            if words[0] == "style":
                styles += 1
                variants_hold = True
                if styles > 1:
                    break
                continue
            if words[0] == "variants":
                variants_hold = words[1] == "*" or "()" in words[1].split(",")
                continue
            if not variants_hold:
                continue
            if words[0] == "units":
                units = words[1:]
                continue
            if words[0] == "resist" and len(words) == 3:
                types, key = words[1].split("/")[0].strip("()"), "magic_sheet"
            elif words[0] in ("height", "defaultareacap") and len(words) == 4:
                types, key = words[1], "height" if words[0] == "height" else "area_cap"
            else:
                continue
            if _expand(types, aliases) != wanted:
                continue
            if key in facts:
                raise KitError(f"{where(number)}: a second {words[0]} line for {magic_type}")
            facts[key] = (number, words)
        if units != ["microns"]:
            raise KitError(f"{path}: the extract style does not give its units in microns")
        for key, keyword in (("height", "height"), ("area_cap", "defaultareacap"), ("magic_sheet", "resist")):
            if key not in facts:
                raise KitError(f"{path}: no {keyword} line for {magic_type} ({name})")
        height_line, words = facts["height"]
        height, thickness = (_tech_number(path, height_line, word) for word in words[2:4])
        area_line, words = facts["area_cap"]
        area_cap = _tech_number(path, area_line, words[3]) * 1e-18
        sheet_line, words = facts["magic_sheet"]
        magic_sheet = _tech_number(path, sheet_line, words[2]) * 1e-3

        # DRC distances are in lambda over the drc scalefactor; lambda is the CIF scalefactor in nm
        lambda_nm = next((float(line.split()[1]) for _, line in sections["cifoutput"]
                          if line.startswith("scalefactor") and line.endswith("nanometers")), None)
        drc_scale = next((float(line.split()[1]) for _, line in sections["drc"] if line.startswith("scalefactor")), None)
        if lambda_nm is None or drc_scale is None:
            raise KitError(f"{path}: no scalefactor in the cifoutput or drc section")
        # the first width, same-layer spacing and area rule of the metal
        um = lambda_nm / drc_scale * 1e-3
        rules: dict[str, tuple[int, float]] = {}
        for number, line in sections["drc"]:
            words = line.split()
            if words[0] not in ("width", "spacing", "area") or words[0] in rules or len(words) < 3:
                continue
            if not wanted <= _expand(words[1], aliases):
                continue
            if words[0] == "width":
                rules["width"] = (number, round(_tech_number(path, number, words[2]) * um, 9))
            elif words[0] == "spacing" and len(words) >= 4 and wanted <= _expand(words[2], aliases):
                rules["spacing"] = (number, round(_tech_number(path, number, words[3]) * um, 9))
            elif words[0] == "area":
                rules["area"] = (number, round(_tech_number(path, number, words[2]) * um * um, 12))
        for rule in ("width", "spacing", "area"):
            if rule not in rules:
                raise KitError(f"{path}: no {rule} rule for {magic_type} ({name})")
        (width_line, min_width), (spacing_line, min_spacing), (rule_area_line, min_area) = (
            rules["width"], rules["spacing"], rules["area"])

        for label, value in (("height", height), ("thickness", thickness), ("defaultareacap", area_cap),
                             ("width", min_width), ("spacing", min_spacing), ("area", min_area),
                             ("resist", magic_sheet)):
            if not value > 0.0:
                raise KitError(f"{path}: {label} of {magic_type} is {value:g}, not positive")
        return MetalLayer(
            name=name,
            resistor=resistor,
            height=height,
            thickness=thickness,
            area_cap=area_cap,
            min_width=min_width,
            min_spacing=min_spacing,
            min_area=min_area,
            magic_sheet=magic_sheet,
            sources={
                "height": where(height_line),
                "thickness": where(height_line),
                "eps_r": f"{where(area_line)} and {where(height_line)}",
                "min_width": where(width_line),
                "min_spacing": where(spacing_line),
                "min_area": where(rule_area_line),
                "magic_sheet": where(sheet_line),
                "resistor": f"{self.model_library} ({resistor})",
            },
        )

    def liberty(self, corner: str) -> Path:
        return self.root / f"libs.ref/{self.library}/lib/{self.library}__{corner}.lib"

    def cell_name(self, short: str) -> str:
        return short if short.startswith(self.library + "__") else f"{self.library}__{short}"

    def short_name(self, cell: str) -> str:
        return cell.removeprefix(self.library + "__")

    def cell_names(self, corner: str, names) -> tuple[str, ...]:
        """Full names of the cells given, in order without repeats, each with a netlist and a delay table."""
        if isinstance(names, str):
            raise TypeError("cell_names takes a list of names, not one string")
        given: dict[str, str] = {}
        for name in names:
            given.setdefault(self.cell_name(name), name)
        if not given:
            raise KitError("no cells given")
        self.corner(corner)

        # read each file once
        netlists = self.cell_netlists
        subckts = set(_SUBCKT.findall(_read_kit_file(netlists, "cell netlists")))
        macros = set(_MACRO.findall(_read_kit_file(self.cell_lef, "cell LEF")))
        liberty_text = _read_kit_file(self.liberty(corner), "Liberty file")
        groups = _liberty_cells(liberty_text)

        def problem(full: str, label: str) -> str | None:
            missing = []
            if full not in subckts:
                missing.append(netlists.name)
            if full not in groups:
                missing.append(f"its {corner} Liberty")
            if full not in macros:
                missing.append(self.cell_lef.name)
            if missing:
                places = ", ".join(missing[:-1]) + " and " + missing[-1] if len(missing) > 1 else missing[0]
                return f"has no cell {label} in {places}"
            if not _DELAY_TABLE.search(liberty_text, *groups[full]):
                return f"has no delay table for cell {label} in its {corner} Liberty"
            return None

        problems = []
        for full, name in given.items():
            if not name.strip():
                problems.append("cannot look up an empty cell name")
                continue
            found = problem(full, name if name == full else f"{name} ({full})")
            if found and name != name.lower():
                lower = name.lower()
                found += "; its cell names are lower case"
                if problem(self.cell_name(lower), lower) is None:
                    found += f", so try {lower}"
            if found:
                problems.append(found)
        if problems:
            raise KitError(f"kit {self.name} " + "; it ".join(problems))
        return tuple(given)

    @cached_property
    def sections(self) -> tuple[str, ...]:
        path = self.model_library
        if not path.is_file():
            raise KitError(f"{path}: model library not found")
        names = re.findall(r"^\.lib\s+(\S+)\s*$", path.read_text(), flags=re.M)
        return tuple(names)

    def corners(self) -> dict[str, Corner]:
        corners = {}
        for name in self._corner_names:
            match = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", name)
            process, negative, temp, volts, millivolts = match.groups()
            section = process
            if section not in self.sections:
                raise KitError(f"{self.model_library}: no section {section} for corner {name}")
            corners[name] = Corner(
                name=name,
                section=section,
                vdd=float(f"{volts}.{millivolts}"),
                temp=-float(temp) if negative else float(temp),
            )
        return corners

    def header(self, corner: str) -> LibertyHeader:
        header = read_liberty_header(self.liberty(corner))
        expected = self.corner(corner)
        if abs(header.nom_voltage - expected.vdd) > 1e-9 or abs(header.nom_temperature - expected.temp) > 1e-9:
            raise KitError(f"{self.liberty(corner)}: nominal conditions differ from corner {corner}")
        return header

    def index_grid(self, corner: str, cell: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
        """Input transitions and loads of a cell's first delay table in the corner's shipped library.

        The table's template in the header says which index is which, and how many each holds.
        """
        path = self.liberty(corner)
        name = self.cell_name(cell)
        text = _read_kit_file(path, "Liberty file")
        cells = _liberty_cells(text)
        span = cells.get(name)
        if span is None:
            raise KitError(f"{path}: no cell {name}")
        match = _DELAY_TABLE.search(text, *span)
        if not match:
            raise KitError(f"{path}: cell {name} has no delay table")
        template, first, second = match.group(1), _numbers(match.group(2)), _numbers(match.group(3))
        header = text[:min(start for start, _ in cells.values())]
        found = _templates(header).get(template)
        if found is None:
            raise KitError(f"{path}: cell {name} names template {template}, which the header does not define")
        variables, counts = found
        if sorted(variables) != sorted(_GRID_VARIABLES) or len(counts) != 2:
            raise KitError(f"{path}: template {template} gives {', '.join(variables) or 'no variables'} and "
                           f"{len(counts)} indexes, not {' and '.join(_GRID_VARIABLES)} with one index each")
        if (len(first), len(second)) != counts:
            raise KitError(f"{path}: cell {name} gives {len(first)} by {len(second)} indexes to template "
                           f"{template} of {counts[0]} by {counts[1]}")
        grid = (first, second) if variables[0] == _GRID_VARIABLES[0] else (second, first)
        for label, index in zip(("input transitions", "loads"), grid):
            if not (index and index[0] > 0.0 and all(low < high for low, high in zip(index, index[1:]))):
                raise KitError(f"{path}: cell {name}: {label} {index} are not positive and increasing")
        return grid

    def area(self, cell: str) -> float:
        name = self.cell_name(cell)
        text = self.cell_lef.read_text()
        match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, flags=re.M | re.S)
        if not match:
            raise KitError(f"{self.cell_lef}: no macro {name}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), flags=re.M)
        if not size:
            raise KitError(f"{self.cell_lef}: macro {name} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    @cached_property
    def _device_text(self) -> str:
        path = self.device_models
        if not path.is_file():
            raise KitError(f"{path}: device models not found")
        return path.read_text()

    def device(self, name: str) -> DeviceModel:
        """Polarity and bins of a device subcircuit in the kit's model file."""
        path = self.device_models
        match = re.search(
            rf"^(?i:\.subckt)\s+{re.escape(name)}\s+[^\n]*\n(.*?)^(?i:\.ends)", self._device_text, flags=re.M | re.S
        )
        if not match:
            raise KitError(f"{path}: no device model {name}")
        body = match.group(1)
        # The models are written in metres; instances are in um under .option scale=1u
        bins, polarities = [], set()
        for model in re.finditer(r"^\.model\s+\S+\s+([np]mos)\b[^\n]*\n((?:\+[^\n]*\n)*)", body, flags=re.M | re.I):
            polarities.add(model.group(1).lower()[0])
            found = {}
            for key, value in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", model.group(2), flags=re.I):
                try:
                    found[key.lower()] = float(value)
                except ValueError:
                    raise KitError(f"{path}: {key} = {value} in a bin of {name} is not a plain number") from None
            if set(found) != {"lmin", "lmax", "wmin", "wmax"}:
                raise KitError(f"{path}: a bin of {name} lacks lmin, lmax, wmin or wmax")
            bins.append(Bin(*(round(found[key] * 1e6, 6) for key in ("lmin", "lmax", "wmin", "wmax"))))
        if len(polarities) != 1 or not bins:
            raise KitError(f"{path}: cannot tell the polarity and bins of {name}")
        return DeviceModel(name=name, polarity=polarities.pop(), bins=tuple(bins))

    def device_supply(self, name: str, corner: Corner) -> float:
        return self._device_supplies.get(name, {}).get(corner.section, corner.vdd)

    def netlist(self, cell: str) -> CellNetlist:
        name = self.cell_name(cell)
        path = self.cell_netlists
        text = _read_kit_file(path, "cell netlists")
        match = re.search(
            rf"^(?i:\.subckt)\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^(?i:\.ends)", text, flags=re.M | re.S
        )
        if not match:
            raise KitError(f"{path}: no subckt {name}")
        ports = tuple(match.group(1).split())
        gates, channels = set(), set()
        devices = 0
        for line in match.group(2).splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            drain, gate, source = fields[1:4]
            gates.add(gate)
            channels.update((drain, source))
            devices += 1
        pg_pins = tuple(
            PgPin(port, self._pg_types[port], port) for port in ports if port in self._pg_types
        )
        signals = [port for port in ports if port not in self._pg_types]
        inputs = tuple(port for port in signals if port in gates and port not in channels)
        outputs = tuple(port for port in signals if port in channels)
        if set(inputs) | set(outputs) != set(signals):
            raise KitError(f"{path}: cannot tell the direction of every port of {name}")
        return CellNetlist(name=name, ports=ports, inputs=inputs, outputs=outputs, pg_pins=pg_pins, devices=devices)


_KITS = {"sky130A": Sky130A}


def get_kit(name: str) -> Kit:
    if name not in _KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(_KITS))}")
    return _KITS[name]()
