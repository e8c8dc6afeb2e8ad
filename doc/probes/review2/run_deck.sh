#!/bin/bash
# Run one deck in its own folder

set -u
folder=$1
deck=${2:-deck.cir}
limit=${3:-900}

# pin one thread and a fixed seed for every run
printf 'set num_threads=1\nset rndseed=17\n' > "$folder/.spiceinit"

echo "run $folder/$deck"
start=$(date +%s)
( cd "$folder" && timeout "$limit" ngspice -b "$deck" > run.log 2>&1 )
status=$?
echo "done $folder/$deck status $status in $(( $(date +%s) - start )) s"
exit $status
