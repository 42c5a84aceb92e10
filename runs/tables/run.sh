#!/bin/sh
set -u

cd "$(dirname "$0")/../.." || exit 1

# Corners named as arguments, or all three, one record each
corners=${*:-tt ss ff}
failed=0

for corner in $corners; do
    record=runs/tables/code_table_$corner.txt
    out=build/tables/$corner
    command="signoff sim runs/tables/tables.toml code_table --corner $corner --samples 0 --at temp=27 --at vdd=1.8 --at block=0,1,2,3 -j 2 --out $out"

    # The cells and the extracted core are hashed just before the run. signoff prints
    # only a few values of each run, so the runs' own lines follow from their logs, and
    # times gives the CPU time of this corner's runs on its second line.
    {
        echo "\$ $command"
        echo "commit $(git rev-parse HEAD)"
        git status --porcelain | grep -v " runs/tables/" | sed 's/^/uncommitted /'
        for file in cells/*.spice build/extracted/powtick_core.folded.spice benches/code_table.sp \
            benches/code_set.ngs runs/tables/tables.toml; do
            echo "hash $file $(git hash-object "$file")"
        done
        (
            $command 2>&1
            echo "exit $?"
            echo "cpu"
            times
        )
        for log in "$out"/spec/code_table/*/run.log; do
            echo "log $log"
            grep -h "^code \|^lead code \|^held code \|^settle_change_pct = \|^codes_read = \|^Total analysis time" "$log"
        done
    } >"$record"
    grep -qx "exit 0" "$record" || failed=1
done

exit $failed
