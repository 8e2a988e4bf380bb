import argparse
import datetime
import json
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

# last line of an ngspice batch run that got through its .control section
FINISHED = "Note: Simulation executed from .control section"


class LedgerError(Exception):
    pass


@dataclass
class Run:
    bench: str
    name: str
    start: float
    end: float

    @property
    def seconds(self):
        return self.end - self.start


@dataclass
class Group:
    name: str
    runs: list = field(default_factory=list)
    command: bool = False
    checks: tuple = ()

    @property
    def seconds(self):
        return sum(run.seconds for run in self.runs)

    @property
    def mean(self):
        return self.seconds / len(self.runs)

    def longest(self):
        return max(self.runs, key=lambda run: run.seconds)


@dataclass
class Configuration:
    name: str
    verdict: str
    written: float
    checks: dict
    benches: list
    faults: list

    def runs(self, part):
        return [run for group in getattr(self, part) for run in group.runs]


def last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else ""


def created(paths):
    # os.stat of Python 3.11 gives no creation time on Linux, so it is read with stat(1)
    result = subprocess.run(["stat", "--format=%.9W", "--", *map(str, paths)], capture_output=True, text=True)
    if result.returncode != 0:
        raise LedgerError(f"stat cannot read the creation times: {result.stderr.strip()}")
    words = result.stdout.split()
    if len(words) != len(paths):
        raise LedgerError(f"stat gave {len(words)} creation times for {len(paths)} files")
    times = []
    for path, word in zip(paths, words):
        try:
            time = float(word)
        except ValueError:
            time = 0.0
        if time <= 0:
            raise LedgerError(f"{path}: the file system gives no creation time")
        times.append(time)
    return times


def check_run(folder):
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise LedgerError(f"{folder}: the run has no {path.name}")
    ending = last_line(log)
    if ending != FINISHED:
        raise LedgerError(f"{log}: the log ends with {ending[:80]!r}, not with ngspice's normal end, "
                          "so the run crashed, was stopped or is still running")


def read_bench(bench):
    folders_of_runs = folders(bench)
    if not folders_of_runs:
        raise LedgerError(f"{bench}: the bench folder holds no run")
    for folder in folders_of_runs:
        check_run(folder)

    # a run starts when its log is created, which can be seconds after its deck was written
    starts = created([folder / "run.log" for folder in folders_of_runs])
    runs = []
    for folder, start in zip(folders_of_runs, starts):
        end = (folder / "run.log").stat().st_mtime
        if start < (folder / "run.sp").stat().st_mtime:
            raise LedgerError(f"{folder}: run.log was created before run.sp was last written")
        if end < start:
            raise LedgerError(f"{folder}: run.log was last written before it was created")
        runs.append(Run(bench.name, folder.name, start, end))
    return Group(bench.name, runs)


def folders(path):
    return sorted(entry for entry in path.iterdir() if entry.is_dir())


def read_benches(spec):
    return [read_bench(bench) for bench in folders(spec)]


def read_report(path):
    try:
        report = json.loads(path.read_text())
        verdict, checks = report["verdict"], report["checks"]
        seconds = {name: float(check["seconds"]) for name, check in checks.items()}
        faults = [item["name"] for item in checks["faults"]["items"]] if "faults" in checks else []
    except FileNotFoundError:
        raise LedgerError(f"{path}: no report, so the run is missing or did not finish") from None
    except (OSError, ValueError, TypeError, KeyError, AttributeError) as error:
        raise LedgerError(f"{path}: cannot read the report ({type(error).__name__}: {error})") from None
    if not isinstance(verdict, str):
        raise LedgerError(f"{path}: cannot read the report (the verdict is not a string)")
    return verdict, seconds, faults


def read_fault(folder):
    if (folder / "run").is_dir():
        spec = folder / "run" / "spec"
        if not spec.is_dir():
            # a fault that a layout check must catch runs no bench; its report names the checks it ran
            report = folder / "run" / "report.json"
            if not report.is_file():
                raise LedgerError(f"{folder}: the fault's run has no spec folder and no report.json")
            _verdict, checks, _faults = read_report(report)
            if not checks or "spec" in checks:
                raise LedgerError(f"{folder}: the fault's run has no spec folder")
            return Group(folder.name, checks=tuple(sorted(checks)))
        runs = [run for bench in read_benches(spec) for run in bench.runs]
        if not runs:
            raise LedgerError(f"{spec}: the fault's run holds no bench")
        return Group(folder.name, runs)
    if (folder / "command.log").is_file():
        return Group(folder.name, command=True)
    raise LedgerError(f"{folder}: the fault folder holds neither a run nor a command log")


def read_configuration(root, name):
    folder = Path(root) / name
    if not folder.is_dir():
        raise LedgerError(f"{folder}: no run folder for the configuration {name}")
    report = folder / "report.json"
    verdict, checks, fault_names = read_report(report)

    spec = folder / "spec"
    if not spec.is_dir():
        raise LedgerError(f"{folder}: the run has no spec folder")
    benches = read_benches(spec)
    if not benches:
        raise LedgerError(f"{spec}: the spec folder holds no bench")

    faults_folder = folder / "faults"
    found = [entry.name for entry in folders(faults_folder)] if faults_folder.is_dir() else []
    if sorted(found) != sorted(fault_names):
        raise LedgerError(f"{folder}: the report lists the faults {sorted(fault_names)} but the folder holds {sorted(found)}")
    faults = [read_fault(faults_folder / fault) for fault in fault_names]
    return Configuration(name, verdict, report.stat().st_mtime, checks, benches, faults)


def most_at_once(runs):
    # an end sorts before a start at the same instant
    events = sorted([(run.start, 1) for run in runs] + [(run.end, -1) for run in runs])
    count = most = 0
    for _, step in events:
        count += step
        most = max(most, count)
    return most


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def seconds(value):
    return f"{value:.1f}"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def heading(text, mark):
    return [text, mark * len(text), ""]


def group_table(label, groups):
    rows = []
    for group in groups:
        if group.command:
            rows.append((group.name, 0, "", "", "check command, no ngspice run", ""))
            continue
        if group.checks:
            rows.append((group.name, 0, "", "", f"{', '.join(group.checks)} only, no ngspice run", ""))
            continue
        longest = group.longest()
        where = f"``{longest.name}``" if label == "Bench" else f"``{longest.bench}/{longest.name}``"
        rows.append((group.name, len(group.runs), seconds(group.seconds), seconds(group.mean), where, seconds(longest.seconds)))
    runs = [run for group in groups for run in group.runs]
    total = sum(run.seconds for run in runs)
    rows.append(("Total", len(runs), seconds(total), seconds(total / len(runs)) if runs else "", "", ""))
    return table((label, "Runs", "CPU (s)", "Mean (s)", "Longest run", "Longest (s)"), rows)


def configuration_section(config):
    stamp = datetime.datetime.fromtimestamp(config.written, datetime.timezone.utc)
    spec_runs, fault_runs = config.runs("benches"), config.runs("faults")
    text = (f"From ``signoff run signoff/{config.name}.toml``, whose report.json was written {stamp:%Y-%m-%d %H:%M UTC} "
            f"with the verdict {config.verdict}. At most {count(most_at_once(spec_runs), 'spec run')} ran at once")
    if fault_runs:
        text += f", and at most {count(most_at_once(fault_runs), 'fault run')}."
    else:
        text += "."
    parts = heading(config.name, "-") + [text, "", group_table("Bench", config.benches), ""]
    if config.faults:
        parts += ["The runs of a fault are those of its own ``signoff run`` on the patched copy.", "",
                  group_table("Fault", config.faults), ""]
    else:
        parts += ["The configuration has no fault.", ""]
    return parts


def totals_table(configs):
    rows, sums = [], [0, 0.0, 0, 0.0, 0.0, 0.0, 0.0]
    for config in configs:
        spec_runs, fault_runs = config.runs("benches"), config.runs("faults")
        values = [len(spec_runs), sum(run.seconds for run in spec_runs), len(fault_runs),
                  sum(run.seconds for run in fault_runs), config.checks.get("spec", 0.0),
                  config.checks.get("faults", 0.0), sum(config.checks.values())]
        sums = [total + value for total, value in zip(sums, values)]
        rows.append(total_row(config.name, values))
    rows.append(total_row("All", sums))
    header = ("Configuration", "Spec runs", "Spec CPU (s)", "Fault runs", "Fault CPU (s)", "CPU (s)", "Mean (s)",
              "Spec wall (s)", "Faults wall (s)", "Run wall (s)")
    return table(header, rows)


def total_row(name, values):
    spec_runs, spec_cpu, fault_runs, fault_cpu, spec_wall, faults_wall, run_wall = values
    runs, cpu = spec_runs + fault_runs, spec_cpu + fault_cpu
    return (name, spec_runs, seconds(spec_cpu), fault_runs, seconds(fault_cpu), seconds(cpu),
            seconds(cpu / runs) if runs else "", seconds(spec_wall), seconds(faults_wall), seconds(run_wall))


def page(configs, command, left_out):
    parts = [
        f".. generated by {command} (make ledger); do not edit",
        "",
        *heading("CPU ledger of the sign-off runs", "="),
        "This page gives the CPU time of the ngspice runs that ``signoff run`` makes for each configuration, read",
        "from the run folders in ``build/signoff``. The ngspice 45 installed here is built without getrusage, so",
        "``rusage totcputime`` prints the elapsed time only and no log holds the CPU time of its run. Every run is",
        "single-threaded, so its time is taken from the creation of its log (``run.log``, created as ngspice",
        "starts) to the last write of that log at the end of the run. This is its CPU time while no core of the",
        "machine is oversubscribed, and more than its CPU time otherwise. The deck (``run.sp``) is no measure of",
        "the start, because it is written before the run is started, at times many seconds before. The builds,",
        "patches and check commands of the faults and the work of ``signoff`` itself are not counted.",
        "",
        "Every log must end with the line that ngspice prints at the normal end of a batch run,",
        f"``{FINISHED}``. The log of a run that crashed, or was stopped",
        "on a time-out or on an error, ends elsewhere, and the ledger is then not written. A run voided by a",
        "failed measurement still ends normally and is counted, because its time was spent.",
        "",
        "The wall times are the seconds of the checks in each report.json. Spec and faults are those of the two",
        "checks that run ngspice, and the whole run is the sum over every check of the run.",
        "",
    ]
    if left_out:
        parts += ["This ledger leaves out " + ", ".join(left_out) + ", which the command was not given.", ""]
    parts += heading("Totals", "-") + [totals_table(configs), ""]
    for config in configs:
        parts += configuration_section(config)
    return "\n".join(parts)


def known_configurations(signoff):
    return sorted(path.stem for path in Path(signoff).glob("*.toml") if not path.name.endswith(".limits.toml"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.ledger",
                                     description="write the CPU ledger of the signoff runs in build/signoff")
    parser.add_argument("configs", nargs="*", help="configurations to count (default: every one in signoff/)")
    parser.add_argument("--root", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations")
    parser.add_argument("--out", default="doc/cpu_ledger.rst")
    args = parser.parse_args(argv)

    known = known_configurations(args.signoff)
    names = args.configs or known
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"no configuration {', '.join(unknown)} in {args.signoff}/")
    try:
        configs = [read_configuration(args.root, name) for name in names]
    except LedgerError as error:
        print(f"ledger: {error}", file=sys.stderr)
        return 1

    command = " ".join(["python -m mound.ledger", *args.configs])
    left_out = [name for name in known if name not in names]
    Path(args.out).write_text(page(configs, command, left_out))
    print(f"ledger: {len(configs)} configurations in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
