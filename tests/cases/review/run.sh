#!/bin/bash
# usage: run.sh [JOBS]
set -euo pipefail
export OMP_NUM_THREADS=1
jobs=${1:-8}
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d /tmp/review.XXXXXX)
trap 'rm -rf "$work"' EXIT
export here work

break_case() {
    local folder=$work/break_$1_$2
    mkdir "$folder"
    sed "s/^\.param vold=.*/.param vold=$1 vnew=$2 delay=2n/" "$here/break_before_make.sp" > "$folder/deck.sp"
    (cd "$folder" && ngspice -b deck.sp > log 2>&1)
    grep -E '^[a-z_]+ = ' "$folder/log" > "$folder/figures"
}

mismatch_sample() {
    local folder=$work/mismatch_$1
    mkdir "$folder"
    if [ "$1" = nominal ]; then
        sed 's/ ss_mm$/ ss/' "$here/mismatch_yield.sp" > "$folder/deck.sp"
    else
        sed "s/^\.option seed=.*/.option seed=$1/" "$here/mismatch_yield.sp" > "$folder/deck.sp"
    fi
    (cd "$folder" && ngspice -b deck.sp > log 2>&1)
    grep -E '^[a-z_0-9]+ = ' "$folder/log" > "$folder/figures"
}
export -f break_case mismatch_sample

levels="0.0 1.0 2.0 3.0"
seeds=$(seq 1 40)
{
    for old in $levels; do for new in $levels; do echo "break_case $old $new"; done; done
    echo "mismatch_sample nominal"
    for seed in $seeds; do echo "mismatch_sample $seed"; done
} | xargs -P "$jobs" -I{} bash -c '{}'

# break-before-make
breaks=$(for old in $levels; do for new in $levels; do
    sed "s/^/old_${old}_new_${new}_/" "$work/break_${old}_${new}/figures"
done; done)
echo "$breaks"
echo "$breaks" | awk '/_break_ns / {print $3, $1}' | sort -g | head -1 \
    | awk '{sub(/_break_ns$/, "", $2); print "least_break_case = " $2; print "least_break_ns = " $1}'

# mismatch yield
awk '/^peak_largest/ {print "nominal_peak_ohm = " $3}' "$work/mismatch_nominal/figures"
for seed in $seeds; do
    awk -v seed="$seed" '/^peak_0 / {print "sample_" seed "_channel_0_ohm = " $3} /^peak_largest/ {print "sample_" seed "_largest_ohm = " $3}' "$work/mismatch_$seed/figures"
done
for seed in $seeds; do cat "$work/mismatch_$seed/figures"; echo end; done | awk -v limit=1500 '
    /^peak_[0-7] / {count++; sum += $3; square += $3 * $3; if ($3 > top) top = $3}
    /^peak_0 / {if ($3 <= limit) channel_pass++}
    /^peak_largest/ {if ($3 <= limit) all_pass++; samples++}
    END {
        mean = sum / count
        printf "channel_peak_mean_ohm = %.1f\n", mean
        printf "channel_peak_sigma_ohm = %.1f\n", sqrt((square - count * mean * mean) / (count - 1))
        printf "largest_peak_ohm = %.1f\n", top
        printf "samples = %d\n", samples
        printf "channel_0_within_limit = %d\n", channel_pass
        printf "all_eight_within_limit = %d\n", all_pass
    }'
