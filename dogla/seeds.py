import pathlib
import re
import sys
from dataclasses import dataclass

from dogla import post
from dogla.measure import MeasureError
from dogla.runtimes import run_seconds

# The specification's limit is 15 mV. The goal leaves 3 mV of design margin below it.
GOAL_MV = 12.0

VDD = re.compile(r"^\.param vdd=([0-9.eE+-]+)\s*$", re.M)
STOP = re.compile(r"timestep too small(.*)$", re.I | re.M)
STOP_TIME = re.compile(r"time = ([0-9.eE+-]+)")
TROUBLE = re.compile(r"(trouble with .*|cause unrecorded)")


@dataclass
class Sample:
    folder: str
    run: str
    offset_mv: float | None
    stop: str | None
    seconds: float | None


def stop_text(log_text):
    """Where a run stopped on 'timestep too small', or None."""
    found = STOP.findall(log_text)
    if not found:
        return None
    rest = found[-1]
    time = STOP_TIME.search(rest)
    trouble = TROUBLE.search(rest)
    where = f"at {float(time.group(1)) * 1e6:.2f} us" if time else "at the initial time point"
    if trouble:
        where += ", " + trouble.group(1).rstrip(". ")
    return f"stop {where}"


def deck_vdd(run_folder):
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{run_folder}: no run.sp")
    found = VDD.findall(deck.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{deck}: no vdd parameter")
    return float(found[-1])


def read_sample(folder, run_folder):
    """The bench's own offset figure from the sample's waves, or where the run stopped."""
    log = run_folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{run_folder}: no run.log")
    stop = stop_text(log.read_text(errors="replace"))
    try:
        seconds = run_seconds(log)
    except MeasureError:
        seconds = None

    offset = None
    if stop is None and seconds is None:
        stop = "no rusage line, so the run did not end"
    if stop is None:
        offset = float(post.offset(run_folder, deck_vdd(run_folder))["offset_mv"])
        if offset != offset:
            raise MeasureError(f"{run_folder}: offset_mv has no value")
    return Sample(str(folder), run_folder.name, offset, stop, seconds)


def collect(folder):
    """Every mismatch sample of the offset bench under one signoff output folder."""
    folder = pathlib.Path(folder)
    runs = sorted((folder / "spec" / "offset").glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"{folder}: no offset samples")
    return [read_sample(folder, run) for run in runs]


def worst(samples):
    measured = [s for s in samples if s.offset_mv is not None]
    if not measured:
        raise MeasureError("no sample has an offset figure")
    return max(measured, key=lambda s: abs(s.offset_mv))


def summary(samples, goal=GOAL_MV):
    """The lines to print, and whether every sample ran and met the goal."""
    lines = ["| folder | sample | offset | run minutes |", "| --- | --- | --- | --- |"]
    for s in samples:
        figure = f"{s.offset_mv:+.2f} mV" if s.offset_mv is not None else s.stop
        minutes = f"{s.seconds / 60:.1f}" if s.seconds is not None else "-"
        lines.append(f"| {s.folder} | {s.run} | {figure} | {minutes} |")

    top = worst(samples)
    measured = [s for s in samples if s.offset_mv is not None]
    beyond = [s for s in measured if abs(s.offset_mv) > goal]
    lines.append("")
    lines.append(f"worst: {top.offset_mv:+.2f} mV ({top.folder} {top.run}), "
                 f"{len(measured)} of {len(samples)} samples measured, goal +-{goal:g} mV")
    for s in beyond:
        lines.append(f"beyond the goal: {s.offset_mv:+.2f} mV ({s.folder} {s.run})")
    if beyond:
        lines.append("goal not met")
    elif len(measured) < len(samples):
        lines.append("goal met by the measured samples, not judged over every sample")
    else:
        lines.append("goal met")
    return lines, not beyond and len(measured) == len(samples)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m dogla.seeds FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    samples = [s for folder in argv[1:] for s in collect(folder)]
    lines, met = summary(samples)
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
