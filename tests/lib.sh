# ------------------------------------------------------------------------------
# lib.sh : helpers shared by the test files
# ------------------------------------------------------------------------------

# Magic in batch, reading no terminal
magic_batch() {
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$@" </dev/null
}

# one instance into a fresh folder; prints the device lines of its netlist
tile() {  # tiler out_dir leaf_dir args...
    local tiler=$1 out=$2 leaves=$3
    shift 3
    rm -rf "$out"
    local name=${*: -1}
    TILER=$tiler TILER_ARGS="$* $out $leaves" magic_batch "$ROOT/tilers/lib/run.tcl" || return 1
    [ -f "$out/$name.mag" ] && [ -f "$out/$name.spice" ] || return 1
    grep -c '^x' "$out/$name.spice" || true
}

# a refused instance must leave its folder empty
tile_refused() {  # tiler out_dir leaf_dir args...
    if tile "$@"; then
        return 0
    fi
    if [ -n "$(ls -A "$2" 2>/dev/null)" ]; then
        echo "a file was written after the error"
        return 0
    fi
    return 1
}

# centroid test of one cell
centroid() {  # cell path nets run_dir
    CELL=$1 CELL_PATH=$2 DEVICE_NETS=$3 RUN_DIR=$4 magic_batch "$ROOT/checks/centroid.tcl"
}


# least value of a figure over the corner lines that signoff sim prints; fails
# on a value that is no number and when fewer than count corners print it
least_figure() {  # file figure count
    awk -v figure="$2" -v count="$3" '
        /^[a-z_]+ [a-z_]+: / {
            n = split($0, parts, /, |: /)
            for (i = 2; i <= n; i++) {
                if (index(parts[i], figure "=") != 1) continue
                value = substr(parts[i], length(figure) + 2)
                if (value !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "not a number: " parts[i]; bad = 1; exit 1 }
                found++
                if (found == 1 || value + 0 < least) least = value + 0
            }
        }
        END {
            if (bad) exit 1
            if (found < count) { print figure ": " found " of " count " corners"; exit 1 }
            print figure " least " least
        }' "$1"
}
