#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# zeroslope_post.py  zero-slope voltage from the zeroslope bench's log
#-------------------------------------------------------------------------------
import sys

import measure


def main():
    lines = measure.bench_log(sys.argv)
    try:
        vref_mv, tempco_ppm = measure.zero_slope(measure.read_zeroslope(lines))
    except measure.MeasureError as e:
        sys.exit(f"zeroslope_post: {e}")
    print(f"zero_slope_vref_mv = {vref_mv:.2f}")
    print(f"zero_slope_tempco_ppm = {tempco_ppm:.3f}")


if __name__ == "__main__":
    main()
