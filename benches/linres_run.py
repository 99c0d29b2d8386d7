#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# linres_run.py  bench deck with linear-body resistors
#-------------------------------------------------------------------------------
# ngspice drops the tc and noise of the kit's behavioural resistor body and stalls
# on it, so the deck runs with the linear body and is otherwise unchanged. --kitpnp
# keeps the kit's pnp card and its own mismatch draw in place of the documented XTI
# draw.
import os
import re
import subprocess
import sys

import cmdbench as cb


def main():
    args = sys.argv[1:]
    tc, kit_pnp = True, False
    while args and args[0] in ("--notc", "--kitpnp"):
        if args[0] == "--notc":
            tc = False
        else:
            kit_pnp = True
        args = args[1:]
    if len(args) not in (1, 2):
        cb.fail("usage: linres_run.py [--notc] [--kitpnp] DECK [POST]")
    deck = args[0] if os.path.isabs(args[0]) else os.path.join(cb.ROOT, args[0])
    with open(deck) as fh:
        title = fh.readline().strip()
    log = cb.run(title, cb.body_of(deck), tc=tc, kit_pnp=kit_pnp)
    n = 0
    if len(args) == 2:
        post = args[1] if os.path.isabs(args[1]) else os.path.join(cb.ROOT, args[1])
        p = subprocess.run([sys.executable, post, os.path.join(cb.env("SIGNOFF_DIR"), "run.log")],
                           capture_output=True, text=True)
        if p.returncode != 0:
            cb.fail(f"post script {args[1]}: {p.stderr.strip() or p.stdout.strip()}")
        sys.stdout.write(p.stdout)
        n = len([l for l in p.stdout.splitlines() if " = " in l])
    for line in log:
        if re.match(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$", line.strip()):
            print(line.strip())
            n += 1
    if n == 0:
        cb.fail("the deck printed no figure")


if __name__ == "__main__":
    main()
