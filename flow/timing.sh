#!/usr/bin/env bash
# Timing check of the timing generator

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
out=$root/build/timing
netlist=$out/gilfi_timing.v

[ -r "$liberty" ] || { echo "timing: no Liberty at $liberty" >&2; exit 1; }
mkdir -p "$out"
rm -f "$netlist" "$out"/*.log "$out"/sta.tcl

# Synthesise onto the slow corner
echo "timing: synthesising rtl/gilfi_timing.sv"
yosys -q -l "$out/yosys.log" -p "
    read_slang $root/rtl/gilfi_timing.sv
    synth -top gilfi_timing -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    splitnets -ports
    opt_clean -purge
    stat -liberty $liberty
    write_verilog -noattr -noexpr $netlist
" || { echo "timing: yosys failed, see $out/yosys.log" >&2; exit 1; }
[ -s "$netlist" ] || { echo "timing: yosys wrote no $netlist" >&2; exit 1; }
grep 'Chip area' "$out/yosys.log" | sed 's/^ */timing: /' || true

# Time it with an ideal clock and a 5% derate
cat > "$out/sta.tcl" <<TCL
read_liberty $liberty
read_verilog $netlist
link_design gilfi_timing
create_clock -name clk -period 2.5 [get_ports clk]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_checks -path_delay max -format full -digits 3
report_checks -path_delay min -format full -digits 3

# Print an unconstrained design as such, not as a huge slack
proc slack_line {name value} {
    if {abs(\$value) > 1e6} {
        puts "\$name = unconstrained"
    } else {
        puts [format "%s = %.3f" \$name \$value]
    }
}
slack_line setup_slack_ns [worst_slack -max]
slack_line hold_slack_ns [worst_slack -min]
TCL

echo "timing: running OpenSTA"
sta -no_init -no_splash -exit "$out/sta.tcl" > "$out/sta.log" 2>&1 || {
    tail -n 20 "$out/sta.log" >&2
    echo "timing: sta failed, see $out/sta.log" >&2
    exit 1
}

# Read back both slacks
number='-?[0-9]+(\.[0-9]+)?'
status=0
for name in setup_slack_ns hold_slack_ns; do
    line=$(grep -E "^$name = $number\$" "$out/sta.log" || true)
    if [ -z "$line" ]; then
        echo "timing: no numeric $name in $out/sta.log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
