# ============================================================================
# modeltrim.py: production trim on the real-number model
# ============================================================================
"""Command bench: the trim procedure of parlad.trim on the model.

Every capacitor unit takes the value that the kit draws for it on the
sample's header, read from the response bench's deck on this netlist. The
OTA figures come from block runs with the sample's own mismatch at the trim
point (3.3 V, 27 C, the corner's process and passives) and at the corner.
The code is picked from the gain at the trim point and held at the corner.
"""
import sys
from pathlib import Path

from parlad import design as dsg
from parlad import measure as ms
from parlad import model
from parlad import spice
from parlad import trim


def run(folder, header, netlist, vdd, vddd):
    start = model.cpu_seconds()
    folder = Path(folder)
    branches = model.read_branches()
    errors = model.kit_draw(folder / "draws", header, netlist, branches)
    capacitors = model.counts(branches, model.cap_area(header), errors, wiring=model.INPUT_WIRING)

    # ---------------------------------------------------------------- OTAs at the corner and the trim point
    corner = model.block_figures(folder / "blocks_corner", header, netlist)
    if trim.at_trim_point(header, vdd, vddd):
        at_trim = corner
    else:
        at_trim = model.block_figures(folder / "blocks_trim", model.at_trim_point(header), netlist)
    executable = model.compile_model(folder)
    note = "capacitors as the kit draws them"
    trim_params = model.params_text(capacitors, at_trim, note=f"trim point, {note}")
    corner_params = model.params_text(capacitors, corner, note=f"corner, {note}")

    # ---------------------------------------------------------------- pick and hold
    nominal = dsg.TRIM_NOMINAL
    pick_db = model.tone_gain_db(executable, folder / "pick", trim_params, nominal)
    code = ms.pick_code(pick_db, nominal=nominal, c0=dsg.TRIM_C0, bits=dsg.TRIM_BITS)
    gain_db = model.tone_gain_db(executable, folder / "hold", corner_params, code)
    untrimmed_db = model.tone_gain_db(executable, folder / "untrimmed", corner_params, nominal)
    f0_khz = model.centre_khz(executable, folder / "multitone", corner_params, code)

    # The draw is that of the response bench's sample only when this netlist
    # carries the extracted INT1; the schematic INT1 gives the kit's draw of
    # another deck.
    return {"gain_db": gain_db, "pick_db": pick_db, "code": code, "untrimmed_db": untrimmed_db,
            "f0_khz": f0_khz, "cap_draw_pct": model.largest_error_pct(errors),
            "int1_extracted": float(model.defines(netlist, "int1")), "cpu_s": model.cpu_seconds() - start}


def main():
    try:
        folder, header, netlist, vdd, vddd = spice.bench_inputs()
        figures = run(folder, header, netlist, vdd, vddd)
    except (KeyError, ValueError, ms.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
