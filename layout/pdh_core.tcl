# Magic batch script: draws pdh_core from the kit's device generators and writes it to $OUT_DIR.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pdh_core.tcl

# SIZES (from build/xschem/*.spice: W is the width of one unit, nf its fingers, m the units, the
# schematic's mult). A device of m units is drawn as m * nf fingers in one strip.
# name  type  d g s  w l nf m
set opamp_devices {
    MB0  p ib ib vdda       4 2 2 1
    MT   p tail ib vdda     14 2 7 1
    MB1  p nref ib vdda     4 2 2 1
    MN0  n nref nref vssa   2 16 1 1
    M4a  n d1 ga trim_l     4 1 2 1
    M4b  n x gb trim_r      4 1 2 1
    MGA  n ga trim_l vssa   6 1 1 1
    MGM  p ga ib vdda       8 2 4 1
    MGB  n gb trim_r vssa   6 1 1 1
    MGL  p gb ib vdda       8 2 4 1
    MN1  n pcas nref vssa   1 16 1 1
    MPC  p pcas pcas vdda   0.42 6 1 1
    M8a  p d1 pcas m7a      24 4 2 1
    M8b  p x pcas m7b       24 4 2 1
    MN2  n p6 nref vssa     1 16 1 1
    MP6  p p6 p6 vdda       0.42 16 1 1
    TGn  n x calb g5        0.42 0.5 1 1
    TGp  p x cal g5         0.42 0.5 1 1
    CL   p g5 calb vdda     0.42 2 1 1
    M5   p n56 g5 vdda      2 1 1 1
    M6   p h p6 n56         2 1 1 1
    M5r  p sn x vdda        2 1 1 1
    Msr  n sn cal sr        0.42 0.5 1 1
    Mtr  n sr kb vssa       0.42 20 1 1
    M5p  p vtrip vtrip vdda 2 1 1 1
    Msp  n vtrip cal sp     0.42 0.5 1 1
    Mtp  n sp nref vssa     4 16 2 1
    Ipp  p presetb preset vdda 1 0.5 1 1
    Ipn  n presetb preset vssa 0.5 0.5 1 1
    MPS  p x presetb vtrip  0.42 0.5 1 1
    MZn  n sn preset s1     0.42 0.5 1 1
    MZp  p sn presetb s1    0.42 0.5 1 1
    I1p  p s1 sn vdda       1 1 1 1
    I1n  n s1 sn vssa       0.5 1 1 1
    I2p  p sense s1 vdda    1 0.5 1 1
    I2n  n sense s1 vssa    0.5 0.5 1 1
    MKB  p kb ib vdda       0.42 20 1 1
    MKD  n kb kb vssa       0.42 2 1 6
    MK1  n ks kb vssa       0.42 20 1 1
    MK2  n h trk ks         0.42 1 1 1
    MLa  p ga vssa za       0.42 2.5 1 1
    MLb  p gb vssa zb       0.42 2.5 1 1
    MS   n n56 nref vssa    4 16 2 1
    Mts  n sr nref vssa     4 16 2 1
    MP6c p p6 calb vdda     0.42 0.5 1 1
    MXL  n vdda gb x        0.42 1 1 1
    MCB  p vc ib vdda       0.42 20 1 1
    MCD  n vc vc ca         4.2 1 1 1
    MCR  p vssa p6 ca       2 1 1 1
    MNC  n vdda vc n56      0.42 1 1 1
}

# Matched groups drawn interdigitated in one diffusion: name type w l nf source
# and the two halves as {drain gate} pairs
set matched_groups {
    pair   p 80 2  8 tail {trim_l inn} {trim_r inp}
    sinks  n 12 16 6 vssa {trim_l nref} {trim_r nref}
    mirror p 40 2  4 vdda {m7a d1} {m7b d1}
}

# Input switches (pdh_inswitch), one copy each for SWI and SWF: name type d g s w l nf
proc inswitch_devices {prefix a b sel selb} {
    return [list \
        ${prefix}N1 n $a $sel $b 2 0.5 1 1 \
        ${prefix}P1 p $a $selb $b 6 0.5 1 1 \
        ${prefix}N2 n vbl $selb $b 1 0.5 1 1 \
        ${prefix}P2 p vbl $sel $b 1 0.5 1 1]
}
set switch_devices [concat [inswitch_devices SWI vin inp frzb frz] \
                            [inswitch_devices SWF vout swf calb cal]]

# Trim DAC: unit PMOS sources (gate ib, source vdda) counted by drain net, and the steering pairs;
# the bit nets are renamed from d0 to d6, which the op-amp also uses. The units stand in one array
# of dac_rows strips of dac_columns drain-sharing pairs; ib, the reference diode, takes the pairs
# that the bits leave. The two half units (the fixed one on out_l and the steered one on bith) are
# two units in series each, drawn at strip ends.
set dac_unit_w 2
set dac_unit_l 10
set dac_units {bit6 64 bit5 32 bit4 16 bit3 8 bit2 4 bit1 2 bit0 1}
set dac_halves {out_l bith}
set dac_reference {ib 116}
set dac_rows 16
set dac_columns 8
set dac_switches {}
for {set k 0} {$k < 7} {incr k} {
    set w [expr {$k == 6 ? 0.84 : 0.42}]
    lappend dac_switches DSL$k p out_l t$k bit$k $w 0.5 1 DSR$k p out_r tb$k bit$k $w 0.5 1
}
lappend dac_switches DSLH p out_l thalf bith 0.42 0.5 1 DSRH p out_r tbhalf bith 0.42 0.5 1

# Hold and compensation capacitors: name top bottom w l
set capacitors {
    Ch h vssa 70 70
    Cc h trim_r 38 38
    Cza za vssa 16 16
    Czb zb vssa 16 16
}

# Ports in the order of the pdh_core subcircuit
set ports {vdda vssa vin vbl vout swf inn h ib_op ib_dac t6 t5 t4 t3 t2 t1 t0
           tb6 tb5 tb4 tb3 tb2 tb1 tb0 thalf tbhalf cal calb preset frz frzb sense}

# Nets of the op-amp and the DAC that are core ports under another name
array set core_name {ib ib_op trk frzb}
array set dac_name {ib ib_dac out_l trim_l out_r trim_r}

# FLOORPLAN
set row_width 170.0
set strip_gap 3.0
set track_pitch 1.0
set channel_margin 1.5
set spine_pitch 2.0
set cap_gap 6.0

# The hold node runs on its own metal4 line left of the rows, between two VSSA lines; each of its
# terminals joins that line on a metal3 stub of its own.
set hold_net h
set shield_net vssa
set hold_x -3.0
set shield_offset 1.0

# Nets whose capacitance the loop feels (the op-amp's high-impedance node, the folding node where
# Cc enters, the keep-alive sink's middle node) get their spine among the rows, at the mean of their
# terminals, to keep tracks short
set local_nets {x g5 trim_r gb ga n56 ks}

# GEOMETRY HELPERS
set unit 0.005

proc grid {value} {
    return [format %.3f [expr {round($value / $::unit) * $::unit}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc box_at {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via stack at one point, from a starting layer to metal2. Metal1 pads run along the contact they
# sit on (across for gates), metal2 pads along the metal2 line.
proc stack_to_m2 {from x y} {
    switch $from {
        li {
            square viali $x $y 0.17
            square metal1 $x $y 0.32
            square via1 $x $y 0.26
        }
        m1 {
            square via1 $x $y 0.26
            box_at metal1 $x $y 0.26 0.32
        }
        gate {
            square via1 $x $y 0.26
            box_at metal1 $x $y 0.32 0.26
        }
        m3 {
            square via2 $x $y 0.28
            square metal3 $x $y 0.5
        }
        m4 {
            square via3 $x $y 0.32
            square metal3 $x $y 0.5
            square via2 $x $y 0.28
        }
    }
    switch $from {
        li - m1 - gate { box_at metal2 $x $y 0.26 0.32 }
        default { box_at metal2 $x $y 0.28 0.37 }
    }
}

# Rectangles of one layer in a saved cell, in um
proc mag_rects {path layer} {
    set file [open $path]
    set rects {}
    set current ""
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} { continue }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * $::unit}] [expr {$b * $::unit}] \
                               [expr {$c * $::unit}] [expr {$d * $::unit}]]
        }
    }
    close $file
    return $rects
}

# STRIPS
# A strip is one generator call: nf fingers of width wf in one diffusion, each finger with its
# own gate net and each source/drain stripe with its own net. Returns the cell's terminals in
# its own coordinates, as {net x y from} lists, and its guard-ring box.
set strip_count 0
cd $::env(OUT_DIR)

proc draw_strip {type wf l gates stripes} {
    incr ::strip_count
    set cell pdh_core_s$::strip_count
    set nf [llength $gates]
    if {[llength $stripes] != $nf + 1} { error "strip $cell: $nf gates need [expr {$nf + 1}] stripes" }
    load $cell -silent
    set device [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    set params [dict merge [sky130::${device}_defaults] \
        [list w $wf l $l nf $nf m 1 guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    sky130::${device}_draw $params
    save $cell.mag

    # Stripe contacts are tall, gate contacts wide; both in order along x
    set sd {}
    set gc {}
    foreach r [mag_rects $cell.mag viali] {
        lassign $r x1 y1 x2 y2
        if {($y2 - $y1) > ($x2 - $x1)} { lappend sd $r } else { lappend gc $r }
    }
    set sd [lsort -real -index 0 $sd]
    set gc [lsort -real -index 0 $gc]
    if {[llength $sd] != $nf + 1 || [llength $gc] != $nf} { error "strip $cell: contacts not found" }

    set terminals {}
    foreach r $sd net $stripes {
        lassign $r x1 y1 x2 y2
        lappend terminals [list $net [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.085}] m1]
    }
    foreach r $gc net $gates {
        lassign $r x1 y1 x2 y2
        lappend terminals [list $net [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] gate]
    }
    set guard [property FIXED_BBOX]
    set guard [lmap v $guard {expr {$v * $::unit}}]
    set body [expr {$type eq "p" ? "vdda" : "vssa"}]
    lappend terminals [list $body [lindex $guard 0] [lindex $guard 3] li]
    return [list $cell $terminals $guard]
}

# Stripes of a single device: drains inside where nf is even, so that the drain junction is small
proc single_stripes {d s nf} {
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$nf % 2 == 0} { lappend stripes [expr {$k % 2 ? $d : $s}] } \
        else { lappend stripes [expr {$k % 2 ? $s : $d}] }
    }
    return $stripes
}

# Two halves in one diffusion around a shared source: units of two fingers that share a drain,
# in the order ABBA, or D_A A S B D_B for one finger a half and D_A A S B D_B B S A D_A for two.
# A dummy finger with every terminal on the source ends the strip wherever the end stripe is the
# source.
proc group_fingers {type nf source half_a half_b} {
    lassign $half_a drain_a gate_a
    lassign $half_b drain_b gate_b
    set body [expr {$type eq "p" ? "vdda" : "vssa"}]
    if {$nf == 1} {
        return [list [list $gate_a $gate_b] [list $drain_a $source $drain_b]]
    }
    if {$nf == 2} {
        return [list [list $gate_a $gate_b $gate_b $gate_a] [list $drain_a $source $drain_b $source $drain_a]]
    }
    if {$nf % 2} { error "group: odd nf > 1 is not drawn" }
    set gates [list $source]
    set stripes [list $source $source]
    for {set u 0} {$u < $nf} {incr u} {
        set a [expr {($u % 4) == 0 || ($u % 4) == 3}]
        set drain [expr {$a ? $drain_a : $drain_b}]
        set gate [expr {$a ? $gate_a : $gate_b}]
        lappend gates $gate $gate
        lappend stripes $drain $source
    }
    lappend gates $source
    lappend stripes $source
    return [list $gates $stripes]
}

# Bayer order of an n by n grid (n a power of two): the first 4^k places of the order form an even
# lattice, and so does every later run of the same length that starts at a multiple of it
proc bayer {n} {
    set order {{0 0}}
    for {set size 1} {$size < $n} {incr size $size} {
        set next {}
        foreach place $order {
            lassign $place r c
            foreach {qr qc} {0 0 1 1 0 1 1 0} {
                lappend next [list [expr {$qr * $size + $r}] [expr {$qc * $size + $c}]]
            }
        }
        set order $next
    }
    return $order
}

# DAC array. Pairs of units share a drain stripe and fill the pair slots in twos that are point
# symmetric about the array's centre, so every bit's centroid is the centre: the bits in Bayer
# order over the lower half, largest first, which spreads each bit evenly; a bit's odd pair
# next to the centre; a lone unit at a strip end in the middle rows, then each half unit, two
# fingers in series with the drain outermost. Dummy pairs take the free slots farthest from the
# centre, the reference the rest. Each strip ends in a dummy finger where no unit stands.
proc dac_array {units halves reference rows columns} {
    if {$rows != 2 * $columns} { error "DAC array: rows must be twice the columns" }
    set order [bayer $columns]
    set slots [dict create]
    set ends [dict create]
    set next 0
    set odd {}
    set lone {}
    foreach {net count} $units {
        for {set k 0} {$k < $count / 4} {incr k} {
            lassign [lindex $order $next] r c
            incr next
            dict set slots [list $r $c] $net
            dict set slots [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]] $net
        }
        if {($count / 2) % 2} { lappend odd $net }
        if {$count % 2} { lappend lone $net }
    }

    # Free slots, nearest the centre first; a pair slot is about twice as wide as a row is tall
    set free {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict exists $slots [list $r $c]]} { continue }
            set distance [expr {hypot(2.0 * ($c - ($columns - 1) / 2.0), $r - ($rows - 1) / 2.0)}]
            lappend free [list $distance $r $c]
        }
    }
    set free [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $free]]]
    foreach net $odd {
        set free [lassign $free first]
        dict set slots [lrange $first 1 2] $net
    }
    lassign $reference reference_net reference_count
    if {$reference_count % 2} { error "DAC array: the reference needs an even count" }
    set dummies [expr {[llength $free] - $reference_count / 2}]
    if {$dummies < 0} { error "DAC array: [expr {-$dummies}] pair slots short" }
    foreach place [lrange $free 0 end-$dummies] { dict set slots [lrange $place 1 2] $reference_net }

    set middle [expr {$rows / 2}]
    set end_places [list [list [expr {$middle - 1}] 0] [list $middle 1] [list [expr {$middle - 1}] 1] [list $middle 0]]
    set end_units [concat [lmap net $lone {list $net}] [lmap net $halves {list $net mid_$net}]]
    if {[llength $end_units] > [llength $end_places]} { error "DAC array: too many units at strip ends" }
    foreach unit $end_units place $end_places {
        if {$unit ne ""} { dict set ends $place $unit }
    }

    set strips {}
    for {set r 0} {$r < $rows} {incr r} {
        if {[dict exists $ends [list $r 0]]} {
            set end [dict get $ends [list $r 0]]
            set gates [lrepeat [llength $end] ib]
            set stripes [concat $end vdda]
        } else {
            set gates [list vdda]
            set stripes [list vdda vdda]
        }
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict exists $slots [list $r $c]]} {
                lappend gates ib ib
                lappend stripes [dict get $slots [list $r $c]] vdda
            } else {
                lappend gates vdda vdda
                lappend stripes vdda vdda
            }
        }
        if {[dict exists $ends [list $r 1]]} {
            set end [dict get $ends [list $r 1]]
            lappend gates {*}[lrepeat [llength $end] ib]
            lappend stripes {*}[lreverse $end]
        } else {
            lappend gates vdda
            lappend stripes vdda
        }
        lappend strips [list $gates $stripes]
    }
    return $strips
}

# BUILD THE STRIPS
set strips_p {}
set strips_n {}
set strips_dac {}

proc rename_nets {terminals map_name} {
    upvar #0 $map_name map
    return [lmap t $terminals {
        set net [lindex $t 0]
        if {[info exists map($net)]} { lset t 0 $map($net) }
        set t
    }]
}

foreach {name type w l nf source half_a half_b} $matched_groups {
    lassign [group_fingers $type $nf $source $half_a $half_b] gates stripes
    set strip [draw_strip $type [expr {double($w) / $nf}] $l $gates $stripes]
    lset strip 1 [rename_nets [lindex $strip 1] core_name]
    if {$type eq "p"} { lappend strips_p $strip } else { lappend strips_n $strip }
}

foreach {name type d g s w l nf m} [concat $opamp_devices $switch_devices] {
    set fingers [expr {$nf * $m}]
    set gates [lrepeat $fingers $g]
    set strip [draw_strip $type [expr {double($w) / $nf}] $l $gates [single_stripes $d $s $fingers]]
    lset strip 1 [rename_nets [lindex $strip 1] core_name]
    if {$type eq "p"} { lappend strips_p $strip } else { lappend strips_n $strip }
}

foreach {name type d g s w l nf} $dac_switches {
    set strip [draw_strip $type $w $l [list $g] [single_stripes $d $s 1]]
    lset strip 1 [rename_nets [lindex $strip 1] dac_name]
    lappend strips_dac $strip
}
# The middle stripe of a half unit joins nothing else, so it gets no terminal to route
foreach spec [dac_array $dac_units $dac_halves $dac_reference $dac_rows $dac_columns] {
    lassign $spec gates stripes
    set strip [draw_strip p $dac_unit_w $dac_unit_l $gates $stripes]
    set terminals [lmap t [lindex $strip 1] {expr {[string match mid_* [lindex $t 0]] ? [continue] : $t}}]
    lset strip 1 [rename_nets $terminals dac_name]
    lappend strips_dac $strip
}

# Strips with a hold terminal go to the left end of their first row, next to the hold line, and
# the strips on X follow them
proc lead_strips {strips nets} {
    set groups [lrepeat [expr {[llength $nets] + 1}] {}]
    foreach s $strips {
        set k 0
        foreach net $nets {
            if {[lsearch -exact -index 0 [lindex $s 1] $net] >= 0} { break }
            incr k
        }
        lset groups $k [concat [lindex $groups $k] [list $s]]
    }
    return [concat {*}$groups]
}
set lead_nets [list $hold_net ks n56 x g5 gb ga]
set strips_n [lead_strips $strips_n $lead_nets]
set strips_p [lead_strips $strips_p $lead_nets]

# Capacitors: the top plate on metal4, the bottom plate on metal3
set cap_cells {}
foreach {name top bottom w l} $capacitors {
    set cell pdh_core_$name
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    save $cell.mag
    set plate [lindex [lsort -real -decreasing -index 2 [mag_rects $cell.mag metal3]] 0]
    lappend cap_cells [list $cell $top $bottom [lmap v [property FIXED_BBOX] {expr {$v * $unit}}] \
        [lindex [mag_rects $cell.mag mimcapcontact] 0] [lindex [mag_rects $cell.mag via3] 0]]
}

# PLACEMENT
load pdh_core -silent

proc place {cell fb ox oy} {
    set llx [grid [expr {$ox + [lindex $fb 0]}]]
    set lly [grid [expr {$oy + [lindex $fb 1]}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell
}

# Capacitors side by side along the bottom, their tops aligned, with their plates as channel 0
# terminals. The first bottom plate leaves on metal3 at its left edge, the others on the metal4
# strip that the generator draws along the right edge, so that none is in the way of the top
# plates' stubs to the hold line. Each top plate's terminal sits 1.2 um above the one before, so
# that a stub only crosses another plate's metal2 line, even where a fault swaps the plates.
set cap_height 0.0
foreach c $cap_cells {
    lassign [lindex $c 3] x1 y1 x2 y2
    set cap_height [expr {max($cap_height, $y2 - $y1)}]
}
set ytop $cap_height
set cap_top [expr {$cap_height + 3.0 + 1.2 * ([llength $cap_cells] - 1)}]
set channel_terminals(0) {}
set x 0.0
foreach c $cap_cells {
    lassign $c cell top bottom fb contact strip
    lassign $fb x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy [expr {$ytop - $y2}]
    place $cell $fb $ox $oy
    set k [lsearch -exact $cap_cells $c]

    # Top plate: a metal4 tongue near the plate's left edge, past the bottom plate
    set tx [expr {$ox + [lindex $contact 0] + 3.0}]
    set ty [expr {$ytop + 2.0 + 1.2 * $k}]
    rect metal4 [expr {$tx - 1.0}] [expr {$oy + [lindex $contact 3] - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 0.3}]
    lappend channel_terminals(0) [list $top $tx $ty m4]

    # Bottom plate
    if {$k == 0} {
        set bx [expr {$ox + $x1 + 1.0}]
        rect metal3 [expr {$bx - 0.3}] [expr {$ytop - 0.5}] [expr {$bx + 0.3}] [expr {$ytop + 1.2}]
        lappend channel_terminals(0) [list $bottom $bx [expr {$ytop + 0.9}] m3]
    } else {
        set bx [expr {$ox + ([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
        rect metal4 [expr {$bx - 0.3}] [expr {$ytop - 0.5}] [expr {$bx + 0.3}] [expr {$ytop + 2.3}]
        lappend channel_terminals(0) [list $bottom $bx [expr {$ytop + 2.0}] m4]
    }
    set x [expr {$x + ($x2 - $x1) + $::cap_gap + 2.0}]
}

# Rows of strips, each followed by a routing channel of its own
proc pack_rows {strips} {
    set rows {}
    set row {}
    set width 0.0
    foreach s $strips {
        lassign [lindex $s 2] x1 y1 x2 y2
        set w [expr {$x2 - $x1 + 2.0}]
        if {[llength $row] && $width + $w > $::row_width} {
            lappend rows $row
            set row {}
            set width 0.0
        }
        lappend row $s
        set width [expr {$width + $w + $::strip_gap}]
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}
# The NMOS rows stand in reverse, so that the first of them, with X's strips, lies just below the
# first PMOS row, with X's other strips
set rows [concat [lreverse [pack_rows $strips_n]] [pack_rows $strips_p] [pack_rows $strips_dac]]

# Nets that must not feel a switching net: the auto-zeroed sense node and the replica sink's node
# behind its switch, the first sense inverter's output, the trip level and the trip sink's node.
# In every channel they take the bottom tracks, where their own metal2
# lines are short, each between two VSSA shield tracks; their spines stand next to the rows, each
# between two VSSA shield spines, so that their tracks cross no other spine.
set guarded_nets {sn sr s1 vtrip sp}
set shield_track "-"

proc channel_nets {terminals} {
    return [lsort -unique [lmap t $terminals {expr {[lindex $t 0] eq $::hold_net ? [continue] : [lindex $t 0]}}]]
}

# Net classes. Tracks and spines are grouped so that no switching net runs beside a folding
# node, an input, a bias or X: in plain name order thalf ran beside trim_l, sense beside swf and
# tail, and frzb beside inp and d1, and their edges moved the CAL decisions and H at TRACK entry.
set signal_nets {vin inp inn swf vout}
set switching_nets {cal calb preset presetb frz frzb sense thalf tbhalf
                    t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6}

proc net_class {net} {
    if {[lsearch -exact $::switching_nets $net] >= 0} { return 2 }
    if {[lsearch -exact $::signal_nets $net] >= 0} { return 1 }
    return 0
}

# The nets of the output stage's local loop take the lowest tracks, next to the row that feeds
# the channel, so that their metal2 lines do not climb past the other tracks: X and g5 carried
# 54 fF of wiring, which cost 19 deg of the outer loop's margin at 1 % at ff_hot. The keep-alive
# sink's middle node ks joins them, with its two devices side by side: it waits near 1.2 V while
# the sink is off and shares its charge with H as TRACK begins (64 fF of wiring put 6 mV on H).
set loop_nets {x g5 n56 gb ga ks}

# Tracks of a channel from the bottom: the loop nets, the guarded nets between shield tracks,
# then the quiet nets, the signal nets and the switching nets, each group in name order and the
# groups apart by a shield track; the hold node has none
# The names of a list that are among the nets, in the list's order
proc present {names nets} {
    return [lmap net $names {expr {[lsearch -exact $nets $net] >= 0 ? $net : [continue]}}]
}

proc channel_tracks {terminals} {
    set nets [channel_nets $terminals]
    set loop [present $::loop_nets $nets]
    set guarded [present $::guarded_nets $nets]
    set tracks $loop
    foreach net $guarded { lappend tracks $::shield_track $net }
    if {[llength $guarded]} { lappend tracks $::shield_track }
    set groups {{} {} {}}
    foreach net $nets {
        if {[lsearch -exact [concat $loop $guarded] $net] >= 0} { continue }
        set k [net_class $net]
        lset groups $k [concat [lindex $groups $k] [list $net]]
    }
    foreach group $groups {
        if {![llength $group]} { continue }
        if {[llength $tracks] && [lindex $tracks end] ne $::shield_track} { lappend tracks $::shield_track }
        lappend tracks {*}$group
    }
    return $tracks
}

proc channel_height {terminals} {
    return [expr {[llength [channel_tracks $terminals]] * $::track_pitch + 2 * $::channel_margin}]
}

# Channel 0 lies above the capacitors; row r sits above channel r and feeds channel r + 1
set channel_y(0) [expr {$cap_top + 1.0}]
set y [expr {$channel_y(0) + [channel_height $channel_terminals(0)]}]
set right_edge $x
set r 0
foreach row $rows {
    incr r
    set row_height 0.0
    foreach s $row {
        lassign [lindex $s 2] x1 y1 x2 y2
        set row_height [expr {max($row_height, $y2 - $y1 + 2.0)}]
    }
    set x 0.0
    set channel_terminals($r) {}
    foreach s $row {
        lassign $s cell terminals guard
        lassign $guard x1 y1 x2 y2
        set ox [expr {$x - $x1 + 1.0}]

        # Every strip hangs from the top of its row: its terminals' metal2 lines then climb only
        # their own strip to the channel, and do not run side by side over a tall row's height
        set oy [expr {$y + $row_height - 1.0 - $y2}]
        place $cell $guard $ox $oy
        foreach t $terminals {
            lassign $t net tx ty from
            lappend channel_terminals($r) [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $from]
        }
        set x [expr {$x + ($x2 - $x1) + 2.0 + $strip_gap}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    set channel_y($r) [expr {$y + $row_height + 1.0}]
    set y [expr {$channel_y($r) + [channel_height $channel_terminals($r)]}]
}
set channels [expr {$r + 1}]
set top_edge $y

# ROUTING
# Every terminal climbs on its own metal2 line to its net's metal3 track in the channel above it;
# nets in more than one channel, and every port, get a metal4 spine right of the rows. The hold
# node has neither track nor spine.
set net_channels [dict create]
set net_xs [dict create]
for {set c 0} {$c < $channels} {incr c} {
    foreach t $channel_terminals($c) {
        dict lappend net_channels [lindex $t 0] $c
        dict lappend net_xs [lindex $t 0] [lindex $t 1]
    }
}
set spine_x [dict create]
proc compare_nets {a b} {
    set order [expr {[net_class $a] - [net_class $b]}]
    return [expr {$order ? $order : [string compare $a $b]}]
}
set sx [expr {$right_edge + 4.0}]
set local_xs {}

# Guarded spines first, each between shield spines
dict for {net list} $net_channels { dict set net_channels $net [lsort -unique $list] }
set shield_xs {}
foreach net $guarded_nets {
    if {![dict exists $net_channels $net]} { continue }
    if {[llength [dict get $net_channels $net]] < 2 && [lsearch -exact $ports $net] < 0} { continue }
    if {![llength $shield_xs]} {
        lappend shield_xs $sx
        set sx [expr {$sx + $spine_pitch}]
    }
    dict set spine_x $net $sx
    lappend shield_xs [expr {$sx + $spine_pitch}]
    set sx [expr {$sx + 2 * $spine_pitch}]
}

# Spines right of the rows by class as well, with a VSSA fence spine between classes
set fence_xs {}
set last_class -1
foreach net [lsort -command compare_nets [dict keys $net_channels]] {
    set list [dict get $net_channels $net]
    if {[dict exists $spine_x $net]} { continue }
    if {$net eq $hold_net || ([llength $list] < 2 && [lsearch -exact $ports $net] < 0)} { continue }
    if {[lsearch -exact $local_nets $net] >= 0 && [lsearch -exact $ports $net] < 0} {
        set sum 0.0
        foreach tx [dict get $net_xs $net] { set sum [expr {$sum + $tx}] }
        set x [expr {round($sum / [llength [dict get $net_xs $net]])}]
        while {[llength [lmap other $local_xs {expr {abs($other - $x) < $spine_pitch ? 1 : [continue]}}]]} {
            set x [expr {$x + $spine_pitch}]
        }
        lappend local_xs $x
        dict set spine_x $net $x
    } else {
        if {$last_class >= 0 && [net_class $net] != $last_class} {
            lappend fence_xs $sx
            set sx [expr {$sx + $spine_pitch}]
        }
        set last_class [net_class $net]
        dict set spine_x $net $sx
        set sx [expr {$sx + $spine_pitch}]
    }
}

foreach net $ports {
    if {![dict exists $net_channels $net]} { error "port $net has no device" }
}

set spine_span [dict create]
set shield_span {}
set shield_ties {}
set shield_track_ys {}
for {set c 0} {$c < $channels} {incr c} {
    set track 0
    set shield_ys {}
    set track_left {}
    set track_right {}
    foreach net [channel_tracks $channel_terminals($c)] {
        set ty [expr {$channel_y($c) + $channel_margin + $track * $track_pitch}]
        incr track
        if {$net eq $shield_track} {
            lappend shield_ys $ty
            continue
        }
        set xs {}
        foreach t $channel_terminals($c) {
            lassign $t tnet tx ty0 from
            if {$tnet ne $net} { continue }
            lappend xs $tx
            stack_to_m2 $from $tx $ty0
            rect metal2 [expr {$tx - 0.07}] [expr {$ty0 - 0.07}] [expr {$tx + 0.07}] [expr {$ty + 0.07}]
        }

        # One via2 for terminals closer than the via spacing allows (a diode's gate and drain)
        set xs [lsort -real $xs]
        set start [lindex $xs 0]
        set last $start
        foreach tx [concat [lrange $xs 1 end] 1e9] {
            if {$tx - $last < 0.6} { set last $tx; continue }
            rect via2 [expr {$start - 0.14}] [expr {$ty - 0.14}] [expr {$last + 0.14}] [expr {$ty + 0.14}]
            rect metal2 [expr {$start - 0.14}] [expr {$ty - 0.185}] [expr {$last + 0.14}] [expr {$ty + 0.185}]
            set start $tx
            set last $tx
        }

        # VSSA tracks also tie the shield lines of the hold line
        set ends $xs
        if {$net eq $shield_net} {
            foreach side {-1 1} {
                square via3 [expr {$hold_x + $side * $shield_offset}] $ty 0.32
            }
            lappend shield_span $ty
            lappend ends [expr {$hold_x - $shield_offset}]
        }
        if {[dict exists $spine_x $net]} {
            set spine [dict get $spine_x $net]
            square via3 $spine $ty 0.32
            dict lappend spine_span $net $ty
            lappend ends $spine
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$ty - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$ty + 0.2}]
        lappend track_left [tcl::mathfunc::min {*}$xs]
        lappend track_right [tcl::mathfunc::max {*}$ends]
        if {$net eq $shield_net} { lappend shield_ties [list $ty [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]] }
    }

    # Shield tracks reach 1 um past every track of the channel on the left and past its last
    # spine and fence on the right, with a via onto every shield spine and fence
    if {![llength $shield_ys]} { continue }
    if {![llength $shield_xs]} { error "channel $c: shield tracks but no shield spines" }
    set left [expr {[tcl::mathfunc::min {*}$track_left] - 1.0}]
    set right [tcl::mathfunc::max {*}$track_right [lindex $shield_xs end] {*}$fence_xs]
    foreach ty $shield_ys {
        rect metal3 [expr {$left - 0.2}] [expr {$ty - 0.2}] [expr {$right + 0.2}] [expr {$ty + 0.2}]
        foreach x [concat $shield_xs $fence_xs] { square via3 $x $ty 0.32 }
        lappend shield_track_ys $ty
    }
}

# Shield spines span the shield tracks and join every VSSA track that crosses them
if {[llength $shield_xs]} {
    set y1 [tcl::mathfunc::min {*}$shield_track_ys]
    set y2 [tcl::mathfunc::max {*}$shield_track_ys]
    set tied 0
    foreach tie $shield_ties {
        lassign $tie ty left right
        if {$ty < $y1 || $ty > $y2 || $left > [lindex $shield_xs 0] || $right < [lindex $shield_xs end]} { continue }
        foreach x $shield_xs { square via3 $x $ty 0.32 }
        incr tied
    }
    if {!$tied} { error "shield spines: no VSSA track crosses them" }
    foreach x $shield_xs { rect metal4 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}] }
}

# Fences run from the lowest shield track to the top edge, beside the port spines
foreach x $fence_xs {
    rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$shield_track_ys] - 0.3}] [expr {$x + 0.3}] [expr {$top_edge + 0.3}]
}

# Hold stubs. A stripe's stub leaves 0.6 um below the stripe's contact, where no other terminal's
# metal2 line is, and the strips with a hold terminal stand at the left end of their rows, so a
# stub crosses only its own strip's diffusion, gate ends and guard ring.
set hold_ys {}
for {set c 0} {$c < $channels} {incr c} {
    foreach t $channel_terminals($c) {
        lassign $t net tx ty from
        if {$net ne $hold_net} { continue }
        switch $from {
            m1 {
                stack_to_m2 m1 $tx $ty
                rect metal2 [expr {$tx - 0.07}] [expr {$ty - 0.6}] [expr {$tx + 0.07}] [expr {$ty + 0.07}]
                set ty [expr {$ty - 0.6}]
                stack_to_m2 m3 $tx $ty
            }
            m3 {}
            m4 { square via3 $tx $ty 0.32 }
            default { error "hold terminal on $from at $tx $ty is not drawn" }
        }
        rect metal3 [expr {$hold_x - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        square via3 $hold_x $ty 0.32
        lappend hold_ys $ty
    }
}

# Hold line between its shield lines, up to the top edge
rect metal4 [expr {$hold_x - 0.3}] [expr {[tcl::mathfunc::min {*}$hold_ys] - 0.3}] [expr {$hold_x + 0.3}] [expr {$top_edge + 0.3}]
foreach side {-1 1} {
    set x [expr {$hold_x + $side * $shield_offset}]
    rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$shield_span] - 0.3}] [expr {$x + 0.3}] [expr {$top_edge + 0.3}]
}

# Spines, and a port label at each spine's top
set index 0
dict for {net xs} $spine_x {
    set ys [dict get $spine_span $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch -exact $ports $net] >= 0} { set y2 [expr {max($y2, $top_edge)}] }
    rect metal4 [expr {$xs - 0.3}] [expr {$y1 - 0.3}] [expr {$xs + 0.3}] [expr {$y2 + 0.3}]
}
dict set spine_x $hold_net $hold_x
foreach net $ports {
    incr index
    set xs [dict get $spine_x $net]
    box values [grid [expr {$xs - 0.3}]]um [grid $top_edge]um [grid [expr {$xs + 0.3}]]um [grid [expr {$top_edge + 0.3}]]um
    label $net c metal4
    port make $index
}

# OUTPUT
select top cell
save pdh_core.mag
gds write pdh_core.gds
puts "pdh_core: [llength $rows] rows, $channels channels, [dict size $spine_x] spines"
quit -noprompt
