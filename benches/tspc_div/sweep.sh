#!/bin/bash
# usage: sweep.sh RUNDIR [CROSSING], every corner at both temperature ends and three input frequencies,
# or one corner crossing of benches/lib/crossing.py at the three frequencies
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
rundir=$1
mkdir -p "$rundir"
points=("tt 25" "tt -40" "tt 125" "ss 125" "ss -40" "ff -40" "ff 125")
extra=()
if [ $# -ge 2 ]; then
    options=($(python3 "$here/../lib/crossing.py" "$2")) || exit 1
    points=("${options[0]} ${options[2]}")
    extra=("${options[@]:3}")
    rundir=$rundir/$2
    mkdir -p "$rundir"
fi
status=0
for point in "${points[@]}"; do
    set -- $point
    for fin in 2.5e9 3.0e9 3.5e9; do
        case=$rundir/$1_$2_$fin
        if "$here/run.sh" "$case" "$1" "$2" "$fin" "${extra[@]}" > "$case.txt" 2>&1; then
            verdict=pass
        else
            verdict=FAIL
            status=1
        fi
        echo "$1 $2 $fin $verdict $(grep -E '^(cycles_per_out|fcnt_per_out|release_cycles|delay_ps|duty_error_ps|power_uw|reset_out_max_v) ' "$case.txt" | tr '\n' ' ')"
    done
done
exit $status
