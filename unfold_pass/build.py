# Cell build

import shutil
from pathlib import Path

from . import fold, implants, layout, magfile, magic, netlist, place
from .errors import UnfoldError
from .netlist import SUPPLIES
from .template import load


class BuildError(UnfoldError):
    pass


def paths(name, build):
    build = Path(build)
    return {
        "run": build / "run" / name,
        "mag": build / "mag" / f"{name}.mag",
        "lef": build / "lef" / f"{name}.lef",
        "magic_gds": build / "run" / name / "magic" / f"{name}.gds",
        "lvs": build / "run" / name / "magic" / f"{name}.lvs.spice",
        "spice": build / "run" / name / "magic" / f"{name}.spice",
        "gds": build / "gds" / f"{name}.gds",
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
    recipe = netlist.read_recipe(recipe_path)
    netlist.check_recipe(recipe, subckt, template)

    # Fold and pair n and p fingers by column
    n_fingers, p_fingers = [], []
    for device in subckt.devices:
        fingers = fold.fold_device(device, template)
        (p_fingers if device.model == template.pull_up_device else n_fingers).extend(fingers)
    cell = layout.inverter(template, name, place.in_order(n_fingers, p_fingers), "VGND", "VPWR")
    return cell, ports(subckt, recipe)


def build(name, build_folder="build", cells="cells", magic_command="magic"):
    """Write the cell, finish it in Magic and add the implants."""
    template = load()
    try:
        cell, port_list = draw(name, template, cells)
    except UnfoldError as exc:
        raise BuildError(f"{name}: {exc}") from None
    where = paths(name, build_folder)

    # Write the cell and its frame
    written = where["run"].parent / f"{name}.written"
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
    where["mag"].parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(sources[1], where["mag"].parent)

    # Finish in Magic
    lef_class = "CORE WELLTAP" if name == template.tap_cell else "CORE"
    properties = {"LEFclass": lef_class, "LEFsite": template.name, "LEFsymmetry": "X Y"}
    outputs = {key: where[key] for key in ("mag", "lef", "lvs", "spice")}
    outputs["gds"] = where["magic_gds"]
    count = magic.finish(name, sources, where["run"], outputs, port_list, properties, magic_command)

    # Add implants
    implants.add(where["magic_gds"], where["gds"], name, template, tap=name == template.tap_cell)
    (where["run"] / "drc_full.txt").write_text(f"{count}\n")
    return count
