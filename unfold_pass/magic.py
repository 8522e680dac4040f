# Magic batch driver

import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import UnfoldError

END_MARK = "UNFOLD_SCRIPT_END"
COUNT_MARK = "UNFOLD_DRC_COUNT"
SECONDS = 300


class MagicError(UnfoldError):
    pass


def magicrc():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise MagicError(f"no magicrc at {path}")
    return path


def script(name, ports, lef_properties, outputs):
    """The five steps: ports, DRC, extraction, LEF and GDS, save."""
    lines = [f"load {name}", "select top cell", "port makeall"]

    # Ports in schematic order
    for index, (port, direction, use) in enumerate(ports, start=1):
        lines.append(f"port {port} index {index}")
        lines.append(f"port {port} class {direction}")
        lines.append(f"port {port} use {use}")

    # Full DRC count
    lines += [
        "drc style drc(full)",
        "drc check",
        "drc catchup",
        f'puts "{COUNT_MARK} [drc list count total]"',
    ]

    # Extraction
    lines += [
        "extract all",
        "ext2spice lvs",
        f"ext2spice -o {outputs['lvs']}",
        "ext2spice cthresh 0",
        f"ext2spice -o {outputs['spice']}",
    ]

    # Abstract and stream
    for key, value in lef_properties.items():
        lines.append(f"property {key} {{{value}}}")
    lines += [
        f"lef write {outputs['lef']}",
        f"gds write {outputs['gds']}",
        f"save {outputs['mag']}",
        f'puts "{END_MARK}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def empty_ports(ext_text):
    """Port nodes of the top cell whose node line has no area on any layer."""
    ports = re.findall(r'^port "([^"]+)"', ext_text, re.MULTILINE)
    nodes = {}
    for match in re.finditer(r'^node "([^"]+)" (.*)$', ext_text, re.MULTILINE):
        fields = match.group(2).split()
        nodes[match.group(1)] = fields
    # Magic writes the substrate node with no area at all, so only its label is checked
    substrate = set(re.findall(r'^substrate "([^"]+)"', ext_text, re.MULTILINE))
    empty = []
    for port in ports:
        if port in substrate:
            continue
        fields = nodes.get(port)
        if fields is None:
            empty.append(port)
            continue
        # R C x y type, then area and perimeter of each resistance class
        try:
            areas = [int(value) for value in fields[5:]]
        except ValueError:
            raise MagicError(f"unreadable node line for port {port}") from None
        if not any(areas):
            empty.append(port)
    return sorted(empty)


def check_log(log):
    moved = [line for line in log.splitlines() if "Moving label" in line]
    if moved:
        raise MagicError("Magic moved a label: " + moved[0].strip())
    if END_MARK not in log:
        raise MagicError("Magic stopped before the end of the script")
    match = re.search(rf"^{COUNT_MARK} (\d+)\s*$", log, re.MULTILINE)
    if not match:
        raise MagicError("Magic's log has no DRC count")
    return int(match.group(1))


def finish(name, sources, run_folder, outputs, ports, lef_properties, magic="magic"):
    """Run Magic on written .mag files and check what it left."""
    if shutil.which(magic) is None:
        raise MagicError(f"{magic} is not on the PATH")
    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    for source in sources:
        shutil.copy(source, run_folder)
    for path in outputs.values():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    absolute = {key: str(Path(path).resolve()) for key, path in outputs.items()}
    (run_folder / "finish.tcl").write_text(script(name, ports, lef_properties, absolute))

    # Run in batch
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), "finish.tcl"]
    try:
        result = subprocess.run(
            command, cwd=run_folder, capture_output=True, text=True, timeout=SECONDS, stdin=subprocess.DEVNULL
        )
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {name} within {SECONDS} s") from None
    log = result.stdout + result.stderr
    (run_folder / "magic.log").write_text(log)

    # Judge the run, not the design
    count = check_log(log)
    ext = run_folder / f"{name}.ext"
    if not ext.is_file():
        raise MagicError(f"Magic wrote no {ext.name}")
    empty = empty_ports(ext.read_text())
    if empty:
        raise MagicError(f"port {', '.join(empty)} of {name} has no area in {ext.name}: its label lies over shapes of a subcell only")
    for key, path in absolute.items():
        if not Path(path).is_file():
            raise MagicError(f"Magic wrote no {key} file {path}")
    return count
