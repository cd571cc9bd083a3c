set length $env(WIRE)
snap internal
cellname rename (UNNAMED) correlator

proc draw {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# minimum nfet, left out with GATE=0
if {![info exists env(GATE)] || $env(GATE) != 0} {
    draw ndiff -0.5 0 0.65 0.42
    draw poly 0 -0.13 0.15 0.6
}

# poly pad and contact stack
draw poly -0.08 0.6 0.25 0.93
draw pc 0 0.68 0.17 0.85
draw li 0 0.68 0.17 0.85
draw mcon 0 0.68 0.17 0.85

# metal 1 wire without a diode
draw m1 -0.03 0.645 $length 0.885
box values 1um 0.645um 1.2um 0.885um
label wire center metal1

gds write $env(GDS_FILE)
quit -noprompt
