#!/bin/bash
# Deck variant runner

# Usage: run.sh deck.sp run_name KEY=value ...
set -e
deck=$1
name=$2
shift 2

# Copy the deck into its own run folder
here=$(cd "$(dirname "$0")" && pwd)
dir=$here/../runs/$name
mkdir -p "$dir"
echo "set num_threads=1" > "$dir/.spiceinit"
cp "$here/$deck" "$dir/deck.sp"

# Substitute the placeholders
for pair in "$@"; do
  sed -i "s/\b${pair%%=*}\b/${pair#*=}/g" "$dir/deck.sp"
done

# Run and report the measurements
cd "$dir"
echo "running $name"
ngspice -b deck.sp > out.log 2>&1
grep -E "^[a-z0-9_]+ += |^kick|^tcomp-tpd" out.log || true
