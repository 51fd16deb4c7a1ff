import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys

from dogla.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "newton_probe.va"
GROUP = 5


# READING THE ITERATES

def parse(lines):
    """Rows of (time, {node: volts}) from the ITERATE lines of a probed run, in order."""
    rows = []
    for number, line in enumerate(lines, 1):
        if "ITERATE" not in line:
            continue
        # ngspice's stop message is written to the same stream without a line break first
        fields = line.split("ITERATE", 1)[1].split("doAnalyses:")[0].split()
        if len(fields) < 3:
            raise MeasureError(f"line {number}: unparsed iterate {line[:60]!r}")
        try:
            probe = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"line {number}: unparsed iterate {line[:60]!r}") from None
        rows.append((values[0], probe, values[1:]))
    if not rows:
        raise MeasureError("no iterates: the probe printed nothing after its start time")
    return rows


def label(rows, groups):
    """Name the values of each probe's rows by the nodes that the probe watches."""
    named = []
    for time, probe, values in rows:
        if probe >= len(groups):
            raise MeasureError(f"probe {probe} printed, but only {len(groups)} were placed")
        nodes = groups[probe]
        if len(values) != len(nodes):
            raise MeasureError(f"a probe printed {len(values)} values for {len(nodes)} nodes")
        named.append((time, dict(zip(nodes, values))))
    return named


def excursions(named, low, high):
    """Largest distance of each node's iterates outside [low, high], and the first NaN."""
    worst = {}
    first_nan = None
    for time, values in named:
        for node, volts in values.items():
            if math.isnan(volts):
                if first_nan is None:
                    first_nan = (time, node)
                continue
            beyond = max(low - volts, volts - high, 0.0)
            if beyond > worst.get(node, (0.0, None, None))[0]:
                worst[node] = (beyond, time, volts)
    return worst, first_nan


# RUNNING

def run(folder, out, start, groups):
    folder, out = pathlib.Path(folder), pathlib.Path(out)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name}: no such file")
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        raise MeasureError("openvaf and ngspice must be on PATH")
    out.mkdir(parents=True, exist_ok=True)
    for item in folder.iterdir():
        if item.is_file() and item.suffix not in (".txt", ".log", ".cmd"):
            shutil.copy(item, out / item.name)
    built = subprocess.run(["openvaf", str(SOURCE), "-o", str(out / "newton_probe.osdi")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"openvaf could not build the probe: {built.stderr[-300:]}")

    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init = kit.read_text() + f"osdi '{(out / 'newton_probe.osdi').resolve()}'\n"
    (out / ".spiceinit").write_text(init)

    probes = []
    for k, nodes in enumerate(groups):
        probes.append(f".model newton_probe{k} newton_probe start={start} probe={k}")
        probes.append(f"Nnewton{k} {' '.join(nodes)} 0 newton_probe{k}")
    deck = (folder / "run.sp").read_text().splitlines()
    control = next((k for k, line in enumerate(deck) if line.strip().lower() == ".control"), None)
    if control is None:
        raise MeasureError(f"{folder / 'run.sp'}: no .control block")
    deck[control:control] = probes
    (out / "run.sp").write_text("\n".join(deck) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(out / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log,
                       stderr=subprocess.STDOUT)
    return (out / "run.log").read_text().splitlines()


def report(named, low, high, log):
    worst, first_nan = excursions(named, low, high)
    times = sorted({time for time, _ in named})
    print(f"iterates: {len(named)} over {len(times)} time points from {times[0]:.6e} to {times[-1]:.6e} s")
    first = {}
    for time, values in named:
        if time == times[0]:
            first.update(values)
    print(f"at {times[0]:.9e} s: " + ", ".join(f"{node} {volts:.4g}" for node, volts in first.items()))
    for node, (beyond, time, volts) in sorted(worst.items(), key=lambda item: -item[1][0]):
        print(f"{node}: {volts:.4g} V at {time:.9e} s, {beyond:.4g} V outside the rails")
    if first_nan:
        print(f"first NaN: {first_nan[1]} at {first_nan[0]:.9e} s")
    for line in log:
        if "too small" in line:
            print(line.split(":", 1)[-1].strip())


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dogla.newton_probe")
    parser.add_argument("folder", help="a run folder of signoff sim, with run.sp and cells.spice")
    parser.add_argument("out")
    parser.add_argument("--from", dest="start", type=float, required=True, help="first time to print, s")
    parser.add_argument("--nodes", required=True, help="nodes with commas, five a probe")
    parser.add_argument("--rail", type=float, default=3.3)
    args = parser.parse_args(argv)

    nodes = args.nodes.split(",")
    groups = [nodes[k:k + GROUP] for k in range(0, len(nodes), GROUP)]
    groups = [group + [group[-1]] * (GROUP - len(group)) for group in groups]
    log = run(args.folder, args.out, args.start, groups)
    named = label(parse(log), groups)
    report(named, 0.0, args.rail, log)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"newton_probe: {error}")
