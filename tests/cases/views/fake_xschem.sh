#!/bin/sh
# Stand-in for xschem that fails in the way FAKE_XSCHEM_MODE names

# Find the output folder and the schematic's name
out=""
previous=""
for argument in "$@"; do
    if [ "$previous" = "-o" ]; then out="$argument"; fi
    previous="$argument"
done
name=$(basename -- "$previous" .sch)
case "$FAKE_XSCHEM_MODE" in
    exit) echo "fake xschem: ending with exit code 3"; exit 3 ;;
    silent) echo ""; exit 0 ;;
    empty) mkdir -p "$out"; : > "$out/$name.spice"; exit 0 ;;
    slow) exec sleep 30 ;;
    *) echo "fake xschem: no mode $FAKE_XSCHEM_MODE"; exit 2 ;;
esac
