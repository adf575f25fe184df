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


