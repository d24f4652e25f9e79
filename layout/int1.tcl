# ------------------------------------------------------------------------------
# int1.tcl    layout of ota1 and int1_sc from the kit generators
# ------------------------------------------------------------------------------

# Every device row has a channel of metal3 tracks above it for its gates and one
# below it for its sources, drains and bulk ties. Metal2 stubs drop from each
# terminal to its own net's track, and metal4 spines on the left join the tracks
# of one net. The capacitors reach their tracks through metal5 tabs. In int1_sc
# the tracks, spines and tabs of every P net mirror those of its N net, since
# any P/N difference of wiring capacitance at the top plates and summing nodes
# turns the OTA's common-mode noise into differential charge.

file mkdir build/layout
cd build/layout

set pitch       0.5
set device_gap  0.6
set spine_pitch 0.8

# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# new cell with an empty netlist of terminals and tracks
proc start_cell {name} {
    global terminals tracks cursor parked
    load $name -silent
    select top cell
    erase
    box 0 0 0 0
    set terminals {}
    array unset tracks
    set cursor 0.0
    set parked 0
}

# Without mirrored pairs a channel takes its nets in order of first use. With
# them, the P nets of a channel are followed by their N nets in reverse, so
# every P track has the mirror image of its N track's neighbours. A net of a
# pair brings its partner into the channel even where the partner has no
# terminal, and VSS tracks close the pair block on both sides.
proc channel_order {part nets} {
    global pairs
    set order {}
    foreach net $nets {
        if {$net ni $order} { lappend order $net }
    }
    set present {}
    foreach pair $pairs {
        if {[lindex $pair 0] in $order || [lindex $pair 1] in $order} { lappend present $pair }
    }
    if {![llength $present]} {
        return [concat {*}[lmap net $order {list $part $net}]]
    }

    set slots {}
    foreach net $order {
        if {$net ne "VSS" && $net ni [concat {*}$present]} {
            lappend slots $part $net
        }
    }
    lappend slots $part VSS
    foreach pair $present { lappend slots $part [lindex $pair 0] }
    foreach pair [lreverse $present] { lappend slots $part [lindex $pair 1] }
    lappend slots $part+ VSS
    return $slots
}

# The channels of a row that starts on the N side take the N nets first, so
# that each stub and tab crosses the same tracks as its P side mirror.
proc n_first {script} {
    global pairs
    set saved $pairs
    set pairs [lmap pair $pairs {lreverse $pair}]
    uplevel 1 $script
    set pairs $saved
}

proc reserve {part nets} {
    global tracks cursor pitch
    set top [snap [expr {$cursor - 0.4}]]
    set index 0
    foreach {key net} [channel_order $part $nets] {
        set tracks($key,$net) [snap [expr {$top - $index * $pitch}]]
        incr index
    }
    set cursor [expr {$cursor - 0.4 - $index * $pitch}]
}

# ------------------------------------------------------------------------------
# device rows
# ------------------------------------------------------------------------------

# One generator call a device. Gate vias are left out and the guard ring has
# contacts on its bottom side only, so that the gate lead can leave on metal1
# over the ring and a 0.3 um contact has room for its minimum metal1 area. With
# the kit's gate vias such a switch has gate and drain metal2 closer than
# 0.21 um. The bottom gate contact stays, since without it the ring comes
# within 0.3 um of the gate (pSD.i, pSD.j).
proc mos {name type w l nf} {
    global parked
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]

    # a new device waits apart from the others until its row is placed
    incr parked
    box [expr {1000 + 50 * $parked}]um 1000um [expr {1000 + 50 * $parked}]um 1000um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1 botc 1 gtc 0 glc 0 grc 0 \
        full_metal 0 viagate 0 conn_gates 1
    select cell $name
    set child [lindex [lindex [what -list] 2] 0 1]
    pushstack $child
    select top cell
    set whole [box values]
    findlabel B
    set bulk_y [lindex [box values] 1]
    set fixed [property FIXED_BBOX]
    set scale [expr {$bulk_y / double([lindex $fixed 1])}]
    set first [expr {$nf == 1 ? "D" : "D0"}]
    findlabel $first
    set x0 [lindex [box values] 0]
    set y0 [lindex [box values] 1]
    findlabel [expr {$nf == 1 ? "S" : "S1"}]
    set step [expr {[lindex [box values] 0] - $x0}]
    findlabel G
    set gate [lrange [box values] 0 1]
    popstack
    return [dict create whole $whole x0 $x0 y0 $y0 step $step gate $gate \
        left [expr {[lindex $fixed 0] * $scale}] right [expr {[lindex $fixed 2] * $scale}] \
        bottom [expr {[lindex $fixed 1] * $scale}] top [expr {[lindex $fixed 3] * $scale}]]
}

# rppd with its own guard ring, one straight bar
proc resistor {name w l} {
    global parked
    incr parked
    box [expr {1000 + 50 * $parked}]um 1000um [expr {1000 + 50 * $parked}]um 1000um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    select cell $name
    set child [lindex [lindex [what -list] 2] 0 1]
    pushstack $child
    select top cell
    set whole [box values]
    findlabel B
    set bulk_y [lindex [box values] 1]
    set fixed [property FIXED_BBOX]
    set scale [expr {$bulk_y / double([lindex $fixed 1])}]
    findlabel R1
    set upper [lrange [box values] 0 1]
    findlabel R2
    set lower [lrange [box values] 0 1]
    popstack
    return [dict create whole $whole upper $upper lower $lower \
        left [expr {[lindex $fixed 0] * $scale}] right [expr {[lindex $fixed 2] * $scale}] \
        bottom [expr {[lindex $fixed 1] * $scale}] top [expr {[lindex $fixed 3] * $scale}]]
}

# devices: {name type w l nf drain gate source ?bulk?}, w per finger
# resistors: {name r w l 1 lower_net upper_net - ?bulk?}
proc row {devices} {
    global terminals cursor device_gap row_index
    incr row_index
    set placed {}
    set top 0.0
    set bottom 0.0
    foreach device $devices {
        lassign $device name type w l nf drain gate source bulk
        if {$bulk eq ""} { set bulk [expr {$type eq "p" ? "VDD" : "VSS"}] }
        if {$type eq "r"} {
            set shape [resistor $name $w $l]
        } else {
            set shape [mos $name $type $w $l $nf]
        }
        lappend placed [list $device $bulk $shape]
        set top [expr {max($top, [dict get $shape top])}]
        set bottom [expr {min($bottom, [dict get $shape bottom])}]
        lappend gate_nets $gate
    }

    # gate tracks, then the row, then its own source and drain tracks
    reserve "gate$row_index" $gate_nets
    set gate_via [snap [expr {$cursor - 0.3}]]
    set center [snap [expr {$gate_via - 0.45 - $top}]]
    set cursor [expr {$center + $bottom - 0.3}]

    set x 0.0
    set sd_nets {}
    foreach item $placed {
        lassign $item device bulk shape
        lassign $device name type w l nf drain gate source
        set origin_x [snap [expr {$x - [dict get $shape left]}]]
        lassign [dict get $shape whole] llx lly
        select cell $name
        move to [expr {$origin_x + $llx}]um [expr {$center + $lly}]um

        # bulk tie at the bottom left corner of the ring
        set bx [expr {$origin_x + [dict get $shape left]}]
        set rx [expr {$origin_x + [dict get $shape right]}]
        set ry [expr {$center + [dict get $shape bottom]}]
        rect metal1 [expr {$bx - 0.08}] [expr {$ry - 0.08}] [expr {$rx + 0.08}] [expr {$ry + 0.08}]
        square metal1 $bx $ry 0.3
        square via1 $bx $ry 0.2
        lappend terminals [list "sd$row_index" $bulk $bx $ry down]
        lappend sd_nets $bulk

        if {$type eq "r"} {
            lassign [dict get $shape upper] ux uy
            lassign [dict get $shape lower] lx ly
            lappend terminals [list "gate$row_index" $gate [expr {$origin_x + $ux}] [expr {$center + $uy}] up]
            lappend terminals [list "sd$row_index" $drain [expr {$origin_x + $lx}] [expr {$center + $ly}] down]
            lappend sd_nets $drain
            set x [expr {$x + [dict get $shape right] - [dict get $shape left] + $device_gap}]
            continue
        }

        # gate lead over the top ring to a via above it
        lassign [dict get $shape gate] gx gy
        set gx [expr {$origin_x + $gx}]
        vline metal1 $gx [expr {$center + $gy}] [expr {$gate_via + 0.15}] 0.2
        square metal1 $gx $gate_via 0.3
        square via1 $gx $gate_via 0.2
        lappend terminals [list "gate$row_index" $gate $gx $gate_via up]

        # widen the lone bottom gate contact to the minimum metal1 area
        if {$nf == 1} {
            set by [expr {$center - $gy}]
            rect metal1 [expr {$gx - 0.4}] [expr {$by - 0.08}] [expr {$gx + 0.4}] [expr {$by + 0.08}]
        }

        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set cx [expr {$origin_x + [dict get $shape x0] + $k * [dict get $shape step]}]
            set cy [expr {$center + [dict get $shape y0]}]
            lappend terminals [list "sd$row_index" $net $cx $cy down]
            lappend sd_nets $net

            # a 0.3 um contact alone is under the minimum metal1 area (M1.d)
            if {$w < 0.5} {
                set reach [expr {$k == 0 ? -0.35 : 0.35}]
                rect metal1 $cx [expr {$cy - 0.105}] [expr {$cx + $reach}] [expr {$cy + 0.105}]
            }
        }
        set x [expr {$x + [dict get $shape right] - [dict get $shape left] + $device_gap}]
    }
    reserve "sd$row_index" $sd_nets

    # one well rectangle over a PMOS row avoids notches between wells
    if {$type eq "p"} {
        rect nwell -0.5 [expr {$center + $bottom - 0.5}] [expr {$x - $device_gap + 0.5}] [expr {$center + $top + 0.5}]
    }
}

# ------------------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------------------

# caps: {name top_net bottom_net}, all of one side, on a column pitch
proc cap_row {caps side column_pitch} {
    global terminals cursor row_index
    incr row_index
    set part "cap$row_index"
    foreach cap $caps { lappend nets [lindex $cap 1] [lindex $cap 2] }
    set plate_top [expr {$cursor - 0.5}]
    set center [snap [expr {$plate_top - $side / 2.0 - 0.6}]]
    set plate_bottom [expr {$center - $side / 2.0 - 0.6}]
    set via_y [snap [expr {$plate_bottom - 1.5}]]
    set cursor [expr {$via_y - 1.0}]
    reserve $part $nets

    set x 0.0
    set column 0
    foreach cap $caps {
        lassign $cap name top_net bottom_net
        box [expr {$x + 1000}]um 0um [expr {$x + 1000}]um 0um
        magic::gencell sg13g2::cap_cmim $name w $side l $side
        select cell $name
        set cx [snap [expr {$x + $side / 2.0 + 0.6}]]
        move to [expr {$cx - $side / 2.0 - 0.6}]um [expr {$center - $side / 2.0 - 0.6}]um

        # The right half of a row has its tabs mirrored, so that each unit sees
        # the tab neighbours of its mirror unit with P and N exchanged.
        set hand [expr {$column < [llength $caps] / 2.0 ? 1 : -1}]

        # top plate: TopMetal1 tab, TopVia1, metal5 tab
        set tx [snap [expr {$cx - $hand * ($side / 2.0 - 1.5)}]]
        vline metal6 $tx $center [expr {$via_y - 0.82}] 1.64
        square via5 $tx $via_y 0.62
        lappend terminals [list $part $top_net $tx $via_y cap]

        # bottom plate: metal5 tab
        set bx [snap [expr {$cx + $hand * ($side / 2.0 - 1.0)}]]
        vline metal5 $bx [expr {$plate_bottom + 0.5}] $via_y 0.6
        lappend terminals [list $part $bottom_net $bx $via_y cap]
        set x [expr {$x + $column_pitch}]
        incr column
    }
}

# ------------------------------------------------------------------------------
# stubs, tracks and spines
# ------------------------------------------------------------------------------

proc wire {labels probes} {
    global terminals tracks spine_pitch pairs
    foreach terminal $terminals {
        lassign $terminal part net x y kind
        set ty $tracks($part,$net)
        if {$kind eq "cap"} {
            vline metal5 $x $y [expr {$ty - 0.2}] 0.6
            square metal4 $x $ty 0.4
            square via4 $x $ty 0.2
            square via3 $x $ty 0.2
        } else {
            set end [expr {$kind eq "up" ? $ty + 0.15 : $ty - 0.15}]
            set start [expr {$kind eq "up" ? $y - 0.15 : $y + 0.15}]
            vline metal2 $x $start $end 0.2
            square via2 $x $ty 0.2
        }
        if {![info exists reach($part,$net)] || $x > $reach($part,$net)} { set reach($part,$net) $x }
    }

    # Spines go in port order, except that mirrored pairs take the spines
    # next to the cell, P then N in reverse, between two VSS spines. Pair and
    # VSS tracks all start at the outer VSS spine, so that no pair track is
    # longer than its mirror.
    set nets [lsort -unique [lmap key [array names tracks] {lindex [split $key ,] 1}]]
    set order [concat $labels [lmap net $nets {if {$net in $labels} continue; set net}]]
    if {[llength $pairs]} {
        set paired [concat {*}$pairs]
        set positions VSS
        foreach pair $pairs { lappend positions [lindex $pair 0] }
        foreach pair [lreverse $pairs] { lappend positions [lindex $pair 1] }
        lappend positions VSS
        set shield [expr {-2.0 - ([llength $positions] - 1) * $spine_pitch}]
        lappend positions {*}[lmap net $order {if {$net in $paired || $net eq "VSS"} continue; set net}]
    } else {
        set positions $order
    }

    # Both tracks of a pair end where the longer one ends, and the VSS tracks
    # of a channel reach at least as far, so that every pair track runs
    # beside its neighbours over the same length as its mirror.
    foreach pair $pairs {
        foreach key [array names tracks *,[lindex $pair 0]] {
            set part [lindex [split $key ,] 0]
            set end -1e9
            foreach net $pair {
                if {[info exists reach($part,$net)]} { set end [expr {max($end, $reach($part,$net))}] }
            }
            foreach net [concat $pair VSS] {
                if {![info exists reach($part,$net)] || $reach($part,$net) < $end} { set reach($part,$net) $end }
            }
            set reach($part+,VSS) $reach($part,VSS)
        }
    }

    # tracks
    foreach key [array names tracks] {
        lassign [split $key ,] part net
        set ty $tracks($key)
        set start [expr {-2.0 - [lsearch $positions $net] * $spine_pitch - 0.15}]
        if {[llength $pairs]} { set start [expr {min($start, $shield - 0.15)}] }
        rect metal3 $start [expr {$ty - 0.1}] [expr {$reach($key) + 0.15}] [expr {$ty + 0.1}]
    }

    # spines
    set index 0
    foreach net $positions {
        set sx [expr {-2.0 - $index * $spine_pitch}]
        set low 0.0
        set high 0.0
        if {[llength [array names tracks *,$net]]} {
            set low 1e9
            set high -1e9
        }
        foreach key [array names tracks *,$net] {
            set ty $tracks($key)
            square via3 $sx $ty 0.2
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
        }
        vline metal4 $sx [expr {$low - 0.15}] [expr {max($high + 0.15, $low + 0.6)}] 0.2
        if {![info exists spine($net)]} { set spine($net) [list $sx $low] }
        incr index
    }

    # labels in port order
    foreach net $order {
        if {$net in $labels || $net in $probes} {
            lassign $spine($net) sx low
            box ${sx}um ${low}um ${sx}um ${low}um
            label $net c metal4
            if {$net in $labels} { port make }
        }
    }
}

proc finish_cell {name} {
    select top cell
    gds write $name.gds
}

# ------------------------------------------------------------------------------
# int1_sc
# ------------------------------------------------------------------------------

start_cell int1_sc
set row_index 0

# mirrored pairs, outermost first
set pairs {
    {BOTP BOTN} {DACP DACN} {TOPP TOPN} {SUMP SUMN} {OUTP OUTN}
    {CRBP CRBN} {CRTP CRTN} {DB D} {INP INN}
}

# control buffers and the PMOS halves of the switches
row {
    {XI1_P   p 0.6 0.13 1 CALB  CAL   VDD}
    {XI2_P   p 0.6 0.13 1 CALX  CALB  VDD}
    {XI3_P   p 0.6 0.13 1 RSTB  RSTI  VDD}
    {XI4_P   p 0.6 0.13 1 RSTX  RSTB  VDD}
    {XG1_P1  p 1.2 0.13 1 XG1_X PH1B  VDD}
    {XG1_P2  p 1.2 0.13 1 GIN   CALX  XG1_X}
    {XI5_P   p 0.6 0.13 1 GINB  GIN   VDD}
    {XG2_P1  p 1.2 0.13 1 XG2_X PH1B  VDD}
    {XG2_P2  p 1.2 0.13 1 GCAL  CALB  XG2_X}
    {XI6_P   p 0.6 0.13 1 GCALB GCAL  VDD}
    {XMP2    p 8   0.13 2 BOTP  GINB  INP}
    {XMP4    p 8   0.13 1 BOTP  GCALB VCM}
    {XMP7    p 8   0.13 1 DACP  DB    VREFP}
    {XMP10   p 8   0.13 1 BOTP  PH2B  DACP}
    {XMP13   p 8   0.13 1 OUTP  RSTB  VCM}
    {XMP17   p 1   0.13 1 CRBP  PH2B  OUTP}
    {XMN2    p 8   0.13 2 BOTN  GINB  INN}
    {XMN4    p 8   0.13 1 BOTN  GCALB VCM}
    {XMN7    p 8   0.13 1 DACN  D     VREFP}
    {XMN10   p 8   0.13 1 BOTN  PH2B  DACN}
    {XMN13   p 8   0.13 1 OUTN  RSTB  VCM}
    {XMN17   p 1   0.13 1 CRBN  PH2B  OUTN}
}

# control buffers and the CMFB reset switch
row {
    {XI1_N   n 0.3 0.13 1 CALB  CAL   VSS}
    {XI2_N   n 0.3 0.13 1 CALX  CALB  VSS}
    {XI3_N   n 0.3 0.13 1 RSTB  RSTI  VSS}
    {XI4_N   n 0.3 0.13 1 RSTX  RSTB  VSS}
    {XG1_N1  n 0.3 0.13 1 GIN   PH1B  VSS}
    {XG1_N2  n 0.3 0.13 1 GIN   CALX  VSS}
    {XI5_N   n 0.3 0.13 1 GINB  GIN   VSS}
    {XG2_N1  n 0.3 0.13 1 GCAL  PH1B  VSS}
    {XG2_N2  n 0.3 0.13 1 GCAL  CALB  VSS}
    {XI6_N   n 0.3 0.13 1 GCALB GCAL  VSS}
    {XM1     n 0.5 0.13 1 CMC   RSTX  CMB}
}

# P side switches, then the N side in the same order
row {
    {XMP1    n 8   0.13 1 BOTP  GIN   INP}
    {XMP3    n 4   0.13 1 BOTP  GCAL  VCM}
    {XMP5    n 2   0.13 1 TOPP  PH1E  VCMI}
    {XMP6    n 4   0.13 1 TOPP  PH2E  SUMP}
    {XMP8    n 2   0.13 1 DACP  DB    VREFN}
    {XMP9    n 4   0.13 1 BOTP  PH2   DACP}
    {XMP11   n 2   0.13 1 SUMP  RSTX  VCMI}
    {XMP12   n 4   0.13 1 OUTP  RSTX  VCM}
    {XMP14   n 0.5 0.13 1 CRBP  PH1   VCM}
    {XMP15   n 0.5 0.13 1 CRTP  PH1   CMB}
    {XMP16   n 0.5 0.13 1 CRBP  PH2   OUTP}
    {XMP18   n 0.5 0.13 1 CRTP  PH2   CMC}
}

n_first {row {
    {XMN1    n 8   0.13 1 BOTN  GIN   INN}
    {XMN3    n 4   0.13 1 BOTN  GCAL  VCM}
    {XMN5    n 2   0.13 1 TOPN  PH1E  VCMI}
    {XMN6    n 4   0.13 1 TOPN  PH2E  SUMN}
    {XMN8    n 2   0.13 1 DACN  D     VREFN}
    {XMN9    n 4   0.13 1 BOTN  PH2   DACN}
    {XMN11   n 2   0.13 1 SUMN  RSTX  VCMI}
    {XMN12   n 4   0.13 1 OUTN  RSTX  VCM}
    {XMN14   n 0.5 0.13 1 CRBN  PH1   VCM}
    {XMN15   n 0.5 0.13 1 CRTN  PH1   CMB}
    {XMN16   n 0.5 0.13 1 CRBN  PH2   OUTN}
    {XMN18   n 0.5 0.13 1 CRTN  PH2   CMC}
}}

# Cs1 and Ci1 share one unit of 0.625 pF (20.36 um square with the kit's
# perimeter term), four a side for Cs1 and sixteen for Ci1. The 8 x 5 core has
# Cs1 in its middle row and a checkerboard of Ci1 above and below, and each of
# CP, CN, IP and IN has its centroid at the array centre. Every row reads the
# same from the right with P and N exchanged, so with the mirrored tabs each
# unit has the neighbours of its mirror unit. A ring of dummy units on VSS gives
# every unit the same neighbourhood.
set unit_side  20.36
set unit_pitch 23.06
set plan {
    {D  D  D  D  D  D  D  D  D  D}
    {D  IP IN IP IN IP IN IP IN D}
    {D  IN IP IN IP IN IP IN IP D}
    {D  CP CN CN CP CN CP CP CN D}
    {D  IP IN IP IN IP IN IP IN D}
    {D  IN IP IN IP IN IP IN IP D}
    {D  D  D  D  D  D  D  D  D  D}
}
array set unit_nets {
    CP {XCSP TOPP BOTP}
    CN {XCSN TOPN BOTN}
    IP {XCIP SUMP OUTP}
    IN {XCIN SUMN OUTN}
    D  {XCD  VSS  VSS}
}
foreach line $plan {
    set caps {}
    foreach kind $line {
        lassign $unit_nets($kind) prefix top_net bottom_net
        if {![info exists count($prefix)]} { set count($prefix) 0 }
        lappend caps [list ${prefix}_$count($prefix) $top_net $bottom_net]
        incr count($prefix)
    }
    if {[string index [lindex $line 1] end] eq "N"} {
        n_first {cap_row $caps $unit_side $unit_pitch}
    } else {
        cap_row $caps $unit_side $unit_pitch
    }
}

# CMFB capacitors, P and N side by side
cap_row {{XCCP OUTP CMC} {XCCN OUTN CMC}} 12.86 16.0
cap_row {{XCRP CRTP CRBP} {XCRN CRTN CRBN}} 6.27 10.0

wire {VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN CMC CMB
      PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB D DB CAL RSTI} {TOPP TOPN BOTP BOTN}
finish_cell int1_sc

# ------------------------------------------------------------------------------
# ota1
# ------------------------------------------------------------------------------

# total width, length and fingers, as in the schematic
array set size {
    XM1  {1440  1.6 144}
    XM2  {1440  1.6 144}
    XM3  {160   8   32}
    XM4  {32    8   8}
    XM5  {32    8   8}
    XM6  {16    1   4}
    XM7  {16    1   4}
    XM8  {16    2   4}
    XM9  {16    2   4}
    XM10 {64    16  16}
    XM11 {64    16  16}
    XM12 {24    8   6}
    XM13 {24    8   6}
    XM14 {32    1   8}
    XM15 {32    1   8}
    XM16 {32    16  8}
    XM17 {9     1   2}
    XM18 {29.6  16  8}
    XM19 {32    8   8}
    XM20 {16    8   4}
    XM21 {1.5   4   1}
    XR1  {0.5   2   1}
    XR2  {0.5   42  1}
    XR3  {0.5   45  1}
}

# one row entry from the table, a device split in parts keeps its finger width
proc sized {name type drain gate source {bulk ""} {part ""} {parts 1}} {
    global size
    lassign $size($name) width length fingers
    set finger_width [expr {$type eq "r" ? $width : $width / double($fingers)}]
    return [list $name$part $type [snap $finger_width] $length [expr {$fingers / $parts}] $drain $gate $source $bulk]
}

start_cell ota1
set row_index 0
set pairs {}

# Rows are kept near the length of the input pair rows. Mirror and cascode
# pairs sit side by side in the same orientation.
row [list \
    [sized XM3  p TAIL VBP VDD]]

row [list \
    [sized XM19 p VBP  VBP VDD] \
    [sized XM20 p VCN  VBP VDD] \
    [sized XM4  p TP   VBP VDD] \
    [sized XM5  p TN   VBP VDD] \
    [sized XM6  p OUTP VCP TP] \
    [sized XM7  p OUTN VCP TN]]

# The input pair is split into quarters, A B B A over B A A B in two rows with
# their own wells on TAIL, so both devices share one centroid in x and y.
row [list \
    [sized XM1 p FN INP TAIL TAIL _A 4] \
    [sized XM2 p FP INN TAIL TAIL _A 4] \
    [sized XM2 p FP INN TAIL TAIL _B 4] \
    [sized XM1 p FN INP TAIL TAIL _B 4]]

row [list \
    [sized XM2 p FP INN TAIL TAIL _C 4] \
    [sized XM1 p FN INP TAIL TAIL _C 4] \
    [sized XM1 p FN INP TAIL TAIL _D 4] \
    [sized XM2 p FP INN TAIL TAIL _D 4]]

row [list \
    [sized XM8  n OUTP VCN FP] \
    [sized XM9  n OUTN VCN FN] \
    [sized XM14 n FP   VCS SP] \
    [sized XM15 n FN   VCS SN] \
    [sized XM17 n IB   VCS IBX] \
    [sized XM21 n VCS  VCS VSS] \
    [sized XM18 n VCP  IB  VSS]]

# The fold sinks are halved and crossed, A B over B A, for one centroid.
row [list \
    [sized XM10 n SP IB VSS "" _A 2] \
    [sized XM11 n SN IB VSS "" _A 2]]

row [list \
    [sized XM11 n SN IB VSS "" _B 2] \
    [sized XM10 n SP IB VSS "" _B 2]]

row [list \
    [sized XM12 n SP  CMC VSS] \
    [sized XM13 n SN  CMC VSS] \
    [sized XM16 n IBX IB  VSS]]

row [list \
    [sized XR1 r CMB IB  -] \
    [sized XR2 r VCP VBP -] \
    [sized XR3 r VCS VCN -]]

wire {VDD VSS INP INN OUTP OUTN CMC CMB IB} {}
finish_cell ota1

quit -noprompt
