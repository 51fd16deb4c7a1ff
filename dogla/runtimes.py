import pathlib
import re
import sys

from dogla.measure import MeasureError

# ngspice's analysis time covers only the last analysis of a deck, so a deck that runs
# several (calcmp's bisection) reads short. The elapsed time covers the whole run.
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_seconds(log):
    """Seconds of one run, from the elapsed time that its deck's rusage prints."""
    found = ELAPSED.findall(pathlib.Path(log).read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log}: no rusage time")
    return float(found[-1])


def collect(folder):
    """Seconds of every run under a signoff output folder, by bench: {bench: [(run, seconds)]}."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("**/spec/*/*/run.log"))
    if not logs:
        raise MeasureError(f"{folder}: no run logs")
    benches = {}
    for log in logs:
        bench, run = log.parent.parent.name, log.parent.name

        # A planted fault reruns a bench in its own copy under faults/NAME/run.
        parts = log.relative_to(folder).parts
        if "faults" in parts[:-5]:
            bench = f"{bench}, fault {parts[parts.index('faults') + 1]}"
        try:
            seconds = run_seconds(log)
        except MeasureError:
            seconds = None
        benches.setdefault(bench, []).append((run, seconds))
    return benches


def table(benches):
    lines = ["| bench | runs | run minutes, sum | longest run, minutes |", "| --- | --- | --- | --- |"]
    total = 0.0
    missing = []
    for bench, runs in sorted(benches.items()):
        timed = [seconds for _, seconds in runs if seconds is not None]
        missing += [f"{bench}/{run}" for run, seconds in runs if seconds is None]
        total += sum(timed)
        longest = max(timed) / 60 if timed else float("nan")
        lines.append(f"| {bench} | {len(runs)} | {sum(timed) / 60:.1f} | {longest:.1f} |")
    lines.append(f"| all | {sum(len(r) for r in benches.values())} | {total / 60:.1f} | |")
    if missing:
        lines.append("")
        lines.append("runs without an rusage line: " + ", ".join(missing))
    return "\n".join(lines), total


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dogla.runtimes FOLDER", file=sys.stderr)
        return 2
    text, _ = table(collect(argv[1]))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
