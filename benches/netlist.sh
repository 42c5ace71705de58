#!/usr/bin/env bash
# ============================================================================
# netlist.sh -- xschem schematics to SPICE subcircuits and decks
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
schematics=$root/xschem
netlists=$root/build/netlists

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

if [ $# -eq 0 ]; then
    for schematic in "$schematics"/*.sch; do
        set -- "$@" "$(basename "$schematic" .sch)"
    done
fi

# Remove the old netlists first, so that a failed run leaves none behind
# for make to take as current.
for cell in "$@"; do
    rm -f "$netlists/$cell.spice"
done

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" ] \
    || fail "no SG13G2 xschemrc under $PDK_ROOT"
[ -n "${HOME:-}" ] || fail "HOME is not set"

# Make ~/.xschem first. Without it some batch runs exit 1 and write nothing.
mkdir -p "$HOME/.xschem" "$netlists"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

for cell in "$@"; do
    schematic=$schematics/$cell.sch
    raw=$scratch/$cell.spice
    log=$scratch/$cell.log

    [ -f "$schematic" ] || fail "$cell: no schematic $schematic"

    # A testbench (name ending in _tb) is netlisted as a deck, a cell as a subcircuit
    case $cell in
        *_tb) top=0 ;;
        *)    top=1 ;;
    esac

    # Keep undo in memory. Many runs started in the same second clash over
    # the undo files on disk, and some of them exit 1.
    if ! xschem -n -s -q -x -r \
            --rcfile "$schematics/xschemrc" \
            --tcl "set undo_type memory; set top_is_subckt $top" \
            -o "$scratch" "$schematic" </dev/null >"$log" 2>&1; then
        cat "$log" >&2
        fail "$cell: xschem failed"
    fi

    # xschem exits 0 having written no file, or having put a comment in
    # place of an instance whose symbol it could not find.
    [ -s "$raw" ] || { cat "$log" >&2; fail "$cell: xschem wrote no netlist"; }
    if [ "$top" = 1 ]; then
        grep -q "^\.subckt $cell " "$raw" || fail "$cell: no .subckt $cell line"
        grep -q '^\.ends' "$raw"            || fail "$cell: no .ends line"
    else
        grep -q '^\.end$' "$raw"           || fail "$cell: no .end line"
    fi
    if grep -q 'IS MISSING' "$raw"; then
        grep 'IS MISSING' "$raw" >&2
        fail "$cell: symbols missing"
    fi

    mv "$raw" "$netlists/$cell.spice"
    echo "netlist  $netlists/$cell.spice"
done
