#!/bin/sh
# usage: run.sh DECK CORNER TEMP [NAME]
# Fills the corner and temperature of a deck template into its own run folder and runs it.
deck=$1; corner=$2; temp=$3; name=${4:-$(basename $deck .sp)_${corner}_${temp}}
dir=runs/$name
mkdir -p $dir
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $dir/.spiceinit
root=$(cd ../.. && pwd)
sed -e "s/@CORNER@/$corner/g" -e "s/@TEMP@/$temp/g" -e "s#{ROOT}#$root#g" -e "s#{PDK_ROOT}#$PDK_ROOT#g" ./$deck > $dir/deck.sp
cd $dir && ngspice -b deck.sp > out.log 2>&1
echo "$name done rc=$?"
