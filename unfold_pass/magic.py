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

# Lines of Magic's log that stop a build
STOPS = [
    (re.compile(r"Moving label"), "Magic moved a label"),
    (re.compile(r"^Index \d+ is used for ports"), "Magic gave two ports one index"),
]

# Lines of Magic's log that tell why a script stopped
ERROR_LINE = re.compile(r"error|invalid|unknown|cannot|can't|couldn't|no such", re.IGNORECASE)
ERROR_LINES = 5

# Characters that Tcl reads as more than a letter of a word
TCL_SPECIAL = set(' \t\\$[]{}";')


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


def tcl_word(text):
    """One Tcl word holding text as it is."""
    text = str(text)
    if not text or "\n" in text or "\r" in text:
        raise MagicError(f"{text!r} cannot be written as one word of Magic's script")
    return "".join("\\" + character if character in TCL_SPECIAL else character for character in text)


def script(name, ports, lef_properties, outputs):
    """The five steps: ports, DRC, extraction, LEF and GDS, save.

    Every output is named relative to the run folder, because Magic's save
    splits a path at its spaces.
    """
    word = {key: tcl_word(path) for key, path in outputs.items()}
    lines = [f"load {tcl_word(name)}", "select top cell", "port makeall"]

    # Ports in schematic order
    for index, (port, direction, use) in enumerate(ports, start=1):
        port = tcl_word(port)
        lines.append(f"port {port} index {index}")
        lines.append(f"port {port} class {tcl_word(direction)}")
        lines.append(f"port {port} use {tcl_word(use)}")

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
        f"ext2spice -o {word['lvs']}",
        "ext2spice cthresh 0",
        f"ext2spice -o {word['spice']}",
    ]

    # Abstract and stream
    for key, value in lef_properties.items():
        lines.append(f"property {tcl_word(key)} {tcl_word(value)}")
    lines += [
        f"lef write {word['lef']}",
        f"gds write {word['gds']}",
        f"save {word['mag']}",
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


def ext_ports(ext_text):
    """Port names of the top cell's .ext, in index order."""
    ports = []
    for line in ext_text.splitlines():
        if not line.startswith("port "):
            continue
        match = re.fullmatch(r'port "([^"]+)" (\d+) (-?\d+ ){4}\S+', line)
        if not match:
            raise MagicError(f"unreadable port line: {line}")
        ports.append((int(match.group(2)), match.group(1)))
    indices = [index for index, _ in ports]
    if len(set(indices)) != len(indices):
        raise MagicError("two ports of the .ext share an index")
    return [port for _, port in sorted(ports)]


def lef_pins(lef_text):
    """Pin names of a LEF macro, in file order."""
    return re.findall(r"^\s*PIN\s+(\S+)\s*$", lef_text, re.MULTILINE)


def check_ports(name, wanted, found, where):
    if found != wanted:
        raise MagicError(
            f"ports of {name} in {where} are {' '.join(found) or 'none'}, "
            f"not the schematic's {' '.join(wanted)}"
        )


def error_lines(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in lines if ERROR_LINE.search(line)]
    return (errors or lines)[-ERROR_LINES:]


def check_log(log, path="magic.log"):
    for pattern, what in STOPS:
        stopped = [line for line in log.splitlines() if pattern.search(line)]
        if stopped:
            raise MagicError(f"{what}: {stopped[0].strip()} (see {path})")
    if END_MARK not in log:
        last = "\n  ".join(error_lines(log)) or "(the log is empty)"
        raise MagicError(f"Magic stopped before the end of the script. Last lines of {path}:\n  {last}")
    match = re.search(rf"^{COUNT_MARK} (\d+)\s*$", log, re.MULTILINE)
    if not match:
        raise MagicError(f"{path} has no DRC count")
    return int(match.group(1))


def finish(name, sources, run_folder, outputs, ports, lef_properties, magic="magic"):
    """Run Magic on written .mag files in the run folder and check what it left.

    Outputs are paths relative to the run folder.
    """
    if shutil.which(magic) is None:
        raise MagicError(f"{magic} is not on the PATH")
    rcfile = magicrc()
    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    for source in sources:
        shutil.copy(source, run_folder)
    for path in outputs.values():
        (run_folder / path).parent.mkdir(parents=True, exist_ok=True)
    (run_folder / "finish.tcl").write_text(script(name, ports, lef_properties, outputs))

    # Run in batch
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "finish.tcl"]
    log_path = run_folder / "magic.log"
    try:
        result = subprocess.run(
            command, cwd=run_folder, capture_output=True, text=True, timeout=SECONDS, stdin=subprocess.DEVNULL
        )
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {name} within {SECONDS} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)

    # Judge the run, not the design
    count = check_log(log, log_path)
    ext = run_folder / f"{name}.ext"
    if not ext.is_file():
        raise MagicError(f"Magic wrote no {ext}")
    ext_text = ext.read_text()
    empty = empty_ports(ext_text)
    if empty:
        raise MagicError(f"port {', '.join(empty)} of {name} has no area in {ext.name}: its label lies over shapes of a subcell only")
    for key, path in outputs.items():
        if not (run_folder / path).is_file():
            raise MagicError(f"Magic wrote no {key} file {run_folder / path}")

    # Compare ports with the schematic
    wanted = [port for port, _, _ in ports]
    check_ports(name, wanted, ext_ports(ext_text), ext)
    check_ports(name, wanted, lef_pins((run_folder / outputs["lef"]).read_text()), run_folder / outputs["lef"])
    return count
