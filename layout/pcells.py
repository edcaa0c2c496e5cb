# ============================================================================
# pcells.py: one IHP PCell written to its own GDS
# ============================================================================
"""Run with the klayout Python module, one device per call:

    $PYTHON_EXE layout/pcells.py NAME DEVICE [param=value ...] [--out DIR]

for example `layout/pcells.py nhv_w1_l045 nmosHV w=1u l=0.45u ng=1`.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
DEVICES = ("nmos", "pmos", "nmosHV", "pmosHV", "cmim", "rppd", "ptap1", "ntap1")
MOS = ("nmos", "pmos", "nmosHV", "pmosHV")


# ---------------------------------------------------------------- kit library
def load_library():
    sys.path.append(str(KIT / "python"))
    sys.path.append(str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
    technology = db.Technology.create_technology("sg13g2")
    technology.load(str(KIT / "tech" / "sg13g2.lyt"))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("pcells: the kit's SG13_dev library did not load")
    return library


def microns(text):
    match = re.fullmatch(r"([0-9.]+)(u|n)?", text)
    if not match:
        raise SystemExit(f"pcells: cannot read the length {text!r}")
    return float(match.group(1)) * (1e-3 if match.group(2) == "n" else 1.0)


# ---------------------------------------------------------------- known PCell faults
def check(device, params):
    """Refuse the parameters for which the kit's PCells draw a broken device without a word."""
    if device in MOS:
        fingers = int(params.get("ng", "1"))
        finger = microns(params["w"]) / fingers
        nanometres = finger * 1000
        if finger < 0.3 and abs(nanometres - round(nanometres / 10) * 10) > 1e-6:
            raise SystemExit(f"pcells: a {finger:.4f} um finger is drawn with no contacts; use a multiple of 10 nm")
    if device == "rppd":
        bends = int(params.get("b", "0"))
        if bends % 2 == 0 and bends > 0 and microns(params.get("ps", "0.18u")) >= 0.4:
            raise SystemExit("pcells: an even b with ps of 0.4 um or more is drawn broken")
    if device == "ntap1" and microns(params.get("w", "0.78u")) < 1.0:
        # The deck's NBL.a wants the tap's well at least 1 um wide.
        raise SystemExit("pcells: make an ntap1 at least 1 um wide")


def write(name, device, params, out):
    library = load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        raise SystemExit(f"pcells: SG13_dev has no {device}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise SystemExit(f"pcells: {device} has no parameter {', '.join(sorted(unknown))}")

    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"pcells: {device} {params} was not made")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for index in layout.each_cell_bottom_up():
        if index != top.cell_index():
            layout.delete_cell(index)
    if top.bbox().empty():
        raise SystemExit(f"pcells: {device} {params} came out empty")

    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("name")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("params", nargs="*", help="param=value, lengths as strings such as 2u")
    parser.add_argument("--out", type=Path, default=Path("build/layout/pcells"))
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.params)
    if args.device == "ntap1":
        params.setdefault("w", "1u")
        params.setdefault("l", "1u")
    check(args.device, params)
    print(write(args.name, args.device, params, args.out))


if __name__ == "__main__":
    main()
