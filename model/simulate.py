"""Decks of the model's block benches, run through the sign-off tool's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^(error:|fatal)|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_CAP",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def inline(path):
    """The deck with its project includes written out, since it runs in another folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            lines.extend(inline(ROOT / words[1]).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck(path, env, replace=None):
    body = inline(ROOT / path)
    title, rest = body.split("\n", 1)
    for marker, text in (replace or {}).items():
        if marker not in rest:
            raise SimulationError(f"{path} has no line {marker}")
        rest = rest.replace(marker, text)
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            + rest)


def run(name, path, env, replace=None):
    """Runs one deck in the bench's folder and returns what it printed."""
    folder = Path(env["SIGNOFF_DIR"])
    source = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    source.write_text(deck(path, env, replace))
    result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log.write_text(result.stdout + result.stderr)
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if FAILURE.search(line.strip())]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {detail} (log in {log})")
    return result.stdout


def figures(text, pattern):
    """Every value printed as 'NAME = NUMBER' for a name that matches the pattern."""
    found = {}
    for match in re.finditer(rf"^({pattern}) = (\S+)$", text, re.MULTILINE):
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unreadable figure: {match.group(0)}") from None
        found.setdefault(match.group(1), []).append(value)
    return found
