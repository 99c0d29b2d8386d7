#-------------------------------------------------------------------------------
# test_devices.py  the blocks use only the specification's devices
#-------------------------------------------------------------------------------
import glob
import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from casefiles import case  # noqa: E402

SPICE = os.path.join(os.path.dirname(HERE), "spice")

ALLOWED = re.compile(r"sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|pnp_05v5_W(0p68L0p68|3p40L3p40)"
                     r"|res_xhigh_po(_(0p35|0p69|1p41|2p85|5p73))?|cap_mim_m3_1)$")
DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
XHIGH_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}


class DeviceError(Exception):
    pass


def foreign_devices(lines):
    """Kit devices outside the specification's list, and res_xhigh_po widths the kit cannot draw."""
    found, bad = 0, []
    for n, line in enumerate(lines, 1):
        text = line.split("$")[0]
        if text.lstrip().startswith("*"):
            continue
        for name in DEVICE.findall(text):
            found += 1
            if not ALLOWED.match(name):
                bad.append(f"line {n}: {name}")
            if name == "sky130_fd_pr__res_xhigh_po":
                # the width-named cells carry their width in the name
                width = re.search(r"\bw=([0-9.]+)", text)
                if not width:
                    raise DeviceError(f"line {n}: res_xhigh_po without a width")
                if float(width.group(1)) not in XHIGH_WIDTHS:
                    bad.append(f"line {n}: res_xhigh_po w={width.group(1)}")
    return found, bad


class KnownAnswers(unittest.TestCase):

    def test_native_pair_and_odd_width_found(self):
        found, bad = foreign_devices(case("devices_foreign.spice"))
        self.assertEqual(found, 4)
        self.assertEqual(bad, ["line 5: sky130_fd_pr__nfet_05v0_nvt", "line 7: res_xhigh_po w=8"])

    def test_comments_and_allowed_devices_pass(self):
        found, bad = foreign_devices(case("devices_allowed.spice"))
        self.assertEqual((found, bad), (4, []))

    def test_resistor_without_width_fails(self):
        with self.assertRaises(DeviceError):
            foreign_devices(["XR a b VSS sky130_fd_pr__res_xhigh_po l=10"])


class Blocks(unittest.TestCase):

    def test_every_block(self):
        files = sorted(glob.glob(os.path.join(SPICE, "*.spice")))
        self.assertGreater(len(files), 5, "spice/ holds no blocks")
        total = 0
        for path in files:
            with open(path) as fh:
                found, bad = foreign_devices(fh.read().splitlines())
            total += found
            self.assertEqual(bad, [], os.path.basename(path))
        self.assertGreater(total, 100, "no kit devices read from spice/")


if __name__ == "__main__":
    unittest.main()
