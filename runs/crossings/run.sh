#!/bin/sh
set -u

here=runs/crossings
config=$here/crossings.toml
out=${CROSSINGS_OUT:-build/crossings}
crossings=ff_hot_low,ff_rc_high,ss_rc_low
# Benches named as arguments, or every one with the converter last
benches=${*:-bias loopgain lockup range trim startup cml2cmos}
failed=0

cd "$(dirname "$0")/../.." || exit 1

# ONE POINT
# The cells are hashed just before each run, because they can change between runs
point() {
    bench=$1
    name=$2
    shift 2
    command="signoff sim $config $bench $* --samples 0 -j 2 --out $out/$bench.$name"
    {
        echo "\$ $command"
        for cell in cells/*.spice; do
            echo "$cell $(git hash-object "$cell")"
        done
        $command 2>&1
        status=$?
        echo "exit $status"
    } >>"$here/$bench.txt"
    tail -n 1 "$here/$bench.txt" | grep -qx "exit 0" || failed=1
}

# POINTS OF EACH BENCH
# Rows with their own temperatures (bias, startup) run at both ends at every corner.
# The lock-up row is left out with no samples, so its two temperatures are given here.
# The range row holds at 27 C, so the crossings run there and again at their own temperature.
for bench in $benches; do
    : >"$here/$bench.txt"
    case $bench in
    lockup)
        point lockup crossings --corner $crossings --at temp=-40,125
        ;;
    range)
        point range crossings --corner $crossings
        point range ff_crossings_hot --corner ff_hot_low,ff_rc_high --at temp=125
        point range ss_rc_low_cold --corner ss_rc_low --at temp=-40
        ;;
    *)
        point "$bench" crossings --corner $crossings
        ;;
    esac
    point "$bench" ss_hot --corner ss --at temp=125
    point "$bench" ff_cold --corner ff --at temp=-40
done

exit $failed
