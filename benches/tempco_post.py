#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# tempco_post.py  box tempco from the tempco bench's log
#-------------------------------------------------------------------------------
import sys

import measure


def main():
    lines = measure.bench_log(sys.argv)
    try:
        ppm, hottest = measure.box_tempco(measure.read_tempco(lines))
    except measure.MeasureError as e:
        sys.exit(f"tempco_post: {e}")
    print(f"tempco_ppm = {ppm:.3f}")
    print(f"tempco_vmax_temp_c = {hottest}")


if __name__ == "__main__":
    main()
