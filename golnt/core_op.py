"""CG headroom and range-switch on-resistance from the core_op bench."""

import os
import sys

from golnt.ngdata import DataError, print_figure, read_table

VECTORS = ("cg_n_vds", "cg_n_vdsat", "cg_p_vds", "cg_p_vdsat", "range_switch_gds", "offset_vds", "offset_vdsat",
           "offset_v")


def vds_margin_mv(operating):
    """Least Vds minus Vdsat of the two CG devices, magnitudes taken."""
    margins = [
        abs(operating["cg_n_vds"][0]) - abs(operating["cg_n_vdsat"][0]),
        abs(operating["cg_p_vds"][0]) - abs(operating["cg_p_vdsat"][0]),
    ]
    return 1e3 * min(margins)


def offset_margin_mv(operating):
    """Vds minus Vdsat of the output device of the PMOS CG gate offset leg."""
    return 1e3 * (abs(operating["offset_vds"][0]) - abs(operating["offset_vdsat"][0]))


def switch_resistance_ohm(operating):
    conductance = float(operating["range_switch_gds"][0])
    if conductance <= 0:
        raise DataError(f"range switch conductance {conductance:.3g} S, the switch is not on")
    return 1.0 / conductance


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    operating = read_table(os.path.join(folder, "core_op.dat"), required=VECTORS)
    print_figure("cg_vds_margin_mv", vds_margin_mv(operating))
    print_figure("range_switch_ron_ohm", switch_resistance_ohm(operating))
    print_figure("offset_vds_margin_mv", offset_margin_mv(operating))
    print_figure("cg_gate_offset_mv", 1e3 * float(operating["offset_v"][0]))


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"core_op: {error}")
