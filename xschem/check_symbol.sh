#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
sym=$here/ota_fd.sym
work=$(dirname "$here")/build/xschem_check
want="x1 vdd vss vinp vinn voutp voutn vocm ibias ota_fd"
want_dirs="vdd:inout vss:inout vinp:in vinn:in voutp:out voutn:out vocm:in ibias:in"

command -v xschem >/dev/null || { echo "FAIL: xschem not found" >&2; exit 1; }
[ -f "$sym" ] || { echo "FAIL: no $sym, run python3 xschem/make_symbol.py" >&2; exit 1; }
mkdir -p "$work/home"
# xschem writes ~/.xschem when it starts, and exits 1 or crashes where HOME
# is unset or unwritable, so it gets a HOME of its own in the work folder
export HOME=$work/home
rm -f "$work/test.sch" "$work/test.spice"

pins=$(awk '$1 == "B" && $2 == 5 {
    match($0, /name=[^ }]+/); name = substr($0, RSTART + 5, RLENGTH - 5)
    match($0, /dir=[^ }]+/); dir = substr($0, RSTART + 4, RLENGTH - 4)
    print ($3 + $5) / 2, ($4 + $6) / 2, name, dir
}' "$sym")
dirs=$(echo "$pins" | awk '{ print $3 ":" $4 }' | paste -sd ' ')

# the symbol once, and on each pin a port of the pin's name and direction;
# with plain labels xschem reports undriven inputs and open nets and exits 10
{
    printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'
    printf 'C {%s} 0 0 0 0 {name=x1}\n' "$sym"
    echo "$pins" | awk '{
        printf "C {%spin.sym} %s %s 0 0 {name=p%d lab=%s}\n",
            $4 == "inout" ? "io" : $4 == "in" ? "i" : "o", $1, $2, NR, $3
    }'
} > "$work/test.sch"

timeout 120 xschem -q -x -r -n -s -o "$work" --netlist_filename test.spice \
    "$work/test.sch" > "$work/xschem.log" 2>&1 < /dev/null
status=$?
if [ $status -ne 0 ] || [ ! -f "$work/test.spice" ]; then
    echo "FAIL: xschem exited with $status, see $work/xschem.log" >&2
    exit 1
fi

got=$(grep -i '^x1 ' "$work/test.spice")
echo "xschem: $(xschem -v 2>&1 | head -1)"
echo "netlist: $got"
echo "pins:    $dirs"
fail=0
if [ "$got" != "$want" ]; then
    echo "FAIL: expected netlist line: $want" >&2
    fail=1
fi
if [ "$dirs" != "$want_dirs" ]; then
    echo "FAIL: expected pins: $want_dirs" >&2
    fail=1
fi
[ $fail -eq 0 ] || exit 1
echo "PASS: pins in port order with their directions"
