# Corners and the model header that signoff writes

import dataclasses
import os
import tomllib
from pathlib import Path

from ..errors import UnfoldError

CONFIG = "signoff/unfold.toml"


class CornerError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_config(path, root):
    try:
        return tomllib.loads(Path(root, path).read_text(encoding="utf-8"))
    except OSError as exc:
        raise CornerError(f"{Path(root, path)}: {exc.strerror}") from None
    except tomllib.TOMLDecodeError as exc:
        raise CornerError(f"{Path(root, path)}: {exc}") from None


def load(root=".", config=CONFIG):
    """Every [[corner]] of signoff's configuration and the file it includes, by name.

    Entries of one name merge, so that the configuration may add to a corner of the locked file.
    """
    main = read_config(config, root)
    files = ([main["include"]] if "include" in main else []) + [config]

    # Merge entries by name
    merged, sources = {}, {}
    for path in files:
        data = main if path == config else read_config(path, root)
        for entry in data.get("corner", []):
            if "name" not in entry:
                raise CornerError(f"{Path(root, path)}: a [[corner]] has no name")
            merged.setdefault(str(entry["name"]), {}).update(entry)
            sources.setdefault(str(entry["name"]), []).append(str(Path(root, path)))

    # Read each corner
    corners = {}
    for name, entry in merged.items():
        try:
            corners[name] = Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as exc:
            raise CornerError(f"{' and '.join(sources[name])}: corner {name} lacks or garbles {exc}") from None
    return corners


def number(value):
    return f"{value:g}"


def kit_folder():
    missing = [name for name in ("PDK_ROOT", "PDK") if not os.environ.get(name)]
    if missing:
        raise CornerError(f"{' and '.join(missing)} not set; the models come from $PDK_ROOT/$PDK")
    return Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "combined"


def header(corner, folder=None):
    """The model header of signoff's decks for one corner, with the supply as parameter vdd."""
    folder = Path(folder) if folder else kit_folder()
    process = corner.process
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]

    # Check the kit files
    for include in includes:
        if not (folder / include).is_file():
            raise CornerError(f"corner {corner.name}: no model file {folder / include}")
    lines = [f"* run at {process}, {number(corner.vdd)} V, {number(corner.temp)} C"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {folder / include}" for include in includes]
    lines += [".option seed=1 ", f".temp {number(corner.temp)}", f".param vdd={number(corner.vdd)}"]
    return "\n".join(lines) + "\n"
