# ============================================================================
# merge_fingers.py: one device per drawn transistor in the extraction
# ============================================================================
"""Usage: python3 layout/merge_fingers.py EXTRACTED OUT

Magic writes every finger of a multi-finger transistor as a device of its
own, which left the extracted INT1 with 346 transistors against 238 in its
schematic and cost the whole-filter transients a quarter more device
evaluations. Fingers in parallel (same model, length, gate, bulk and the
same pair of source and drain nets) are written back as one device with
the summed width, junction areas and perimeters and ng set to the finger
count. Capacitors and the parasitic network pass through unchanged.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(RuntimeError):
    pass


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise MergeError(f"unreadable value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def parameters(text):
    found = dict(re.findall(r"(\w+)=(\S+)", text))
    for key in ("w", "l"):
        if key not in found:
            raise MergeError(f"device without {key}: {text!r}")
    return found


def merge(lines):
    """Lines of a flat extracted netlist with parallel fingers merged."""
    groups, order, out = {}, [], []
    for line in lines:
        m = MOS.match(line)
        if not m:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = m.groups()
        params = parameters(rest)
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            order.append(key)
            out.append(key)
        groups[key]["fingers"].append((drain, source, params))

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        model, length, gate, bulk, _ = item
        drain, source = group["drain"], group["source"]
        total = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, _, params in group["fingers"]:
            swapped = finger_drain != drain
            for key in SUMMED:
                name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
                total[key] += value(params.get(name, "0"))
        fingers = len(group["fingers"])
        extra = " ".join(f"{k}={v}" for k, v in group["fingers"][0][2].items()
                         if k not in SUMMED + ("l", "ng"))
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                      f"ad={total['ad'] * 1e12:.6g}p pd={total['pd'] * 1e6:.6g}u "
                      f"as={total['as'] * 1e12:.6g}p ps={total['ps'] * 1e6:.6g}u "
                      f"w={total['w'] * 1e6:.6g}u l={length} ng={fingers} {extra}".rstrip())
    return merged


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"no subcircuit in {source}")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    target.write_text("\n".join(merged) + "\n")
    print(f"transistors  {before} extracted, {after} after merging fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
