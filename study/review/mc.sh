#!/bin/sh
# Fixed-seed mismatch runs of one deck, three at a time
deck=$1; corner=$2; temp=$3; first=$4; last=$5; shift 5
seq "$first" "$last" | xargs -P 3 -I{} python3 run.py "$deck" --corner "$corner" --temp "$temp" --seed {} "$@" > /dev/null
