import os
import re
import subprocess
from pathlib import Path

from lagless import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "lagless_channel.osdi"
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I)


def built(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: run make")
    return path


def compose(deck, corner=False, model=False, lines=(), parts=()):
    """A deck's text with the project's includes made absolute, ready for another folder.

    With corner, the corner's models and cells from signoff follow the title. With model, the
    channel model is loaded ahead of the circuit. Then come the lines and the project's files in
    parts, ahead of the deck's own body.
    """
    title, *rest = Path(deck).read_text().split("\n")
    body = []
    for line in rest:
        found = INCLUDE.match(line)
        if found and not Path(found[2]).is_absolute() and (ROOT / found[2]).is_file():
            line = f"{found[1]}{ROOT / found[2]}"
        body.append(line)
    head = [title]
    if corner:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                raise MeasurementError(f"{name} is not set: the corner's run goes through signoff")
            head.append(f".include {os.environ[name]}")
    if model:
        head += [".control", f"pre_osdi {built(MODEL)}", ".endc"]
    head += list(lines) + [f".include {built(ROOT / part)}" for part in parts]
    return "\n".join(head + body)


def simulate(text, folder, name, failed=FAILED, environment=None):
    """Runs a deck in batch in the folder and returns what ngspice printed, which is also logged.

    A bench whose measures must all succeed passes a stricter failed pattern.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        finished = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                  env=environment)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the path") from None
    printed = finished.stdout + finished.stderr
    (folder / f"{name}.log").write_text(printed)
    if finished.returncode != 0:
        raise MeasurementError(f"ngspice ended with {finished.returncode} on {path}, see {name}.log")
    if found := failed.search(printed):
        raise MeasurementError(f"ngspice printed '{found[0].strip()}' in {folder / name}.log")
    return finished.stdout
