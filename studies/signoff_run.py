"""Decks of the project's studies that reuse the models, corner and cells of a run folder written by signoff."""
import os
import subprocess
from pathlib import Path


class StudyError(RuntimeError):
    pass


def header(run):
    """Everything of the signoff deck up to and including its .include of the cells."""
    lines = []
    for line in (Path(run) / "run.sp").read_text().splitlines():
        lines.append(line)
        if line.strip() == ".include cells.spice":
            return "\n".join(lines) + "\n"
    raise StudyError(f"{Path(run) / 'run.sp'} does not include cells.spice")


def ngspice(run, name, text, timeout=3600):
    """Writes the deck into the run folder and runs it with the .spiceinit that signoff wrote for the configuration."""
    run = Path(run)
    init = run.parents[2] / "spice"
    if not (init / ".spiceinit").exists():
        raise StudyError(f"no .spiceinit in {init}")
    (run / name).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", name], cwd=run, env=env, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise StudyError(f"ngspice failed on {run / name}")
    return done.stdout
