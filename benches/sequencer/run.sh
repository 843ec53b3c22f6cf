#!/usr/bin/env bash
set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/sequencer}
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
benches=benches/sequencer
gates=build/lna_sequencer.v
mkdir -p "$run_dir"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "$tool is not installed" >&2; exit 1; }
done
for file in rtl/lna_sequencer.sv "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    test -f "$file" || { echo "$file is missing, run make netlist" >&2; exit 1; }
done
if [ rtl/lna_sequencer.sv -nt "$gates" ]; then
    echo "$gates is older than rtl/lna_sequencer.sv, run make netlist" >&2
    exit 1
fi

declare -A sources=(
    [rtl]="rtl/lna_sequencer.sv"
    [gates]="$gates $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v"
)
declare -A figures=([tb]=failures [reset_tb]=unknown_outputs)
declare -A totals=([failures]=0 [unknown_outputs]=0)

for view in rtl gates; do
    for bench in tb reset_tb; do
        name=$view.$bench
        figure=${figures[$bench]}
        # the cell models print a 'sorry' for each ifnone path, which holds no delay, so the compile log is kept apart
        if ! iverilog -g2012 -s lna_sequencer_$bench -o "$run_dir/$name.vvp" \
                "$benches/lna_sequencer_$bench.sv" "$benches/lna_sequencer_model.sv" ${sources[$view]} \
                > "$run_dir/$name.compile.log" 2>&1; then
            cat "$run_dir/$name.compile.log" >&2
            echo "$name does not compile" >&2
            exit 1
        fi
        if ! vvp -N "$run_dir/$name.vvp" > "$run_dir/$name.log" 2>&1; then
            cat "$run_dir/$name.log" >&2
            echo "$name stopped with an error" >&2
            exit 1
        fi
        # the figure is printed last, so a run that ends early lacks it
        value=$(tail -n 1 "$run_dir/$name.log" | sed -n -E "s/^$figure = ([0-9]+)\$/\1/p")
        if [ -z "$value" ]; then
            cat "$run_dir/$name.log" >&2
            echo "$name ended without its last line '$figure = N'" >&2
            exit 1
        fi
        sed -E "/^$figure = /d; s/^/$view: /" "$run_dir/$name.log"
        echo "$view: $figure $value"
        totals[$figure]=$((totals[$figure] + value))
    done
done

echo "failures = ${totals[failures]}"
echo "unknown_outputs = ${totals[unknown_outputs]}"
