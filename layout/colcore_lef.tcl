# Column core abstract

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/colcore_lef.tcl [colcore.gds] [colcore.lef]
set gds [expr {[llength $argv] > 1 ? [lindex $argv end-1] : "build/layout/colcore.gds"}]
set out [expr {[llength $argv] > 1 ? [lindex $argv end] : "build/layout/colcore.lef"}]

# read the written GDS back, so the abstract describes what signoff judges
gds read $gds
load colcore
select top cell

# set direction and use on each labelled port
set roles {
    COL      inout  analog
    VB       input  analog
    VREF     input  analog
    OUT_R    output analog
    OUT_S    output analog
    PHI_CS   input  signal
    PARK     input  signal
    SEL_R    input  signal
    RST_R    input  signal
    IIRSH_R  input  signal
    IIRRST_R input  signal
    SEL_S    input  signal
    RST_S    input  signal
    IIRSH_S  input  signal
    IIRRST_S input  signal
    MODE     input  signal
    VDD      inout  power
    VSS      inout  ground
}
set named {}
foreach {net class use} $roles {
    port $net class $class
    port $net use $use
    lappend named $net
}

# refuse a port that has no role, or a role with no port
set index [port first]
set found {}
while {$index >= 0} {
    lappend found [port $index name]
    set index [port $index next]
}
if {[lsort $found] ne [lsort $named]} {
    puts "ports [lsort $found] differ from roles [lsort $named]"
    exit 1
}

# write the abstract with everything but the pins hidden under obstructions
file mkdir [file dirname $out]
lef write $out -hide
puts "wrote $out"
quit -noprompt
