# CDL and recipe reader

import dataclasses
import math
import re
import tomllib
from decimal import Decimal
from pathlib import Path

from . import function as function_module
from . import template as template_module
from . import units
from .characterise import tables
from .errors import UnfoldError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
COUNT = re.compile(r"\d+")
# Port names go unquoted into Magic's script and into LEF
PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# Most digits of a length in um or of a count, read before conversion
MOST_DIGITS = 18
# Supply ports and their LEF use
SUPPLIES = {"VGND": "ground", "VNB": "ground", "VPB": "power", "VPWR": "power"}
BODIES = ("VNB", "VPB")
PIN_KINDS = ("input", "output")

# Geometry parameters that layout derives itself
IGNORED_PARAMETERS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}

RECIPE_KEYS = ("drive", "rated_load_ff", "pins", "pair", "restoring")
# A recipe without a function gives a cell with no Verilog model
OPTIONAL_KEYS = ("function", "placer")
# Placers that a recipe may name
PLACERS = ("euler", "exact")


class NetlistError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int
    length: int
    multiplier: int
    fingers: int
    line: int

    @property
    def finger_width(self):
        """Width of each of the nf fingers: w is the whole device's."""
        return self.width // self.fingers


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    source: str = dataclasses.field(default="netlist", compare=False)
    line: int = dataclasses.field(default=0, compare=False)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


@dataclasses.dataclass(frozen=True)
class Recipe:
    drive: int
    rated_load_ff: float
    pins: dict[str, str]
    pair: list[tuple[str, str]]
    restoring: list[str]
    source: str = dataclasses.field(default="recipe", compare=False)
    function: str | None = None
    function_line: int = dataclasses.field(default=0, compare=False)
    placer: str = "euler"


def statements(text, source):
    """Join continuation lines, keeping the line of every token."""
    result = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"\s*=\s*", "=", raw.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            result[-1].extend((token, number) for token in line[1:].split())
            continue
        result.append([(token, number) for token in line.split()])
    return result


def length_units(text, where):
    if not NUMBER.fullmatch(text):
        raise NetlistError(f"{where}: {text!r} is not a length in um")
    value = Decimal(text)
    if value and value.adjusted() >= MOST_DIGITS:
        raise NetlistError(f"{where}: {text} um is too long to draw")
    scaled = value * units.PER_UM
    if scaled <= 0:
        raise NetlistError(f"{where}: {text} um is not a positive length")
    if scaled != scaled.to_integral_value():
        raise NetlistError(f"{where}: {text} um is off the 0.01 um grid")
    return int(scaled)


def count(text, where):
    if not COUNT.fullmatch(text):
        raise NetlistError(f"{where}: {text!r} is not a positive whole number")
    if len(text.lstrip("0")) > MOST_DIGITS:
        raise NetlistError(f"{where}: {text} is too many to draw")
    if int(text) < 1:
        raise NetlistError(f"{where}: {text!r} is not a positive whole number")
    return int(text)


def parse_device(tokens, source, template):
    models = {
        model.lower(): model
        for model in (template.pass_device, template.restoring_device, template.pull_up_device)
    }
    name, line = tokens[0]
    where = f"{source}:{line}"

    # Split nets and model from parameters
    fields = [token for token, _ in tokens]
    positional = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if positional != 6:
        amount = "too few" if positional < 6 else "too many"
        raise NetlistError(f"{where}: device {name} has {amount} fields for 4 nets and a model")
    drain, gate, source_net, bulk, model = fields[1:6]
    canonical = models.get(model.lower())
    if canonical is None:
        raise NetlistError(f"{where}: device {name} has unknown model {model}")

    # Read parameters
    parameters = {}
    seen = set()
    for token, token_line in tokens[6:]:
        token_where = f"{source}:{token_line}"
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise NetlistError(f"{token_where}: device {name} has a bad parameter {token!r}")
        if key in seen:
            raise NetlistError(f"{token_where}: device {name} sets {key} twice")
        seen.add(key)
        if key in IGNORED_PARAMETERS:
            continue
        if key not in ("w", "l", "m", "nf"):
            raise NetlistError(f"{token_where}: device {name} has unknown parameter {key}")
        parameters[key] = (value, token_where)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: device {name} has no {key}")

    def read_parameter(key, read, default=None):
        if key not in parameters:
            return default
        text, token_where = parameters[key]
        return read(text, f"{token_where}: device {name} {key}")

    device = Device(
        name=name,
        drain=drain,
        gate=gate,
        source=source_net,
        bulk=bulk,
        model=canonical,
        width=read_parameter("w", length_units),
        length=read_parameter("l", length_units),
        multiplier=read_parameter("m", count, 1),
        fingers=read_parameter("nf", count, 1),
        line=line,
    )
    check_device(device, template, where, parameters["l"][1])
    return device


def check_device(device, template, where, length_where):
    """Refuse a device that the template cannot draw as written."""
    name = device.name

    # Keep the one channel length
    if device.length != template.channel_length:
        raise NetlistError(
            f"{length_where}: device {name} has length {units.text(device.length)}, "
            f"but every device is drawn {units.text(template.channel_length)} long"
        )

    # Keep bodies on their wells
    kind, body = ("a p", "VPB") if device.model == template.pull_up_device else ("an n", "VNB")
    if device.bulk != body:
        raise NetlistError(f"{where}: device {name} is {kind} device, so its body must be {body}, not {device.bulk}")

    # Keep body nets off the other terminals
    for terminal in ("drain", "gate", "source"):
        net = getattr(device, terminal)
        if net.upper() in BODIES:
            raise NetlistError(
                f"{where}: device {name} has body net {net} on its {terminal}; a body port ties only bulks, "
                "through the wells and the taps"
            )

    # Split w over nf fingers, as the kit's netlists do
    if device.width % device.fingers:
        raise NetlistError(
            f"{where}: device {name}: w of {units.text(device.width)} over nf={device.fingers} "
            "gives fingers off the 0.01 um grid"
        )

    # Fit the fingers between two taps
    low, high = template.band_for(device.model)
    copies = device.multiplier * device.fingers
    columns = copies * -(-device.finger_width // (high - low))
    if columns > template.max_columns:
        copy_words = "1 copy" if copies == 1 else f"{copies} copies"
        need = "needs" if copies == 1 else "need"
        raise NetlistError(
            f"{where}: device {name}: {copy_words} of {units.text(device.finger_width)} {need} {columns} columns, "
            f"more than the {template.max_columns} that a cell between taps holds"
        )


def parse(text, source="netlist", template=None):
    template = template or template_module.load()

    subckts = {}
    current = None
    for tokens in statements(text, source):
        keyword, line = tokens[0]
        where = f"{source}:{line}"
        fields = [token for token, _ in tokens]
        lowered = keyword.lower()

        # Open a subcircuit
        if lowered == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current['name']}")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt has no name")
            name, ports = fields[1], fields[2:]
            if name in subckts:
                raise NetlistError(f"{where}: .subckt {name} is defined twice")
            for port in ports:
                if "=" in port:
                    raise NetlistError(f"{where}: .subckt {name} has a parameter {port!r}, not a port")
                if ports.count(port) > 1:
                    raise NetlistError(f"{where}: .subckt {name} lists port {port} twice")
                if not PLAIN_NAME.fullmatch(port):
                    raise NetlistError(
                        f"{where}: .subckt {name} has port {port!r}, which is not a plain name "
                        "of letters, digits and underscores that starts with no digit"
                    )
            current = {"name": name, "ports": tuple(ports), "devices": [], "seen": {}, "line": line}
            continue

        # Close it
        if lowered == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(fields) > 2 or (len(fields) == 2 and fields[1].lower() != current["name"].lower()):
                raise NetlistError(f"{where}: .ends does not match .subckt {current['name']}")
            subckt = Subckt(current["name"], current["ports"], tuple(current["devices"]), source, current["line"])
            check_spelling(subckt)
            check_ports_used(subckt)
            subckts[subckt.name] = subckt
            current = None
            continue

        if lowered == ".end":
            break
        if lowered.startswith("."):
            raise NetlistError(f"{where}: unsupported statement {keyword}")
        if lowered[0] not in "xm":
            raise NetlistError(f"{where}: {keyword} is not an X or M device")

        # Add a device
        if current is None:
            raise NetlistError(f"{where}: device {keyword} lies outside a .subckt")
        device = parse_device(tokens, source, template)
        first = current["seen"].get(device.name.upper())
        if first is not None:
            raise NetlistError(f"{where}: device {device.name} already defined on line {first}")
        current["seen"][device.name.upper()] = line
        current["devices"].append(device)

    if current is not None:
        raise NetlistError(f"{source}:{current['line']}: .subckt {current['name']} has no .ends")
    return subckts


def check_spelling(subckt):
    """Refuse two spellings of one net, since SPICE names ignore case and the layout would not."""
    spelling = {}
    places = [(port, subckt.line) for port in subckt.ports]
    places += [(net, device.line) for device in subckt.devices for net in (device.drain, device.gate, device.source, device.bulk)]
    for net, line in places:
        first = spelling.setdefault(net.upper(), net)
        if first != net:
            raise NetlistError(
                f"{subckt.source}:{line}: net {net} of {subckt.name} differs from net {first} only in case; "
                "SPICE names are not case-sensitive, so spell both alike"
            )


def check_ports_used(subckt):
    """Refuse a signal port that no drain, gate or source touches."""
    touched = {net for device in subckt.devices for net in (device.drain, device.gate, device.source)}
    for port in subckt.ports:
        if port not in SUPPLIES and port not in touched:
            raise NetlistError(
                f"{subckt.source}:{subckt.line}: port {port} of {subckt.name} connects to no drain, gate or source"
            )


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as exc:
        raise NetlistError(f"{path}: {exc.strerror}") from None
    except UnicodeDecodeError as exc:
        raise NetlistError(f"{path}: not UTF-8 text, byte {exc.start} is {exc.object[exc.start]:#04x}") from None


def read_cdl(path, template=None):
    return parse(read_text(path), str(path), template)


def read_cell(path, name, template=None):
    subckts = read_cdl(path, template)
    if name not in subckts:
        raise NetlistError(f"{path}: no .subckt {name}")
    return subckts[name]


def name_list(value, key, source):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise NetlistError(f"{source}: {key} is not a list of device names")
    return list(value)


def read_recipe(path):
    source = str(path)
    text = read_text(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise NetlistError(f"{source}: {exc}") from None

    # Check keys
    for key in data:
        if key not in RECIPE_KEYS + OPTIONAL_KEYS:
            raise NetlistError(f"{source}: unknown key {key}")
    for key in RECIPE_KEYS:
        if key not in data:
            raise NetlistError(f"{source}: missing key {key}")

    # Check drive and load
    drive = data["drive"]
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise NetlistError(f"{source}: drive {drive!r} is not a positive whole number")
    load = data["rated_load_ff"]
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not 0 < load < math.inf:
        raise NetlistError(f"{source}: rated_load_ff {load!r} is not a finite positive number")
    if not load / 1000 > tables.LOAD_LOW_PF:
        raise NetlistError(f"{source}: rated_load_ff {load!r} is not above the characterisation table's first load "
                           f"of {tables.LOAD_LOW_PF * 1000:g} fF")

    # Check pins
    pins = data["pins"]
    if not isinstance(pins, dict):
        raise NetlistError(f"{source}: pins is not a table")
    for pin, kind in pins.items():
        if kind not in PIN_KINDS:
            raise NetlistError(f"{source}: pins.{pin} is {kind!r}, not \"input\" or \"output\"")

    # Check partners and restoring devices
    pair = data["pair"]
    if not isinstance(pair, list):
        raise NetlistError(f"{source}: pair is not a list")
    for index, partners in enumerate(pair):
        if len(name_list(partners, f"pair[{index}]", source)) != 2:
            raise NetlistError(f"{source}: pair[{index}] does not name exactly two devices")
    restoring = name_list(data["restoring"], "restoring", source)

    # Find the function's line for messages
    function = data.get("function")
    lines = [number for number, line in enumerate(text.splitlines(), start=1) if re.match(r"\s*function\s*=", line)]
    function_line = lines[0] if lines else 0
    if function is not None and not isinstance(function, str):
        raise NetlistError(f"{source}:{function_line}: function is not a string")

    # Check the placer
    placer = data.get("placer", "euler")
    if placer not in PLACERS:
        raise NetlistError(f"{source}: placer {placer!r} is not one of {', '.join(PLACERS)}")

    return Recipe(
        drive=drive,
        rated_load_ff=float(load),
        pins=dict(pins),
        pair=[tuple(partners) for partners in pair],
        restoring=restoring,
        source=source,
        function=function,
        function_line=function_line,
        placer=placer,
    )


def check_recipe(recipe, subckt, template=None):
    source = recipe.source
    template = template or template_module.load()

    # Require every supply
    missing = [supply for supply in SUPPLIES if supply not in subckt.ports]
    if missing:
        raise NetlistError(
            f"{subckt.source}:{subckt.line}: .subckt {subckt.name} lacks supply "
            f"{'ports' if len(missing) > 1 else 'port'} {', '.join(missing)}; "
            f"a logic cell has all of {', '.join(SUPPLIES)}"
        )

    # Match pins to ports
    for pin in recipe.pins:
        if pin not in subckt.ports:
            raise NetlistError(f"{source}: pins.{pin} is not a port of {subckt.name}")
        if pin in SUPPLIES:
            raise NetlistError(f"{source}: pins.{pin} is a supply, not a signal pin")
    for port in subckt.ports:
        if port not in SUPPLIES and port not in recipe.pins:
            raise NetlistError(f"{source}: port {port} of {subckt.name} has no entry in pins")

    # Drive every output from a drain or source
    driven = {net for device in subckt.devices for net in (device.drain, device.source)}
    for pin, kind in recipe.pins.items():
        if kind == "output" and pin not in driven:
            raise NetlistError(f"{source}: pins.{pin} is an output, but no drain or source of {subckt.name} reaches it")

    # Match device names
    names = {device.name for device in subckt.devices}
    partnered = set()
    for index, partners in enumerate(recipe.pair):
        for name in partners:
            if name not in names:
                raise NetlistError(f"{source}: pair[{index}] names {name}, not a device of {subckt.name}")
            if name in partnered:
                raise NetlistError(f"{source}: pair[{index}] names {name}, already in another pair")
            partnered.add(name)
    for name in recipe.restoring:
        if name not in names:
            raise NetlistError(f"{source}: restoring names {name}, not a device of {subckt.name}")
        if subckt.device(name).model == template.pull_up_device:
            raise NetlistError(f"{source}: restoring names {name}, a p device; only n devices take the restoring flavour")

    # Read the function against the pins
    cell_function(recipe, subckt)

    # Keep pass and restoring n devices on their own flavours
    for device in subckt.devices:
        if device.model == template.pull_up_device:
            continue
        wanted = template.restoring_device if device.name in recipe.restoring else template.pass_device
        if device.model != wanted:
            kind = "restoring" if device.name in recipe.restoring else "pass"
            raise NetlistError(f"{source}: {device.name} is a {kind} device, so it must be {wanted}, not {device.model}")


def cell_function(recipe, subckt):
    """Each output's expression, from the recipe's function, or None where the recipe has none."""
    if recipe.function is None:
        return None
    inputs = [port for port in subckt.ports if recipe.pins.get(port) == "input"]
    outputs = [port for port in subckt.ports if recipe.pins.get(port) == "output"]
    try:
        return function_module.parse(recipe.function, inputs, outputs, f"{recipe.source}:{recipe.function_line}")
    except function_module.FunctionError as exc:
        raise NetlistError(str(exc)) from None
