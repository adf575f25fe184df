#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : Verilog-A model against the extracted OTA and integrator
# ------------------------------------------------------------------------------
# The model is loaded from [spice] osdi of the configuration, or from the file
# that VIEW_OSDI names, and its parameters from views/integrator_corners.txt,
# or from the table that VIEW_CORNERS names. Each view runs in the project's
# own ota_ac deck and in the circuit of the integ deck, and compare.tcl judges
# the differences.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
# shellcheck source=benches/lib/common.sh
source "$root/benches/lib/common.sh"

corners=${VIEW_CORNERS:-$root/views/integrator_corners.txt}

for variable in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
    [ -n "${!variable:-}" ] || fail "$variable is not set"
done
[ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
[ -f "$corners" ] || fail "no corner table $corners"
need_tools ngspice tclsh
dir=$SIGNOFF_DIR
mkdir -p "$dir" || fail "cannot make $dir"

# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------
# ngspice reads the .spiceinit of its working folder in place of signoff's, so
# a model named by VIEW_OSDI replaces the one of the configuration.
rm -f "$dir/.spiceinit"
if [ -n "${VIEW_OSDI:-}" ]; then
    [ -s "$VIEW_OSDI" ] || fail "no compiled model $VIEW_OSDI"
    {
        printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n'
        printf "osdi '%s'\n" "$VIEW_OSDI"
    } >"$dir/.spiceinit"
    osdi=$VIEW_OSDI
else
    init=${SPICE_USERINIT_DIR:-}/.spiceinit
    [ -f "$init" ] || fail "no start-up file of signoff ($init)"
    osdi=$(sed -n "s/^osdi '\(.*integrator\.osdi\)'$/\1/p" "$init" | head -n 1)
    [ -n "$osdi" ] || fail "[spice] osdi of the configuration names no integrator.osdi"
    [ -s "$osdi" ] || fail "no compiled model $osdi (make views)"
    [ "$osdi" -nt "$root/views/integrator.va" ] \
        || fail "$osdi is older than views/integrator.va (make views)"
fi
echo "model $osdi"

# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------
# Every parameter comes from the row of the corner in the table, under the
# names of its column line "# corner ...", as a user sets the model; a corner
# without a row fails. integrator_ota takes the OTA's parameters of the row,
# and integrator all of them.
ota_names=" gain_db gbw_hz pole1_hz pole2_hz rout_ohm cout_f cin_f idd_ua "
integ_names="$ota_names r1_ohm cap1_f rtap_ohm cwire_vg_f cwire_out_f "
columns=$(awk '/^#[ \t]+corner[ \t]/ { sub(/^#[ \t]+/, ""); print; n++ } END { exit n != 1 }' "$corners") \
    || fail "$corners holds no single column line \"# corner ...\""
read -r -a names <<<"$columns"
[ ${#names[@]} -ge 2 ] || fail "$corners names no parameter in its column line"
for name in "${names[@]:1}"; do
    case $integ_names in
        *" $name "*) ;;
        *) fail "$corners: column $name is no parameter of the model" ;;
    esac
done
row=$(awk -v corner="$SIGNOFF_CORNER" -v fields=${#names[@]} '
        /^[ \t]*(#|$)/ { next }
        NF != fields { bad = 1 }
        $1 == corner { print; found++ }
        END { exit (found > 1 || bad) }' "$corners") \
    || fail "$corners holds a row of other than ${#names[@]} fields, or more than one row for $SIGNOFF_CORNER"
[ -n "$row" ] || fail "$corners holds no row for $SIGNOFF_CORNER"
echo "model parameters of $SIGNOFF_CORNER from $(basename "$corners")"
ota_card=""
integ_card=""
read -r -a values <<<"$row"
for ((i = 1; i < ${#names[@]}; i++)); do
    name=${names[i]}
    value=${values[i]}
    [[ $value =~ ^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] \
        || fail "$corners: $name = $value at $SIGNOFF_CORNER is no number"
    integ_card="$integ_card $name=$value"
    case $ota_names in
        *" $name "*) ota_card="$ota_card $name=$value" ;;
    esac
done
{
    echo ".model view_ota integrator_ota$ota_card"
    echo ".model view_integ integrator$integ_card"
} >"$dir/models.inc"

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# The instance xdut of a deck becomes the model instance nview.
swap_dut() {  # deck cell model
    awk -v cell="$2" -v model="$3" '
        function flush() {
            if (held == "") return
            if (held !~ (" " cell "$")) bad = 1
            sub(" " cell "$", " " model, held)
            print held
            held = ""
            swapped++
        }
        /^xdut[ \t]/ { held = "nview" substr($0, 5); next }
        held != "" && /^\+/ { held = held "\n" $0; next }
        { flush(); print }
        END { flush(); exit bad || swapped != 1 }' "$1"
}

# header and the netlist or the model cards in place of the title line
assemble() {  # deck include
    echo "* $(basename "$1") at $SIGNOFF_CORNER, written by benches/view/run.sh"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $2"
    tail -n +2 "$1"
}

ota_deck=$root/benches/ota_ac/ota_ac.sp
integ_deck=$root/benches/integ/integ.sp
[ -f "$ota_deck" ] && [ -f "$integ_deck" ] || fail "no deck $ota_deck or $integ_deck"

# integ without its control section, which runs distortion and rejection as well
sed '/^\.control/,$d' "$integ_deck" >"$dir/integ_circuit.sp"
cat >>"$dir/integ_circuit.sp" <<'EOF'
.control
set num_threads=1
op
ac dec 50 10 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain = db(h)
let phase = 180 / pi * cph(h)
meas ac unity when gain=0 fall=1
meas ac phase_2mhz find phase at=2meg
let fu_khz = unity / 1e3
let phase_2mhz_deg = phase_2mhz - 360 * floor((phase_2mhz + 180) / 360)
print fu_khz phase_2mhz_deg
.endc
.end
EOF

assemble "$ota_deck" "$SIGNOFF_NETLIST" >"$dir/ota_transistor.sp"
swap_dut "$ota_deck" ota view_ota >"$dir/ota_swapped.sp" || fail "no instance xdut of ota in $ota_deck"
assemble "$dir/ota_swapped.sp" models.inc >"$dir/ota_model.sp"
assemble "$dir/integ_circuit.sp" "$SIGNOFF_NETLIST" >"$dir/integ_transistor.sp"
swap_dut "$dir/integ_circuit.sp" integrator view_integ >"$dir/integ_swapped.sp" \
    || fail "no instance xdut of integrator in $integ_deck"
assemble "$dir/integ_swapped.sp" models.inc >"$dir/integ_model.sp"

# ------------------------------------------------------------------------------
# Runs and comparison
# ------------------------------------------------------------------------------
for deck in ota_transistor ota_model integ_transistor integ_model; do
    run_ngspice "$dir" "$deck.sp" "$deck.log"
done
tclsh "$here/compare.tcl" "$dir/ota_transistor.log" "$dir/ota_model.log" \
    "$dir/integ_transistor.log" "$dir/integ_model.log"
