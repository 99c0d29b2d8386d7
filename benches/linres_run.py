#!/usr/bin/env python3
"""Runs a bench deck of the whole reference as a command bench, with the kit's
res_xhigh_po given a linear body (benches/res_xhigh_po_linear.inc).

Why: ngspice cannot use the kit's resistor as it is written. Its body is a
behavioural resistor (its value a function of its own voltage, squared), and
ngspice (1) drops the model's tc1/tc2, (2) gives it no thermal noise, (3) sends
Newton iterations out of range ("out of range for ^") at the operating point, and
(4) stops transients of the whole reference at random with "timestep too small"
(doc/notes.md has the runs). The linear body is the same resistance at zero bias,
with the kit's own tc1, tc2, tnom and mismatch; it converges everywhere. The deck
is run unchanged otherwise.

Usage: python3 benches/linres_run.py [--notc] benches/DECK.sp [POST.py]
  --notc   zero the body's tc (the resistor as ngspice sees the kit's own)
  POST.py  a post script that reads the run's log (as a deck's post would)
Every 'name = number' line of the deck's log is passed on as a figure.
"""
import os
import re
import subprocess
import sys

import cmdbench as cb


def main():
    args = sys.argv[1:]
    tc = True
    if args and args[0] == "--notc":
        tc = False
        args = args[1:]
    if len(args) not in (1, 2):
        cb.fail("usage: linres_run.py [--notc] DECK [POST]")
    deck = args[0] if os.path.isabs(args[0]) else os.path.join(cb.ROOT, args[0])
    with open(deck) as fh:
        title = fh.readline().strip()
    log = cb.run(title, cb.body_of(deck), tc=tc)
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
