set gds_file $env(GDS_FILE)
set lef_file $env(LEF_FILE)

# ports in schematic order
set ports {
    vdd   inout  power
    vss   inout  ground
    rf_p  input  signal
    rf_n  input  signal
    lo_p  input  signal
    lo_n  input  signal
    rst   input  signal
    ibias input  signal
    out_p output signal
    out_n output signal
}

file delete -force $lef_file
if {[catch {
    gds read $gds_file
    load correlator
    select top cell
    port makeall
    set index 1
    foreach {name class use} $ports {
        findlabel $name
        port index $index
        port class $class
        port use $use
        incr index
    }
    lef write $lef_file -hide
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
