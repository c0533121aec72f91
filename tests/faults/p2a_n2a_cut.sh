#!/usr/bin/env bash
# run from the project root: bash tests/faults/p2a_n2a_cut.sh > tests/faults/p2a_n2a_cut.patch
source tests/faults/layout.sh

# the bug: a 0.20 um gap in the JA metal1 between the MN2A drain and the MP3A drains above it
python3 - "$work/mag/gen/LS_STK_1.tcl" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()

anchor = "rect metal1 6.49 0.55 6.65 1.72\n"
if text.count(anchor) != 1:
    sys.exit("p2a_n2a_cut: the JA riser of mag/gen/LS_STK_1.tcl has changed, "
             "expected exactly one line:\n" + anchor)

# the lower stub is widened to keep the metal1 minimum area
bug = """rect metal1 6.46 0.55 6.68 1.00
rect metal1 6.49 1.20 6.65 1.72
"""
open(path, "w").write(text.replace(anchor, bug))
PY

cat <<'HDR'
Deliberate test bug: the metal1 riser of net JA in LS_STK_1 is cut between y = 1.00 and 1.20 um,
so the drain of the stacked NMOS MN2A and the drains of the P clamp MP3A are left on two separate
pieces. Stack A then never pulls XA down, and XA falls only through the kick capacitor MCKA and
the keeper MNKA. Written by tests/faults/p2a_n2a_cut.sh from the committed layout.

HDR
layout_diff LS_STK_1
