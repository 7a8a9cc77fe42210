#!/usr/bin/env bash
# Review case: the case's patch on a copy of the project, then its bench at its corner.
set -uo pipefail
name=$1
patch_file=tests/cases/$name.patch
bench=$(sed -n 's/^bench: //p' "$patch_file")
corner=$(sed -n 's/^corner: //p' "$patch_file")
if [ -z "$bench" ] || [ -z "$corner" ]; then
    echo "$name: $patch_file names no bench or corner"
    exit 1
fi

copy=build/cases/$name
rm -rf "$copy"
mkdir -p "$copy"
rsync -a --exclude build --exclude .git ./ "$copy"/
log=build/cases/$name.log
(
    cd "$copy" &&
    patch -p1 -s < "../../../$patch_file" &&
    make -s netlist layout &&
    signoff sim signoff/pa60.toml "$bench" --corner "$corner"
) > "$log" 2>&1
status=$?

# the case is a known failing variant, so a missed row or a failed run is its expected outcome
echo "$name ($bench at $corner, exit $status): $(grep -m1 "^$bench $corner" "$log" || tail -n 1 "$log")"
