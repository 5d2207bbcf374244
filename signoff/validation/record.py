"""Keep a validation point's sign-off values and name the run that made them."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def git(*arguments):
    """Return git's output with its trailing newline cut, keeping the leading blank of a status line."""
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.rstrip("\n")


def start(name):
    """Note the commit and the changed files before the run, since the tree may move while it runs."""
    folder = ROOT / "build" / "validation" / name
    folder.mkdir(parents=True, exist_ok=True)
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    (folder / "started.toml").write_text(
        f'commit = "{git("rev-parse", "HEAD")}"\n'
        f"changed_files = [{', '.join(repr(path).replace(chr(39), chr(34)) for path in changed)}]\n")


def finish(name, output):
    values = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    started = ROOT / "build" / "validation" / name / "started.toml"
    if not started.is_file():
        raise SystemExit(f"record.py: {started.relative_to(ROOT)} is missing, so the run's commit is unknown")
    if not values.is_file():
        raise SystemExit(f"record.py: {values.relative_to(ROOT)} is missing, so the run of {name} gave no values")
    lines = [line for line in Path(output).read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise SystemExit(f"record.py: {output} does not end in signoff's verdict")

    # Copy the values and write where they came from
    folder = ROOT / "tests" / "fixtures" / "validation" / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(values, folder / "values.csv")
    text = [
        f"# Run that made values.csv of the validation point {name}; written by signoff/validation/record.py",
        f'command = "make validate-{name}"',
        started.read_text().strip(),
        f'verdict = "{lines[-1]}"',
    ]
    (folder / "run.toml").write_text("\n".join(text) + "\n")
    print(f"record.py: kept {name}'s values, {lines[-1]}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "start":
        start(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "finish":
        finish(*sys.argv[2:])
    else:
        raise SystemExit("usage: record.py start NAME | record.py finish NAME SIGNOFF_OUTPUT")
