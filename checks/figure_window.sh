#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# figure_window.sh : one bench figure at every corner within a window
# ------------------------------------------------------------------------------
# usage: checks/figure_window.sh FILE FIGURE COUNT LOW HIGH
# FILE holds the corner lines of `signoff sim` ("bench corner: a=1, b=2");
# LOW or HIGH may be "-" for no bound.
set -u

[ $# -eq 5 ] || { echo "usage: checks/figure_window.sh FILE FIGURE COUNT LOW HIGH" >&2; exit 2; }
file=$1 figure=$2 count=$3 low=$4 high=$5
[ -r "$file" ] || { echo "FAIL window: cannot read $file"; exit 1; }
[[ $count =~ ^[1-9][0-9]*$ ]] || { echo "FAIL window: COUNT must be a whole number, found '$count'"; exit 2; }
for bound in "$low" "$high"; do
    [ "$bound" = - ] || [[ $bound =~ ^-?[0-9]+(\.[0-9]+)?$ ]] \
        || { echo "FAIL window: bound '$bound' is no number"; exit 2; }
done

awk -v figure="$figure" -v count="$count" -v low="$low" -v high="$high" '
    /^[a-z_]+ [a-z_]+: / {
        n = split($0, parts, /, |: /)
        for (i = 2; i <= n; i++) {
            if (index(parts[i], figure "=") != 1) continue
            value = substr(parts[i], length(figure) + 2)
            if (value !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
                print "FAIL window: not a number: " parts[i]
                bad = 1
                exit 1
            }
            found++
            if (found == 1 || value + 0 < least) { least = value + 0; least_at = $2 }
            if (found == 1 || value + 0 > most) { most = value + 0; most_at = $2 }
        }
    }
    END {
        if (bad) exit 1
        if (found < count) { print "FAIL window: " figure ": " found + 0 " of " count " corners"; exit 1 }
        sub(/:$/, "", least_at); sub(/:$/, "", most_at)
        printf "%s least %g at %s, greatest %g at %s\n", figure, least, least_at, most, most_at
        if (low != "-" && least < low + 0) { print "FAIL window: " figure " " least " below " low; exit 1 }
        if (high != "-" && most > high + 0) { print "FAIL window: " figure " " most " above " high; exit 1 }
        print "PASS window: " figure " within " low " to " high
    }' "$file"
