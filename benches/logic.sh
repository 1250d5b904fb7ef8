#!/bin/sh
set -u

folder=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$folder" || exit 1

fail() {
    echo "logic: $*" >&2
    exit 1
}

# The model's own bench (model/*_tb.sv) is left out. Packages are read
# first, because Icarus resolves an imported name only after its package.
set --
for source in model/*.sv; do
    case $source in
        *_tb.sv) ;;
        *) set -- "$@" "$source" ;;
    esac
done
[ $# -gt 0 ] && [ -f "$1" ] || fail "no model sources in model/"
packages=$(grep -l '^[[:space:]]*package[[:space:]]' "$@")
modules=$(grep -L '^[[:space:]]*package[[:space:]]' "$@")

iverilog -g2012 -s logic_bench -o "$folder/logic.vvp" benches/logic_bench.sv rtl/testctl.sv $packages $modules \
    > "$folder/compile.log" 2>&1 \
    || { cat "$folder/compile.log" >&2; fail "the bench does not compile"; }
vvp -n "$folder/logic.vvp" > "$folder/logic.log" 2>&1 \
    || { cat "$folder/logic.log" >&2; fail "the bench did not run to its end"; }

grep -v '^failures = ' "$folder/logic.log"
count=$(grep -c '^failures = [0-9][0-9]*$' "$folder/logic.log")
[ "$count" -eq 1 ] || fail "the bench printed $count failures lines, 1 expected"
grep '^failures = [0-9][0-9]*$' "$folder/logic.log"
