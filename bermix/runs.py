import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FOLDER = re.compile(r"runs in (\S+)")
NETLISTS = re.compile(r"Not a sign-off\. (.+?); runs in")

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


def read_run(folder):
    """Figures and symptom of one run folder, from its logs in the order they were written."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        return {"ran": False, "figures": [], "symptom": "no run folder"}
    logs = sorted(folder.glob("*.log"), key=lambda path: path.stat().st_mtime)
    text = "\n".join(path.read_text(errors="replace") for path in logs)
    return {"ran": bool(logs), "figures": figures(text), "symptom": symptom(text)}


def values_of(run, name):
    return [value for found, value in run["figures"] if found == name]


def simulate(config, bench, corners, at, jobs):
    """One signoff sim over every corner and combination of parameters; returns its output and folder."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners)]
    for name, values in at.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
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
