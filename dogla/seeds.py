import pathlib
import re
import sys
from dataclasses import dataclass

from dogla import measure, post
from dogla.measure import MeasureError
from dogla.runtimes import run_seconds

# The specification's limit is 15 mV. The goal leaves 3 mV of design margin below it.
GOAL_MV = 12.0

# OTA1's noise gain from its input to out - mid. The loop holds the summing nodes of network A
# at OTA1's input offset, so out - mid follows x - pvdd/2 less this gain times spa - sna. The
# resistor mismatch of the network shows in what is left over.
NOISE_GAIN = 5.8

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
    parts: dict | None = None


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


def parts(run_folder, vdd):
    """Split out - mid over the offset window into the replica, OTA1 and the rest, in mV."""
    time, v = measure.load_wrdata(run_folder / "offset.txt", post.OFFSET_NAMES)
    post.calibrated(time, v, vdd, post.SETTLED)
    start, stop = post.SETTLED, post.SETTLED + 10 * post.CARRIER

    def mean_mv(values):
        return measure.mean(time, values, start, stop) * 1e3

    out = mean_mv(v["out"] - v["mid"])
    replica = mean_mv(v["x"] - v["pvdd"] / 2)
    ota1 = -NOISE_GAIN * mean_mv(v["spa"] - v["sna"])
    return dict(out=out, replica=replica, ota1=ota1, rest=out - replica - ota1)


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
        vdd = deck_vdd(run_folder)
        offset = float(post.offset(run_folder, vdd)["offset_mv"])
        if offset != offset:
            raise MeasureError(f"{run_folder}: offset_mv has no value")
        return Sample(str(folder), run_folder.name, offset, stop, seconds, parts(run_folder, vdd))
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
    lines = ["| folder | sample | offset | out - mid, mV | replica, mV | OTA1, mV | rest, mV | run minutes |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for s in samples:
        figure = f"{s.offset_mv:+.2f} mV" if s.offset_mv is not None else s.stop
        split = " | ".join(f"{s.parts[k]:+.2f}" for k in ("out", "replica", "ota1", "rest")) if s.parts else " | | | "
        minutes = f"{s.seconds / 60:.1f}" if s.seconds is not None else "-"
        lines.append(f"| {s.folder} | {s.run} | {figure} | {split} | {minutes} |")

    measured = [s for s in samples if s.offset_mv is not None]
    if not measured:
        lines += ["", "no sample has an offset figure"]
        return lines, False
    top = worst(samples)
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
