#!/bin/sh
set -u

folder=${SIGNOFF_DIR:-build/logic/reset}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/testctl/testctl.v
mkdir -p "$folder" || exit 1

fail() {
    echo "reset: $*" >&2
    exit 1
}

# netlist, made again when the RTL is newer. Yosys writes the Verilog
# beside the JSON, so a missing Verilog forces the JSON target.
if [ -f "$netlist" ]; then
    make -s build/testctl/testctl.json >&2 || fail "synthesis failed"
else
    make -s -B build/testctl/testctl.json >&2 || fail "synthesis failed"
fi
[ -f "$netlist" ] || fail "$netlist is missing after synthesis"
[ "$netlist" -nt rtl/testctl.sv ] || fail "$netlist is older than rtl/testctl.sv"
[ -f "$cells/sky130_fd_sc_hd.v" ] || fail "cell models not found in $cells"

# The kit's functional cell views (FUNCTIONAL) are used, without the timing
# views' specify blocks and timing checks, and with a unit delay on each
# flip-flop (UNIT_DELAY=#1) so that no register moves in the time step of its
# clock edge.
run_view() {
    view=$1
    shift
    iverilog -g2012 -s reset_test -o "$folder/$view.vvp" "$@" > "$folder/$view.compile.log" 2>&1 \
        || { cat "$folder/$view.compile.log" >&2; fail "$view view does not compile"; }
    vvp -n "$folder/$view.vvp" > "$folder/$view.log" 2>&1 \
        || { cat "$folder/$view.log" >&2; fail "$view view did not run to its end"; }
    grep -v '^unknown_outputs = ' "$folder/$view.log" | sed "s/^/$view: /"
    count=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$folder/$view.log")
    [ "$count" -eq 1 ] || fail "$view view printed $count unknown_outputs lines, 1 expected"
    sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$folder/$view.log" > "$folder/$view.count"
}

# both views
run_view rtl benches/reset_test.sv rtl/testctl.sv
run_view netlist -DFUNCTIONAL -DUNIT_DELAY=#1 benches/reset_test.sv "$netlist" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

total=$(( $(cat "$folder/rtl.count") + $(cat "$folder/netlist.count") ))
echo "unknown_outputs = $total"
