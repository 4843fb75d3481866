#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "decimator: $tool is not installed" >&2; exit 1; }
done

run=$SIGNOFF_DIR
cases=(tests/cases/bitstream_sine.txt tests/cases/bitstream_dc_plus.txt tests/cases/bitstream_dc_minus.txt tests/cases/bitstream_near_full.txt)
plusargs=()
for index in "${!cases[@]}"; do
    [ -s "${cases[$index]}" ] || { echo "decimator: ${cases[$index]} is missing" >&2; exit 1; }
    plusargs+=("+case$index=${cases[$index]}")
done

# BUILD
for bench in decimator_tb decimator_reset_tb; do
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$run/$bench.vvp" rtl/sinc3_decimator.sv "benches/$bench.sv" > "$run/$bench.build.log" 2>&1; then
        cat "$run/$bench.build.log" >&2
        echo "decimator: $bench does not compile" >&2
        exit 1
    fi
done

# RUN
status=0
vvp -n "$run/decimator_tb.vvp" "${plusargs[@]}" > "$run/decimator_tb.log" 2>&1 || status=1
vvp -n "$run/decimator_reset_tb.vvp" > "$run/decimator_reset_tb.log" 2>&1 || status=1

# FIGURES
for figure in "failures decimator_tb" "checked decimator_tb" "unknown_outputs decimator_reset_tb"; do
    set -- $figure
    line=$(grep -E "^$1 = [0-9]+$" "$run/$2.log" || true)
    if [ -n "$line" ]; then echo "$line"; else echo "decimator: no $1 line in $run/$2.log" >&2; status=1; fi
done
if [ $status -ne 0 ]; then
    tail -20 "$run/decimator_tb.log" "$run/decimator_reset_tb.log" >&2
fi
exit $status
