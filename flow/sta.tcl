# OpenSTA: dq_logic's netlist at the slow and fast Liberty corners
set out $::env(OUT_DIR)
set lib_dir $::env(LIB_DIR)

define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog $out/dq_logic.v
link_design dq_logic
read_sdc $::env(SDC)

# one report per corner, clock and check
foreach corner {slow fast} {
    foreach clock {wclk tx_clk rx_clk} {
        foreach {check delay} {setup max hold min} {
            report_checks -corner $corner -path_group $clock -path_delay $delay -group_path_count 3 \
                -fields {slew cap} -digits 3 > $out/${corner}_${clock}_${check}.rpt
        }
    }
}
foreach corner {slow fast} {
    foreach {check delay} {recovery max removal min} {
        report_checks -corner $corner -path_group asynchronous -path_delay $delay -group_path_count 3 \
            -fields {slew cap} -digits 3 > $out/${corner}_asynchronous_${check}.rpt
    }
}
report_check_types -max_slew -max_capacitance -violators > $out/electrical.rpt
