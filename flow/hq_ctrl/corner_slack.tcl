# Worst slack of the routed hq_ctrl at each corner

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# Report setup and hold for each corner alone
foreach corner {slow fast} {
    foreach delay {max min} {
        puts "corner $corner $delay"
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4
    }
}
