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
# Each entry is a region, a resistor array or a MIM capacitor
# {cap top bottom w l}. A region is one guard ring around rows of a single
# device type. Rows are listed from the bottom up, and a row holds segments
# of shared diffusion from left to right. A segment is {w l nets}, where nets
# alternates strip and gate nets: {S G D G S ...}. A finger whose strips and
# gate all sit on the rail is a dummy, and LVS drops it. {gap d} leaves d um
# empty before the next segment. A row's buses run below (strips) and above
# (gates) it in the order the nets first appear, unless {buses {A B ...}}
# puts those nets first, so that a quiet net can split two that must not
# couple.
#
# A region may end in {double rail}: a second ring of the other tie type,
# on that rail, round the first. An NMOS region's outer N+ ring stands in an
# NWell ring of its own.
#
# A resistor array {resistors type rail w l chains order} is a row of equal
# rhigh or rppd units in a substrate ring. Chains maps each letter of order
# to the two end nets of one resistor, and the units of a letter are joined
# in series from left to right. A unit whose letter has no chain is a dummy:
# both its heads sit on the rail.

# The top sources' gates (VTG) and the bottom sinks' gates (L2G) are nets of
# their own, joined to VT and L2 above the cell, so that the loops testbench
# can break the source regulation and the bottom mirror. Both pairs take two
# rows of ten fingers in the order ABBAABBAAB and its mirror, which puts each
# pair's centroids together, with a dummy on its own diffusion at every row
# end.

set table(sikrail_summing) {
    {region nmos VSS {
        {
            {4 1 {L2 VBNC PDN}}
            {2 8 {VT VREF CS NDN X NDP CS VREF VT}}
            {1 5 {CS VBNC VSS VBNC CS}}
            {4 1 {PDP VBNC ON}}
        }
        {
            {buses {PDN VSS PDP}}
            {21.5 9 {VSS VSS VSS}}
            {21.5 9 {PDN L2G VSS L2G PDP L2G VSS L2G PDN L2G VSS L2G PDP L2G VSS L2G PDN L2G
                      VSS L2G PDP}}
            {21.5 9 {VSS VSS VSS}}
        }
        {
            {buses {PDP VSS PDN}}
            {21.5 9 {VSS VSS VSS}}
            {21.5 9 {PDP L2G VSS L2G PDN L2G VSS L2G PDP L2G VSS L2G PDN L2G VSS L2G PDP L2G
                      VSS L2G PDN}}
            {21.5 9 {VSS VSS VSS}}
        }
    }}
    {region pmos VDD {
        {
            {buses {NDN VDD NDP}}
            {6.3 14 {VDD VDD VDD}}
            {6.3 14 {NDN VTG VDD VTG NDP VTG VDD VTG NDN VTG VDD VTG NDP VTG VDD VTG NDN VTG
                     VDD VTG NDP}}
            {6.3 14 {VDD VDD VDD}}
        }
        {
            {buses {NDP VDD NDN}}
            {6.3 14 {VDD VDD VDD}}
            {6.3 14 {NDP VTG VDD VTG NDN VTG VDD VTG NDP VTG VDD VTG NDN VTG VDD VTG NDP VTG
                     VDD VTG NDN}}
            {6.3 14 {VDD VDD VDD}}
        }
        {
            {3 1 {NDN VBPC L2 VBPC NDN VBPC L2}}
            {3 1 {VREF VBPC VSS}}
            {2 4 {VREF VBP VDD X X}}
            {2 4 {VT X VDD}}
            {3 1 {NDP VBPC OP VBPC NDP VBPC OP}}
        }
    }}
    {resistors rppd VSS 1 16.5 {R {L2 L2C}} {D R R D}}
    {cap OP ON 50 50}
    {cap L2C VSS 62 62}
}
set ports(sikrail_summing) {NDP NDN PDP PDN OP ON VBNC VBP VBPC VT VTG L2 L2G VDD VSS}

# The folding nodes' trunks run the cell's full height, so each pair of them
# is split by a supply or bias trunk. Side by side, PDN and PDP coupled by
# 65 fF, which fed the mirror's input to its output and took 5 degrees of
# the follower's margin at ff_hot.
set trunk_lead(sikrail_summing) {NDP VDD NDN VBP PDP VSS PDN VBNC OP VBPC ON}

# Pairs in common centroid, MN1 on INN and MN2 on INP, MP1 on INN and MP2 on
# INP, with dummies at the row ends. The N pair's rows have drains at their
# ends, so its dummies stand on their own diffusion.

set table(sikrail_input) {
    {region nmos VSS {
        {
            {2 4 {F1 VBN VSS VBN XN VBN VSS VBN XN VBN VSS VBN XN VBN VSS VBN XN VBN VSS
                  VBN XN VBN VSS VBN XN VBN VSS VBN XN VBN VSS VBN XN VBN VSS VBN XN}}
            {2 4 {VSS VBN BYN}}
            {2 4 {VB2 VBN VSS VBN RP}}
            {1.65 4 {VB1 RN VSS RN RN}}
            {1 0.45 {VB2 ENB VSS ENB BYP}}
            {1 0.45 {RN ENB VSS}}
        }
        {
            {buses {INN VSS INP}}
            {20 2.5 {VSS VSS VSS}}
            {20 2.5 {NDN INN SN INP NDP INP SN INN NDN INN SN INP NDP INP SN INN NDN
                     INN SN INP NDP INP SN INN NDN INN SN INP NDP}}
            {20 2.5 {VSS VSS VSS}}
        }
        {
            {buses {INP VSS INN}}
            {20 2.5 {VSS VSS VSS}}
            {20 2.5 {NDP INP SN INN NDN INN SN INP NDP INP SN INN NDN INN SN INP NDP
                     INP SN INN NDN INN SN INP NDP INP SN INN NDN}}
            {20 2.5 {VSS VSS VSS}}
        }
        {
            {5 2.5 {F1 SP VDD SP F1 SP VDD}}
            {12 1 {RS RS RD}}
            {4 1 {XP BYP SP}}
            {2 4 {SN VB1 XN VB1 SN}}
            {1 2 {VDD F1 BYN}}
            {0.5 8 {SN VBN VSS}}
        }
    }}
    {region pmos SP {
        {
            {buses {PDN SP PDP INN SP INP}}
            {37 1.35 {SP SP SP INN PDN INN SP INP PDP INP SP INN PDN INN SP INP PDP INP SP
                   INN PDN INN SP INP PDP INP SP INN PDN INN SP INP PDP INP SP SP SP}}
        }
        {
            {buses {PDP SP PDN INP SP INN}}
            {37 1.35 {SP SP SP INP PDP INP SP INN PDN INN SP INP PDP INP SP INN PDN INN SP
                   INP PDP INP SP INN PDN INN SP INP PDP INP SP INN PDN INN SP SP SP}}
        }
    }}
    {region pmos VDD {
        {
            {1.86 4 {VB1 VBP VDD VBP XP VBP VDD VBP XP VBP VDD VBP XP VBP VDD VBP XP
                     VBP VDD VBP XP VBP VDD VBP XP VBP VDD VBP XP VBP VDD VBP XP VBP
                     VDD VBP XP VBP VDD VBP XP VBP VDD VBP RN}}
            {2 4 {G1 VBP VDD VBP BYP}}
            {0.5 8 {SP VBP VDD}}
        }
        {
            {3 4 {VB2 RP VDD RP RP}}
            {1 2 {VSS G1 BYP}}
            {2 0.45 {RS ENB RP}}
            {1 0.45 {VB1 EN VDD EN BYN}}
            {1 0.45 {RP EN VDD}}
        }
    }}
    {region pmos SN {
        {
            {4 1 {XN BYN SN}}
        }
    }}
    {region pmos XP {
        {
            {7 4 {SP VB2 XP VB2 SP}}
        }
    }}
    {region pmos G1 {
        {
            {12.5 1 {VSS SN G1 SN VSS SN G1 SN VSS}}
        }
    }}
    {resistors rhigh VSS 0.5 13.5 {F {F1 VB1} G {VB2 G1} R {RD RN}} {
        R F G R F G R F G R F G R R F G R F G R F G R F G R
        R G F R G F R G F R G F R R G F R G F R G F R G F R
    }}
}
set ports(sikrail_input) {INP INN NDP NDN PDP PDN VBN VBP EN ENB VDD VSS}

# Inputs and folding nodes split by quiet trunks, as in sikrail_summing
set trunk_lead(sikrail_input) {INP VSS INN VBN NDP VDD NDN EN PDP VBP PDN ENB}

# The output pair sits in double rings, each reference (MRN1, MRP1) between
# the halves of its output device. The translinear pairs are split in
# halves: MABN and MRN2 as ABBA in one row with dummies at the ends, MABP and
# MRP2 as ABBA in four wells, since each well sits at its own source.

set table(sikrail_output) {
    {region nmos VSS {
        {
            {2 4 {VABP VBN VSS}}
            {2 0.45 {ON OENB VSS}}
            {1 0.45 {VSS ENB VABN}}
        }
        {
            {1 1 {VSS VSS VSS}}
            {1 1 {OP VABN ON}}
            {1 1 {VABN VABN RN1 VABN VABN}}
            {1 1 {ON VABN OP}}
            {1 1 {VSS VSS VSS}}
        }
        {
            {5 0.5 {VSS ON OUT ON VSS ON OUT ON VSS ON OUT ON VSS ON OUT ON VSS}}
            {0.3 0.5 {VSS RN1 RN1 RN1 VSS RN1 RN1 RN1 VSS}}
            {5 0.5 {VSS ON OUT ON VSS ON OUT ON VSS ON OUT ON VSS ON OUT ON VSS}}
        }
    } {double VDD}}
    {region pmos OP {
        {
            {1 1 {ON VABP OP}}
        }
    }}
    {region pmos RP1 {
        {
            {1 1 {VABP VABP RP1}}
        }
    }}
    {region pmos RP1 {
        {
            {1 1 {VABP VABP RP1}}
        }
    }}
    {region pmos OP {
        {
            {1 1 {ON VABP OP}}
        }
    }}
    {region pmos VDD {
        {
            {10 0.5 {VDD OP OUT OP VDD OP OUT OP VDD OP OUT OP VDD OP OUT OP VDD}}
            {0.4 0.5 {VDD RP1 RP1 RP1 VDD RP1 RP1 RP1 VDD}}
            {10 0.5 {VDD OP OUT OP VDD OP OUT OP VDD OP OUT OP VDD OP OUT OP VDD}}
        }
        {
            {2 4 {VABN VBP VDD}}
            {2 0.45 {OP OEN VDD}}
            {1 0.45 {VDD EN VABP}}
        }
    } {double VSS}}
    {resistors rppd VSS 1 16.5 {P {ZP OP} N {ZN ON}} {D P N N P D}}
    {cap OUT ZP 44 44}
    {cap OUT ZN 44 44}
}
set ports(sikrail_output) {OP ON OUT VBN VBP VABP VABN EN ENB OEN OENB VDD VSS}

# The string is one array of equal units with a dummy at each end: four
# units from OUT to N4 (A), two to N6 (B), one to N7 (C) and one to BOT (D).
# A, B and C with D each have their centroid at the array's centre, so a
# linear gradient moves none of the gain ratios but gain 8's. OUT, N4, N6
# and BOT leave at the bottom heads and N7 at the top, so the REF switch and
# the TGs of N4 and N6 stand below the array and the TG of N7 above it.

set table(sikrail_fbstring) {
    {region nmos VSS {
        {
            {5 0.45 {REF EN BOT EN REF EN BOT EN REF EN BOT EN REF EN BOT EN REF}}
        }
        {
            {2.5 0.45 {OUT TAP0 FBN TAP0 OUT}}
            {2 0.45 {N4 TAP1 FBN TAP1 N4}}
            {1 0.45 {N6 TAP2 FBN}}
        }
    }}
    {region pmos VDD {
        {
            {6 0.45 {OUT TAP0B FBN TAP0B OUT}}
            {5 0.45 {N4 TAP1B FBN TAP1B N4}}
            {2.5 0.45 {N6 TAP2B FBN}}
        }
    }}
    {resistors rppd VSS 2 194 {A {OUT N4} B {N4 N6} C {N6 N7} D {BOT N7}} {
        X A B A C D A B A X
    }}
    {region pmos VDD {
        {
            {2.5 0.45 {N7 TAP3B FBN}}
        }
    }}
    {region nmos VSS {
        {
            {1 0.45 {N7 TAP3 FBN}}
        }
    }}
    {cap N4 OUT 38 38}
    {cap N6 OUT 20 20}
}
set ports(sikrail_fbstring) {OUT FBN REF EN TAP0 TAP0B TAP1 TAP1B TAP2 TAP2B TAP3 TAP3B VDD VSS}

# The two 1:1:1 mirrors (M0, M1, M7 and M2, M3, M5) in common centroid: each
# device is two 1 um fingers, one in each half, about the reference diode's
# pair in the middle. The other line diodes and the power-down pulls sit in
# the row above.

set table(sikrail_bias) {
    {region nmos VSS {
        {
            {1 4 {VSS VSS VSS}}
            {1 4 {VBP IREF VSS IREF VBPC}}
            {1 4 {IREF IREF VSS IREF IREF}}
            {1 4 {VBPC IREF VSS IREF VBP}}
            {1 4 {VSS VSS VSS}}
        }
        {
            {2 4 {VBN VBN VSS}}
            {1 5 {VBNC VBNC VSS}}
            {1 0.45 {IREF ENB VSS ENB VBN}}
            {1 0.45 {VBNC ENB VSS}}
        }
    }}
    {region pmos VDD {
        {
            {1 4 {VDD VDD VDD}}
            {1 4 {VBN VBP VDD VBP VBNC}}
            {1 4 {VBP VBP VDD VBP VBP}}
            {1 4 {VBNC VBP VDD VBP VBN}}
            {1 4 {VDD VDD VDD}}
        }
        {
            {1 7 {VBPC VBPC VDD}}
            {1 0.45 {VBP EN VDD EN VBPC}}
        }
    }}
}
set ports(sikrail_bias) {IREF EN ENB VBN VBNC VBP VBPC VDD VSS}

# Node D must stay light, or S cannot lift it when VDDD decays slowly. D's
# devices sit at the right ends of the facing NMOS and PMOS rows, and its
# trunk stands first, beside X, which moves with it. Each short row opens
# with a gap that brings it against the trunks. A segment spans 0.3 um plus
# l + 0.38 um a finger, and segments stand 1 um apart. The input inverter's
# PMOS has a well of its own at VDDD, and MU's well is at VDD.

set table(sikrail_lshift) {
    {region nmos VSS {
        {
            {gap 11.99}
            {2 0.45 {X IN VSS INB Y}}
            {1 0.45 {OUT X VSS Y OUTB}}
            {0.5 0.45 {VSS IN INB}}
        }
        {
            {gap 12.1}
            {2 0.45 {DB D VSS}}
            {0.5 0.45 {VSS D Y}}
            {0.3 2 {VSS VDDD D}}
        }
    }}
    {region pmos VDD {
        {
            {0.3 1 {VDD DB S}}
            {0.3 10 {S VDDD D}}
            {0.3 4 {DB D VDD}}
        }
        {
            {gap 10.89}
            {0.3 1 {X Y VDD X Y}}
            {0.3 0.45 {X DB VDD}}
            {2 0.45 {OUT X VDD Y OUTB}}
        }
    }}
    {region pmos VDDD {
        {
            {gap 17.91}
            {1 0.45 {INB IN VDDD}}
        }
    }}
    {cap S VDD 8 8}
}
set ports(sikrail_lshift)      {IN OUT OUTB VDDD VDD VSS}
set trunk_lead(sikrail_lshift) {D X Y DB}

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
set outer_gap   2.00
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
    set first  {}
    foreach segment $row {
        if {[lindex $segment 0] eq "buses"} {
            set first [lindex $segment 1]
        }
    }
    foreach segment $row {
        if {[lindex $segment 0] in {gap buses}} continue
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
    set strips_first {}
    set gates_first  {}
    foreach net $first {
        if {$net in $strips} {lappend strips_first $net}
        if {$net in $gates}  {lappend gates_first $net}
    }
    foreach net $strips {
        if {$net ni $strips_first} {lappend strips_first $net}
    }
    foreach net $gates {
        if {$net ni $gates_first} {lappend gates_first $net}
    }
    return [list $strips_first $gates_first]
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
        if {[lindex $segment 0] in {gap buses}} continue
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
        if {[lindex $segment 0] eq "buses"} continue
        if {[lindex $segment 0] eq "gap"} {
            set x [expr {$x + [lindex $segment 1]}]
            continue
        }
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

# Resistor arrays sit in thin-oxide rings, outside the thick-oxide areas

proc tie_types {kind} {
    switch $kind {
        nmos     {return {hvpsd hvpsc}}
        pmos     {return {hvnsd hvnsc}}
        resistor {return {psd psc}}
    }
}

proc tie_strip {kind x1 x2 y} {
    global tie_height surround contact
    lassign [tie_types $kind] plus plus_contact
    rect metal1 $x1 [expr {$y + 0.02}] $x2 [expr {$y + $tie_height - 0.02}]
    rect $plus $x1 $y $x2 [expr {$y + $tie_height}]
    rect $plus_contact [expr {$x1 + $surround}] [expr {$y + $surround}] \
                       [expr {$x2 - $surround}] [expr {$y + $tie_height - $surround}]
}

proc tie_post {kind x y1 y2} {
    global tie_height surround
    lassign [tie_types $kind] plus plus_contact
    set x2 [expr {$x + $tie_height}]
    rect metal1 [expr {$x + 0.02}] $y1 [expr {$x2 - 0.02}] $y2
    rect $plus $x $y1 $x2 $y2
    rect $plus_contact [expr {$x + $surround}] [expr {$y1 + $surround}] \
                       [expr {$x2 - $surround}] [expr {$y2 - $surround}]
}

# Each strip is tied to the rail on its right end

proc draw_ring {kind rail x_left x_ring y_bottom y_top ties} {
    global tie_height wire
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
}

proc draw_region {kind rail rows x_left y_bottom {rings {}}} {
    global tie_height tie_gap ring_gap well_margin wire outer_gap

    # Room for the outer ring
    set x_outer $x_left
    set y_outer $y_bottom
    set double [expr {[lindex $rings 0] eq "double"}]
    if {$double} {
        set x_left [expr {$x_left + $tie_height + $outer_gap}]
        set y_bottom [expr {$y_bottom + $tie_height + $outer_gap}]
    }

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
    draw_ring $kind $rail $x_left $x_ring $y_bottom $y_top $ties

    if {$kind eq "pmos"} {
        rect nwell [expr {$x_left - $well_margin}] [expr {$y_bottom - $well_margin}] \
                   [expr {$x_ring + $tie_height + $well_margin}] [expr {$y_top + $well_margin}]
    }

    # Outer ring. Ties are named by the devices that they serve, so an NMOS
    # region's N+ ring is drawn as a PMOS one.
    set x_edge [expr {$x_ring + $tie_height}]
    if {$double} {
        set outer_rail [lindex $rings 1]
        set outer_kind [expr {$kind eq "nmos" ? "pmos" : "nmos"}]
        set x_ring [expr {$x_edge + $outer_gap}]
        set y_strip [expr {$y_top + $outer_gap}]
        set y_top [expr {$y_strip + $tie_height}]
        set x_edge [expr {$x_ring + $tie_height}]
        draw_ring $outer_kind $outer_rail $x_outer $x_ring $y_outer $y_top [list $y_outer $y_strip]
        if {$outer_kind eq "pmos"} {
            set x1 [expr {$x_outer - $well_margin}]
            set y1 [expr {$y_outer - $well_margin}]
            set x2 [expr {$x_edge + $well_margin}]
            set y2 [expr {$y_top + $well_margin}]
            set inner_x1 [expr {$x_outer + $tie_height + $well_margin}]
            set inner_y1 [expr {$y_outer + $tie_height + $well_margin}]
            set inner_x2 [expr {$x_ring - $well_margin}]
            set inner_y2 [expr {$y_strip - $well_margin}]
            rect nwell $x1 $y1 $x2 $inner_y1
            rect nwell $x1 $inner_y2 $x2 $y2
            rect nwell $x1 $inner_y1 $inner_x1 $inner_y2
            rect nwell $inner_x2 $inner_y1 $x2 $inner_y2
        }
        set x_left $x_outer
        set y_bottom $y_outer
    }

    # One thick-oxide area over the whole ring, instead of the generated
    # patches whose gaps and slivers break TGO.e and TGO.f
    global oxide_hints
    lappend oxide_hints [on_grid [expr {$x_left - 0.30}]] [on_grid [expr {$y_bottom - 0.30}]] \
        [on_grid [expr {$x_edge + 0.30}]] [on_grid [expr {$y_top + 0.30}]]
    return [list [expr {$x_edge + 1.0}] $y_top]
}

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
# Units are painted in place rather than taken from the kit's generator,
# which adds a Metal2 pad under the 0.144 um2 minimum on each head. Joins
# alternate between the top and the bottom, and each resistor owns one
# Metal2 track on either side, so the joins of a resistor never overlap.
# Magic writes the same PolyRes and pSD for rhigh and rppd, and neither nSD
# nor EXTBlock. Each body is listed with its type in CELL.resistors beside
# the GDS, and resistor_layers.py adds EXTBlock over both types and nSD over
# rhigh. Units stand 0.5 um apart; a wide unit gets a row of contacts.

set res_space    0.50
set res_ring_gap 1.20
set head_length  0.43
set head_gap     0.50

set resistor_bodies {}

proc draw_resistors {type rail w l chains order x_left y_bottom} {
    global tie_height tie_gap wire wire_pitch res_space res_ring_gap head_length head_gap
    global resistor_bodies
    set res_pitch [expr {$w + $res_space}]

    # Units of each resistor, left to right
    set position 0
    foreach letter $order {
        lappend units($letter) $position
        incr position
    }

    # Track of each unit end, a join or an end net. Dummies end on the rail.
    set tracks(bottom) {}
    set tracks(top) {}
    set dummies 0
    foreach letter [array names units] {
        if {![dict exists $chains $letter]} {
            foreach i $units($letter) {
                set end_of($i,bottom) $rail
                set end_of($i,top) $rail
            }
            set dummies 1
        }
    }
    if {$dummies} {
        lappend tracks(bottom) $rail
        lappend tracks(top) $rail
    }
    foreach {letter ends} $chains {
        lassign $ends first last
        set members $units($letter)
        set count [llength $members]
        lappend tracks(top) join$letter
        lappend tracks(bottom) join$letter
        set end_of([lindex $members 0],bottom) $first
        for {set j 0} {$j < $count - 1} {incr j} {
            set side [expr {$j % 2 == 0 ? "top" : "bottom"}]
            set end_of([lindex $members $j],$side) join$letter
            set end_of([lindex $members [expr {$j + 1}]],$side) join$letter
        }
        set last_side [expr {$count % 2 == 0 ? "bottom" : "top"}]
        set end_of([lindex $members end],$last_side) $last
        if {$first ni $tracks(bottom)} {lappend tracks(bottom) $first}
        if {$last ni $tracks($last_side)} {lappend tracks($last_side) $last}
    }

    # Heights
    set y_track(bottom) [expr {$y_bottom + $tie_height + $tie_gap}]
    set y_body [expr {$y_track(bottom) + $wire_pitch * [llength $tracks(bottom)]
                      + $head_gap + $head_length}]
    set y_head_top [expr {$y_body + $l + $head_length}]
    set y_track(top) [expr {$y_head_top + $head_gap}]
    foreach side {bottom top} {
        set index 0
        foreach track $tracks($side) {
            set track_y($side,$track) [expr {$y_track($side) + $wire_pitch * $index}]
            incr index
        }
    }
    set y_tie [expr {$y_track(top) + $wire_pitch * ([llength $tracks(top)] - 1)
                     + $wire + $tie_gap}]

    # Units
    set body [dict get {rhigh xres rppd pres} $type]
    set cuts [expr {max(1, int(($w - 0.30 + 0.18) / 0.34))}]
    set x0 [expr {$x_left + $tie_height + $res_ring_gap + $w / 2.0}]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set xc [expr {$x0 + $res_pitch * $i}]
        rect $body [expr {$xc - $w / 2.0}] $y_body [expr {$xc + $w / 2.0}] [expr {$y_body + $l}]
        lappend resistor_bodies [list $type [on_grid [expr {$xc - $w / 2.0}]] [on_grid $y_body] \
                                     [on_grid [expr {$xc + $w / 2.0}]] [on_grid [expr {$y_body + $l}]]]
        foreach side {bottom top} {
            if {$side eq "bottom"} {
                set y_edge $y_body
                set sign -1
            } else {
                set y_edge [expr {$y_body + $l}]
                set sign 1
            }
            set y_far [expr {$y_edge + $sign * $head_length}]
            rect poly [expr {$xc - $w / 2.0}] [expr {min($y_edge, $y_far)}] \
                      [expr {$xc + $w / 2.0}] [expr {max($y_edge, $y_far)}]
            set pad_a [expr {$y_edge + $sign * 0.095}]
            set pad_b [expr {$y_edge + $sign * 0.385}]
            rect metal1 [expr {$xc - $w / 2.0 + 0.02}] [expr {min($pad_a, $pad_b)}] \
                        [expr {$xc + $w / 2.0 - 0.02}] [expr {max($pad_a, $pad_b)}]
            set cut_a [expr {$y_edge + $sign * 0.20}]
            set cut_b [expr {$y_edge + $sign * 0.36}]
            for {set c 0} {$c < $cuts} {incr c} {
                set xcut [expr {$xc + 0.34 * ($c - ($cuts - 1) / 2.0)}]
                rect pc [expr {$xcut - 0.08}] [expr {min($cut_a, $cut_b)}] \
                        [expr {$xcut + 0.08}] [expr {max($cut_a, $cut_b)}]
            }

            # Stub to the unit's track
            set ty $track_y($side,$end_of($i,$side))
            set stub_a [expr {$y_edge + $sign * 0.30}]
            set stub_b [expr {$side eq "bottom" ? $ty : $ty + $wire}]
            rect metal1 [expr {$xc - 0.13}] [expr {min($stub_a, $stub_b)}] \
                        [expr {$xc + 0.13}] [expr {max($stub_a, $stub_b)}]
            via via1 $xc [expr {$ty + $wire / 2.0}]
            lappend taps_at($side,$end_of($i,$side)) $xc
        }
    }

    # Joins stay local, end nets run to their trunks
    foreach side {bottom top} {
        foreach track $tracks($side) {
            if {![info exists taps_at($side,$track)]} continue
            set ty $track_y($side,$track)
            set taps [lsort -real $taps_at($side,$track)]
            if {[string match join* $track]} {
                foreach {a b} $taps {
                    rect metal2 [expr {$a - 0.15}] $ty [expr {$b + 0.15}] [expr {$ty + $wire}]
                }
            } else {
                add_bus $track metal2 $ty [expr {$ty + $wire}] [expr {[lindex $taps 0] - 0.15}]
            }
        }
    }

    # Ring
    set x_ring [expr {$x0 + $res_pitch * ([llength $order] - 1) + $w / 2.0 + $res_ring_gap}]
    set y_top [expr {$y_tie + $tie_height}]
    draw_ring resistor $rail $x_left $x_ring $y_bottom $y_top [list $y_bottom $y_tie]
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
    set name ${cell}_cap_${w}x${l}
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

    # Top plate, with the tab kept inside a short plate
    set island [expr {$plate_left - 4.40}]
    set y_tab [expr {$cy + min(5.0, $l / 2.0 - 1.0)}]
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
# trunk and Metal4 lines run left to it, so crossings never touch. Trunks
# stand from left to right in the order of the leading list, then the ports,
# then the other nets as their buses were drawn.

proc draw_trunks {x0 y_top port_list {leading {}}} {
    global buses wire wire_pitch
    set nets $leading
    foreach net $port_list {
        if {$net ni $nets} {lappend nets $net}
    }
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
    switch [lindex $entry 0] {
        region {
            lassign $entry keyword kind rail rows rings
            lassign [draw_region $kind $rail $rows 0.0 $y $rings] region_right region_top
        }
        resistors {
            lassign $entry keyword type rail w l chains order
            lassign [draw_resistors $type $rail $w $l $chains $order 0.0 $y] region_right region_top
        }
        default continue
    }
    set x_right [expr {max($x_right, $region_right)}]
    set y [expr {$region_top + $region_gap + $well_margin}]
}
set y_top [expr {$y - $region_gap - $well_margin}]

# Capacitors stand in one column right of the trunks, from the bottom up

set trunk_count 20
set y_cap 0.0
foreach entry $table($cell) {
    if {[lindex $entry 0] eq "cap"} {
        lassign $entry keyword cap_top cap_bottom cap_w cap_l
        set x_cap [expr {$x_right + $trunk_gap + $wire_pitch * $trunk_count + $cap_gap}]
        lassign [draw_cap $cap_top $cap_bottom $cap_w $cap_l $x_cap $y_cap] cap_right cap_top_y
        set y_top [expr {max($y_top, $cap_top_y)}]
        set y_cap [expr {$cap_top_y + $cap_gap}]
    }
}
set leading {}
if {[info exists trunk_lead($cell)]} {
    set leading $trunk_lead($cell)
}
draw_trunks [expr {$x_right + $trunk_gap}] $y_top $ports($cell) $leading
property MASKHINTS_THKOX $oxide_hints

select top cell
puts "area [box values]"
file mkdir $outdir
gds write $outdir/$cell.gds

# LEF abstract: pins on their own metal, the rest hidden under obstructions
file mkdir $env(LEF_DIR)
lef write $env(LEF_DIR)/$cell.lef -hide

# Resistor bodies for resistor_layers.py
set listing [open $outdir/$cell.resistors w]
puts $listing "# type x1 y1 x2 y2 (um), one resistor body a line, by draw_layout.tcl"
foreach body $resistor_bodies {
    puts $listing $body
}
close $listing
quit -noprompt
