# Cell build

import contextlib
import fcntl
import os
import re
import shutil
from pathlib import Path

from . import function, implants, layout, magfile, magic, netlist, place
from .draw import draw as draw_cell
from .errors import UnfoldError
from .netlist import SUPPLIES
from .template import load

# Names that Magic's Tcl, LEF and GDS all take as they are
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")

# Views of a cell, as named inside its run folder
VIEWS = {"mag": "views/{name}.mag", "lef": "views/{name}.lef", "gds": "views/{name}.gds", "verilog": "views/{name}.v"}
MAGIC_OUTPUTS = {
    "mag": VIEWS["mag"],
    "lef": VIEWS["lef"],
    "gds": "magic/{name}.gds",
    "lvs": "magic/{name}.lvs.spice",
    "spice": "magic/{name}.spice",
}


class BuildError(UnfoldError):
    pass


def paths(name, build):
    build = Path(build)
    return {
        "run": build / "run" / name,
        "lock": build / "run" / f"{name}.lock",
        "written": build / "run" / f"{name}.written",
        "mag": build / "mag" / f"{name}.mag",
        "lef": build / "lef" / f"{name}.lef",
        "gds": build / "gds" / f"{name}.gds",
        "verilog": build / "verilog" / f"{name}.v",
    }


def ports(subckt, recipe):
    """Port order, class and use for Magic, as the schematic gives them."""
    result = []
    for port in subckt.ports:
        if port in SUPPLIES:
            result.append((port, "bidirectional", SUPPLIES[port]))
        elif port in recipe.pins:
            result.append((port, recipe.pins[port], "signal"))
        else:
            raise BuildError(f"{subckt.name}: port {port} is neither a supply nor a recipe pin")
    return result


def draw(name, template, cells):
    """Layout of a cell from its schematic and recipe."""
    folder = Path(cells) / name
    recipe_path = folder / "recipe.toml"
    subckt = netlist.read_cell(folder / f"{name}.cdl", name, template)
    if name == template.tap_cell:
        if subckt.devices:
            raise BuildError(f"{name}: a tap holds no devices")
        return layout.tap(template, name), [(port, "bidirectional", SUPPLIES[port]) for port in subckt.ports]
    if name in template.fillers or not subckt.devices:
        return filler(name, subckt, template), [(port, "bidirectional", SUPPLIES[port]) for port in subckt.ports]
    recipe = netlist.read_recipe(recipe_path)
    netlist.check_recipe(recipe, subckt, template)

    # Fold, place with the recipe's placer and route
    placement, _ = place.place_cell(subckt, recipe, template, placer=recipe.placer)
    cell = draw_cell(template, name, placement, subckt.ports)
    return cell, ports(subckt, recipe)


def cell_model(name, template, cells):
    """Verilog model of a cell, or None where its recipe states no function.

    A tap or filler has an empty model with its supply ports.
    """
    folder = Path(cells) / name
    subckt = netlist.read_cell(folder / f"{name}.cdl", name, template)
    if name == template.tap_cell or name in template.fillers or not subckt.devices:
        return function.model(name, subckt.ports, dict.fromkeys(subckt.ports, "input"), None, subckt.source)
    recipe = netlist.read_recipe(folder / "recipe.toml")
    expressions = netlist.cell_function(recipe, subckt)
    if expressions is None:
        return None
    directions = {port: recipe.pins.get(port, "input") for port in subckt.ports}
    return function.model(name, subckt.ports, directions, expressions, recipe.source)


def filler(name, subckt, template):
    """Frame of a filler, once its schematic holds the four supplies and nothing else."""
    where = f"{subckt.source}:{subckt.line}"
    if name not in template.fillers:
        known = ", ".join(f"{cell} ({sites} {'site' if sites == 1 else 'sites'})" for cell, sites in template.fillers.items())
        raise BuildError(
            f"{where}: {name} holds no device, but a cell without devices is the tap {template.tap_cell} "
            f"or a filler of the template: {known}"
        )
    if subckt.devices:
        device = subckt.devices[0]
        raise BuildError(f"{subckt.source}:{device.line}: {name} is a filler, so it holds no device, but it holds {device.name}")
    if subckt.ports != tuple(SUPPLIES):
        raise BuildError(
            f"{where}: filler {name} has ports {' '.join(subckt.ports) or 'none'}, not {' '.join(SUPPLIES)}"
        )
    return layout.filler(template, name, template.fillers[name])


def lef_class(name, template):
    """LEF class of a tap, a filler or a logic cell."""
    if name == template.tap_cell:
        return "CORE WELLTAP"
    if name in template.fillers:
        return "CORE SPACER"
    return "CORE"


def check_name(name):
    if not CELL_NAME.fullmatch(name):
        raise BuildError(f"cell name {name!r} must hold letters, digits and underscores only")
    if name.lower().startswith(layout.FRAME_PREFIX.lower()):
        raise BuildError(f"cell name {name} is taken: the generator writes the frames {layout.FRAME_PREFIX}N itself")


@contextlib.contextmanager
def locked(path, name):
    """Hold the cell's lock for one build; the kernel drops it when the process ends."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise BuildError(f"{name} is being built by another process (lock {path})") from None
        yield


def build(name, build_folder="build", cells="cells", magic_command="magic", template=None):
    """Write the cell, finish it in Magic, add the implants and move the views into place.

    A build that fails or is stopped leaves no view of the cell, because the old
    views are removed first and the new ones move in only once every step passed.
    """
    check_name(name)
    template = template or load()
    where = paths(name, build_folder)
    try:
        with locked(where["lock"], name):
            for key in VIEWS:
                where[key].unlink(missing_ok=True)
            return build_views(name, where, template, cells, magic_command)
    except OSError as exc:
        raise BuildError(f"{name}: {exc.filename or where['run']}: {exc.strerror}") from None


def build_views(name, where, template, cells, magic_command):
    try:
        cell, port_list = draw(name, template, cells)
        model = cell_model(name, template, cells)
    except UnfoldError as exc:
        raise BuildError(f"{name}: {exc}") from None

    # Write the cell and its frame
    written = where["written"]
    if written.exists():
        shutil.rmtree(written)
    written.mkdir(parents=True)
    sites = cell.bbox[2] // template.site_width
    frame = layout.frame(template, sites)
    sources = []
    for item in (cell, frame):
        path = written / f"{item.name}.mag"
        path.write_text(magfile.write(item))
        sources.append(path)

    # Finish in Magic
    properties = {"LEFclass": lef_class(name, template), "LEFsite": template.name, "LEFsymmetry": "X Y"}
    outputs = {key: path.format(name=name) for key, path in MAGIC_OUTPUTS.items()}
    count = magic.finish(name, sources, where["run"], outputs, port_list, properties, magic_command)

    # Add implants
    run = where["run"]
    views = {key: run / path.format(name=name) for key, path in VIEWS.items()}
    implants.add(run / outputs["gds"], views["gds"], name, template, tap=name == template.tap_cell)
    (run / "drc_full.txt").write_text(f"{count}\n")

    # Write the Verilog model
    if model is None:
        print(f"{name}: the recipe states no function, so no Verilog model is written", flush=True)
        del views["verilog"]
    else:
        views["verilog"].write_text(model)

    # Move the views into place, the shared frame first
    frame_target = where["mag"].parent / sources[1].name
    frame_target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(sources[1], run / "views" / sources[1].name)
    os.replace(run / "views" / sources[1].name, frame_target)
    for key, path in views.items():
        where[key].parent.mkdir(parents=True, exist_ok=True)
        os.replace(path, where[key])
    return count
