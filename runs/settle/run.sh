#!/bin/sh
set -u

cd "$(dirname "$0")/../.." || exit 1

record=runs/settle/settle.txt
command="signoff sim runs/settle/settle.toml settle_compare --corner tt --samples 0 --out build/settle/nominal"
folder=build/settle/nominal/spec/settle_compare/tt
sampled=build/settle/sample24

# The mismatch run repeats the deck that signoff wrote for tt with the header of a
# mismatch sample (MC_MM_SWITCH=1 and seed 24, as signoff writes sample 24 of a
# sampled row) and signoff's own start-up file, because signoff sim draws sample 24
# only after the 23 before it.
{
    echo "\$ $command"
    echo "commit $(git rev-parse HEAD)"
    git status --porcelain --untracked-files=no | sed 's/^/uncommitted /'
    for file in cells/*.spice benches/settle_compare.sp benches/code_window.ngs benches/code_fused.ngs benches/code_set.ngs; do
        echo "$file $(git hash-object "$file")"
    done
    $command 2>&1
    echo "exit $?"
    grep -h "^code " "$folder/run.log"

    echo "\$ ngspice -b run.sp in $sampled (the tt deck with MC_MM_SWITCH=1 and seed 24)"
    rm -rf "$sampled"
    cp -r "$folder" "$sampled"
    sed -i -e 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' -e 's/^\.option seed=1 *$/.option seed=24/' "$sampled/run.sp"
    grep -n "MC_MM_SWITCH\|^\.option seed" "$sampled/run.sp"
    (cd "$sampled" && SPICE_USERINIT_DIR="$(cd ../nominal/spice && pwd)" ngspice -b run.sp >run.log 2>&1)
    echo "exit $?"
    grep -h "^code " "$sampled/run.log"
} >"$record"
tail -n 1 "$record" | grep -q "^code "
