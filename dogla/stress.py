import os
import pathlib
import re
import sys

import numpy as np

from dogla import measure, post
from dogla.benches import report
from dogla.measure import MeasureError

LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
HV_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
PAIRS = {"gs": (1, 2), "gd": (1, 0), "ds": (0, 2), "gb": (1, 3), "db": (0, 3), "sb": (2, 3)}


# READING THE RAW FILE

def load_raw(path):
    """Read a binary ngspice raw file of one real transient plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient")
    if len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * points or points < 2:
        raise MeasureError(f"{path}: {data.size} values, expected {count} by {points}")
    data = data.reshape(points, count)
    time = np.abs(data[:, 0])
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    vectors = {}
    for k, name in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = data[:, k]
    return time, vectors


# FLATTENING THE NETLIST

def logical_lines(path, seen=None):
    """Lines of a deck with continuations joined, comments dropped and includes followed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    seen = seen if seen is not None else set()
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation without a line")
            lines[-1] += " " + text.lstrip()[1:]
            continue
        lines.append(text.strip())
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            target = pathlib.Path(words[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            result += logical_lines(target, seen)
        else:
            result.append(line)
    return result


def parse(lines):
    """Subcircuits and top-level instances of a deck: {name: (ports, lines)}, top lines."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1]}")
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword[0] == "x":
            (current[2] if current is not None else top).append(words)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} without .ends")
    return subcircuits, top


def instance_parts(words):
    positional = [w.lower() for w in words[1:] if "=" not in w]
    if not positional:
        raise MeasureError(f"instance {words[0]} without a subcircuit")
    return words[0].lower(), positional[:-1], positional[-1]


def devices(deck):
    """Every kit MOS device under the deck: (path, model, [d, g, s, b] as vector names)."""
    subcircuits, top = parse(logical_lines(deck))
    found = []

    def walk(instances, prefix, mapping):
        for words in instances:
            name, nodes, model = instance_parts(words)
            nets = [mapping.get(n, n if n == "0" else prefix + n) for n in nodes]
            if model in LV_MODELS or model in HV_MODELS:
                if len(nets) != 4:
                    raise MeasureError(f"{prefix}{name}: {len(nets)} terminals on {model}")
                found.append((prefix + name, model, nets))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{prefix}{name}: {len(nets)} nodes for {len(ports)} ports of {model}")
                walk(body, prefix + name + ".", dict(zip(ports, nets)))

    walk(top, "", {})
    if not found:
        raise MeasureError(f"{deck}: no kit MOS device found")
    return found


# PEAKS

def peaks(time, vectors, found, start=0.0):
    """Largest voltage across each terminal pair of each device from start on."""
    keep = time >= start
    if not np.any(keep):
        raise MeasureError(f"no point after {start:g} s")

    def wave(net):
        if net == "0":
            return np.zeros(int(keep.sum()))
        if net not in vectors:
            raise MeasureError(f"node {net} not in the raw file")
        return vectors[net][keep]

    result = []
    for path, model, nets in found:
        waves = [wave(net) for net in nets]
        pair_peaks = {pair: float(np.max(np.abs(waves[a] - waves[b]))) for pair, (a, b) in PAIRS.items()}
        result.append((path, model, pair_peaks))
    return result


def worst(result, models, pairs):
    """The device and pair with the largest peak among the given models and pairs."""
    best = None
    for path, model, pair_peaks in result:
        if model not in models:
            continue
        for pair in pairs:
            if best is None or pair_peaks[pair] > best[0]:
                best = (pair_peaks[pair], path, pair)
    if best is None:
        raise MeasureError(f"no device of {sorted(models)}")
    return best


# BENCH

def stress(folder):
    time, vectors = load_raw(folder / "stress.raw")
    result = peaks(time, vectors, devices(folder / "run.sp"))
    figures = {}
    lv = worst(result, LV_MODELS, PAIRS)
    figures["lv_peak_v"] = lv[0]
    print(f"lv worst: {lv[1]} across {lv[2]}")
    for pair in ("gs", "gd", "ds"):
        hv = worst(result, HV_MODELS, [pair])
        figures[f"hv_v{pair}_peak_v"] = hv[0]
        print(f"hv worst v{pair}: {hv[1]}")
    figures.update(run_points(time, vectors))
    return figures


def run_points(time, vectors):
    for name in ("cal_done", "vdd"):
        if name not in vectors:
            raise MeasureError(f"node {name} not in the raw file")
    done = measure.crossings(time, vectors["cal_done"], np.max(vectors["vdd"]) / 2)
    if done.size == 0:
        raise MeasureError("calibration did not finish")
    return post.run_points(time, done[0])


def load_current(time, vectors):
    for name in ("i(lcoil)", "lcoil#branch"):
        if name in vectors:
            return float(np.max(np.abs(vectors[name])))
    raise MeasureError("no coil current in the raw file")


def vddfirst(folder):
    time, vectors = load_raw(folder / "stress.raw")
    result = peaks(time, vectors, devices(folder / "run.sp"))
    lv = worst(result, LV_MODELS, PAIRS)
    print(f"lv worst: {lv[1]} across {lv[2]}")
    return dict(lv_peak_v=lv[0], load_peak_ma=load_current(time, vectors) * 1e3)


BENCHES = {"stress": stress, "vddfirst": vddfirst}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m dogla.stress {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    report(**BENCHES[argv[1]](pathlib.Path(os.environ["SIGNOFF_DIR"])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
