#!/usr/bin/env bash
# run from the project root: bash tests/faults/n2a_gate_vss.sh > tests/faults/n2a_gate_vss.patch
source tests/faults/layout.sh

# the bug: the N2A gate is cut off the shared gate poly and tied to the vss rail
python3 - "$work/mag/gen/LS_STK_1.tcl" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()

anchors = [
    "chain n v 1.94 4.70 1 {{c MA} {g VDD 0.5 0.13} {c JA}}\n",
    "poly_contact 4.45 2.85 vertical\n",
]
shared = "rect poly 4.38 2.28 4.70 2.41\nrect poly 4.38 0.83 4.52 3.00\n"
for anchor in anchors + [shared]:
    if text.count(anchor) != 1:
        sys.exit("n2a_gate_vss: the N2A gate geometry of mag/gen/LS_STK_1.tcl has changed, "
                 "expected exactly one line block:\n" + anchor)

# The N2B gate reaches the vdd contact by a jog 0.20 um clear of the N2A gate end. N2A is
# contacted at its right end and its metal1 runs back between the two stacks to the nand tie on
# the vss rail, because the JB wire blocks the way down on the right.
bug = """rect poly 4.38 0.83 4.52 2.05
rect poly 4.19 1.92 4.52 2.05
rect poly 4.19 1.92 4.32 3.00
rect poly 5.30 2.28 5.60 2.41
poly_contact 5.53 2.345 vertical
rect metal1 5.45 1.54 5.61 2.40
rect metal1 4.12 1.54 5.61 1.70
rect metal1 4.12 0.76 4.28 1.70
rect metal1 3.85 0 4.28 0.76
"""
open(path, "w").write(text.replace(shared, bug))
PY

cat <<'HDR'
Deliberate test bug: the gate of the stacked NMOS MN2A of LS_STK_1 is drawn on VSS in place of
VDD, while MN2B stays on VDD. MN2A is then always off, stack A no longer pulls XA down, and its
drain JA follows XA up towards VDDH with the gate at 0 V. Written by tests/faults/n2a_gate_vss.sh
from the committed layout.

HDR
layout_diff LS_STK_1
