# Read slice layout

# Set the outline and start an empty cell
set width 30.0
set top 108.6
set pitch 0.45
drc off
file mkdir build/layout
load slice
select top cell
erase *

# Snap to the 5 nm grid
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw a 0.2 um via, the wires around it give the end caps
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a generated device with its origin at x y and flatten it into the slice
proc place {name generator params x y} {
    if {$generator ne ""} {
        load slice_$name
        sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    }
    select top cell
    lassign [box values] x1 y1
    load slice
    box values [um [expr {$x + $x1}]] [um [expr {$y + $y1}]] [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    getcell slice_$name
    identify $name
    flatten -doinplace $name
    cellname delete slice_$name
}

# Draw a MOS device and record its terminals
# The generator centres the outline, not the gate, when the lower gate contact is left out, so
# the contacts are measured in the drawn device.
proc mos {name kind w l x y} {
    global term
    load slice_$name
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [dict create w $w l $l botc 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    box values -20um -20um 20um 20um
    select area pc
    lassign [select bbox] g1 g2 g3 g4
    box values -20um -20um 20um 20um
    select area [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
    lassign [select bbox] c1 c2 c3 c4
    set gy [expr {$y + ($g2 + $g4) / 2.0}]
    set cy [expr {$y + ($c2 + $c4) / 2.0}]
    set term($name,d) [list [expr {$x + $c1 + 0.08}] $cy]
    set term($name,s) [list [expr {$x + $c3 - 0.08}] $cy]
    set term($name,g) [list $x $gy]
    set term($name,foot) [expr {$cy - max($w, 0.3) / 2.0 - 0.33}]
    place $name {} {} $x $y
    rect m1 [expr {$x - 0.15}] [expr {$gy - 0.105}] [expr {$x + 0.15}] [expr {$gy + 0.2}]
}

# Draw a substrate or well tap and record its contact
proc tap {name kind x y} {
    global term
    if {$kind eq "p"} {set diff psd; set cut psc} else {set diff nsd; set cut nsc}
    rect $diff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $cut [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    set term($name,t) [list $x $y]
}

# Reserve Metal3 tracks below the cursor, one group of nets per track
proc channel {channel groups} {
    global cursor pitch track span
    foreach group $groups {
        set wide [expr {[lindex $group 0] in {vdda vdd vss shield}}]
        set cursor [expr {$cursor - $pitch - 0.1 * $wide}]
        foreach net $group {
            set track($channel,$net) $cursor
            set span($channel,$net) {}
        }
        set cursor [expr {$cursor - 0.1 * $wide}]
    }
    set cursor [expr {$cursor - $pitch}]
}

# Note where a wire lands on a track
proc mark {channel net x} {
    global span track
    if {![info exists track($channel,$net)]} {error "no track for $net in $channel"}
    lappend span($channel,$net) $x
    return $track($channel,$net)
}

# Lift a terminal to its track on Metal2
proc riser {name pin channel net} {
    global term
    lassign $term($name,$pin) x y
    set ty [mark $channel $net $x]
    if {$pin eq "d" || $pin eq "s"} {
        set foot $term($name,foot)
        rect m1 [expr {$x - 0.11}] [expr {$foot - 0.15}] [expr {$x + 0.11}] $y
        set y $foot
    }
    via via1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    via via2 $x $ty
}

# Tie the tracks of one net together with a Metal4 line
proc link {net x channels {y1 ""} {y2 ""}} {
    set ys {}
    foreach channel $channels {
        set y [mark $channel $net $x]
        via via3 $x $y
        lappend ys $y
    }
    if {$y1 ne ""} {lappend ys $y1}
    if {$y2 ne ""} {lappend ys $y2}
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.1}] [expr {$lo - 0.15}] [expr {$x + 0.1}] [expr {$hi + 0.15}]
}

# Place one row of devices and lift every terminal
proc row {kind y devices above below} {
    foreach {name w l x d g s} $devices {
        mos $name $kind $w $l $x $y
        riser $name d $below $d
        riser $name g $above $g
        riser $name s $below $s
    }
}

# Lay out the channels and rows from the top edge down
set cursor $top
array set column {0 0.0 1 7.5 2 15.0 3 22.5}
set global {vdda vdd vss pc cs0 cs1 cs2 cs3 sae trim stby wake}

# Reserve the vdda rail and holder gate tracks
puts "slice: drawing the columns"
channel top {vdda {bl0 bl1 bl2 bl3} {blb0 blb1 blb2 blb3}}
set cursor [expr {$cursor - 0.6}]

# Place the cross-coupled holders in the vdda well
set y [expr {$cursor - 0.45}]
set devices {}
for {set i 0} {$i < 4} {incr i} {
    set c $column($i)
    lappend devices xhb$i 0.15 0.13 [expr {$c + 2.8}] bl$i blb$i vcl
    lappend devices xhbb$i 0.15 0.13 [expr {$c + 4.7}] blb$i bl$i vcl
}
rect nwell 0 [expr {$y - 0.75}] $width [expr {$y + 0.55}]
for {set i 0} {$i < 4} {incr i} {
    tap tapb$i n [expr {$column($i) + 0.8}] $y
    riser tapb$i t top vdda
}
set cursor [expr {$y - 1.0}]
channel holders {{bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3} vcl {} pc}
row pmos $y $devices top holders

# Place the bitline precharge and equalizers
set cursor [expr {$cursor - 0.6}]
set y [expr {$cursor - 0.6}]
set devices {}
for {set i 0} {$i < 4} {incr i} {
    set c $column($i)
    lappend devices xpb$i 1.2 0.8 [expr {$c + 1.2}] bl$i pc vcl
    lappend devices xeq$i 0.15 0.8 [expr {$c + 3.75}] bl$i pc blb$i
    lappend devices xpbb$i 1.2 0.8 [expr {$c + 6.3}] blb$i pc vcl
}
set cursor [expr {$y - 1.2}]
channel precharge {{bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3} vcl {} cs0 cs1 cs2 cs3}
row nmos $y $devices holders precharge

# Place the column mux and its substrate taps
set cursor [expr {$cursor - 0.7}]
set y [expr {$cursor - 0.5}]
set devices {}
for {set i 0} {$i < 4} {incr i} {
    set c $column($i)
    lappend devices xm$i 1 1.2 [expr {$c + 2.3}] bl$i cs$i dl
    lappend devices xm${i}b 1 1.2 [expr {$c + 5.6}] blb$i cs$i dlb
}
set cursor [expr {$y - 1.0}]
channel mux {{bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3} vss dl dlb shield pc pcb trim sae stby stbyb vcl dnm}
row nmos $y $devices precharge mux
for {set i 0} {$i < 4} {incr i} {
    tap tapm$i p [expr {$column($i) + 3.75}] $y
    riser tapm$i t mux vss
    tap tapmb$i p [expr {$column($i) + 7.05}] $y
    riser tapmb$i t mux vss
}

# Run the bitlines down from the top edge
for {set i 0} {$i < 4} {incr i} {
    link bl$i [expr {$column($i) + 1.875}] {top holders precharge mux} $top
    link blb$i [expr {$column($i) + 5.625}] {top holders precharge mux} $top
}

# Place the pcd gate PMOS in the vdd well and the clamp PMOS in the vdda well
puts "slice: drawing the clamp and the pcd gate"
set cursor [expr {$cursor - 0.6}]
set y [expr {$cursor - 1.2}]
set cursor [expr {$y - 1.7}]
channel pmos {vdd vdda pcb pdm pcd stbyb wide vcl dnm sl}
set cursor [expr {$cursor - $pitch}]
channel gates {pcd pc trim pcb sae stby dnm stbyb vcl wake}
rect nwell 0.4 [expr {$y - 1.5}] 8.3 [expr {$y + 1.5}]
tap tapd n 1.0 $y
riser tapd t pmos vdd
row pmos $y {
    xpcbp 0.3 0.13 2.2 pcb pc vdd
    xpdp1 1 0.13 4.8 pdm pcb vdd
    xpdp2 1 0.13 6.1 pcd sae pdm
} mux pmos
rect nwell 10.0 [expr {$y - 1.5}] 19.4 [expr {$y + 1.5}]
tap tapa n 18.7 $y
riser tapa t pmos vdda
row pmos $y {
    xsbp 0.3 0.3 11.0 stbyb stby vdda
    xws 2 0.13 12.3 wide stby vdda
    xdw 1 0.13 13.6 vcl vcl wide
    xdn1 0.15 0.13 14.9 dnm dnm vdda
    xsla 2 0.13 16.2 sl stby vdda
    xslc 0.5 0.13 17.5 sl stbyb vcl
} mux pmos

# Place the dl precharge, pcd gate and clamp NMOS
set cursor [expr {$cursor - 0.5}]
set y [expr {$cursor - 0.9}]
set cursor [expr {$y - 0.65}]
channel nmos {shield dl dlb vss vcl pcb pcd stbyb dnm blm wkm}
row nmos $y {
    xpd 1.4 0.8 1.9 dl pcd vcl
    xeqd 0.15 0.8 3.9 dl pcd dlb
    xpdb 1.4 0.8 5.9 dlb pcd vcl
    xpcbn 0.15 0.13 7.5 pcb pc vss
    xpdn1 0.5 0.13 10.1 pcd pcb vss
    xpdn2 0.5 0.13 11.4 pcd sae vss
    xsbn 0.15 0.13 14.0 stbyb stby vss
    xdnn 0.15 0.13 15.3 dnm dnm vcl
    xblf 0.15 0.13 16.6 blm stbyb vss
    xbl 0.15 6 20.8 vcl stbyb blm
    xwkd 0.2 1 25.3 vcl vcl wkm
    xwk 0.3 0.13 27.1 wkm wake vss
} gates nmos
tap tapn0 p 0.5 $y
riser tapn0 t nmos vss
tap tapn1 p 28.7 $y
riser tapn1 t nmos vss

# Read the sense amplifier outline and ports from its own cell
puts "slice: placing the sense amplifier"
set cursor [expr {$cursor - 0.2}]
channel sense {{so sob}}
set satop [expr {$cursor - 0.3}]
addpath build/layout
load sa
select top cell
lassign [box values] x1 y1 x2 y2
set sax [expr {$width / 2.0}]
set say [expr {$satop - $y2}]
set bottom [expr {$say + $y1}]
foreach port {inp inn sae trim tc3 tc2 tc1 tc0 so sob vdd vss} {
    goto $port
    lassign [box values] lx ly
    set sapin($port) [list [expr {$sax + $lx}] [expr {$say + $ly}]]
}

# Measure a band inside the metal under each label
# The probe lists the contacts too, because a rail is cut into metal and contact tiles.
set upper m3,via2,via3
set lower m1,psc,nsc,via1
foreach {port layer} [list trim $upper tc3 $upper tc2 $upper tc1 $upper tc0 $upper vdd $lower vss $lower] {
    goto $port
    lassign [box values] lx ly
    box values [um [expr {$lx - 0.01}]] [um [expr {$ly - 0.15}]] [um [expr {$lx + 0.01}]] [um [expr {$ly + 0.15}]]
    select area $layer
    lassign [select bbox] b1 b2 b3 b4
    set saband($port) [list [expr {$say + $b2}] [expr {$say + $b4}]]
}

# Place it under the channels
load slice
box values [um [expr {$sax + $x1}]] [um $bottom] [um [expr {$sax + $x1}]] [um $bottom]
getcell sa
identify xsa
puts "slice: sense amplifier placed at [box values]"

# Run dl and dlb straight down from the mux to the inputs as a mirror pair
# Both lines start at the dl track and run between their own vss shields, and every track they
# cross is drawn across both, so that no switching line couples to one input alone. The inputs
# also carry a Metal4 pad under their labels, which the line must overlap.
set ypair [expr {$track(mux,dl) + 0.15}]
set yshield [expr {$track(nmos,wkm) - 0.3}]
foreach {port net} {inp dl inn dlb} {
    lassign $sapin($port) x y
    foreach side {-0.5 0.5} {
        foreach other [list 10.5 15.5 19.5 [lindex $sapin(sae) 0]] {
            if {abs($x + $side - $other) < 0.41} {
                error "the $net shield at [expr {$x + $side}] meets the Metal4 line at $other"
            }
        }
    }
    via via3 $x $y
    link $net $x {mux nmos} [expr {$y - 0.25}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] $ypair
    foreach side {-0.5 0.5} {
        link vss [expr {$x + $side}] {mux nmos} $yshield
        link shield [expr {$x + $side}] {mux nmos}
    }
}
set band [list [expr {[lindex $sapin(inp) 0] - 0.9}] [expr {[lindex $sapin(inn) 0] + 0.9}]]
lassign $sapin(sae) x y
via via3 $x [expr {$y - 0.1}]
link sae $x {gates} [expr {$y - 0.1}]

# Take so and sob over its top edge and down both sides
foreach {port x} {so 26.5 sob 3.5} {
    lassign $sapin($port) px py
    set ty [mark sense $port $px]
    rect m3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$ty + 0.1}]
    link $port $x {sense} [expr {$bottom + 0.15}]
}

# Extend the trim lines to the left edge
foreach port {trim tc3 tc2 tc1 tc0} {
    lassign $sapin($port) px
    lassign $saband($port) b1 b2
    rect m3 0 $b1 $px $b2
}
set ytrim [expr {([lindex $saband(trim) 0] + [lindex $saband(trim) 1]) / 2.0}]
via via3 1.0 $ytrim
link trim 1.0 {gates} $ytrim

# Extend its rails to the left edge and lift them to the channel supplies
foreach {port x channel} {vdd 2.5 pmos vss 1.5 nmos} {
    lassign $sapin($port) px
    lassign $saband($port) b1 b2
    rect m1 0 $b1 $px $b2
    set yc [expr {($b1 + $b2) / 2.0}]
    rect m1 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
    via via1 $x $yc
    via via2 $x $yc
    via via3 $x $yc
    link $port $x $channel $yc
}

# Tie nets that span several channels
puts "slice: wiring"
link vcl 28.7 {holders precharge mux pmos gates nmos}
link vss 10.5 {mux nmos}
link vdda 29.2 {top pmos}
link pc 29.7 {holders mux gates}
link trim 25.2 {mux gates}
link sae 25.8 {mux gates}
link stby 26.4 {mux gates}
link pcb 8.6 {mux pmos gates nmos}
link pcd 8.0 {pmos gates nmos}
link dnm 15.5 {mux pmos gates nmos}
link stbyb 19.5 {mux pmos gates nmos}
mark mux dl 0.5

# Draw the tracks, full width for the nets that abutted slices share
foreach key [array names track] {
    lassign [split $key ,] channel net
    set y $track($key)
    set xs $span($key)
    if {$net in {dl dlb}} {
        set xs [concat $span($channel,dl) $span($channel,dlb)]
    }
    if {[lsearch $global $net] >= 0 || $net eq "shield"} {
        set x1 0
        set x2 $width
    } elseif {[llength $xs] > 0} {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    } else {
        continue
    }

    # Draw a track that the dl and dlb lines cross across both
    lassign $band b1 b2
    if {$channel in {mux pmos gates nmos} && $y < $track(mux,dlb) && $net ni {dl dlb}
            && $x2 > $b1 && $x1 < $b2} {
        set x1 [expr {min($x1, $b1)}]
        set x2 [expr {max($x2, $b2)}]
    }
    set short [expr {0.4 - ($x2 - $x1) / 2.0}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short}]
        set x2 [expr {$x2 + $short}]
    }
    set half [expr {$net in {vdda vdd vss shield} ? 0.15 : 0.1}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Place the vcl capacitor over the columns with its bottom plate on vdda
puts "slice: placing the vcl capacitor"
place xdc cap_cmim {w 26 l 26 doports 0} 15.9 [expr {$top - 14.2}]
foreach y {-3 -12 -20} {
    via via4 29.2 [expr {$top + $y}]
}

# Bring the top plate out below the bottom plate and down to the vcl line
# The top plate reaches Metal5 only through TopVia1, so the via lands on an island clear of the
# bottom plate.
set plate [expr {$top - 27.8}]
rect m6 27.7 [expr {$plate - 3.0}] 29.7 [expr {$top - 20.0}]
rect m5 27.7 [expr {$plate - 3.0}] 29.7 [expr {$plate - 1.0}]
rect via5 28.39 [expr {$plate - 2.31}] 29.01 [expr {$plate - 1.69}]
via via4 28.7 [expr {$plate - 2.0}]

# Label a port on metal
proc pin {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

# Label the bitlines at the top, controls and supplies at the left, outputs at the bottom
for {set i 0} {$i < 4} {incr i} {
    pin bl$i m4 [expr {$column($i) + 1.875}] [expr {$top - 0.1}]
    pin blb$i m4 [expr {$column($i) + 5.625}] [expr {$top - 0.1}]
}
foreach {channel net} {
    top vdda holders pc precharge cs0 precharge cs1 precharge cs2 precharge cs3
    pmos vdd gates sae gates trim gates stby gates wake nmos vss
} {
    pin $net m3 0.1 $track($channel,$net)
}
foreach port {tc3 tc2 tc1 tc0} {
    pin $port m3 0.1 [expr {([lindex $saband($port) 0] + [lindex $saband($port) 1]) / 2.0}]
}
pin so m4 26.5 [expr {$bottom + 0.1}]
pin sob m4 3.5 [expr {$bottom + 0.1}]
foreach {channel net} {pmos sl mux dl mux dlb} {
    pin $net m3 [expr {[tcl::mathfunc::min {*}$span($channel,$net)] - 0.12}] $track($channel,$net)
}

# Write the cell
select top cell
puts "slice: [box values]"
save build/layout/slice
quit -noprompt
