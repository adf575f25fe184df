# ------------------------------------------------------------------------------
# test_xschem.sh : xschem symbol and testbench of the integrator
# ------------------------------------------------------------------------------

xschem_tmp=$TEST_TMP/xschem
rm -rf "$xschem_tmp"
mkdir -p "$xschem_tmp"

# The ports are read from blocks/integrator/integrator.spice, the source that
# make copies into build/blocks/integrator.spice, so the check needs no build.
xschem_subckt=blocks/integrator/integrator.spice

# netlist of a testbench in batch, then its integrator ports
pins_match() {  # schematic netlist
    local status=0
    rm -f "$xschem_tmp/$2"
    xschem -n -s -q -x -r --rcfile views/xschemrc --netlist_path "$xschem_tmp" \
        --netlist_filename "$2" "$1" </dev/null || status=$?
    echo "xschem exit $status"
    tclsh views/check_pins.tcl "$xschem_tmp/$2" "$xschem_subckt" integrator || return
    return $status
}

# copy of the symbol through a filter, with a testbench that places it
symbol_copy() {  # folder filter...
    local folder=$xschem_tmp/$1
    shift
    mkdir -p "$folder"
    "$@" <views/integrator.sym >"$folder/integrator.sym"
    sed "s#^C {integrator.sym}#C {$folder/integrator.sym}#" views/integrator_tb.sch >"$folder/integrator_tb.sch"
}

# ports on the instance line x1, continuations joined
instance_ports() {  # netlist
    awk '/^\+/ { line = line " " substr($0, 2); next }
         line ~ /^x1 / { print line }
         { line = $0 }
         END { if (line ~ /^x1 /) print line }' "$1" |
        awk '{ print NF - 2 " ports on " $1 " of " $NF; found = 1; exit !(NF - 2 == 22 && $NF == "integrator") }
             END { if (!found) { print "no instance x1"; exit 2 } }'
}

# ------------------------------------------------------------------------------
# Committed symbol and testbench
# ------------------------------------------------------------------------------

run_case xschem_testbench_pins pass --says "PASS pins" -- pins_match views/integrator_tb.sch integrator_tb.spice
run_case xschem_instance_ports pass --says "22 ports on x1 of integrator" -- \
    instance_ports "$xschem_tmp/integrator_tb.spice"
run_case xschem_no_schematic fail --says "cannot read" -- pins_match views/none_tb.sch none_tb.spice

# ------------------------------------------------------------------------------
# Faulty copies of the symbol
# ------------------------------------------------------------------------------

symbol_copy removed sed '/^B 5 .*name=vcm /d'
run_case xschem_pin_removed fail --says "x1 has iref at 17, .subckt integrator has vcm" -- \
    pins_match "$xschem_tmp/removed/integrator_tb.sch" removed.spice

symbol_copy extra sed '/^B 5 .*name=vss /a B 5 137.5 57.5 142.5 62.5 {name=vbias dir=in sim_pinnumber=23}'
run_case xschem_pin_extra fail --says ".subckt integrator ends at 22 ports" -- \
    pins_match "$xschem_tmp/extra/integrator_tb.sch" extra.spice

# outp and outn trade places in the file and in sim_pinnumber
symbol_copy swapped awk '/^B 5 .*name=outp / { held = $0; sub(/sim_pinnumber=15/, "sim_pinnumber=16", held); next }
                        /^B 5 .*name=outn / { sub(/sim_pinnumber=16/, "sim_pinnumber=15"); print; print held; next }
                        { print }'
run_case xschem_pins_swapped fail --says "x1 has outn at 15, .subckt integrator has outp" -- \
    pins_match "$xschem_tmp/swapped/integrator_tb.sch" swapped.spice

# ------------------------------------------------------------------------------
# Inputs the check refuses
# ------------------------------------------------------------------------------

run_case xschem_check_no_subckt fail --says "no .subckt integrator" -- \
    tclsh views/check_pins.tcl "$xschem_tmp/integrator_tb.spice" "$xschem_tmp/integrator_tb.spice" integrator
run_case xschem_check_no_instance fail --says "no instance of integrator" -- \
    tclsh views/check_pins.tcl "$xschem_subckt" "$xschem_subckt" integrator
