# ---------------------------------------------------------------------------
# ota_core.tcl  Magic layout of the OTA core, drawn flat
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices: type, finger width, length, drain, gate, source
# ---------------------------------------------------------------------------
set devices {
    ota_M1     n  2     0.5   tn     cmfbn    vss
    ota_M2a    n  6     0.3   d2a    inp      tn
    ota_M2b    n  6     0.3   d2b    inn      tn
    ota_M3a    p  10    0.5   d3a    inp      tp
    ota_M3b    p  10    0.5   d3b    inn      tp
    ota_M4     p  3     0.8   tp     cmfbp    vdd
    ota_M5a    n  2     0.5   d3a    cmfbn    vss
    ota_M5b    n  2     0.5   d3b    cmfbn    vss
    ota_M6a    n  2     1     outn   g6a      d3a
    ota_M6b    n  2     1     outp   g6b      d3b
    ota_M7a    p  3     0.3   outn   g7a      d2a
    ota_M7b    p  3     0.3   outp   g7b      d2b
    ota_M8a    p  3     0.8   d2a    cmfbp    vdd
    ota_M8b    p  3     0.8   d2b    cmfbp    vdd
    ota_M9n    n  0.5   0.13  rst_b  ota_rst  vss
    ota_M9p    p  1     0.13  rst_b  ota_rst  vdd
    ota_M10a   n  0.3   8     g6a    ota_rst  vb6
    ota_M10b   n  0.3   8     g6b    ota_rst  vb6
    ota_M11a   p  0.3   8     g6a    rst_b    vb6
    ota_M11b   p  0.3   8     g6b    rst_b    vb6
    ota_M12a   n  0.3   8     g7a    ota_rst  vb7
    ota_M12b   n  0.3   8     g7b    ota_rst  vb7
    ota_M13a   p  0.3   8     g7a    rst_b    vb7
    ota_M13b   p  0.3   8     g7b    rst_b    vb7
    ota_M18a   n  0.5   0.13  xda    ota_rst  vss
    ota_M18b   n  0.5   0.13  xdb    ota_rst  vss
    cmfb_M2    n  4     1     su     vbn      vss
    cmfb_M3    n  4     1     xu     cm_input su
    cmfb_M4    n  4     1     cmfbp  vcm      su
    cmfb_M5    p  3     0.8   xu     xu       vdd
    cmfb_M6    p  3     0.8   cmfbp  cmfbp    vdd
    cmfb_M7    n  4     1     sd     vbn      vss
    cmfb_M8    n  6     1     xd     cm_input sd
    cmfb_M9    n  6     1     yd     vcm      sd
    cmfb_M10   p  4     0.5   xd     xd       vdd
    cmfb_M11   p  4     0.5   yd     yd       vdd
    cmfb_M12   p  3     0.5   cmfbn  xd       vdd
    cmfb_M13   n  2     0.5   cmfbn  cmfbn    vss
    bias_M1    n  1.5   0.3   vbn    vbn      vss
    bias_M2    n  1.5   0.3   vbp    vbn      src
    bias_M3    p  0.5   2     vbp    vbp      vdd
    bias_M4    p  0.5   2     vbn    vbp      vdd
    bias_M5    n  0.3   1     vbp    kick     vss
    bias_M6    p  0.15  20    kick   vss      vdd
    bias_M7    n  4     0.5   kick   vbn      vss
    bias_M8    p  0.5   2     vb6    vbp      vdd
    bias_M9    n  2     1     vb6    vb6      tap6
    bias_M12   n  1.5   0.3   tap6   vbn      vss
    bias_M10   n  1.5   0.3   vb7    vbn      vss
    bias_M11   p  2     0.3   vb7    vb7      tap7
}

# Resistors of the bias: type, width, segment length, segments, ends
set chains {
    bias_R1    rppd   1     30     2   src    vss
    bias_R2    rhigh  0.5   21.65  2   vcm    tap6
    bias_R3    rhigh  0.5   18     1   tap6   vss
    bias_R4    rhigh  0.5   16.8   1   vdd    tap7
    bias_R5    rhigh  0.5   20.6   2   tap7   vcm
}

# Capacitors: side, top plate, bottom plate, left edge, and either a row of
# devices that they lie over, with the height above its rail, or their own
# row above the devices
set capacitors {
    cmfb_C2    5.8   cm_sense  outn  16.5  inputs_p  0.5
    cmfb_C1    5.8   cm_sense  outp  16.5  inputs_p  10.2
    ota_Cf7a   15.5  g7a       d3b   2.8   1         0
    ota_Cf7b   15.5  g7b       d3a   20.5  1         0
    ota_Cf6a   17.3  g6a       d3b   1.0   2         0
    ota_Cf6b   17.3  g6b       d3a   20.5  2         0
    ota_Cf6c   17.3  g6a       d2b   1.0   3         0
    ota_Cf6d   17.3  g6b       d2a   20.5  3         0
    ota_Cda    38    outn      xda   0.4   4         0
    ota_Cdb    38    outp      xdb   0.4   5         0
}

# Averaging resistors: segments of each, segment width and length
set segments    50
set segment_w   0.5
set segment_l   34

# ---------------------------------------------------------------------------
# Rows of devices, bottom to top: type, rail net, segments {left edge order}
# ---------------------------------------------------------------------------
set m5 {ota_M5a*2 ota_M5b*4 ota_M5a*4 ota_M5b*4 ota_M5a*4 ota_M5b*2}
set m8 {ota_M8a ota_M8b*2 ota_M8a*2 ota_M8b*2 ota_M8a*2 ota_M8b*2 ota_M8a*2 ota_M8b*2
        ota_M8a*2 ota_M8b*2 ota_M8a*2 ota_M8b*2 ota_M8a*2 ota_M8b*2 ota_M8a*2 ota_M8b}
set rows [list \
    mirror_a   n vss [list {1.37 {d ota_M1*40 d}}] \
    mirror_b   n vss [list [list 1.81 [concat d cmfb_M13*2 $m5 cmfb_M13*2 ota_M1*15 d]]] \
    shifters_n n vss [list {2.0 {d cmfb_M2*4 cmfb_M7*2 d}} {14.2 {d cmfb_M3 cmfb_M4 d}} \
                           {20.9 {d cmfb_M8 cmfb_M9*2 cmfb_M8 d}} {30.3 {ota_M9n}}] \
    bias_n     n vss [list {1.0 {d bias_M2*16 d}} {14.3 {d bias_M10 bias_M1*4 bias_M12*2 d}} \
                           {21.4 {bias_M5}} {23.8 {bias_M7}} {25.7 {bias_M9*2}}] \
    refresh_n  n vss [list {1.2 {flip ota_M10a}} {10.56 {ota_M12a}} {20.76 {flip ota_M12b}} \
                           {30.12 {ota_M10b}}] \
    inputs_n   n vss [list {4.1 {d ota_M6a*6 d}} {16.45 {d ota_M2a*2 ota_M2b*4 ota_M2a*2 d}} \
                           {24.56 {d ota_M6b*6 d}}] \
    inputs_p   p tp  [list {15.14 {d ota_M3b*2 ota_M3a*4 ota_M3b*2 d}}] \
    mirror_p   p vdd [list {11.87 {d ota_M4*3 cmfb_M6*2 cmfb_M5*4 cmfb_M6*2 d}}] \
    folding_p  p vdd [list [list 0.66 [concat d $m8 d]]] \
    bias_p     p vdd [list {1.5 {d bias_M3*2 bias_M4*4 bias_M3*2 d}} {27.0 {bias_M11}}] \
    start_p    p vdd [list {1.5 {bias_M6}} {23.6 {bias_M8*2}} {30.0 {ota_M9p}}] \
    cascode_p  p vdd [list {4.0 {d ota_M7a*3 d}} {12.0 {d cmfb_M10 cmfb_M11 d}} \
                           {17.2 {d cmfb_M12 d}} {31.68 {d ota_M7b*3 d}}] \
    refresh_p  p vdd [list {1.4 {flip ota_M11a}} {10.7 {ota_M13a}} {20.0 {flip ota_M13b}} \
                           {29.3 {ota_M11b}}] \
    reset_n    n vss [list {19.34 {ota_M18a ota_M18b}}] \
]

# ---------------------------------------------------------------------------
# Vertical trunks on Metal4, mirrored about the centre line
# ---------------------------------------------------------------------------
# The cascode gates are driven only through their coupling capacitors, so a
# few fF from an output or its reset plate would outweigh Cf7. Grounded
# trunks run on both sides of them. The outputs, the reset plates and the
# folding nodes run at a wider pitch to keep their load down, and the
# reset plates keep away from the inputs, where coupling would add to CF.
# Each reset clock has a trunk at each edge, so that its edges reach both
# halves alike.
set columns {
    vss      {0.8 13.6 15.2 24.8 26.4}
    vdd      39.2
    cm_sense 20.0
    outn     19.0   outp     21.0
    xda      18.0   xdb      22.0
    d2b      17.0   d2a      23.0
    d3b      16.0   d3a      24.0
    g6a      14.4   g6b      25.6
    g7a      12.8   g7b      27.2
    inp      11.8   inn      28.2
    vb6      11.0   vb7      29.0
    tn       10.4   tp       29.6
    cmfbn    9.8    cmfbp    30.2
    su       9.2    sd       30.8
    xu       8.6    xd       31.4
    yd       8.0    vcm      32.0
    vbn      7.4    vbp      32.6
    src      6.8    kick     33.2
    tap6     6.2    tap7     33.8
    ota_rst  {1.9 38.1}
    rst_b    {2.5 37.5}
}
set wide {0.8 1.0 39.2 1.0}
set pairs  {outn outp d2a d2b d3a d3b g6a g6b g7a g7b xda xdb inp inn}
set clocks {ota_rst rst_b}
set ports {inp inn outp outn vcm ota_rst vdd vss}

# The averaging node of cmfb is split, so that a testbench can cut the
# common-mode loop there: cm_sense holds the resistors and C1, C2, and
# cm_input the gates of M3 and M8. cm_input is only its gate track in the
# level shifters' row, which passes under the cm_sense trunk without a via.
# The two pins sit side by side at that track's height, cm_input at x 22,
# where no trunk passes, and the level above joins them. Pins at the cell's
# edge were drawn first, but their tracks passed the reset clocks, and
# settling at tt and 1.08 V went from 167.8 to 172.2 ns (signoff sim
# settling, extracted core).
set cm_input_pin 22.0

# Inner nets that the benches probe, each labelled with the name that the
# extraction gives it (subcell x1 is ota). The names then hold even where
# the layout no longer matches the schematic.
set probed {
    x1_d2a  d2a    x1_d2b  d2b    x1_d3a  d3a    x1_d3b  d3b
    x1_g6a  g6a    x1_g6b  g6b    x1_g7a  g7a    x1_g7b  g7b
    x1_tn   tn     x1_tp   tp     x1_xda  xda    x1_xdb  xdb
    cmfbn   cmfbn  cmfbp   cmfbp
    vbn     vbn    vb6     vb6    vb7     vb7
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc grid {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Square via stack centred on a point, one layer after another
proc vias {x y layers {half 0.15}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {name type x y params} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
}

# A strap point joins net to its trunk at height y
proc strap {net y x} {
    global straps
    dict lappend straps $net [list [grid $y] [grid $x]]
}

proc device {name} {
    global sizes
    if {![dict exists $sizes $name]} {error "unknown device $name"}
    return [dict get $sizes $name]
}

set sizes [dict create]
foreach {name type w l drain gate source} $devices {
    dict set sizes $name [list $type $w $l $drain $gate $source]
}
set straps [dict create]
set base [dict create]
set height [dict create]
set trunks [dict create]

cellname rename (UNNAMED) ota_core
load ota_core
snap internal

# ---------------------------------------------------------------------------
# Finger order: nets of the diffusion strips between fingers
# ---------------------------------------------------------------------------
proc expand {order} {
    set fingers {}
    foreach token $order {
        lassign [split $token *] name count
        if {$count eq ""} {set count 1}
        for {set i 0} {$i < $count} {incr i} {lappend fingers $name}
    }
    return $fingers
}

# Each finger sits between its drain and its source, so the strips follow
# from the first one, its source unless the order begins with flip. A dummy
# takes the net of the strip beside it.
proc strips {fingers flip} {
    set real [lsearch -all -not -exact $fingers d]
    set first [lindex $real 0]
    set last [lindex $real end]
    lassign [device [lindex $fingers $first]] - - - drain - source
    set starts [list $source $drain]
    if {$flip} {set starts [lreverse $starts]}
    foreach left $starts {
        set nets [lrepeat [expr {$first + 1}] $left]
        for {set k $first} {$k <= $last} {incr k} {
            lassign [device [lindex $fingers $k]] - - - drain - source
            if {$left eq $drain} {
                set left $source
            } elseif {$left eq $source} {
                set left $drain
            } else {
                break
            }
            lappend nets $left
        }
        if {$k > $last} {
            return [concat $nets [lrepeat [expr {[llength $fingers] - $last - 1}] $left]]
        }
    }
    error "no strip order for $fingers"
}

# ---------------------------------------------------------------------------
# One row of devices over its tap rail
# ---------------------------------------------------------------------------
# Track order away from the devices: halves a, halves b in mirror order,
# then the shared nets and the reset clocks, each group beyond a spare
# track. Each half then has the same neighbours as its twin, and a clock
# edge reaches neither.
proc tracks {nets} {
    global pairs clocks
    set first {}
    set second {}
    set shared {}
    foreach {a b} $pairs {
        if {$a in $nets} {lappend first $a}
        if {$b in $nets} {set second [linsert $second 0 $b]}
    }
    foreach net $nets {
        if {$net ni $pairs && $net ni $clocks} {lappend shared $net}
    }
    set timed {}
    foreach net $clocks {
        if {$net in $nets} {lappend timed $net}
    }
    set order {}
    foreach group [list [concat $first $second] $shared $timed] {
        if {[llength $group]} {
            if {[llength $order]} {lappend order ""}
            lappend order {*}$group
        }
    }
    return $order
}

# Strip nets other than the rail drop on Metal2 to tracks under the row and
# gates rise to tracks over it, one Metal3 track for each net.
proc row {name type rail y0 parts} {
    set low {}
    set high {}
    set tallest 0
    set plan {}
    foreach part $parts {
        lassign $part x0 order
        set flip [expr {[lindex $order 0] eq "flip"}]
        set fingers [expand [lrange $order $flip end]]
        set nets [strips $fingers $flip]
        set real [lindex $fingers [lsearch -not -exact $fingers d]]
        lassign [device $real] ptype w l
        if {$ptype ne $type} {error "$real is not of type $type"}
        foreach finger $fingers {
            if {$finger ne "d" && [lrange [device $finger] 0 2] ne [list $type $w $l]} {
                error "$finger differs in size from $real"
            }
        }
        foreach net $nets {
            if {$net ne $rail && $net ni $low} {lappend low $net}
        }
        foreach finger $fingers {
            if {$finger ne "d"} {
                set gate [lindex [device $finger] 4]
                if {$gate ni $high} {lappend high $gate}
            }
        }
        set tallest [expr {max($tallest, $w)}]
        lappend plan [list $x0 $fingers $nets $w $l]
    }

    set low [lreverse [tracks $low]]
    set high [tracks $high]
    set yrail [expr {$y0 + 0.3}]
    set active [expr {$y0 + 1.2 + max([llength $low] - 1, 0) * 0.51 + 0.9}]
    set top [expr {$active + $tallest}]
    set index 0
    foreach net $low {
        dict set lower $net [expr {$y0 + 1.2 + $index * 0.51}]
        incr index
    }
    set index 0
    foreach net $high {
        dict set upper $net [expr {$top + 1.0 + $index * 0.51}]
        incr index
    }
    set ceiling [expr {$top + 0.45 + [llength $high] * 0.51}]

    foreach item $plan {
        lassign $item x0 fingers nets w l
        set nf [llength $fingers]
        set narrow [expr {$w < 0.3}]
        set pitch [expr {$l + ($narrow ? 0.44 : 0.38)}]
        set xoff [expr {0.15 + ($type eq "p" ? 0.31 : 0)}]
        set yoff [expr {$type eq "p" ? 0.31 + ($narrow ? 0.075 : 0) : 0.18}]
        set params [list w $w l $l nf $nf topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
        if {$narrow} {lappend params polycov 90}
        place ${name}_$x0 sg13_lv_${type}mos $x0 [expr {$active - $yoff}] $params

        # Strips
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + $xoff + $k * $pitch}]
            set net [lindex $nets $k]
            if {$net eq $rail} {
                rect metal1 [expr {$x - 0.13}] $yrail [expr {$x + 0.13}] [expr {$active + 0.1}]
            } else {
                set y [dict get $lower $net]
                rect metal1 [expr {$x - 0.13}] [expr {$active - 0.55}] [expr {$x + 0.13}] [expr {$active + 0.1}]
                vias $x [expr {$active - 0.4}] via1
                rect metal2 [expr {$x - 0.15}] [expr {$active - 0.55}] [expr {$x + 0.15}] [expr {$y - 0.15}]
                vias $x $y via2
                strap $net $y $x
            }
        }

        # Gates, joined in groups of one net
        set gtop [expr {$active + $w}]
        set pad [expr {min(max($l - 0.04, 0.26) / 2, 1.0)}]
        set k 0
        while {$k < $nf} {
            set finger [lindex $fingers $k]
            set end $k
            if {$finger eq "d"} {
                set net [lindex $nets $k]
            } else {
                set net [lindex [device $finger] 4]
                while {$end + 1 < $nf} {
                    set next [lindex $fingers [expr {$end + 1}]]
                    if {$next eq "d" || [lindex [device $next] 4] ne $net} break
                    incr end
                }
            }
            set xa [expr {$x0 + $xoff + ($k + 0.5) * $pitch}]
            set xb [expr {$x0 + $xoff + ($end + 0.5) * $pitch}]
            rect metal1 [expr {$xa - $pad}] [expr {$gtop + 0.15}] [expr {$xb + $pad}] [expr {$gtop + 0.45}]
            if {$finger eq "d"} {
                # A dummy's gate goes to its outer strip
                set outer [expr {$k == 0 ? $x0 + $xoff - 0.13 : $x0 + $xoff + $nf * $pitch + 0.13}]
                rect metal1 $outer [expr {$gtop - 0.3}] $xa [expr {$gtop + 0.45}]
            } else {
                set xg [expr {$x0 + $xoff + (($k + $end) / 2 + 0.5) * $pitch}]
                set y [dict get $upper $net]
                vias $xg [expr {$gtop + 0.3}] via1
                rect metal2 [expr {$xg - 0.15}] [expr {$gtop + 0.15}] [expr {$xg + 0.15}] [expr {$y + 0.15}]
                vias $xg $y via2
                strap $net $y $xg
            }
            set k [expr {$end + 1}]
        }
    }

    # Tap rail and well
    if {$type eq "p"} {rect nwell 0.2 [expr {$y0 - 0.4}] 39.8 $ceiling}
    rail $rail $y0 $type
    return [expr {$ceiling + 0.45}]
}

# A tap rail reaches the trunks of its net through a via stack
proc rail {net y0 type} {
    global columns railpoints wide
    set y [expr {$y0 + 0.3}]
    rect [expr {$type eq "p" ? "nsd" : "psd"}] 0.5 $y0 39.5 [expr {$y0 + 0.6}]
    rect [expr {$type eq "p" ? "nsc" : "psc"}] 0.62 [expr {$y0 + 0.12}] 39.38 [expr {$y0 + 0.48}]
    rect metal1 0.5 $y0 39.5 [expr {$y0 + 0.6}]
    foreach x [dict get $columns $net] {
        set half [expr {[dict exists $wide $x] ? 0.25 : 0.15}]
        foreach layer {via1 via2} {
            rect $layer [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
        }
        vias $x $y via3 $half
    }
    dict lappend railpoints $net $y
}
set railpoints [dict create]

# ---------------------------------------------------------------------------
# Poly resistors, segments on their side
# ---------------------------------------------------------------------------
# Returns the centre height of each segment and the inner edges of the heads
proc segments_at {name type w l count x y} {
    place $name $type 0 0 [list w $w l $l nx $count bar 0 vias 0 guard 0]
    select cell $name
    rotate 90
    select cell $name
    move to [grid $x]um [grid $y]um
    select cell $name
    lassign [box values] xl yl xr
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ys [expr {$yl + $w / 2.0 + $i * ($w + 0.48)}]
    }
    return [list $ys [expr {$xl + 0.23}] [expr {$xr - 0.23}]]
}

# Two heads joined beside the segments
proc inner {x1 x2 ya yb half} {
    rect metal1 $x1 [expr {$ya - $half}] $x2 [expr {$yb + $half}]
}

# Two heads joined around the pair between them
proc outer {head x ya yb} {
    set xo [expr {$x + ($x > $head ? 0.3 : -0.3)}]
    rect metal1 $head [expr {$ya - 0.15}] $xo [expr {$ya + 0.15}]
    rect metal1 $head [expr {$yb - 0.15}] $xo [expr {$yb + 0.15}]
    rect metal1 $x [expr {$ya - 0.15}] $xo [expr {$yb + 0.15}]
}

# A head brought up to Metal3 for its net, raised when its segment's other
# head has a strap at the same height
proc terminal {net head y side {rise 0}} {
    set x [expr {$head + $side * 0.78}]
    rect metal1 $head [expr {$y - 0.15}] [expr {$x + $side * 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $rise}]
    set y [expr {$y + $rise}]
    vias $x $y {via1 via2}
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    strap $net $y $x
}

# A resistor of series segments joined at alternate ends
proc chain {name type w l count a b y0} {
    set x [expr {20 - ($l + 0.86) / 2}]
    lassign [segments_at $name $type $w $l $count $x $y0] ys left right
    set half [expr {$w / 2.0 - 0.02}]
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i % 2 == 0} {
            inner $right [expr {$right + 0.58}] [lindex $ys $i] [lindex $ys $i+1] $half
        } else {
            inner [expr {$left - 0.58}] $left [lindex $ys $i] [lindex $ys $i+1] $half
        }
    }
    terminal $a $left [lindex $ys 0] -1
    if {$count == 1} {
        terminal $b $right [lindex $ys end] 1 0.6
    } elseif {$count % 2} {
        terminal $b $right [lindex $ys end] 1
    } else {
        terminal $b $left [lindex $ys end] -1
    }
    return [expr {[lindex $ys end] + $w / 2.0 + 1.2}]
}

# Averaging resistors, interleaved R1 R2 R2 R1 with a dummy at each end.
# R1 turns outside R2 on the right and R2 outside R1 on the left, so the
# joins never cross. The outputs leave at the top, nearest the amplifier.
proc averaging {y0} {
    global segments segment_w segment_l
    set count [expr {2 * $segments + 2}]
    rail vss $y0 n
    set x [expr {20 - ($segment_l + 0.86) / 2}]
    lassign [segments_at cmfb_R rhigh $segment_w $segment_l $count $x [expr {$y0 + 1.3}]] ys left right
    set half [expr {$segment_w / 2.0 - 0.02}]
    set yt [expr {[lindex $ys end] + $segment_w / 2.0 + 0.9}]
    rail vss $yt n

    # Dummies to the rails
    foreach x [list [expr {$left - 0.3}] $right] {
        rect metal1 $x [expr {$y0 + 0.3}] [expr {$x + 0.3}] [lindex $ys 0]
        rect metal1 $x [lindex $ys end] [expr {$x + 0.3}] [expr {$yt + 0.3}]
    }

    # Joins
    for {set g 0} {$g < $segments / 2} {incr g} {
        set r [expr {4 * $g + 1}]
        inner $right [expr {$right + 0.58}] [lindex $ys $r+1] [lindex $ys $r+2] $half
        outer $right [expr {$right + 1.23}] [lindex $ys $r] [lindex $ys $r+3]
        if {$g < $segments / 2 - 1} {
            inner [expr {$left - 0.58}] $left [lindex $ys $r+3] [lindex $ys $r+4] $half
            outer $left [expr {$left - 1.23}] [lindex $ys $r+2] [lindex $ys $r+5]
        }
    }

    # Ends: R1 and R2 from cm_sense at rows 1 and 2, to outp and outn at the top
    inner [expr {$left - 0.58}] $left [lindex $ys 1] [lindex $ys 2] $half
    terminal cm_sense [expr {$left - 0.58}] [expr {([lindex $ys 1] + [lindex $ys 2]) / 2}] -1
    terminal outn $left [lindex $ys end-2] -1
    terminal outp $left [lindex $ys end-1] -1
    return [expr {$yt + 1.05}]
}

# ---------------------------------------------------------------------------
# MIM capacitors; the top plate comes down beside the cap through TopVia1
# ---------------------------------------------------------------------------
proc column_in {net xa xb margin} {
    global columns
    foreach x [dict get $columns $net] {
        if {$x > $xa + $margin && $x < $xb - $margin} {return $x}
    }
    error "no trunk of $net under $xa to $xb"
}

proc capacitor {name size top bottom x0 y0} {
    global cappoints
    set side [expr {$size + 1.2}]
    place $name cap_cmim $x0 $y0 [list w $size l $size wmax 40 lmax 40]
    set xb [column_in $bottom $x0 [expr {$x0 + $side}] 0.5]
    vias $xb [expr {$y0 + $side / 2}] via4
    dict lappend cappoints $bottom [expr {$y0 + $side / 2}]

    set xt [column_in $top $x0 [expr {$x0 + $side}] 1.7]
    set yi [expr {$y0 + $side + 0.91}]
    rect metal6 [expr {$xt - 0.85}] [expr {$y0 + $side - 2.0}] [expr {$xt + 0.85}] [expr {$yi + 0.85}]
    vias $xt $yi via5 0.31
    vias $xt $yi via4
    dict lappend cappoints $top $yi
}
set cappoints [dict create]

# ---------------------------------------------------------------------------
# Floor plan, bottom to top
# ---------------------------------------------------------------------------
set y [averaging 0]
foreach {name type w l count a b} $chains {
    set y [chain $name $type $w $l $count $a $b $y]
}
foreach {name type rail parts} $rows {
    dict set base $name $y
    set y [row $name $type $rail $y $parts]
    if {$type eq "n"} {set y [expr {$y + 0.5}]} else {set y [expr {$y + 1.2}]}
}
# A row of plates is as tall as its largest plate and the TopVia1 landings
set y [expr {$y + 2.0}]
foreach {name size top bottom x0 over dy} $capacitors {
    if {[string is integer $over]} {
        if {![dict exists $height $over]} {dict set height $over 0}
        dict set height $over [expr {max([dict get $height $over], $size + 4.2)}]
    }
}
foreach over [lsort -integer [dict keys $height]] {
    dict set base $over $y
    set y [expr {$y + [dict get $height $over]}]
}
foreach {name size top bottom x0 over dy} $capacitors {
    capacitor $name $size $top $bottom $x0 [expr {[dict get $base $over] + $dy}]
}

# Ground trunks run up to the landings of the cascode gates
dict lappend railpoints vss [tcl::mathfunc::max {*}[dict get $cappoints g6a] {*}[dict get $cappoints g7a]]

# ---------------------------------------------------------------------------
# Straps on Metal3 and trunks on Metal4
# ---------------------------------------------------------------------------
foreach net [concat [dict keys $columns] cm_input] {
    set xs [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}]
    set points {}
    set levels [dict create]
    if {[dict exists $straps $net]} {
        foreach point [dict get $straps $net] {
            lassign $point y x
            dict lappend levels $y $x
        }
    }
    dict for {y along} $levels {
        set all [concat $along $xs]


        set xa [expr {min([tcl::mathfunc::min {*}$all] - 0.15, [tcl::mathfunc::max {*}$all] - 0.35)}]
        rect metal3 $xa [expr {$y - 0.15}] [expr {max([tcl::mathfunc::max {*}$all] + 0.15, $xa + 0.5)}] [expr {$y + 0.15}]
        foreach x $xs {vias $x $y via3}
        lappend points $y
    }
    if {[llength $xs] == 0} continue
    foreach source {railpoints cappoints} {
        if {[dict exists [set $source] $net]} {lappend points {*}[dict get [set $source] $net]}
    }
    if {[llength $points] == 0} {
        puts stderr "warning: net $net is not drawn"
        continue
    }
    set low [expr {[tcl::mathfunc::min {*}$points] - 0.25}]
    foreach x $xs {
        set half [expr {[dict exists $wide $x] ? [dict get $wide $x] / 2.0 : 0.15}]
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$points] + 0.25}]
    }
    dict set trunks $net $low
}
foreach net [dict keys $straps] {
    if {![dict exists $columns $net] && $net ne "cm_input"} {error "net $net has no trunk"}
}

# ---------------------------------------------------------------------------
# Labels at the foot of the trunks
# ---------------------------------------------------------------------------
proc trunk_label {net text} {
    global columns trunks
    set x [lindex [dict get $columns $net] 0]
    set y [dict get $trunks $net]
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y + 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.3}]]um
    label $text c metal4
}

foreach net $ports {
    trunk_label $net $net
    port make
}
foreach {text net} $probed {
    trunk_label $net $text
}

# Pins of the split averaging node
set level [lindex [dict get $straps cm_input] 0 0]
foreach {net layer x} [list cm_sense metal4 [dict get $columns cm_sense] cm_input metal3 $cm_input_pin] {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$level - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$level + 0.1}]]um
    label $net c $layer
    port make
}

file mkdir build/layout
gds write build/layout/ota_core_magic.gds
quit -noprompt
