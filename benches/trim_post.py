#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# trim_post.py  steps, spans and best code from the trim bench's log
#-------------------------------------------------------------------------------
import sys

import measure


def main():
    lines = measure.bench_log(sys.argv)
    try:
        figures = measure.trim_figures(measure.read_trim(lines))
    except measure.MeasureError as e:
        sys.exit(f"trim_post: {e}")
    for name in ("min_step_mv", "max_step_mv", "down_mv", "up_mv", "trimmed_error_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"best_code = {figures['best_code']}")


if __name__ == "__main__":
    main()
