# Column core layout

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/colcore.tcl [output.gds]
set out [expr {[llength $argv] ? [lindex $argv end] : "build/layout/colcore.gds"}]

drc off
snap internal
load colcore -silent
box values 0 0 0 0

# geometry helpers, in um
proc i {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc centre_on {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {[i $x] - ($x0 + $x1) / 2}]
    set dy [expr {[i $y] - ($y0 + $y1) / 2}]
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
}

# cut with its own metal pads: 1 is via1 (m1-m2), 2 via2 (m2-m3), 3 via3 (m3-m4)
proc via {level x y} {
    switch $level {
        1 { rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
        2 { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
        3 { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
    }
}

# floorplan
set unit_w 16.0
set unit_l 9.08
set iir_w 6.4
set iir_l 7.44
set left 0.9
set right [expr {$left + $unit_w + 1.86}]
set width [expr {$right + $left}]
set centre [expr {$width / 2.0}]
set gap 1.2
set bottom 0.15

# metal2 tracks, mirrored about the centre for the two chains; M4's held gate G4 has quiet neighbours
set x(OUT_R) 0.4
set x(VSS_L) [expr {$left + 0.75}]
set x(CBOT_S) [expr {$left + 1.3}]
set x(CBOT_R) [expr {$right - 1.3}]
set x(VSS_R) [expr {$right - 0.75}]
set x(OUT_S) [expr {$width - 0.4}]
set slot 0.6
set k -11
foreach net {IIRN_R SELN_R IIRSHN_R IIRSH_R SEL_R IIRRST_R RST_R
             COL PARK PHI_CS VDD G4 VREF MODE VB PHI_CSN
             RST_S IIRRST_S SEL_S IIRSH_S IIRSHN_S SELN_S IIRN_S} {
    set x($net) [expr {$centre + $k * $slot}]
    incr k
}
set x(VSS) $x(VSS_L)

# devices, one to a row, each wired by metal1 to the tracks on either side
# name generator w l source gate drain
set nmos_rows {
    XPARK  nfet_01v8      1    0.15 COL      PARK      VREF
    XIN    nfet_01v8      0.42 0.15 VSS_R    PHI_CS    PHI_CSN
    XSN    nfet_01v8_lvt  0.42 0.15 G4       PHI_CS    VB
    ptap   -              -    -    -        -         -
    XSELNR nfet_01v8_lvt  1    0.15 OUT_R    SEL_R     COL
    XSHNR  nfet_01v8_lvt  0.42 0.15 OUT_R    IIRSH_R   IIRN_R
    XRSTR  nfet_01v8      0.42 0.15 OUT_R    RST_R     VREF
    XIRSTR nfet_01v8      0.42 0.15 IIRN_R   IIRRST_R  VREF
    XMODER nfet_01v8      1    0.15 VSS_L    MODE      CBOT_R
    XI1NR  nfet_01v8      0.42 0.15 VSS_L    SEL_R     SELN_R
    XI2NR  nfet_01v8      0.42 0.15 VSS_L    IIRSH_R   IIRSHN_R
    ptap   -              -    -    -        -         -
    XSELNS nfet_01v8_lvt  1    0.15 COL      SEL_S     OUT_S
    XSHNS  nfet_01v8_lvt  0.42 0.15 IIRN_S   IIRSH_S   OUT_S
    XRSTS  nfet_01v8      0.42 0.15 VREF     RST_S     OUT_S
    XIRSTS nfet_01v8      0.42 0.15 VREF     IIRRST_S  IIRN_S
    XMODES nfet_01v8      1    0.15 CBOT_S   MODE      VSS_R
    XI1NS  nfet_01v8      0.42 0.15 SELN_S   SEL_S     VSS_R
    XI2NS  nfet_01v8      0.42 0.15 IIRSHN_S IIRSH_S   VSS_R
    ptap   -              -    -    -        -         -
}
set pmos_rows {
    XSP    pfet_01v8_lvt  0.42 0.35 G4       PHI_CSN   VB
    XIP    pfet_01v8      0.42 0.15 VDD      PHI_CS    PHI_CSN
    XSELPR pfet_01v8_lvt  3    1.5  OUT_R    SELN_R    COL
    XSHPR  pfet_01v8_lvt  0.42 0.35 OUT_R    IIRSHN_R  IIRN_R
    XI1PR  pfet_01v8      0.84 0.15 SELN_R   SEL_R     VDD
    XI2PR  pfet_01v8      0.84 0.15 IIRSHN_R IIRSH_R   VDD
    XSELPS pfet_01v8_lvt  3    1.5  COL      SELN_S    OUT_S
    XSHPS  pfet_01v8_lvt  0.42 0.35 IIRN_S   IIRSHN_S  OUT_S
    XI1PS  pfet_01v8      0.84 0.15 VDD      SEL_S     SELN_S
    XI2PS  pfet_01v8      0.84 0.15 VDD      IIRSH_S   IIRSHN_S
    ntap   -              -    -    -        -         -
}

# a horizontal metal1 line from a pad edge to a track, with its via1
proc to_track {net from y} {
    global x reach
    lappend reach($net) $y
    set to $x($net)
    set end [expr {$to > $from ? $to + 0.16 : $to - 0.16}]
    rect m1 [expr {min($from, $end)}] [expr {$y - 0.13}] [expr {max($from, $end)}] [expr {$y + 0.13}]
    via 1 $to $y
}

proc device {name generator w l source gate drain y} {
    global x reach
    # source and drain swap freely, so the left track takes the left pad
    if {$x($source) > $x($drain)} { lassign [list $drain $source] source drain }
    set xs $x($source)
    set xd $x($drain)
    set xc [expr {($xs + $xd) / 2.0}]
    set pad [expr {$l / 2.0 + 0.145}]
    if {$xd - $xc < $pad + 0.35} {
        error "$name: tracks $source and $drain are too close for the device"
    }
    box position [i $xc] [i $y]
    magic::gencell sky130::sky130_fd_pr__$generator $name w $w l $l nf 1 guard 0
    centre_on $name $xc $y
    to_track $source [expr {$xc - $pad}] $y
    to_track $drain [expr {$xc + $pad}] $y
    set yg [expr {$y + $w / 2.0 + 0.275}]
    rect m1 [expr {min($xc, $x($gate)) - 0.16}] [expr {$yg - 0.115}] [expr {max($xc, $x($gate)) + 0.16}] [expr {$yg + 0.115}]
    via 1 $x($gate) $yg
    lappend reach($gate) $yg

    # the unused lower gate contact is under metal1's minimum area on its own
    set yb [expr {$y - $w / 2.0 - 0.275}]
    rect m1 [expr {$xc - 0.16}] [expr {$yb - 0.13}] [expr {$xc + 0.16}] [expr {$yb + 0.13}]
}

# a substrate or well tie across the slice, strapped to a supply track
proc tie {kind net y} {
    global x left right reach
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    set x0 [expr {$left + 1.2}]
    set x1 [expr {$right - 1.2}]
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    for {set c [expr {$x0 + 0.2}]} {$c < $x1 - 0.3} {set c [expr {$c + 0.5}]} {
        rect $cut $c [expr {$y - 0.085}] [expr {$c + 0.17}] [expr {$y + 0.085}]
        rect mcon $c [expr {$y - 0.085}] [expr {$c + 0.17}] [expr {$y + 0.085}]
    }
    if {$net eq "VSS"} {
        rect m1 [expr {$x(VSS_L) - 0.16}] [expr {$y - 0.13}] [expr {$x(VSS_R) + 0.16}] [expr {$y + 0.13}]
        via 1 $x(VSS_L) $y
        via 1 $x(VSS_R) $y
        lappend reach(VSS_L) $y
        lappend reach(VSS_R) $y
    } else {
        rect m1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
        via 1 $x($net) $y
        lappend reach($net) $y
    }
}

# draw the rows upwards from the stacks at the bottom
proc rows {list y} {
    foreach {name generator w l source gate drain} $list {
        if {$name eq "ptap" || $name eq "ntap"} {
            tie [string index $name 0] [expr {$name eq "ptap" ? "VSS" : "VDD"}] [expr {$y + 0.25}]
            set y [expr {$y + 1.0}]
            continue
        }
        set half [expr {$w / 2.0 + 0.45 + ([string match pfet* $generator] ? 0.1 : 0)}]
        set y [expr {$y + $half}]
        device $name $generator $w $l $source $gate $drain $y
        set y [expr {$y + $half + 0.5}]
    }
    return $y
}

puts "placing devices"
set stack_y 0.6
set y [expr {$stack_y + 0.8}]
tie p VSS [expr {$y + 0.25}]
set y [expr {$y + 1.0}]

# sink: 18 um long, so it stands upright with its drain at the top
set m4_y [expr {$y + 9.8}]
box position [i 5] [i $m4_y]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM4 w 0.42 l 18 nf 1 guard 0
select cell XM4
rotate 90
set m4_x [expr {$x(G4) + 1.2}]
centre_on XM4 $m4_x $m4_y
rect m1 [expr {$m4_x - 0.13}] [expr {$m4_y + 9.1}] [expr {$m4_x + 0.13}] [expr {$m4_y + 9.73}]
to_track COL [expr {$m4_x + 0.13}] [expr {$m4_y + 9.6}]
rect m1 [expr {$m4_x - 0.13}] [expr {$m4_y - 9.73}] [expr {$m4_x + 0.13}] [expr {$m4_y - 9.1}]
to_track VSS_R [expr {$m4_x - 0.13}] [expr {$m4_y - 9.6}]
to_track G4 [expr {$m4_x - 0.45}] $m4_y
set y [expr {$m4_y + 10.3}]

set y [rows $nmos_rows $y]

# well for the pMOS rows
set well_y0 [expr {$y + 0.3}]
set y [expr {$well_y0 + 0.4}]
tie n VDD [expr {$y + 0.25}]
set y [expr {$y + 1.0}]
set y [rows $pmos_rows $y]
set well_y1 [expr {$y + 0.1}]
rect nwell [expr {$left + 0.5}] $well_y0 [expr {$right - 0.5}] $well_y1
set devices_top $y
puts [format "devices end at %.2f um" $devices_top]

puts "placing capacitors"
set unit_y [expr {$unit_l + 0.4 + $gap}]

# a unit centred on its bottom plate; flipped units have their plate contact on the left
proc mim {name w l xc yc flip} {
    box position [i $xc] [i $yc]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} { select cell $name; sideways }
    centre_on $name $xc $yc
}

# bottom plate down to its metal2 track; metal2 under a plate is otherwise left alone
proc plate {net y} {
    global x reach
    via 2 $x($net) $y
    lappend reach($net) $y
}

# stack from a metal4 strap down to its metal2 track, clear of every MIM by 1.34 um of metal3
proc stack {net y} {
    global x reach
    rect m3 [expr {$x($net) - 0.2}] [expr {$y - 0.45}] [expr {$x($net) + 0.2}] [expr {$y + 0.45}]
    rect m4 [expr {$x($net) - 0.225}] [expr {$y - 0.45}] [expr {$x($net) + 0.225}] [expr {$y + 0.45}]
    via 3 $x($net) [expr {$y + 0.25}]
    via 2 $x($net) [expr {$y - 0.25}]
    lappend reach($net) [expr {$y - 0.25}]
}

# C_IIR pair, mirrored about the centre
set iir_plate [expr {$iir_w + 1.86}]
set iir_y [expr {2.3 + ($iir_l + 0.4) / 2.0}]
mim XCIIRR $iir_w $iir_l [expr {$left + $iir_plate / 2.0}] $iir_y 1
mim XCIIRS $iir_w $iir_l [expr {$right - $iir_plate / 2.0}] $iir_y 0
plate VSS_L $iir_y
plate VSS_R $iir_y
foreach net {IIRN_R IIRN_S} {
    rect m4 [expr {$x($net) - 0.2}] $stack_y [expr {$x($net) + 0.2}] $iir_y
    stack $net $stack_y
}

# C_CS, strapped down the centre
set yc [expr {$iir_y + ($iir_l + 0.4) / 2.0 + $gap + ($unit_l + 0.4) / 2.0}]
foreach n {1 2 3} {
    mim XCCS$n $unit_w $unit_l $centre $yc 0
    plate VSS_R $yc
    set g4_top $yc
    set yc [expr {$yc + $unit_y}]
}
rect m4 [expr {$x(G4) - 0.3}] $stack_y [expr {$x(G4) + 0.3}] [expr {$g4_top + 1}]
stack G4 $stack_y

# the outputs climb to metal4 between C_CS and the chain units
set out_y [expr {$g4_top + ($unit_l + 0.4) / 2.0 + 1.2 + 0.45}]
stack OUT_R $out_y
stack OUT_S $out_y
set yc [expr {$out_y + 0.45 + 1.2 + ($unit_l + 0.4) / 2.0}]

# chain units between dummies, R S S R, with both C_A centroids at the array centre
# C_B's bottom plates float in FIR mode, so C_A units part the two chains' C_B units wherever the count allows
set order D
set a_units {R 3 R 8 R 11 R 16 S 5 S 6 S 13 S 14}
for {set n 0} {$n < 20} {incr n} {
    set chain [expr {($n % 4 == 0 || $n % 4 == 3) ? "R" : "S"}]
    set part [expr {[string first " $chain $n " " $a_units "] >= 0 ? "A" : "B"}]
    lappend order $chain$part
}
lappend order D

set n 0
foreach role $order {
    set flip [expr {[string match S* $role] || $role eq "D"}]
    mim XC[incr n] $unit_w $unit_l $centre $yc $flip
    switch $role {
        D  { rect m4 [expr {$left + 0.1}] [expr {$yc - 1}] [expr {$left + 2.0}] [expr {$yc + 1}]
             plate VSS_L $yc }
        RA { plate VSS_R $yc }
        RB { plate CBOT_R $yc }
        SA { plate VSS_L $yc }
        SB { plate CBOT_S $yc }
    }
    if {[string match R* $role]} {
        rect m4 0.2 [expr {$yc - 1}] [expr {$left + 0.6}] [expr {$yc + 1}]
        set out_r_top [expr {$yc + 1}]
    }
    if {[string match S* $role]} {
        rect m4 [expr {$right - 0.6}] [expr {$yc - 1}] [expr {$width - 0.2}] [expr {$yc + 1}]
        set out_s_top [expr {$yc + 1}]
    }
    set top [expr {$yc + ($unit_l + 0.4) / 2.0}]
    set yc [expr {$yc + $unit_y}]
}
puts "unit order: $order"

# output rails at the slice edges, narrow to stay clear of the other chain's plate contacts
rect m4 0.2 $out_y 0.5 $out_r_top
rect m4 [expr {$width - 0.5}] $out_y [expr {$width - 0.2}] $out_s_top

puts "drawing tracks"
set ports {COL VB PHI_CS PARK SEL_R RST_R IIRSH_R IIRRST_R OUT_R SEL_S RST_S IIRSH_S IIRRST_S OUT_S MODE VREF VDD VSS}
foreach net [array names x] {
    if {$net eq "VSS"} continue
    set ys [lsort -real $reach($net)]
    set y0 [expr {[lsearch $ports $net] >= 0 || [string match VSS* $net] ? $bottom : max($bottom, [lindex $ys 0] - 0.3)}]
    set y1 [expr {[lindex $ys end] + 0.3}]
    rect m2 [expr {$x($net) - 0.15}] $y0 [expr {$x($net) + 0.15}] $y1
}

# ports at the foot of their tracks, and the held gate's net by name
set index 0
foreach net [concat $ports G4] {
    box values [i [expr {$x($net) - 0.15}]] [i $bottom] [i [expr {$x($net) + 0.15}]] [i [expr {$bottom + 0.3}]]
    label $net center metal2
    if {$net ne "G4"} { port make [incr index] }
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "colcore is %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
