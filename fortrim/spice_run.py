"""Decks run by command benches, through the header and netlist that signoff writes."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix)", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def signoff_env():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist")}
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run this through signoff") from None


def write_deck(template, path, header, netlist, values=None, root=None):
    # the template is a plain deck: title line, then the bench
    root = Path(root or Path.cwd()).resolve()
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise RunError(f"{template} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    for key, value in (values or {}).items():
        body = body.replace(f"%{key}%", value)
    left = re.findall(r"%[a-z_]+%", body)
    if left:
        raise RunError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    Path(path).write_text(text)
    return path


def run_deck(deck, log):
    # ngspice -b returns 0 after some errors, so the log is read too
    deck, log = Path(deck), Path(log)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=deck.parent,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines() if ERROR.match(line.strip())]
    if result.returncode != 0 or bad or not text:
        reason = bad[0] if bad else (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        raise RunError(f"{deck.name}: ngspice failed: {reason}")
    return text


def figures(text, names=()):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"unreadable figure line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no figure {', '.join(missing)} in the log")
    return found
