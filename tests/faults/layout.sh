# sourced by the fault scripts from the project root: a copy of the generators to edit, and the
# diff of the cell that the edited copy paints against the committed layout
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/mag/gen" "$work/spec" "$work/a/mag" "$work/b/mag"
cp mag/gen/*.tcl "$work/mag/gen/"
cp spec/template.tcl "$work/spec/"

# the timestamp is taken from the committed layout so that only the bug shows in the diff
layout_diff() {
    local cell=$1
    (cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        "mag/gen/$cell.tcl" < /dev/null > /dev/null 2>&1)
    local stamp
    stamp=$(grep '^timestamp' "mag/$cell.mag")
    cp "mag/$cell.mag" "$work/a/mag/"
    sed "s/^timestamp.*/$stamp/" "$work/mag/$cell.mag" > "$work/b/mag/$cell.mag"
    (cd "$work" && diff -u --label "a/mag/$cell.mag" --label "b/mag/$cell.mag" "a/mag/$cell.mag" "b/mag/$cell.mag") || true
}
