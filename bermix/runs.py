import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FOLDER = re.compile(r"runs in (\S+)")
NETLISTS = re.compile(r"Not a sign-off\. (.+?); runs in")
SIMULATOR_ERROR = re.compile(r"^\s*Error\b")
MAIN_LOGS = ["run.log", "command.log"]

# log lines that tell why a run stopped: a cause, then the simulator's own error
CAUSES = ["temperature limiting function received NaN", "Traceback"]
ERRORS = ["Error", "SystemExit", "ValueError"]


def figures(text):
    """Every 'name = number' line of a log, in order, as (name, value) pairs."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.append((match.group(1), value))
    return found


def folder_name(corner, values):
    """signoff's name for one run folder: the corner, then each parameter in name order."""
    parts = [corner]
    for name in sorted(values):
        parts += [name, str(float(values[name]))]
    return "_".join(parts)


def symptom(text):
    """The cause and the first error line of a log, or an empty string when it has neither."""
    found = []
    for markers in (CAUSES, ERRORS):
        for line in text.splitlines():
            if any(marker.lower() in line.lower() for marker in markers):
                found.append(line.strip())
                break
    return " / ".join(found)


def simulator_error(text):
    """The first line of a log that starts as the simulator's own error lines do, or an empty string."""
    for line in text.splitlines():
        if SIMULATOR_ERROR.match(line):
            return line.strip()
    return ""


def read_run(folder):
    """Figures and symptom of one run folder, from its logs in the order they were written.

    error holds an error line of the bench's own log (run.log of a deck, command.log of a command
    bench). The logs of a command bench's inner decks are read for figures and symptoms only,
    because the chain's start from 27 C may fail without voiding the run.
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        return {"ran": False, "figures": [], "symptom": "no run folder", "error": ""}
    logs = sorted(folder.glob("*.log"), key=lambda path: path.stat().st_mtime)
    text = "\n".join(path.read_text(errors="replace") for path in logs)
    error = ""
    for main in (folder / name for name in MAIN_LOGS):
        if main.is_file() and not error:
            error = simulator_error(main.read_text(errors="replace"))
    return {"ran": bool(logs), "figures": figures(text), "symptom": symptom(text), "error": error}


def values_of(run, name):
    return [value for found, value in run["figures"] if found == name]


def outcome(run, wanted):
    """Status, figures and reason of one run.

    wanted maps each figure to the number of values that the run must print. A run failed when
    it has no log, when a wanted figure is missing, printed a wrong number of times or not
    finite, or when its own log holds a simulator error.
    """
    found = {}
    problems = []
    for name, count in wanted.items():
        values = values_of(run, name)
        if not values:
            problems.append(f"no {name}")
        elif len(values) != count:
            problems.append(f"{len(values)} values of {name}, expected {count}")
        elif not all(math.isfinite(value) for value in values):
            problems.append(f"{name} is not finite")
        else:
            found[name] = values
    if run["ran"] and not problems and not run.get("error"):
        return {"status": "ran", "found": found, "reason": ""}
    parts = [run["symptom"]]
    if run.get("error") and run["error"] not in run["symptom"]:
        parts.append(run["error"])
    parts.append("; ".join(problems))
    reason = " / ".join(part for part in parts if part) or "no log"
    return {"status": "failed", "found": found, "reason": reason}


def simulate(config, bench, corners, at, jobs):
    """One signoff sim over every corner and combination of parameters; returns its output and folder."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners)]
    for name, values in at.items():
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    command += ["-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = FOLDER.search(output)
    if match:
        folder = ROOT / match.group(1) / bench
    else:
        name = pathlib.Path(config).stem
        folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench
    return " ".join(command), output, result.returncode, folder


def netlists(output):
    """signoff's own words on which cells were schematic and which extracted."""
    found = sorted(set(NETLISTS.findall(output)))
    if not found:
        return "signoff did not say which netlists it simulated."
    return " ".join(sentence.rstrip(".") + "." for sentence in found)


def commit():
    """HEAD's short hash, with its parents when it is a merge, and a mark for uncommitted changes."""
    result = subprocess.run(["git", "log", "-1", "--format=%h %p"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    words = result.stdout.split()
    if not words:
        return "unknown"
    name = words[0]
    if len(words) > 2:
        name += " (a merge of " + " and ".join(words[1:]) + ")"
    if state.stdout.strip():
        name += " with uncommitted changes"
    return name
