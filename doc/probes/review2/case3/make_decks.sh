#!/bin/bash
# Write the recovery decks

set -eu
cd "$(dirname "$0")"

# one folder for each corner, temperature and sink width
for point in "tt 27" "ss 27" "ff 27" "ss -40"; do
    set -- $point
    for sink in 6.8 0.85; do
        folder=run_$1_${2/-/m}_$sink
        mkdir -p "$folder"
        sed -e "s/CORNER/$1/g; s/TEMP/$2/g; s/SINKW/$sink/g" template.cir > "$folder/deck.cir"
        echo "wrote $folder/deck.cir"
    done
done
