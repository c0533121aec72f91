#!/usr/bin/env bash
# run from the project root: bash tests/faults/p2_latch_strong.sh > tests/faults/p2_latch_strong.patch
source tests/faults/layout.sh

# the bug: both P2 gates cut back to 0.13 um of length and widened to 0.45 um
python3 - "$work/mag/gen/LS_STK_1.tcl" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()
bug = """foreach {x1 x2} {7.44 7.86 8.15 8.53} {
    box $x1 2.03 $x2 2.90
    erase poly
}
rect pdiff 7.50 2.03 7.95 3.40
rect poly 7.83 2.90 7.98 3.03
rect pdiff 8.04 2.03 8.49 3.40
"""
at = text.index("select clear\nsave")
open(path, "w").write(text[:at] + bug + text[at:])
PY

cat <<'HDR'
Deliberate test bug: the latch PMOS MP2A and MP2B of LS_STK_1 are drawn strong, each 0.45 um wide
and 0.13 um long in place of 0.15 by 1.00 um, so the on stack can no longer flip a latch that
powers up in the wrong state. Written by tests/faults/p2_latch_strong.sh from the committed layout.

HDR
layout_diff LS_STK_1
