"""The signoff run whose extracted netlist is characterised, copied out of build/signoff/cccdta/."""

import hashlib
import json
import re
import shutil
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from .errors import CharacterisationError
from .runner import SIGNOFF

NETLIST = "cccdta.spice"
REPORT = "report.json"
RUN_TEXT = "run.txt"
RUN_FIELDS = ("commit", "date", "verdict", "source", "copied")
COMMIT = re.compile(r"^[0-9a-f]{40}$")


def git(folder, *arguments):
    try:
        completed = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacterisationError("git is not on PATH") from None
    if completed.returncode != 0:
        raise CharacterisationError(f"git {' '.join(arguments)} failed in {folder}: {completed.stderr.strip()}")
    return completed.stdout


def head(folder):
    commit = git(folder, "rev-parse", "HEAD").strip()
    if not COMMIT.match(commit):
        raise CharacterisationError(f"git gave {commit!r} as the commit of {folder}")
    return commit


def committed(folder, what):
    """The commit of the checkout holding folder, which must have no uncommitted change to a tracked file."""
    commit = head(folder)
    changed = git(folder, "status", "--porcelain", "--untracked-files=no").rstrip()
    if changed:
        raise CharacterisationError(f"{what} has uncommitted changes to tracked files: "
                                    + ", ".join(line[3:] for line in changed.splitlines()))
    return commit


def read_report(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CharacterisationError(f"{path} cannot be read: {error}") from error
    if not isinstance(data, dict):
        raise CharacterisationError(f"{path} is not a signoff report")
    return data


def check_inputs(report, path, root):
    """Every input that signoff hashed must be in the checkout as it was judged."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise CharacterisationError(f"{path} lists no inputs, so its commit cannot be matched with the checkout")
    for name, digest in inputs.items():
        file = Path(root) / name
        if not file.is_file():
            raise CharacterisationError(f"{file}, an input of {path}, does not exist")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise CharacterisationError(f"{file} has changed since the signoff run of {path}")


def copy(source, target=SIGNOFF, now=None):
    """Copy the netlist and report of a finished signoff run, with its commit and date, to target.

    Refuses a missing file, a verdict other than PASS, a checkout with an
    uncommitted change to a tracked file and an input of the run that the
    checkout no longer holds. Gives the fields written to run.txt.
    """
    source = Path(source).resolve()
    netlist = source / "netlists" / NETLIST
    report_path = source / REPORT
    for path in (netlist, report_path):
        if not path.is_file():
            raise CharacterisationError(f"{path} does not exist")

    report = read_report(report_path)
    if report.get("verdict") != "PASS":
        raise CharacterisationError(f"{report_path} has the verdict {report.get('verdict')!r}, not PASS")

    commit = committed(source, f"the checkout holding {source}")
    check_inputs(report, report_path, git(source, "rev-parse", "--show-toplevel").strip())

    # signoff writes report.json last, so its time is the run's
    date = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    now = now or datetime.now(timezone.utc)
    fields = {
        "commit": commit,
        "date": date.isoformat(timespec="seconds"),
        "verdict": report["verdict"],
        "source": str(source),
        "copied": now.isoformat(timespec="seconds"),
    }

    # A new folder replaces the old one whole, so a refused or broken copy leaves no mixture
    target = Path(target)
    fresh = target.with_name(target.name + ".new")
    shutil.rmtree(fresh, ignore_errors=True)
    fresh.mkdir(parents=True)
    shutil.copyfile(netlist, fresh / NETLIST)
    shutil.copyfile(report_path, fresh / REPORT)
    (fresh / RUN_TEXT).write_text("".join(f"{key} = {value}\n" for key, value in fields.items()))
    shutil.rmtree(target, ignore_errors=True)
    fresh.rename(target)
    return fields


def read_run_text(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path} cannot be read: {error}") from error
    fields = {}
    for line in lines:
        key, equals, value = line.partition(" = ")
        if not equals or key not in RUN_FIELDS or key in fields or not value.strip():
            raise CharacterisationError(f"{path} has a garbled line: {line!r}")
        fields[key] = value.strip()
    if missing := [key for key in RUN_FIELDS if key not in fields]:
        raise CharacterisationError(f"{path} gives no {', '.join(missing)}")
    if not COMMIT.match(fields["commit"]):
        raise CharacterisationError(f"{path} gives {fields['commit']!r} as the commit")
    return fields


def spec_rows(report, path):
    try:
        items = report["checks"]["spec"]["items"]
        rows = [{"name": item["name"], "status": item["status"], "text": item["text"]} for item in items]
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"{path} has no readable spec items: {error!r}") from None
    if not rows or not all(isinstance(value, str) for row in rows for value in row.values()):
        raise CharacterisationError(f"{path} has no readable spec items")
    return rows


def parasitics(report, path):
    try:
        pex = report["checks"]["pex"]
        texts = [item["text"] for item in pex["items"]] + list(pex.get("notes", []))
    except (KeyError, TypeError) as error:
        raise CharacterisationError(f"{path} has no readable pex check: {error!r}") from None
    if not pex["items"] or not all(isinstance(text, str) for text in texts):
        raise CharacterisationError(f"{path} has no readable pex check")
    return "; ".join(texts)


def read(folder=SIGNOFF):
    """The copied run: the netlist's path, the results file's signoff entry and the report itself."""
    folder = Path(folder)
    for name in (NETLIST, REPORT, RUN_TEXT):
        if not (folder / name).is_file():
            raise CharacterisationError(
                f"{folder / name} does not exist; copy a signoff run first (python -m characterise copy --from DIR)")

    fields = read_run_text(folder / RUN_TEXT)
    report_path = folder / REPORT
    report = read_report(report_path)
    if fields["verdict"] != "PASS" or report.get("verdict") != fields["verdict"]:
        raise CharacterisationError(
            f"{folder} holds the verdict {fields['verdict']!r} in {RUN_TEXT} and {report.get('verdict')!r} "
            f"in {REPORT}, where both must be PASS")

    entry = {
        "commit": fields["commit"],
        "date": fields["date"],
        "verdict": fields["verdict"],
        "netlist_md5": hashlib.md5((folder / NETLIST).read_bytes()).hexdigest(),
        "parasitics": parasitics(report, report_path),
        "rows": spec_rows(report, report_path),
    }
    return folder / NETLIST, entry, report
