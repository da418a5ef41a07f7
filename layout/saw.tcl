# ----------------------------------------------------------------------------
# saw.tcl    Magic layout of the sawtooth core dubramp_saw
# ----------------------------------------------------------------------------

# Output folder from SAW_LAYOUT_DIR, default build/layout
set out build/layout
if {[info exists env(SAW_LAYOUT_DIR)]} { set out $env(SAW_LAYOUT_DIR) }
file mkdir $out
cd $out
# Clear old generator cells, whose names change on every run
foreach stale [glob -nocomplain sky130_fd_pr__*.mag dubramp_saw.*] { file delete $stale }

drc off
snap internal
cellname create dubramp_saw
load dubramp_saw

# ============================================================================
# Drawing primitives, all in um on the 5 nm grid
# ============================================================================

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

# Internal units are 5 nm, and box values stays quiet in batch runs
proc grid {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# Magic's via boxes include the minimum enclosure, and the pads add the rest
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Rectangles of one layer in a generated cell, in um relative to its origin
proc cell_rects {def layer} {
    set file [open $def.mag]
    set text [split [read $file] \n]
    close $file
    set rects {}
    set inside 0
    foreach line $text {
        if {[regexp {^<< (\S+) >>} $line -> name]} { set inside [expr {$name eq $layer}]; continue }
        if {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    return $rects
}

proc shift {name dy} {
    select cell $name
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

proc cell_fixed {def} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

# Places a generator cell with the lower left corner of its guard ring at
# x y, and returns the cell name and origin
proc generate {name device x y parameters} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}$parameters
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    lassign [cell_fixed $def] fx1 fy1
    return [list $def [expr {$x - $fx1}] [expr {$y - $fy1}]]
}

# ============================================================================
# Transistors
# ============================================================================
# Every device is one generator cell with its own guard ring, whose top
# side carries metal 1 under the row rail. Strips alternate source and
# drain from the left. Source, gate and drain leave on metal 3 at three
# columns: left of the device, centre, right of the device. The upper row
# sends its pins down, the lower row up across its rail.

# pins(CHANNEL) collects {net x y} starts of metal 3 verticals
set pins(top) {}
set pins(bottom) {}

proc place_mos {row name type w l nf drain gate source x} {
    global rowy mos
    set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    lassign [generate $name $device $x 0 [list w $w l $l nf $nf topc 1 botc 0 viagt 100]] def ox oy
    lassign [cell_fixed $def] fx1 fy1 fx2 fy2

    # rings meet the rail with their top sides
    set dy [expr {$rowy($row) - ($oy + $fy2)}]
    shift $name $dy
    set oy [expr {$oy + $dy}]

    set strips {}
    foreach r [cell_rects $def [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]] {
        lassign $r x1 y1 x2 y2
        lappend strips [list [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y1}] [expr {$oy + $y2}]]
    }
    set strips [lsort -real -index 0 $strips]
    set pads {}
    foreach r [cell_rects $def polycont] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    }
    dict set mos $name [expr {$oy + $fy1}]

    set clo [lindex $strips 0 1]
    set chi [lindex $strips 0 2]
    set cx [expr {([lindex $strips 0 0] + [lindex $strips end 0]) / 2.0}]
    set sx [expr {[lindex $strips 0 0] - 0.55}]
    set dx [expr {[lindex $strips end 0] + 0.55}]
    if {[llength $strips] == 2} {
        set ys [expr {($clo + $chi) / 2.0}]
        set yd $ys
    } else {
        set ys [expr {$clo + 0.2}]
        set yd [expr {$chi - 0.2}]
    }

    # source and drain bars
    set sources {}
    set drains {}
    set index 0
    foreach strip $strips {
        if {$index % 2 == 0} { lappend sources [lindex $strip 0] } else { lappend drains [lindex $strip 0] }
        incr index
    }
    foreach x $sources { via1 $x $ys }
    foreach x $drains { via1 $x $yd }
    hwire m2 $ys $sx [expr {[lindex $sources end] - 0.07}]
    hwire m2 $yd [expr {[lindex $drains 0] + 0.07}] $dx
    via2 $sx $ys
    via2 $dx $yd

    # gate bars, top and, for alternating contacts, bottom
    set middle [expr {($clo + $chi) / 2.0}]
    set gatey {}
    foreach side {top bottom} {
        set group {}
        foreach pad $pads {
            set above [expr {[lindex $pad 1] > $middle}]
            if {($side eq "top") == $above} { lappend group $pad }
        }
        if {$group eq ""} continue
        set x1 [tcl::mathfunc::min {*}[lmap p $group {lindex $p 0}]]
        set x2 [tcl::mathfunc::max {*}[lmap p $group {lindex $p 2}]]
        set y1 [expr {[lindex $group 0 1] - 0.03}]
        set y2 [expr {[lindex $group 0 3] + 0.03}]
        rect m1 [expr {$x1 - 0.06}] $y1 [expr {$x2 + 0.06}] $y2
        if {$side eq "top"} {
            set yv [expr {$y1 + 0.16}]
            set yg [expr {$yv + 0.6}]
        } else {
            set yv [expr {$y2 - 0.16}]
            set yg [expr {$yv - 0.6}]
        }
        rect m1 [expr {$cx - 0.16}] [expr {$yv - 0.13}] [expr {$cx + 0.16}] [expr {$yv + 0.13}]
        via1 $cx $yv
        vwire m2 $cx $yv $yg 0.26
        via2 $cx $yg
        lappend gatey $yg
    }
    if {[llength $gatey] == 2} { vwire m3 $cx {*}$gatey }
    set yg [expr {$row eq "top" ? [tcl::mathfunc::min {*}$gatey] : [tcl::mathfunc::max {*}$gatey]}]

    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    foreach {net x y} [list $source $sx $ys $drain $dx $yd $gate $cx $yg] {
        if {$net eq $rail} { to_rail $row $x $y } else { add_pin $row $net $x $y }
    }
    return [expr {$ox + $fx2}]
}

proc add_pin {channel net x y} {
    global pins
    lappend pins($channel) [list $net $x $y]
}

# Metal 3 from a via 2 start up to the row's metal 1 rail
proc to_rail {row x y} {
    global rowy
    set y1 [expr {$rowy($row) + 0.3}]
    set y2 [expr {$rowy($row) + 0.9}]
    vwire m3 $x $y $y2
    via2 $x $y2
    vwire m2 $x $y1 $y2 0.26
    via1 $x $y1
}

proc rail {row x1 x2} {
    global rowy
    rect m1 $x1 [expr {$rowy($row) - 0.115}] $x2 [expr {$rowy($row) + 0.6}]
}

# Places a row from the left and draws its rails. The first supply
# segment runs left to its spine, and the second drops to the channel in
# the gap between the groups.
proc place_row {row x devices} {
    set previous ""
    set segments {}
    foreach device $devices {
        lassign $device name type w l nf drain gate source
        if {$previous ne ""} {
            set x [expr {$x + (($type eq "p" || $previous eq "p") ? 1.9 : 0.8)}]
        }
        if {$type ne $previous} { lappend segments [list [expr {$type eq "n" ? "VSS" : "VDD"}] $x] }
        set x [place_mos $row $name $type $w $l $nf $drain $gate $source $x]
        lset segments end 2 $x
        set previous $type
    }

    lassign [lindex $segments 0] net x1 x2
    rail $row [expr {[spine_x $net] - 0.2}] [expr {$x2 + 0.3}]
    to_rail $row [spine_x $net] [expr {$::rowy($row) + 0.9}]
    lappend ::spine_ends($net) [expr {$::rowy($row) + 0.9}]
    lassign [lindex $segments 1] net x1 x2
    set drop [expr {$x1 - 0.95}]
    rail $row [expr {$drop - 0.3}] [expr {$x2 + 0.3}]
    to_rail $row $drop [expr {$::rowy($row) + 0.9}]
    add_pin $row $net $drop [expr {$::rowy($row) + 0.9}]
    return $x2
}

# ============================================================================
# Floor plan
# ============================================================================
# Top to bottom: V-to-I and bias row, upper channel, ramp capacitor and
# resistor array side by side, lower channel, comparator row. The supply
# spine runs down the left edge. Channel tracks run on metal 2, verticals
# on metal 3.

set pitch 0.7
set spine_nets {VSS VDD IB PD}
set xstart [expr {0.4 + [llength $spine_nets] * 0.8 + 1.2}]

# Rows of each channel, outward from the resistor array. Link rows are
# shared by resistor chains that do not overlap.
set rows(top) {
    {links0} {links1} {links2}
    VSS VDD RAMP vr sa sb vth VREF PB IB thx VCTRL PD pdb RSTG
}
set rows(bottom) {
    {links0} {links1} {links2}
    VSS sb VDD RAMP ra d2 d1 p1 p2 vth IB PD ps cs hy cmp CMPB vbc o2 o1
}

# ---------------------------------------------------------------- devices
# Fingers keep the schematic's width. Split devices use fingers of 8 um and
# more, which move the model's drain current by under 1% at tt.
# name type w l nf drain gate source
set row_top {
    {xprst   p 15   0.2  2 RAMP RSTG  VDD}
    {xpvr    p 8    0.5  1 VREF PB    VDD}
    {xppb    p 4    0.5  1 PB   PB    VDD}
    {xppbpd  p 1    0.2  1 PB   pdb   VDD}
    {xppd    p 1    0.2  1 pdb  PD    VDD}
    {dvl     n 15   0.5  1 VSS  VSS   VSS}
    {xnva_0  n 15   0.5  1 RAMP VCTRL sa}
    {xnvb_0  n 15   0.5  1 VDD  VREF  sb}
    {xnvb_1  n 15   0.5  1 VDD  VREF  sb}
    {xnva_1  n 15   0.5  1 RAMP VCTRL sa}
    {dvr     n 15   0.5  1 VSS  VSS   VSS}
    {dtl     n 8    0.5  1 VSS  VSS   VSS}
    {xnta_0  n 8    0.5  1 sa   IB    VSS}
    {xntb_0  n 8    0.5  1 sb   IB    VSS}
    {xntb_1  n 8    0.5  1 sb   IB    VSS}
    {xnta_1  n 8    0.5  1 sa   IB    VSS}
    {dtr     n 8    0.5  1 VSS  VSS   VSS}
    {xnvr    n 5    0.5  1 VREF VREF  vr}
    {xnthc   n 15   0.5  2 vth  VREF  thx}
    {xnth    n 8    0.5  2 thx  IB    VSS}
    {xnpb    n 4    0.5  1 PB   IB    VSS}
    {xnb     n 8    1    1 IB   IB    VSS}
    {xnbpd   n 1    0.15 1 IB   PD    VSS}
    {xnpd    n 0.5  0.15 1 pdb  PD    VSS}
}

# The input pair's halves are 4 um fingers, so they sit in a narrower model
# bin than the schematic's single 8 um device (about 8% less current at
# equal bias at tt). The devices on o1 sit together at the n-p boundary,
# because at slow each fF of wiring on o1 delays the comparator's recovery
# after a reset by about 0.45 ns.
set row_bottom {
    {dql     n 4    0.5  1 VSS  VSS   VSS}
    {xnqa_0  n 4    0.5  1 p1   RAMP  ps}
    {xnqb_0  n 4    0.5  1 p2   vth   ps}
    {xnqb_1  n 4    0.5  1 p2   vth   ps}
    {xnqa_1  n 4    0.5  1 p1   RAMP  ps}
    {dqr     n 4    0.5  1 VSS  VSS   VSS}
    {xnqt    n 8    0.5  2 ps   IB    VSS}
    {xncb    n 8    0.5  1 d2   p1    cs}
    {xnct    n 8    0.5  2 cs   IB    VSS}
    {xnca    n 8    0.5  1 d1   p2    cs}
    {xnrc    n 4    0.5  1 ra   IB    VSS}
    {xnhy    n 1    1    1 hy   IB    VSS}
    {xnhs    n 1    0.15 1 d2   cmp   hy}
    {xnci    n 0.5  0.15 1 cmp  CMPB  VSS}
    {xnrf    n 4    0.5  1 vbc  IB    VSS}
    {xnmb    n 2    1    1 o2   o2    VSS}
    {xnma    n 2    1    1 o1   o2    VSS}
    {xno1    n 0.42 0.15 1 o1   PD    VSS}
    {xncm    n 2    0.15 1 CMPB o1    VSS}
    {xpfa    p 8    0.5  1 o1   vbc   d1}
    {xpcm    p 0.42 0.2  1 CMPB o1    VDD}
    {xpci    p 1    0.2  1 cmp  CMPB  VDD}
    {xpfb    p 8    0.5  1 o2   vbc   d2}
    {xpr     p 4    0.5  1 vbc  vbc   ra}
}

# ---------------------------------------------------------------- resistors
# One array of 44 units (w 1.41, l 20): a dummy at each end, the
# preamplifier loads, the folded loads and the replica load next to the
# comparator, then R_TH, R_V and R_S interleaved. Each chain lists its
# nodes from its first unit. The first node sits on the given side, and
# the sides alternate along the chain.
set slots {D A B A B A B A B A B a b L L L L a b}
for {set i 0} {$i < 24} {incr i} { lappend slots [lindex {T V S} [expr {$i % 3}]] }
lset slots 42 T
lappend slots D

# kind first-side link-row nodes
set chains {
    A top    0 {VDD rpa1 rpa2 rpa3 rpa4 p1}
    B top    1 {VDD rpb1 rpb2 rpb3 rpb4 p2}
    a bottom 2 {VDD rla1 d1}
    b bottom 1 {VDD rlb1 d2}
    L bottom 0 {VDD rlr1 rlr2 rlr3 ra}
    T top    0 {VDD rth1 rth2 rth3 rth4 rth5 rth6 rth7 rth8 vth}
    V top    1 {vr rv1 rv2 rv3 rv4 rv5 rv6 rv7 VSS}
    S top    2 {sa rs1 rs2 rs3 rs4 rs5 rs6 sb}
}

# Chain ends that climb between two columns to the other channel, right of
# the given slot
set crossings {sb 39 vth 42}

# ============================================================================
# Build
# ============================================================================

proc spine_x {net} {
    global spine_nets
    return [expr {0.4 + [lsearch -exact $spine_nets $net] * 0.8}]
}

# Row of every net in each channel, where link nets take their chain's row
proc track_rows {channel} {
    global rows trackrow
    set index 0
    foreach row $rows($channel) {
        if {![string match links* $row]} { dict set trackrow $channel $row $index }
        incr index
    }
}
track_rows top
track_rows bottom

proc track_y {channel net} {
    global trackrow tracky
    if {![dict exists $trackrow $channel $net]} { error "net $net has no track in the $channel channel" }
    return $tracky($channel,[dict get $trackrow $channel $net])
}

# ---------------------------------------------------------------- upper row
set rowy(top) 0.0
set top_right [place_row top $xstart $row_top]
set top_low [tcl::mathfunc::min {*}[dict values $mos]]

# ---------------------------------------------------------------- upper channel
set count(top) [llength $rows(top)]
for {set i 0} {$i < $count(top)} {incr i} {
    set tracky(top,$i) [expr {$top_low - 1.2 - ($count(top) - 1 - $i) * $pitch}]
}

# ---------------------------------------------------------------- ramp capacitor
# Placed at the left first, so the array's offset is known, then moved
# level with the array. The top plate's contact covers a fifth of capm,
# because Magic counts the metal 4 over it as wiring to the metal 3 plate
# (45 fF at full cover).
lassign [generate xcr sky130_fd_pr__cap_mim_m3_1 $xstart 0 {w 21.2 l 21.2 ccov 20}] cdef cox coy
set plate [list [tcl::mathfunc::min {*}[lmap r [cell_rects $cdef metal3] {lindex $r 0}]] \
                [tcl::mathfunc::min {*}[lmap r [cell_rects $cdef metal3] {lindex $r 1}]] \
                [tcl::mathfunc::max {*}[lmap r [cell_rects $cdef metal3] {lindex $r 2}]] \
                [tcl::mathfunc::max {*}[lmap r [cell_rects $cdef metal3] {lindex $r 3}]]]
set capm_right [tcl::mathfunc::max {*}[lmap r [cell_rects $cdef mimcap] {lindex $r 2}]]

# ---------------------------------------------------------------- resistor array
set arrayx [expr {$cox + [lindex $plate 2] + 2.0}]
lassign [generate rarray sky130_fd_pr__res_high_po_1p41 $arrayx 0 [list l 20 nx 44 viagl 100]] rdef rox roy
lassign [cell_fixed $rdef] rfx1 rfy1 rfx2 rfy2
set dy [expr {$tracky(top,0) - 1.2 - ($roy + $rfy2)}]
shift rarray $dy
set roy [expr {$roy + $dy}]
set array_bottom [expr {$roy + $rfy1}]

set heads {}
foreach r [cell_rects $rdef xpolycontact] {
    lassign $r x1 y1 x2 y2
    lappend heads [list [expr {$rox + ($x1 + $x2) / 2.0}] [expr {$roy + ($y1 + $y2) / 2.0}]]
}
set heads [lsort -real -index 0 $heads]

# head(SLOT,SIDE) gives the head centre
foreach {first second} $heads {
    set slot [llength [array names head *,top]]
    lassign [lsort -real -index 1 [list $first $second]] low high
    set head($slot,bottom) $low
    set head($slot,top) $high
}

proc head_pin {slot side net} {
    global head
    lassign $head($slot,$side) x y
    set sign [expr {$side eq "top" ? 1 : -1}]
    via1 $x [expr {$y - $sign * 0.35}]
    vwire m2 $x [expr {$y - $sign * 0.35}] [expr {$y + $sign * 0.35}] 0.26
    via2 $x [expr {$y + $sign * 0.35}]
    add_pin $side $net $x [expr {$y + $sign * 0.35}]
}

foreach {kind side row nodes} $chains {
    set index 0
    foreach slot [lsearch -all -exact $slots $kind] {
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        head_pin $slot $side [lindex $nodes $index]
        head_pin $slot $other [lindex $nodes [expr {$index + 1}]]
        if {$index > 0} { dict set trackrow $side [lindex $nodes $index] $row }
        set side $other
        incr index
    }
}
foreach slot [lsearch -all -exact $slots D] {
    head_pin $slot top VSS
    head_pin $slot bottom VSS
}

# guard ring to the supply spine, under the capacitor
set ringy [expr {$roy + ($rfy1 + $rfy2) / 2.0}]
via1 [expr {$rox + $rfx1}] $ringy
hwire m2 $ringy [spine_x VSS] [expr {$rox + $rfx1}]
via2 [spine_x VSS] $ringy

# ---------------------------------------------------------------- capacitor plates
# The top plate (RAMP) leaves on metal 4 up and down into both channels,
# 1.34 um clear of capm. The bottom plate (VDD) climbs on metal 3 from its
# strip right of capm.
set dy [expr {$roy + ($rfy1 + $rfy2) / 2.0 - ($coy + ([lindex $plate 1] + [lindex $plate 3]) / 2.0)}]
shift xcr $dy
set coy [expr {$coy + $dy}]
set platetop [expr {$coy + [lindex $plate 3]}]
set platebottom [expr {$coy + [lindex $plate 1]}]
set rampx [expr {$cox + ([lindex $plate 0] + [lindex $plate 2]) / 2.0 - 2.0}]
rect m4 [expr {$rampx - 0.5}] [expr {$platebottom - 1.7}] [expr {$rampx + 0.5}] [expr {$platebottom + 2.0}]
rect m4 [expr {$rampx - 0.5}] [expr {$platetop - 2.0}] [expr {$rampx + 0.5}] [expr {$platetop + 1.7}]
via3 $rampx [expr {$platetop + 1.45}]
via3 $rampx [expr {$platebottom - 1.45}]
add_pin top RAMP $rampx [expr {$platetop + 1.45}]
add_pin bottom RAMP $rampx [expr {$platebottom - 1.45}]
set platex [expr {$cox + $capm_right + 0.6}]
add_pin top VDD $platex $platetop

# ---------------------------------------------------------------- lower channel
set count(bottom) [llength $rows(bottom)]
for {set i 0} {$i < $count(bottom)} {incr i} {
    set tracky(bottom,$i) [expr {$array_bottom - 1.2 - $i * $pitch}]
}

# ---------------------------------------------------------------- lower row
set rowy(bottom) [expr {$tracky(bottom,[expr {$count(bottom) - 1}]) - 1.8}]
set bottom_right [place_row bottom $xstart $row_bottom]

# ---------------------------------------------------------------- crossings
# Supply and bias nets climb the spine, and two chain ends climb between
# resistor columns
foreach net $spine_nets {
    set x [spine_x $net]
    set ends [list [track_y bottom $net] [track_y top $net]]
    if {[info exists spine_ends($net)]} { lappend ends {*}$spine_ends($net) }
    vwire m3 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    add_pin bottom $net $x [track_y bottom $net]
    add_pin top $net $x [track_y top $net]
}

foreach {net slot} $crossings {
    set x [expr {([lindex $head($slot,top) 0] + [lindex $head([expr {$slot + 1}],top) 0]) / 2.0}]
    vwire m3 $x [track_y bottom $net] [track_y top $net]
    add_pin bottom $net $x [track_y bottom $net]
    add_pin top $net $x [track_y top $net]
}

# ---------------------------------------------------------------- channels
# Verticals of different nets must not meet, nor tracks sharing a row
set faults {}
foreach channel {top bottom} {
    set verticals {}
    set spans [dict create]
    foreach pin $pins($channel) {
        lassign $pin net x y
        set ty [track_y $channel $net]
        lappend verticals [list $net $x [tcl::mathfunc::min $y $ty] [tcl::mathfunc::max $y $ty]]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [tcl::mathfunc::min $x1 $x] [tcl::mathfunc::max $x2 $x]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach a $verticals {
        foreach b $verticals {
            lassign $a net1 x1 low1 high1
            lassign $b net2 x2 low2 high2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.699 && $low1 < $high2 + 0.699 && $low2 < $high1 + 0.699} {
                lappend faults "$channel: $net1 at $x1 meets $net2 at $x2"
            }
        }
    }
    dict for {net1 span1} $spans {
        dict for {net2 span2} $spans {
            if {$net1 ne $net2 && [track_y $channel $net1] == [track_y $channel $net2]
                    && [lindex $span1 0] < [lindex $span2 1] + 0.7 && [lindex $span2 0] < [lindex $span1 1] + 0.7} {
                lappend faults "$channel: tracks $net1 and $net2 overlap"
            }
        }
    }
    dict for {net range} $spans {
        hwire m2 [track_y $channel $net] {*}$range
    }
    foreach vertical $verticals {
        lassign $vertical net x low high
        vwire m3 $x $low $high
        via2 $x [track_y $channel $net]
    }

    # close the notch between neighbouring verticals of one net
    foreach a $verticals {
        foreach b $verticals {
            lassign $a net1 x1 low1 high1
            lassign $b net2 x2 low2 high2
            if {$net1 eq $net2 && $x1 < $x2 && $x2 - $x1 < 0.7} {
                set y [track_y $channel $net1]
                rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            }
        }
    }
    set span($channel) $spans
}
if {$faults ne ""} {
    puts stderr [join [lsort -unique $faults] \n]
    error "crossing wires"
}

# ---------------------------------------------------------------- ports
# Labels on metal 2 stubs left of the tracks, in the schematic's port order
proc port_label {channel net} {
    global span
    set x [lindex [dict get $span($channel) $net] 0]
    set y [track_y $channel $net]
    hwire m2 $y [expr {$x - 1.0}] $x
    box values [grid [expr {$x - 0.9}]] [grid [expr {$y - 0.1}]] [grid [expr {$x - 0.7}]] [grid [expr {$y + 0.1}]]
    label $net c metal2
    port make
}
port_label top VDD
port_label top VSS
port_label top VCTRL
port_label top IB
port_label top PD
port_label top RSTG
port_label top VREF
port_label bottom CMPB
port_label top PB

# ---------------------------------------------------------------- output
select top cell
writeall force dubramp_saw
gds write dubramp_saw.gds
puts "dubramp_saw written to [pwd]"
quit -noprompt
