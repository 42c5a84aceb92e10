#!/bin/sh
set -u

cd "$(dirname "$0")/../.." || exit 1

record=runs/fine/fine_sweep.txt
command="signoff sim runs/fine/fine.toml fine_sweep --corner tt,ss,ff --samples 0 -j 3 --out build/fine"

# The cells and the deck are hashed just before the run
{
    echo "\$ $command"
    echo "commit $(git rev-parse HEAD)"
    for file in cells/*.spice benches/fine_sweep.sp benches/code_fused.ngs benches/code_set.ngs; do
        echo "$file $(git hash-object "$file")"
    done
    $command 2>&1
    echo "exit $?"
} >"$record"
tail -n 1 "$record" | grep -qx "exit 0"
