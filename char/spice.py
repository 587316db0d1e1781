import math
import os
import re
import shutil
import string
import subprocess
from pathlib import Path

TEMPLATES = Path(__file__).resolve().parent / "templates"

# ".meas" result lines as ngspice -b prints them: "name = value" and, for trig/targ, more fields
RESULT = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)")
FAILURE = re.compile(r"failed|^error|\berror:|timestep too small|aborted", re.IGNORECASE)


class RunError(Exception):
    """A deck that did not give every measure it was run for."""


def fill(template, values):
    """The text of template (a file name in char/templates) with every ${name} replaced.
    A name missing from values is an error, never left in the deck."""
    text = (TEMPLATES / template).read_text()
    try:
        return string.Template(text).substitute(values)
    except KeyError as missing:
        raise RunError(f"{template}: no value for {missing}") from None


def subckt_ports(netlist, cell):
    """Port names of CELL's .subckt line in the netlist, in order."""
    path = Path(netlist)
    if not path.is_file():
        raise RunError(f"there is no netlist {netlist}")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise RunError(f"{netlist} has no .subckt {cell}")


def read_measures(log, names, optional=()):
    """Values of the measures named, from an ngspice log. A measure that is missing (unless optional),
    printed twice, reported as failed or not a finite number is an error, as is any ngspice error line."""
    values = {}
    for line in log.splitlines():
        text = line.strip()
        if FAILURE.search(text):
            raise RunError(f"ngspice: {text}")
        match = RESULT.match(text)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise RunError(f"measure {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"measure {name}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"measure {name} is {word}")
        values[name] = value
    missing = [name for name in names if name not in values and name not in optional]
    if missing:
        raise RunError(f"no value for measure {', '.join(missing)}")
    return values


def run(deck, folder, names, optional=()):
    """Run deck (text) with ngspice -b, one thread, in folder, which is emptied first.
    Returns ({measure: value} for names, CPU seconds); anything short of every measure but the optional
    ones is a RunError."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.out", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.out").read_text()
    if process.returncode != 0:
        raise RunError(f"{folder}: ngspice exit status {process.returncode}")
    try:
        return read_measures(text, names, optional), seconds
    except RunError as problem:
        raise RunError(f"{folder}: {problem}") from None
