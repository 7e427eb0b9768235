"""Finger joining for extracted netlists."""

import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FingerError(Exception):
    pass


def value(text):
    text = text.strip().lower()
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise FingerError(f"unread parameter {item!r} in: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise FingerError(f"no {key} in: {line}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise FingerError(f"a multiplier is not a finger: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params}


def group_key(device):
    params = device["params"]
    width = value(params["w"]) / int(params.get("ng", "1"))
    return (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
            round(width * 1e9, 3), round(value(params["l"]) * 1e9, 3))


def join(fingers):
    # a finger drawn the other way round gives its source side to the drain net
    first = fingers[0]
    drain, source = first["d"], first["s"]
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    count = 0
    for finger in fingers:
        params = finger["params"]
        same = finger["d"] == drain
        total["w"] += value(params["w"])
        total["ad"] += value(params["ad" if same else "as"])
        total["pd"] += value(params["pd" if same else "ps"])
        total["as"] += value(params["as" if same else "ad"])
        total["ps"] += value(params["ps" if same else "pd"])
        count += int(params.get("ng", "1"))
    rest = {key: text for key, text in first["params"].items()
            if key not in ("w", "l", "ng", "ad", "as", "pd", "ps")}
    fields = [first["name"], drain, first["g"], source, first["b"], first["model"],
              f"w={total['w'] * 1e6:.6g}u", f"l={first['params']['l']}", f"ng={count}",
              f"ad={total['ad'] * 1e12:.6g}p", f"pd={total['pd'] * 1e6:.6g}u",
              f"as={total['as'] * 1e12:.6g}p", f"ps={total['ps'] * 1e6:.6g}u"]
    fields += [f"{key}={text}" for key, text in rest.items()]
    return " ".join(fields)


def merge(text):
    # Magic writes each gate stripe as a transistor of its own, and the PSP model
    # is evaluated once an instance, which is most of a transient's time. With a
    # capacitance-only extraction the fingers of one device share all four nets,
    # so they become one instance with the total width, the finger count and the
    # diffusion of each net, as the schematic writes them. Nets and capacitors
    # stay as extracted.
    lines = text.splitlines()
    groups = {}
    first_line = {}
    device_lines = set()
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            continue
        device_lines.add(index)
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            first_line[index] = key
        groups[key].append(device)
    out = []
    for index, line in enumerate(lines):
        if index in first_line:
            out.append(join(groups[first_line[index]]))
        elif index not in device_lines:
            out.append(line)
    devices = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", devices, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m fortrim.fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    text, devices, joined = merge(source.read_text())
    header = (f"* {source.name} with the fingers of each transistor joined by fortrim/fingers.py:"
              f" {devices} extracted transistors, {joined} instances\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"fingers: {source} -> {target}: {devices} transistors as {joined} instances")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FingerError, OSError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
