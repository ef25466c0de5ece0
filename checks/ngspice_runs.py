import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNER_FIELDS = (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float)))

RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s+\S+\s+(\S+)\s.*failed", re.IGNORECASE)

# ngspice's rusage lines carry spaces in their labels, so they are matched whole.
RUSAGE_LINE = re.compile(r"^\s*([A-Za-z][A-Za-z ]*?)\s*=\s*(\S.*?)\s*$")
RUSAGE_LABELS = {
    "Transient analysis time": "tran_cpu_s",
    "Netlist loading time": "load_s",
    "Subckt and Param expansion time": "expansion_s",
    "Netlist parsing time": "parsing_s",
}


class CheckError(Exception):
    pass


# CORNERS

def check_corner(corner, name, source):
    for key, kind in CORNER_FIELDS:
        value = corner.get(key)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise CheckError(f"corner {name}: '{key}' is missing or of the wrong type in {source}")


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CheckError(f"limits file {path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"limits file {path} does not parse: {error}")


def load_corners(path):
    table = read_limits(path)
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CheckError(f"limits file {path} has no [[corner]] tables")

    names = set()
    for index, corner in enumerate(corners):
        if not isinstance(corner, dict):
            raise CheckError(f"[[corner]] number {index + 1} in {path} is not a table")
        name = corner.get("name", f"[[corner]] number {index + 1}")
        check_corner(corner, name, path)
        if name in names:
            raise CheckError(f"corner {name}: listed twice in {path}")
        names.add(name)
    return corners


def model_sections(models):
    try:
        text = Path(models).read_text()
    except FileNotFoundError:
        raise CheckError(f"model library {models} is missing")
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".lib ") and len(line.split()) > 1}


def check_processes(corners, sections):
    for corner in corners:
        if corner["process"] not in sections:
            raise CheckError(f"corner {corner['name']}: process '{corner['process']}' is not a section of the model library")


# DECKS

def read_template(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"deck template {path} is missing")


def corner_header(corner, models):
    return "\n".join((
        f'.lib "{models}" {corner["process"]}',
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ))


def render_deck(template, fills):
    for placeholder in fills:
        if placeholder not in template:
            raise CheckError(f"deck template has no {placeholder}")
    for placeholder, text in fills.items():
        template = template.replace(placeholder, text)
    return template


# RESULTS

def finite(field, where):
    try:
        value = float(field)
    except ValueError:
        raise CheckError(f"{where} '{field}' is not a number")
    if not math.isfinite(value):
        raise CheckError(f"{where} is {field}, not a finite number")
    return value


def parse_results(run, text, names):
    values = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise CheckError(f"{run}: measure {failed.group(1)} failed")
        if line.lstrip().lower().startswith("error"):
            raise CheckError(f"{run}: ngspice reported '{line.strip()}'")

        name = field = None
        rusage = RUSAGE_LINE.match(line)
        if rusage and rusage.group(1) in RUSAGE_LABELS:
            name, field = RUSAGE_LABELS[rusage.group(1)], rusage.group(2)
        else:
            match = RESULT_LINE.match(line)
            if match:
                name, field = match.groups()
        if name not in names:
            continue

        try:
            value = float(field)
        except ValueError:
            raise CheckError(f"{run}: result line '{line.strip()}' does not parse")
        if not math.isfinite(value):
            raise CheckError(f"{run}: {name} is {field}")
        if name in values and values[name] != value:
            raise CheckError(f"{run}: {name} printed twice with different values")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{run}: no {', '.join(missing)} in the ngspice output")
    return values


# RUNS

def first_error(text):
    for line in text.splitlines():
        if "error" in line.lower():
            return line.strip()
    return "no error line in its output"


def find_ngspice(skipped="no run started"):
    found = shutil.which("ngspice")
    if found is None:
        raise CheckError(f"ngspice is not on PATH, so {skipped}")
    # Each run starts in its own folder, so a relative PATH entry would no longer resolve.
    return os.path.abspath(found)


def run_deck(run, folder, deck_name, deck_text, ngspice, log_name="ngspice.log"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(deck_text)

    # One thread a run, so that runs side by side do not share cores and
    # their CPU times compare.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", deck_name], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{run}: ngspice did not start: {error}")
    output = done.stdout + "\n" + done.stderr
    (folder / log_name).write_text(output)

    if done.returncode != 0:
        raise CheckError(f"{run}: ngspice exited with {done.returncode} ({first_error(output)})")
    return output


# Each job's attempt returns its result or raises CheckError. Every job runs,
# and their errors are raised together, so one failing corner does not hide
# another.
def run_jobs(jobs, attempt, workers):
    def guarded(job):
        try:
            return attempt(job), None
        except CheckError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(guarded, jobs))

    errors = [error for _, error in outcomes if error]
    if errors:
        raise CheckError("\n".join(errors))
    return [value for value, _ in outcomes]
