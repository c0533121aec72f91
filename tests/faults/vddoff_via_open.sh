#!/usr/bin/env bash
# run from the project root: bash tests/faults/vddoff_via_open.sh > tests/faults/vddoff_via_open.patch
source tests/faults/layout.sh

# the bug: the via1 that joins the VDDOFF metal2 to the MN5 gate and the MN4 drain is left out
python3 - "$work/mag/gen/LS_UP_HV_1.tcl" <<'PY'
import sys
path = sys.argv[1]
text = open(path).read()

anchor = "via 6.03 4.34 horizontal vertical\n"
if text.count(anchor) != 1:
    sys.exit("vddoff_via_open: the upper VDDOFF via of mag/gen/LS_UP_HV_1.tcl has changed, "
             "expected exactly one line:\n" + anchor)
open(path, "w").write(text.replace(anchor, ""))
PY

cat <<'HDR'
Deliberate test bug: the via1 at x = 6.03 um, y = 4.34 um that joins the VDDOFF metal2 from the
drain of MP6 to the gate of MN5 and the drain of MN4 in LS_UP_HV_1 is left out. MN4 then holds the
gate of MN5 low, and nothing pulls Q low while VDD is absent, so the latch keeps the state it
had. Written by tests/faults/vddoff_via_open.sh from the committed layout.

HDR
layout_diff LS_UP_HV_1
