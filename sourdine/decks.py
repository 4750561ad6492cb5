"""Decks of the model and trim commands: filled from templates under benches/, run in ngspice
through the corner's header and the cells' netlist that signoff hands to a command bench."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

MARKER = re.compile(r"@([A-Z_]+)@")
# lines of an ngspice log that void its figures; a failed measure is among them, because no deck
# of these commands expects one
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|too (few|many) parameters|is not a valid|undefined parameter|"
    r"^\s*\.?meas\w*\s.*failed|failed!|can't evaluate|singular matrix.*aborted",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)
# the model libraries whose sections have a mismatch variant in the kit
MISMATCH_LIBRARY = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
                              re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"^(\.option\b.*\bseed=)(\d+)", re.IGNORECASE | re.MULTILINE)


class DeckError(RuntimeError):
    pass


@dataclass
class Setting:
    """What signoff hands to a command bench."""

    header: Path
    netlist: Path
    directory: Path
    corner: str
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise DeckError(f"not run by signoff: {', '.join(missing)} not set")
        setting = cls(Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                      Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_CORNER"],
                      float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise DeckError(f"{path}: no such file")
        return setting


def sample_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed.

    A command bench runs once for a row without samples, so it draws its own: this is the header
    that signoff writes for a sample run, the same libraries with _mismatch sections and the seed
    in the option line."""
    text, count = MISMATCH_LIBRARY.subn(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    if not re.search(r"cornerMOSlv\.lib\s+\w+_mismatch", text, re.IGNORECASE):
        raise DeckError("the header loads no low-voltage MOS section to draw mismatch from")
    text, seeds = SEED.subn(lambda match: f"{match[1]}{int(seed)}", text)
    if seeds != 1:
        raise DeckError(f"the header has {seeds} seed options, expected one")
    return text


def fill(template, replacements):
    """A template's text with every @NAME@ marker replaced; a marker left over or one that the
    template lacks is an error."""
    path = BENCHES / template
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    text = path.read_text()
    found = set(MARKER.findall(text))
    given = set(replacements)
    if found - given:
        raise DeckError(f"{template}: no value for {', '.join(sorted(found - given))}")
    if given - found:
        raise DeckError(f"{template}: no marker {', '.join(sorted(given - found))}")
    return MARKER.sub(lambda match: str(replacements[match[1]]), text)


def macro_harness():
    """The macro benches' harness, with the project's root in place of $ROOT."""
    return (BENCHES / "macro_harness.inc").read_text().replace("$ROOT", str(ROOT))


def assemble(text, header, netlist):
    """The deck: the template's title line, then the header and the cells, then its body."""
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith("."):
        raise DeckError("a deck starts with a title line")
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def run(deck, directory, name):
    """Run a deck in ngspice; returns the log's text. Any error line or a non-zero exit fails."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    check(text, f"{log}")
    if done.returncode != 0:
        raise DeckError(f"ngspice exited with {done.returncode}; see {log}")
    return text


def check(text, where):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise DeckError(f"{where}: {line.strip()}")


def figures(text, names=None):
    """The 'name = number' lines of a log as a dict (the last of each name). Named figures that
    are missing or not finite are errors."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = math.nan
    for name in names or ():
        if name not in found:
            raise DeckError(f"no figure {name} in the log")
        if not math.isfinite(found[name]):
            raise DeckError(f"figure {name} is not a number")
    return found
