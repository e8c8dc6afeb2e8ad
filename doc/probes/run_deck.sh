#!/bin/bash
# Probe deck runner

set -eu

# take the run folder, the deck and KEY=value pairs for its placeholders
folder=$1
deck=$2
shift 2
name=$(basename "$deck")

# copy the deck into its own folder, one thread and a fixed seed
mkdir -p "$folder"
cp "$deck" "$folder/$name"
printf 'set num_threads=1\nset rndseed=17\n' > "$folder/.spiceinit"

# fill in the placeholders, the first value given for a key wins
seen=" "
for pair in "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    case $seen in *" $key "*) continue ;; esac
    if ! grep -qw "$key" "$folder/$name"; then
        echo "$name has no placeholder $key" >&2
        exit 1
    fi
    sed -i "s|\b$key\b|$value|g" "$folder/$name"
    seen="$seen$key "
done

# run and show the measured figures
echo "run $folder"
start=$SECONDS
status=0
( cd "$folder" && ngspice -b "$name" > run.log 2>&1 ) || status=$?
grep -E '^[[:alnum:]_.()@*/+-]+ *= *[-+0-9.]|^[A-Z]+ |failed|[Ee]rror' "$folder/run.log" \
    | grep -vE '^(DRAM|Stack|Total|Maximum|Current|Shared|Text|Library) ' || true
echo "done $folder, status $status, $(( SECONDS - start )) s"
exit $status
