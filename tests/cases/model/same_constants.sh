#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# same_constants.sh : two constant files agree within a relative tolerance
# ------------------------------------------------------------------------------
# usage: same_constants.sh COMMITTED BUILT TOLERANCE
# The scaling takes its swings from a simulated bit stream, which rounding on
# another machine may change by a decision, so the values are compared within
# a tolerance rather than to the last digit.
set -u
[ $# -eq 3 ] || { echo "usage: same_constants.sh COMMITTED BUILT TOLERANCE"; exit 2; }
for file in "$1" "$2"; do
    [ -r "$file" ] || { echo "FAIL constants: cannot read $file"; exit 1; }
done
awk -v tolerance="$3" '
    FNR == 1 { file++ }
    /^\.param / {
        if ($3 != "=" || $4 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "FAIL constants: unparsed line: " $0; bad = 1; exit 1 }
        value[file, $2] = $4 + 0
        names[$2] = 1
        count[file]++
    }
    END {
        if (bad) exit 1
        if (count[1] == 0 || count[2] == 0) { print "FAIL constants: a file holds no .param line"; exit 1 }
        for (name in names) {
            if (!((1, name) in value) || !((2, name) in value)) { print "FAIL constants: " name " is in one file only"; failed = 1; continue }
            a = value[1, name]; b = value[2, name]
            scale = (a < 0 ? -a : a); if (scale == 0) scale = 1e-12
            d = (a - b) / scale; if (d < 0) d = -d
            if (d > tolerance) { printf "FAIL constants: %s %g against %g\n", name, a, b; failed = 1 }
        }
        if (failed) exit 1
        print "PASS constants: " count[1] " values agree within " tolerance
    }' "$1" "$2"
