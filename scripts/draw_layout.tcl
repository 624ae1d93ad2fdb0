# ============================================================================
# draw_layout.tcl  -  Magic drawing of the hand-placed analog cells
# ============================================================================
# Run by `make layout` inside Magic with the kit's start-up file. LAYOUT_CELL
# names the cell and LAYOUT_DIR the folder that receives its GDS.

set cell   $env(LAYOUT_CELL)
set outdir $env(LAYOUT_DIR)

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------
# Each entry is a region or a MIM capacitor {cap top bottom w l}.
# A region is one guard ring around rows of a single device type. Rows are
# listed from the bottom up, and a row holds segments of shared diffusion
# from left to right. A segment is {w l nets}, where nets alternates strip
# and gate nets: {S G D G S ...}. A finger whose strips and gate all sit on
# the rail is a dummy, and LVS drops it.

set table(sikrail_summing) {
    {region nmos VSS {
        {
            {4 1 {L2 VBNC PDN}}
            {2 2 {VT VREF CS NDN X NDP CS VREF VT}}
            {1 5 {CS VBNC VSS}}
            {4 1 {PDP VBNC ON}}
        }
        {
            {12 8 {VSS VSS VSS L2 PDN L2 VSS L2 PDP L2 VSS L2 PDN L2 VSS L2 PDP L2
                   VSS L2 PDN L2 VSS VSS VSS}}
        }
        {
            {12 8 {VSS VSS VSS L2 PDP L2 VSS L2 PDN L2 VSS L2 PDP L2 VSS L2 PDN L2
                   VSS L2 PDP L2 VSS VSS VSS}}
        }
    }}
    {region pmos VDD {
        {
            {5 10 {NDN VT VDD VT NDP VT VDD VT NDN VT VDD VT NDP VT VDD VT NDN VT
                   VDD VDD VDD}}
        }
        {
            {5 10 {VDD VDD VDD VT NDP VT VDD VT NDN VT VDD VT NDP VT VDD VT NDN VT
                   VDD VT NDP}}
        }
        {
            {3 1 {NDN VBPC L2 VBPC NDN VBPC L2}}
            {3 1 {VREF VBPC VSS}}
            {2 4 {VREF VBP VDD X X}}
            {2 4 {VT X VDD}}
            {3 1 {NDP VBPC OP VBPC NDP VBPC OP}}
        }
    }}
    {cap OP ON 50 50}
}
set ports(sikrail_summing) {NDP NDN PDP PDN OP ON VBNC VBP VBPC VDD VSS}

# ----------------------------------------------------------------------------
# Rules and pitches
# ----------------------------------------------------------------------------
# Gate, contact and surround values come from the kit's generator rule set.
# Wire widths stay at 0.3 um, under the wide-metal limits.

set contact  [dict get $sg13g2::ruleset contact_size]
set surround [dict get $sg13g2::ruleset diff_surround]
set to_gate  [dict get $sg13g2::ruleset gate_to_diffcont]
set overhang [dict get $sg13g2::ruleset gate_extension]

set strip_half  0.13
set wire        0.30
set wire_pitch  0.60
set tie_height  0.30
set tie_gap     0.40
set ring_gap    1.00
set well_margin 0.70
set region_gap  2.50
set trunk_gap   2.00
set cap_gap     4.00

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {type x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $type
}

proc via {type x y {half 0.10}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] \
               [expr {$x + $half}] [expr {$y + $half}]
}

# Every strip, bus and tie is recorded so that the trunks can be placed last
set buses       {}
set oxide_hints {}

proc add_bus {net layer y1 y2 x1} {
    global buses
    lappend buses [list $net $layer $y1 $y2 $x1]
}

# ----------------------------------------------------------------------------
# One row of segments
# ----------------------------------------------------------------------------
# Source and drain strips reach down to their buses below the row; gate pads
# sit above it and climb to the gate buses on short Metal1 stubs.

proc row_nets {row} {
    set strips {}
    set gates  {}
    foreach segment $row {
        set k 0
        foreach net [lindex $segment 2] {
            if {$k % 2 == 0} {
                if {$net ni $strips} {lappend strips $net}
            } elseif {$net ni $gates} {
                lappend gates $net
            }
            incr k
        }
    }
    return [list $strips $gates]
}

proc draw_row {kind row x0 ybase} {
    global contact surround to_gate overhang strip_half via_half wire wire_pitch

    if {$kind eq "nmos"} {
        set diffusion hvndiff
        set contact_type hvndc
    } else {
        set diffusion hvpdiff
        set contact_type hvpdc
    }
    lassign [row_nets $row] strips gates

    set height 0
    foreach segment $row {
        set height [expr {max($height, [lindex $segment 0])}]
    }

    # Bus positions
    set sd_bottom $ybase
    set y0 [expr {$ybase + $wire_pitch * [llength $strips] + 0.30}]
    set pad_top [expr {$y0 + $height + 0.48}]
    set gate_bottom [expr {$pad_top + 0.35}]
    set index 0
    foreach net $strips {
        set bus_y($net) [expr {$sd_bottom + $wire_pitch * $index}]
        incr index
    }
    set index 0
    foreach net $gates {
        set bus_y(g$net) [expr {$gate_bottom + $wire_pitch * $index}]
        incr index
    }

    set x $x0
    foreach segment $row {
        lassign $segment w l nets
        set fingers [expr {([llength $nets] - 1) / 2}]
        set pitch [expr {$l + 2 * $to_gate}]
        set edge [expr {$to_gate - $contact / 2.0}]
        set x_strip [expr {$x + $contact / 2.0 + $surround}]
        set x_end [expr {$x_strip + $fingers * $pitch + $contact / 2.0 + $surround}]

        rect $diffusion $x $y0 $x_end [expr {$y0 + $w}]

        # Source and drain strips
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [lindex $nets [expr {2 * $k}]]
            set xc [expr {$x_strip + $k * $pitch}]
            set yb $bus_y($net)
            rect metal1 [expr {$xc - $strip_half}] $yb \
                        [expr {$xc + $strip_half}] [expr {$y0 + $w - $surround + 0.05}]
            rect $contact_type [expr {$xc - $contact / 2.0}] [expr {$y0 + $surround}] \
                               [expr {$xc + $contact / 2.0}] [expr {$y0 + $w - $surround}]
            via via1 $xc [expr {$yb + $wire / 2.0}]
            lappend taps_at($net) $xc
        }

        # Gates, one pad per finger
        for {set j 0} {$j < $fingers} {incr j} {
            set net [lindex $nets [expr {2 * $j + 1}]]
            set left [expr {$x_strip + $j * $pitch + $to_gate}]
            set right [expr {$left + $l}]
            set top [expr {$y0 + $w}]
            rect poly $left [expr {$y0 - $overhang}] $right [expr {$top + 0.50}]
            rect metal1 [expr {$left + 0.02}] [expr {$top + 0.22}] \
                        [expr {$right - 0.02}] [expr {$top + 0.48}]
            rect pc [expr {$left + 0.07}] [expr {$top + 0.27}] \
                    [expr {$right - 0.07}] [expr {$top + 0.43}]
            set xc [expr {($left + $right) / 2.0}]
            set yb $bus_y(g$net)
            rect metal1 [expr {$xc - $strip_half}] [expr {$top + 0.30}] \
                        [expr {$xc + $strip_half}] [expr {$yb + $wire}]
            via via1 $xc [expr {$yb + $wire / 2.0}]
            lappend taps_at(g$net) $xc
        }
        set x [expr {$x_end + 1.0}]
    }

    foreach net $strips {
        set start [expr {[tcl::mathfunc::min {*}$taps_at($net)] - 0.15}]
        add_bus $net metal2 $bus_y($net) [expr {$bus_y($net) + $wire}] $start
    }
    foreach net $gates {
        set start [expr {[tcl::mathfunc::min {*}$taps_at(g$net)] - 0.15}]
        add_bus $net metal2 $bus_y(g$net) [expr {$bus_y(g$net) + $wire}] $start
    }

    set row_top [expr {$gate_bottom + $wire_pitch * ([llength $gates] - 1) + $wire}]
    return [list [expr {$x - 1.0}] $row_top]
}

# ----------------------------------------------------------------------------
# Regions with guard rings and tie strips
# ----------------------------------------------------------------------------
# Every row gets a tie strip below and above it, which keeps each N+ area
# well inside the 20 um latch-up distance. Each strip leaves the ring on a
# Metal1 tab to its own Metal2 line to the rail.

proc tie_strip {kind x1 x2 y} {
    global tie_height surround contact
    if {$kind eq "nmos"} {
        set plus hvpsd
        set plus_contact hvpsc
    } else {
        set plus hvnsd
        set plus_contact hvnsc
    }
    rect metal1 $x1 [expr {$y + 0.02}] $x2 [expr {$y + $tie_height - 0.02}]
    rect $plus $x1 $y $x2 [expr {$y + $tie_height}]
    rect $plus_contact [expr {$x1 + $surround}] [expr {$y + $surround}] \
                       [expr {$x2 - $surround}] [expr {$y + $tie_height - $surround}]
}

proc tie_post {kind x y1 y2} {
    global tie_height surround
    if {$kind eq "nmos"} {
        set plus hvpsd
        set plus_contact hvpsc
    } else {
        set plus hvnsd
        set plus_contact hvnsc
    }
    set x2 [expr {$x + $tie_height}]
    rect metal1 [expr {$x + 0.02}] $y1 [expr {$x2 - 0.02}] $y2
    rect $plus $x $y1 $x2 $y2
    rect $plus_contact [expr {$x + $surround}] [expr {$y1 + $surround}] \
                       [expr {$x2 - $surround}] [expr {$y2 - $surround}]
}

proc draw_region {kind rail rows x_left y_bottom} {
    global tie_height tie_gap ring_gap well_margin wire

    # Rows first, to find the ring size
    set x_rows [expr {$x_left + $tie_height + $ring_gap}]
    set y $y_bottom
    set ties [list $y]
    set x_right $x_rows
    foreach row $rows {
        set y [expr {$y + $tie_height + $tie_gap}]
        lassign [draw_row $kind $row $x_rows $y] row_right row_top
        set x_right [expr {max($x_right, $row_right)}]
        set y [expr {$row_top + $tie_gap}]
        lappend ties $y
    }
    set x_ring [expr {$x_right + $ring_gap}]
    set y_top [expr {$y + $tie_height}]

    # Ring and strips, each strip tied to the rail on its right end
    foreach y $ties {
        tie_strip $kind $x_left [expr {$x_ring + $tie_height}] $y
        set y_mid [expr {$y + $tie_height / 2.0}]
        set tab [expr {$x_ring + $tie_height + 0.70}]
        rect metal1 $x_ring [expr {$y_mid - 0.15}] [expr {$tab + 0.15}] [expr {$y_mid + 0.15}]
        via via1 $tab $y_mid
        add_bus $rail metal2 [expr {$y_mid - $wire / 2.0}] [expr {$y_mid + $wire / 2.0}] \
            [expr {$tab - 0.15}]
    }
    tie_post $kind $x_left $y_bottom $y_top
    tie_post $kind $x_ring $y_bottom $y_top

    # One thick-oxide area over the whole ring, instead of the generated
    # patches whose gaps and slivers break TGO.e and TGO.f
    global oxide_hints
    lappend oxide_hints [on_grid [expr {$x_left - 0.30}]] [on_grid [expr {$y_bottom - 0.30}]] \
        [on_grid [expr {$x_ring + $tie_height + 0.30}]] [on_grid [expr {$y_top + 0.30}]]

    if {$kind eq "pmos"} {
        rect nwell [expr {$x_left - $well_margin}] [expr {$y_bottom - $well_margin}] \
                   [expr {$x_ring + $tie_height + $well_margin}] [expr {$y_top + $well_margin}]
    }
    return [list [expr {$x_ring + $tie_height + 1.0}] $y_top]
}

# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
# The kit's generator draws the plates about the origin of their own cell.
# The top plate leaves on TopMetal1 and drops through TopVia1 to a Metal5
# island, since only Metal5 is free beside the bottom plate.

proc draw_cap {top bottom w l x y} {
    global cell
    set name ${cell}_cap
    load $name
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    sg13g2::cap_cmim_draw $parameters
    save $name
    load $cell
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $name
    lassign [box values] llx lly urx ury
    set cx [expr {($llx + $urx) / 2.0}]
    set cy [expr {($lly + $ury) / 2.0}]
    set plate_left [expr {$cx - $w / 2.0 - 0.6}]

    # Bottom plate
    rect via4 [expr {$plate_left + 0.15}] [expr {$cy - 0.40}] \
              [expr {$plate_left + 0.45}] [expr {$cy + 0.40}]
    rect metal4 [expr {$plate_left - 0.50}] [expr {$cy - 0.50}] \
                [expr {$plate_left + 0.50}] [expr {$cy + 0.50}]
    add_bus $bottom metal4 [expr {$cy - 0.50}] [expr {$cy + 0.50}] $plate_left

    # Top plate
    set island [expr {$plate_left - 4.40}]
    set y_tab [expr {$cy + 5.0}]
    rect metal6 $island [expr {$y_tab - 1.0}] [expr {$cx - $w / 2.0 + 1.0}] [expr {$y_tab + 1.0}]
    rect metal5 $island [expr {$y_tab - 1.0}] [expr {$island + 2.40}] [expr {$y_tab + 1.0}]
    rect via5 [expr {$island + 1.10}] [expr {$y_tab - 0.60}] \
              [expr {$island + 2.10}] [expr {$y_tab + 0.60}]
    rect via4 [expr {$island + 0.30}] [expr {$y_tab - 0.40}] \
              [expr {$island + 0.60}] [expr {$y_tab + 0.40}]
    rect metal4 [expr {$island - 0.50}] [expr {$y_tab - 0.50}] \
                [expr {$island + 0.90}] [expr {$y_tab + 0.50}]
    add_bus $top metal4 [expr {$y_tab - 0.50}] [expr {$y_tab + 0.50}] $island
    return [list $urx $ury]
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Each net owns one vertical Metal3 trunk. Metal2 buses run right to their
# trunk and Metal4 lines run left to it, so crossings never touch.

proc draw_trunks {x0 y_top port_list} {
    global buses wire wire_pitch
    set nets $port_list
    foreach bus $buses {
        set net [lindex $bus 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set index 0
    foreach net $nets {
        set trunk($net) [expr {$x0 + $wire_pitch * $index}]
        set low($net) {}
        set high($net) {}
        incr index
    }

    foreach bus $buses {
        lassign $bus net layer y1 y2 x_end
        set tx $trunk($net)
        set ym [expr {($y1 + $y2) / 2.0}]
        if {$layer eq "metal2"} {
            rect metal2 $x_end $y1 [expr {$tx + $wire}] $y2
            via via2 [expr {$tx + $wire / 2.0}] $ym
        } else {
            rect metal4 $tx $y1 $x_end $y2
            via via3 [expr {$tx + $wire / 2.0}] $ym
        }
        lappend low($net) $y1
        lappend high($net) $y2
    }

    foreach net $nets {
        set y1 [tcl::mathfunc::min {*}$low($net)]
        set y2 [tcl::mathfunc::max {*}$high($net)]
        if {$net in $port_list} {
            set y2 $y_top
        }
        set y2 [expr {max($y2, $y1 + 2 * $wire)}]
        rect metal3 $trunk($net) $y1 [expr {$trunk($net) + $wire}] $y2
    }

    # Port labels on the trunk ends
    set index 1
    foreach net $port_list {
        box [on_grid $trunk($net)]um [on_grid [expr {$y_top - $wire}]]um \
            [on_grid [expr {$trunk($net) + $wire}]]um [on_grid $y_top]um
        label $net c metal3
        port make $index
        incr index
    }
    return [expr {$x0 + $wire_pitch * [llength $nets]}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

load $cell
set y 0.0
set x_right 0.0
foreach entry $table($cell) {
    if {[lindex $entry 0] eq "region"} {
        lassign $entry keyword kind rail rows
        lassign [draw_region $kind $rail $rows 0.0 $y] region_right region_top
        set x_right [expr {max($x_right, $region_right)}]
        set y [expr {$region_top + $region_gap + $well_margin}]
    }
}
set y_top [expr {$y - $region_gap - $well_margin}]

set trunk_count 20
foreach entry $table($cell) {
    if {[lindex $entry 0] eq "cap"} {
        lassign $entry keyword cap_top cap_bottom cap_w cap_l
        set x_cap [expr {$x_right + $trunk_gap + $wire_pitch * $trunk_count + $cap_gap}]
        lassign [draw_cap $cap_top $cap_bottom $cap_w $cap_l $x_cap 0.0] cap_right cap_top_y
        set y_top [expr {max($y_top, $cap_top_y)}]
    }
}
draw_trunks [expr {$x_right + $trunk_gap}] $y_top $ports($cell)
property MASKHINTS_THKOX $oxide_hints

select top cell
puts "area [box values]"
file mkdir $outdir
gds write $outdir/$cell.gds
quit -noprompt
