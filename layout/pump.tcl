# Charge pump layout

# Run from build/layout: magic -dnull -noconsole -rcfile ... ../../layout/pump.tcl
# Coordinates are in Magic internal units of 5 nm.
drc off
snap internal
set schematic ../../spice/pump.spice

# Read the pump subcircuit
proc read_schematic {file} {
    global ports devices
    set devices [dict create]
    set inside 0
    set fd [open $file]
    while {[gets $fd line] >= 0} {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "pump"} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {X*} [lindex $words 0]]} {
            set name [lindex $words 0]
            set index [lsearch -glob $words sky130_fd_pr__*]
            set entry [dict create nets [lrange $words 1 [expr {$index - 1}]] \
                model [string range [lindex $words $index] 14 end]]
            foreach pair [lrange $words [expr {$index + 1}] end] {
                lassign [split $pair =] key value
                dict set entry [string tolower $key] $value
            }
            dict set devices $name $entry
        }
    }
    close $fd
}

# Read a saved cell's rectangles by layer
proc read_mag {file} {
    set shapes [dict create]
    set layer ""
    set fd [open $file]
    while {[gets $fd line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $fd
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Draw a kit via centred on a point
proc via {kind x y} {
    set half [dict get {via1 26 via2 28 via3 32} $kind]
    box values [expr {$x - $half}]i [expr {$y - $half}]i [expr {$x + $half}]i [expr {$y + $half}]i
    sky130::${kind}_draw
}

# Generate one device cell with the kit's generator
proc generate {cell model params} {
    cellname create $cell
    pushstack $cell
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    popstack
    load $cell
    save $cell
    load pump
    set shapes [read_mag $cell.mag]
    set geometry [dict create shapes $shapes]
    if {[string match cap_mim* $model]} {
        dict set geometry extent [bounds [dict get $shapes metal3]]
        dict set geometry top [bounds [dict get $shapes mimcapcontact]]
        return $geometry
    }
    foreach key {ndiffc pdiffc} {
        if {[dict exists $shapes $key]} {set strips [dict get $shapes $key]}
    }
    dict set geometry strips [lsort -integer -index 0 $strips]
    dict set geometry pads [lsort -integer -index 0 [dict get $shapes polycont]]
    foreach key {psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $key]} {set ring [lsort -integer -index 0 [dict get $shapes $key]]}
    }
    dict set geometry ring [lindex $ring 0]
    set all {}
    foreach key {nwell pwell} {
        if {[dict exists $shapes $key]} {lappend all {*}[dict get $shapes $key]}
    }
    dict set geometry extent [bounds $all]
    return $geometry
}

# Requests for tracks in the current band, each {net x yend side}
set requests {}
set cellcount 0

# Place one transistor and ask for its wires
# strips: a net for each diffusion strip, left to right; gates: a net for each finger, or
# dummy for a finger that is tied to its outer strip; bulk: the guard ring's net.
proc place_mos {x y model w l nf strips gates bulk} {
    global requests cellcount rowtop
    incr cellcount
    set cell pump_d$cellcount
    set params [dict create w $w l $l nf $nf guard 1 full_metal 0 topc 1 botc 0 min_allc 0]

    # Short fingers get a wider pitch, so that their gate contacts all fit on top.
    if {$l < 0.26} {dict set params min_effl 0.26}
    set geometry [generate $cell $model $params]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set dx [expr {$x - $ex1}]
    set dy [expr {$y - $ey1}]
    box values ${dx}i ${dy}i ${dx}i ${dy}i
    getcell $cell child 0 0 parent ${dx}i ${dy}i
    set rowtop [expr {max($rowtop, $ey2 + $dy)}]

    # Strips go down to their tracks
    if {[llength [dict get $geometry strips]] != [llength $strips]} {
        error "$cell: [llength [dict get $geometry strips]] strips drawn, [llength $strips] nets given"
    }
    set bars {}
    foreach strip [dict get $geometry strips] net $strips {
        lassign $strip sx1 sy1 sx2 sy2
        set bx1 [expr {$sx1 + $dx - 6}]
        set bx2 [expr {$sx2 + $dx + 6}]
        lappend bars [list $bx1 $bx2 [expr {$sy2 + $dy}]]
        lappend requests [list $net [expr {($bx1 + $bx2) / 2}] [expr {$sy1 + $dy}] below]
    }

    # Gate straps over the pads; dummies join their outer strip
    set pads [dict get $geometry pads]
    set group {}
    set groupnet ""
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i < $nf ? [lindex $gates $i] : ""}]
        if {$net ne $groupnet && $group ne ""} {
            set first [lindex $pads [lindex $group 0]]
            set final [lindex $pads [lindex $group end]]
            set px1 [expr {[lindex $first 0] + $dx - 12}]
            set px2 [expr {[lindex $final 2] + $dx + 12}]
            set py1 [expr {[lindex $first 1] + $dy - 6}]
            set py2 [expr {[lindex $first 3] + $dy + 6}]
            rect metal1 $px1 $py1 $px2 $py2
            set centre [expr {([lindex $first 0] + [lindex $first 2]) / 2 + $dx}]
            lappend requests [list $groupnet $centre $py2 above]
            set group {}
        }
        if {$i == $nf} break
        set pad [lindex $pads $i]
        set py1 [expr {[lindex $pad 1] + $dy - 6}]
        set py2 [expr {[lindex $pad 3] + $dy + 6}]
        if {$net eq "dummy"} {
            set outer [lindex $bars [expr {$i == 0 ? 0 : $nf}]]
            lassign $outer bx1 bx2 btop
            rect metal1 $bx1 $btop $bx2 $py2
            rect metal1 [expr {min($bx1, [lindex $pad 0] + $dx - 12)}] $py1 \
                [expr {max($bx2, [lindex $pad 2] + $dx + 12)}] $py2
            set groupnet ""
            continue
        }
        lappend group $i
        set groupnet $net
    }

    # Guard ring contact on its left side, down to the bulk track
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    set rx1 [expr {$rx1 + $dx}]
    set rx2 [expr {$rx2 + $dx}]
    set ry1 [expr {$ry1 + $dy}]
    set cy [expr {$ry1 + 40}]
    box values ${rx1}i ${cy}i ${rx2}i [expr {$cy + 34}]i
    sky130::mcon_draw vert
    lappend requests [list $bulk [expr {($rx1 + $rx2) / 2}] [expr {$cy + 46}] below]
    return [expr {$x + $ex2 - $ex1}]
}

# Place one MIM capacitor: top plate and bottom plate both down to their tracks
proc place_cap {x y w l top bottom} {
    global requests cellcount rowtop
    incr cellcount
    set cell pump_c$cellcount
    set geometry [generate $cell cap_mim_m3_1 [dict create w $w l $l]]
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    set dx [expr {$x - $ex1 + 200}]
    set dy [expr {$y - $ey1 + 200}]
    box values ${dx}i ${dy}i ${dx}i ${dy}i
    getcell $cell child 0 0 parent ${dx}i ${dy}i
    set rowtop [expr {max($rowtop, $ey2 + $dy)}]

    # Top plate leaves on metal4 and drops to metal3 about 1.6 um below the bottom plate,
    # outside the spacing that the kit asks between a MIM and other metal3.
    lassign [dict get $geometry top] tx1 ty1 tx2 ty2
    set tx [expr {$tx1 + $dx + 100}]
    set bottomedge [expr {$ey1 + $dy}]
    set viay [expr {$bottomedge - 360}]
    rect metal4 [expr {$tx - 40}] [expr {$viay - 40}] [expr {$tx + 40}] [expr {$ty1 + $dy + 10}]
    via via3 $tx $viay
    lappend requests [list $top $tx [expr {$viay - 32}] below3]

    # Bottom plate straight down on metal3
    set bx [expr {$tx + 400}]
    lappend requests [list $bottom $bx [expr {$bottomedge + 20}] below3]
    return [expr {$x + $ex2 - $ex1 + 400}]
}

# Nets of a band's items, below and above the devices
proc band_nets {items} {
    set below {}
    set above {}
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            lassign $item kind model w l nf strips gates bulk
            foreach net [concat $strips [list $bulk]] {
                if {$net ni $below} {lappend below $net}
            }
            foreach net $gates {
                if {$net ne "dummy" && $net ni $above} {lappend above $net}
            }
        } else {
            foreach net [lrange $item 3 4] {
                if {$net ni $below} {lappend below $net}
            }
        }
    }

    # Supply tracks go between the two halves of the signal tracks, as a shield
    set signals {}
    set supplies {}
    foreach net $below {
        if {$net in {vdda vss}} {lappend supplies $net} else {lappend signals $net}
    }
    set half [expr {([llength $signals] + 1) / 2}]
    set below [concat [lrange $signals 0 [expr {$half - 1}]] $supplies [lrange $signals $half end]]
    return [list $below $above]
}

# Place a band: tracks below, the devices side by side, tracks above
# Each track is a metal2 line that runs left to its net's metal3 trunk. Tracks sit 0.75 um
# apart, because at the 0.15 um minimum the gate drivers' tracks coupled up to 11 fF into
# each other and moved the pump's net charge by several fC a cycle. A band whose nets are
# short may take the minimum pitch of 0.6 um.
proc band {items {pitch 240}} {
    global requests ybase column gap rowtop tracks local
    set requests {}
    set trackfirst [dict create]
    lassign [band_nets $items] below above
    set trackx [dict create]
    set tracky [dict create]
    set index 0
    foreach net $below {
        dict set tracky below,$net [expr {$ybase + 45 + $index * $pitch}]
        incr index
    }

    # Bands at the minimum pitch keep their tracks 0.5 um from the devices, for short risers
    set clear [expr {$pitch == 120 ? 100 : 300}]
    set y [expr {$ybase + [llength $below] * $pitch + $clear}]
    if {[lsearch -index 0 $items cap] >= 0} {set y [expr {$y + 300}]}
    set rowtop $y
    set x $column
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            set x [place_mos $x $y {*}[lrange $item 1 end]]
        } else {
            set x [place_cap $x $y {*}[lrange $item 1 end]]
        }
        set x [expr {$x + $gap}]
    }
    set index 0
    foreach net $above {
        dict set tracky above,$net [expr {$rowtop + $clear + 45 + $index * $pitch}]
        incr index
    }

    # Risers and vias onto the tracks
    foreach request $requests {
        lassign $request net x yend side
        if {$side eq "above"} {
            set key above,$net
            set ty [dict get $tracky $key]
            rect metal1 [expr {$x - 23}] $yend [expr {$x + 23}] $ty
            via via1 $x $ty
        } elseif {$side eq "below"} {
            set key below,$net
            set ty [dict get $tracky $key]
            rect metal1 [expr {$x - 23}] $ty [expr {$x + 23}] $yend
            via via1 $x $ty
        } else {
            set key below,$net
            set ty [dict get $tracky $key]
            rect metal3 [expr {$x - 30}] $ty [expr {$x + 30}] $yend
            via via2 $x $ty
        }
        if {![dict exists $trackx $key] || [dict get $trackx $key] < $x} {
            dict set trackx $key $x
        }
        if {![dict exists $trackfirst $net] || [dict get $trackfirst $net] > $x} {
            dict set trackfirst $net $x
        }
    }

    # Local nets: the tracks end at the net's own vias, and a metal3 jumper just left of its
    # first via joins the track below to the track above
    dict for {key x} $trackx {
        lassign [split $key ,] side net
        set y [dict get $tracky $key]
        if {$net ni $local} {
            lappend tracks [list $net $y $x]
            continue
        }
        set jumper [expr {[dict get $trackfirst $net] - 150}]
        rect metal2 [expr {$jumper - 45}] [expr {$y - 45}] [expr {$x + 40}] [expr {$y + 45}]
        if {[dict exists $tracky below,$net] && [dict exists $tracky above,$net]} {
            via via2 $jumper $y
            if {$side eq "below"} {
                rect metal3 [expr {$jumper - 45}] $y [expr {$jumper + 45}] [dict get $tracky above,$net]
            }
        }
    }
    set ybase [expr {$rowtop + $clear + [llength $above] * $pitch + 400}]
}

# Schematic device as a band item, fingers alternating drain and source
proc mos {name} {
    global devices
    set device [dict get $devices $name]
    lassign [dict get $device nets] drain gate source bulk
    set nf [dict get $device nf]
    set w [format %.3f [expr {[dict get $device w] / $nf}]]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$i % 2 ? $source : $drain}]
    }
    return [list mos [dict get $device model] $w [dict get $device l] $nf $strips \
        [lrepeat $nf $gate] $bulk]
}

proc cap {name} {
    global devices
    set device [dict get $devices $name]
    lassign [dict get $device nets] top bottom
    return [list cap [dict get $device w] [dict get $device l] $top $bottom]
}

# Matched array row: an optional single finger at each end, pairs of fingers in between
# Each pair shares the drain strip between its fingers. A dummy finger closes each end of the
# diffusion, between two strips of the net beside it, with its gate tied to that net.
proc array_row {model w l left pairs right drains gate supply} {
    if {$left ne ""} {
        set net [dict get $drains $left]
        set strips [list $net $net $supply]
        set gates [list dummy $gate]
    } else {
        set strips [list $supply $supply]
        set gates [list dummy]
    }
    foreach letter [split $pairs ""] {
        lappend strips [dict get $drains $letter] $supply
        lappend gates $gate $gate
    }
    if {$right ne ""} {
        set net [dict get $drains $right]
        lappend strips $net $net
        lappend gates $gate dummy
    } else {
        lappend strips $supply
        lappend gates dummy
    }
    return [list mos $model $w $l [llength $gates] $strips $gates $supply]
}

read_schematic $schematic
cellname rename (UNNAMED) pump

# Metal3 trunks left of the devices, one a net, 1.05 um apart
# The nodes that carry the pump's charge and the switch drivers' inputs take the trunks next to
# the devices, so that their tracks are short. The drivers' own nets stay inside their band.
set near {core out ccal dummy ps pu ns up dn}
set local {upl upm uph dni dnh dnm dnl nd}
set nets {}
foreach net $ports {
    if {$net ni $near} {lappend nets $net}
}
dict for {name device} $devices {
    foreach net [dict get $device nets] {
        if {$net ni $nets && $net ni $near && $net ni $local} {lappend nets $net}
    }
}
lappend nets {*}$near
set trunkx [dict create]
set index 0
foreach net $nets {
    dict set trunkx $net [expr {200 + $index * 300}]
    incr index
}
set column [expr {200 + $index * 300 + 600}]
set ybase 0
set gap 300
set tracks {}

# DN sink with the reference mirror and its copies, W=4 L=2 fingers as in every iref mirror
# R reference diode, C pbias copy, U pup copy, D DN sink. Row A: R end finger, pairs D U D,
# C end finger; row B: U end finger, pairs D R D C D. The DN sink's five pairs straddle the
# centre of both rows, and each of the others has one pair and one end finger.
set dn_drains {D ns R iref C pbias U pup}
band [list [array_row nfet_01v8 4 2 R DUD C $dn_drains iref vss]]
band [list [array_row nfet_01v8 4 2 U DRDCD "" $dn_drains iref vss]]

# UP source, its trim sources and the UP mirror diode, W=2.13 L=2 fingers
# U UP source, P mirror diode, 4 to 0 trim bits. Row B is row A reversed, with row A's T1 pair
# turned into a diode pair, so that every device but T0 and T1 has its centroid at the centre.
# T1's pair sits at the centre of row A; T0's one finger ends row A on the left and the UP
# source's odd finger ends row B on the right.
set up_drains {U ps P pup 4 t4 3 t3 2 t2 1 t1 0 t0}
set up_row UPU4UUPU3UUP4UUPU21UPUU4UUPU3UUPU4UU
band [list [array_row pfet_01v8 2.13 2 0 $up_row "" $up_drains pup vdda]]
band [list [array_row pfet_01v8 2.13 2 "" [string map {1 P} [string reverse $up_row]] U $up_drains pup vdda]]

# Mirror tails and cascode bias
band [list [mos XMNT] [mos XKT] [mos XKTS] [mos XBPS] [mos XBND]]
band [list [mos XMPDIODE] [mos XMPT] [mos XBNS] [mos XBPD]]


# Trim switches and their inverters
set items {}
foreach bit {0 1 2 3 4} {
    lappend items [mos XST$bit] [mos XIP$bit] [mos XIN$bit]
}
band $items

# Switch drivers beside their switches and cascode, UP and DN in bands of their own
# Their nets stay inside the band: with the drivers in a band of their own, 23 fF of wire on dnl
# kept the DN dummy switch on through the whole DN pulse.
foreach side {U D} stages {{A B C} {I A B C}} switches {{XSUP XSUPD XMUC} {XSDN XSDND XMDC}} {
    set items {}
    foreach stage $stages {
        lappend items [mos XD$side${stage}P] [mos XD$side${stage}N]
    }
    foreach name $switches {
        lappend items [mos $name]
    }
    band $items 120
}

# Dummy follower
band [list [mos XMN1] [mos XMN2] [mos XMN7] [mos XMN8] [mos XMP3] [mos XMP4] [mos XMP5] [mos XMP6]]

# Output and calibration select
band [list [mos XSON] [mos XSOP] [mos XSCN] [mos XSCP]]

# Comparator and its output stage
set items {}
foreach name {XK1 XK2 XK3 XK4 XZON XZOP XKAP1 XKAP2 XKAN1 XKAN2 XKBP XKBN XKCP XKCN} {
    lappend items [mos $name]
}
band $items

# Mode controls and precharge
set items {}
foreach name {XCALP XCALN XAZP1 XAZP2 XAZN1 XAZN2 XAZIP XAZIN XPREP XPREN XPON XPOP XPCN XPCP} {
    lappend items [mos $name]
}
band $items

# Capacitors
band [list [cap XCPU] [cap XCBP] [cap XCBN] [cap XCCAL]]
band [list [cap XCD]]

# Tracks and trunks
set spans [dict create]
foreach track $tracks {
    lassign $track net y x
    set tx [dict get $trunkx $net]
    rect metal2 [expr {$tx - 45}] [expr {$y - 45}] [expr {$x + 40}] [expr {$y + 45}]
    via via2 $tx $y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}
foreach net $nets {
    if {$net in $local} continue
    set tx [dict get $trunkx $net]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
    } else {
        set low 0
        set high 0
    }
    rect metal3 [expr {$tx - 45}] [expr {$low - 45}] [expr {$tx + 45}] [expr {max($high + 45, $low + 100)}]
}

# Port labels on the trunks
foreach net $ports {
    set tx [dict get $trunkx $net]
    set low [expr {[dict exists $spans $net] ? [lindex [dict get $spans $net] 0] : 0}]
    box values [expr {$tx - 45}]i [expr {$low - 45}]i [expr {$tx + 45}]i [expr {$low + 45}]i
    label $net c metal3
}

# Write the layout
select top cell
save pump
gds write pump.gds
puts "pump: [llength $tracks] tracks, $cellcount devices, bounding box [box values]"
quit -noprompt
