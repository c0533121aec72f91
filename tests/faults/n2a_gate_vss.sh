#!/usr/bin/env bash
# run from the project root: bash tests/faults/n2a_gate_vss.sh > tests/faults/n2a_gate_vss.patch
source tests/faults/layout.sh

# the bug: the N2A gate is cut off the P3A gate and tied to the vss rail
python3 - "$work/mag/gen/LS_STK_1.tcl" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()

shared = "rect poly 6.25 1.06 6.38 1.47\n"
if text.count(shared) != 1:
    sys.exit("n2a_gate_vss: the N2A gate geometry of mag/gen/LS_STK_1.tcl has changed, "
             "expected exactly one line:\n" + shared)

# The N2A gate is cut from the P3A gate above it and led out under its own MA contact to a
# contact beside the stack, whose metal1 drops onto the vss rail.
bug = """rect poly 5.47 0.22 6.38 0.35
rect poly 5.47 0.22 5.60 0.60
poly_contact 5.62 0.70
rect metal1 5.54 0 5.70 0.78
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
