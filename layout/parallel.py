import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(line):
    fields = line.split()
    if len(fields) < 7 or "=" in "".join(fields[:6]):
        raise ValueError(f"not a device line: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise ValueError(f"not a parameter: {field!r} in {line!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in {line!r}")
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model, params=params)


def join(fingers):
    # areas and perimeters add up in the first finger's orientation, which the kit's subcircuit
    # takes as given when as is set
    first = fingers[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        params = dict(finger["params"])
        if finger["drain"] != first["drain"]:
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        for key in SUMMED:
            totals[key] += number(params.get(key, "0"))
    rest = " ".join(f"{k}={v}" for k, v in first["params"].items() if k not in SUMMED + ("l",))
    return (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} {first['model']}"
            f" ad={totals['ad']:.6g} pd={totals['pd']:.6g} as={totals['as']:.6g} ps={totals['ps']:.6g}"
            f" w={totals['w']:.6g} l={first['params']['l']} ng={len(fingers)}" + (f" {rest}" if rest else ""))


def merge(text):
    # fingers that Magic extracts one by one join when they share model, gate, bulk, length and
    # finger width between the same two nets, in either order
    out, groups = [], {}
    for line in text.splitlines():
        fields = line.split()
        if not line.startswith("X") or len(fields) < 6 or fields[5] not in TRANSISTORS:
            out.append(line)
            continue
        device = parse(line)
        params = device["params"]
        if params.get("ng", "1") != "1" or "m" in params:
            raise ValueError(f"already merged or multiplied: {line!r}")
        key = (device["model"], device["gate"], device["bulk"], number(params["l"]), number(params["w"]),
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = []
            out.append(groups[key])
        groups[key].append(device)
    return "\n".join(entry if isinstance(entry, str) else join(entry) for entry in out) + "\n"


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    if ".subckt" not in text or ".ends" not in text:
        raise SystemExit(f"{source}: no subcircuit")
    with open(target, "w") as handle:
        handle.write(merge(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/parallel.py EXTRACTED MERGED")
    main(*sys.argv[1:])
