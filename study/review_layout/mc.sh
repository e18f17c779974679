#!/bin/sh
# Seeds first to last of one deck at one kit section and temperature, on one core
deck=$1 corner=$2 temp=$3 first=$4 last=$5 core=$6
seed=$first
while [ "$seed" -le "$last" ]; do
    taskset -c "$core" python3 run.py "$deck" --corner "$corner" --temp "$temp" --seed "$seed" | grep " iz = "
    seed=$((seed + 1))
done
