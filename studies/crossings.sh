#!/bin/sh
config=studies/crossings.toml
out=build/studies
crossings="ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs"
failed=""
mkdir -p $out

# A row missed at a crossing is a finding and is printed. A run fails only when
# one of its corners printed no figures or reported an error.
sim() {
    name=$1
    bench=$2
    corners=$3
    shift 3
    list=$(echo $corners | tr ' ' ,)
    echo "== signoff sim $config $bench --corner $list $*"
    signoff sim $config $bench --corner $list "$@" --out $out/$name > $out/$name.log 2>&1
    for corner in $corners; do
        line=$(grep "^$bench $corner[ :]" $out/$name.log)
        if [ -z "$line" ] || echo "$line" | grep -qi 'ngspice\|error\|fail\|timed out'; then
            failed="$failed $name/$corner"
        fi
    done
}

# PROJECT BENCHES AT THE CROSSINGS, EXTRACTED CORE
for bench in headroom frame memory; do
    sim $bench $bench "$crossings" -j 2
    grep -v '^Not a sign-off' $out/$bench.log
done
sim gain gain "$crossings" --samples 0 -j 1
grep -v '^Not a sign-off' $out/gain.log

# STACK MARGINS
# The stack deck reads the model's Vdsat from device probes, so it runs on the schematic.
sim stack stack "tt ss_cold ff_hot $crossings" -j 2 --schematic
python3 studies/table.py $out/stack stack tt ss_cold ff_hot $crossings

# COMPARATOR TAIL AT SS_COLD
sim tail tail ss_cold --schematic
python3 studies/table.py $out/tail tail

# RAMP NODE LEAKAGE AT FF_HOT
sim leak leak ff_hot --schematic
python3 studies/table.py $out/leak leak
sim leak_mismatch leak ff_hot --samples 10 -j 2 --schematic
grep '^leak ff_hot mismatch' $out/leak_mismatch.log | tr ',' '\n' | grep 'leak_'

if [ -n "$failed" ]; then
    echo "no figures from:$failed (logs in $out)"
    exit 1
fi
