#!/usr/bin/env python3
"""Print as, ad, ps and pd for an sg13_lv MOS of total width W and ng fingers.

Uses the layout rule that the kit's own model card applies when areas are left at zero
(source and drain lengths 0.34 um at the ends and 0.38 um between fingers).
Usage: junctions.py W_UM NG
"""

import sys

END_UM = 0.34
INNER_UM = 0.38


def junctions(width_um, fingers):
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (END_UM + (fingers - 1) / 2 * INNER_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_UM + (fingers - 1) / 2 * INNER_UM)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * END_UM + (fingers - 2) / 2 * INNER_UM)
    drain_area = finger * INNER_UM / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * END_UM + (fingers - 2) / 2 * INNER_UM)
    drain_perimeter = (finger + INNER_UM) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def main():
    width_um, fingers = float(sys.argv[1]), int(sys.argv[2])
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width_um, fingers)
    print(f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u")


if __name__ == "__main__":
    main()
