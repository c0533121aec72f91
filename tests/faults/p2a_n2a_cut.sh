#!/usr/bin/env bash
# run from the project root: bash tests/faults/p2a_n2a_cut.sh > tests/faults/p2a_n2a_cut.patch
source tests/faults/layout.sh

# the bug: a 0.40 um gap in the JA metal2 between the MN2A and MP3A drains
python3 - "$work/mag/gen/LS_STK_1.tcl" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()

anchor = "wire metal2 0.20 4.95 2.60 7.16 2.60\n"
if text.count(anchor) != 1:
    sys.exit("p2a_n2a_cut: the JA wire of mag/gen/LS_STK_1.tcl has changed, "
             "expected exactly one line:\n" + anchor)

# each stub keeps 0.20 um2 of metal2 with its via pad, above the 0.144 um2 minimum area
bug = """wire metal2 0.20 4.95 2.60 5.75 2.60
wire metal2 0.20 6.35 2.60 7.16 2.60
"""
open(path, "w").write(text.replace(anchor, bug))
PY

cat <<'HDR'
Deliberate test bug: the metal2 wire of net JA in LS_STK_1 is cut between x = 5.85 and 6.25 um,
so the drain of the stacked NMOS MN2A and the drain of the P clamp MP3A are left on two separate
pieces. Stack A then never pulls XA down, and XA falls only through the kick capacitor MCKA and
the keeper MNKA. Written by tests/faults/p2a_n2a_cut.sh from the committed layout.

HDR
layout_diff LS_STK_1
