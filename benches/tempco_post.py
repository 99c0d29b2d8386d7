#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# tempco_post.py  box tempco from the tempco bench's log
#-------------------------------------------------------------------------------
import os
import sys

import measure


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        ppm, hottest = measure.box_tempco(measure.read_tempco(lines))
    except measure.MeasureError as e:
        sys.exit(f"tempco_post: {e}")
    print(f"tempco_ppm = {ppm:.3f}")
    print(f"tempco_vmax_temp_c = {hottest}")


if __name__ == "__main__":
    main()
