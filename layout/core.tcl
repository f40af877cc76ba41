load core
box 0 0 0 0

# DEVICE SIZES
# w is the width of one finger (the schematic gives the total), nf the finger count. Each plong row
# holds two fingers of each of its three devices, load is half of one mirror device, deg holds the
# four triode halves between two dummies, r_null is drawn as two in series, and hold is the five
# bits' bit_b capacitors, a finger each, with every strip on vssa.
array set size {
    unit        {w 0.4  l 10  nf 1}
    bias        {w 3    l 2   nf 1}
    pbias_sink  {w 0.5  l 2   nf 1}
    cas_diode   {w 0.3  l 6   nf 1}
    deg_ref     {w 0.8  l 5   nf 1}
    in          {w 7    l 2   nf 4}
    deg         {w 2.8  l 1   nf 6}
    pair_cas    {w 5    l 0.5 nf 4}
    tail        {w 7.8  l 2   nf 2}
    sink        {w 5.5  l 2   nf 4}
    plong       {w 10   l 10  nf 6}
    load        {w 4.5  l 1   nf 1}
    out         {w 8    l 0.8 nf 2}
    clamp       {w 10   l 0.5 nf 1}
    bl_src      {w 0.3  l 4   nf 1}
    bl_sink     {w 0.3  l 2   nf 1}
    ref_cas     {w 0.9  l 1   nf 1}
    ref_sink    {w 0.9  l 2   nf 1}
    ref_p       {w 2    l 2   nf 2}
    inv_p       {w 1    l 0.5 nf 2}
    inv_n       {w 0.6  l 0.6 nf 2}
    sw          {w 0.6  l 0.6 nf 10}
    cas         {w 2    l 1   nf 1}
    bt_psrc     {w 1    l 2   nf 1}
    bt_cas      {w 0.4  l 1   nf 1}
    bt_diode    {w 0.5  l 4   nf 1}
    hold        {w 2    l 2   nf 5}
    r_link      {w 2    l 4}
    r_null      {w 1    l 18}
    c_comp      {w 29.4 l 29.4}
    c_vbt       {w 10   l 10}
}

# SPINES
# Metal4 columns that join a net's tracks across channels, or a rail to its supply
array set spine_x {
    g4 36  g3 37  g2 38  g1 39  g0 40  vbu 41  sump 42
    vssa 34.5  tdp 43  tdn 44  vbc 45  vbn 46  ibias 47  vbp 48  out 49  tail 50
    vgdeg 51  comp 52  inn 53  inp 54  s1 55  s2 56  d1 31.5  d2 32.5  vbl 59  vbt 76.5  vdda 78
}

# GEOMETRY HELPERS
proc q {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# cut of 0.2 um, with lo and hi the half widths of the metals below and above
array set vialayers {1 {via1 m1 m2} 2 {via2 m2 m3} 3 {via3 m3 m4} 4 {via4 m4 m5}}
proc via {n x y {lo 0.15} {hi 0.15}} {
    lassign $::vialayers($n) cut bottom top
    rect $bottom [expr {$x - $lo}] [expr {$y - 0.15}] [expr {$x + $lo}] [expr {$y + 0.15}]
    rect $top [expr {$x - $hi}] [expr {$y - 0.15}] [expr {$x + $hi}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICE PLACEMENT
# A generator cell has its lower left corner at the box. A MOS diffusion sits 0.37 um (NMOS) or
# 0.62 um (PMOS, n-well margin) inside the cell, and its contact strips step by l + 0.38.
proc mos {name type key x y args} {
    global dev size
    set p [dict merge $size($key) {guard 0 viagate 0} $args]
    box ${x}um ${y}um ${x}um ${y}um
    set cell [magic::gencell_create sg13_hv_$type sg13g2 $p]
    select cell $cell
    lassign [box values] x0 y0 x1 y1
    set m [expr {$type eq "pmos" ? 0.62 : 0.37}]
    set mx [expr {$type eq "pmos" ? 0.62 : 0}]
    set dev($name) [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 l [dict get $p l] \
        nf [dict get $p nf] bot [expr {$y0 + $m}] top [expr {$y1 - $m}] sx [expr {$x0 + $mx + 0.15}]]
    select clear
    return $x1
}

# rppd laid on its side, heads at the left and right ends
proc res {name key x y} {
    global dev size
    box ${x}um ${y}um ${x}um ${y}um
    set cell [magic::gencell_create rppd sg13g2 [dict merge $size($key) {guard 0 bar 0}]]
    select cell $cell
    rotate 90
    lassign [box values] x0 y0 x1 y1
    set dev($name) [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1]
    select clear
    return $x1
}

proc get {name key} { return [dict get $::dev($name) $key] }

# centre of contact strip k and of finger k
proc sx {name k} { return [expr {[get $name sx] + $k * ([get $name l] + 0.38)}] }
proc gx {name k} { return [expr {[sx $name $k] + ([get $name l] + 0.38) / 2.0}] }

# ROUTING
# Pins rise on Metal2 into the channel above their row, where each net gets a Metal3 track.
# Nets whose spans do not meet share a track.
proc pin {ch name k net} {
    global pins
    lappend pins($ch) [list $net [sx $name $k] [expr {[get $name bot] + 0.1}] sd]
}

proc gpin {ch name k net} {
    global pins
    lappend pins($ch) [list $net [gx $name $k] [expr {[get $name top] + 0.29}] g]
}

proc hpin {ch name end net} {
    global pins
    set x [expr {$end eq "l" ? [get $name x0] + 0.15 : [get $name x1] - 0.15}]
    set y [expr {([get $name y0] + [get $name y1]) / 2.0}]
    lappend pins($ch) [list $net $x $y sd]
}

proc channel {ch y {joins {}}} {
    global pins track span spine_x spines
    foreach p $pins($ch) {
        lassign $p net x
        lappend xs($net) $x
    }
    foreach net $joins {
        lappend xs($net) $spine_x($net)
        lappend spines($net) $ch
    }
    set order {}
    foreach net [array names xs] {
        lappend order [list $net [tcl::mathfunc::min {*}$xs($net)] [tcl::mathfunc::max {*}$xs($net)]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net left right
        set i 0
        while {$i < [llength $ends] && [lindex $ends $i] + 0.8 > $left} { incr i }
        if {$i == [llength $ends]} { lappend ends $right } else { lset ends $i $right }
        set track($ch,$net) [expr {$y + 0.45 + 0.6 * $i}]
        set span($ch,$net) $xs($net)
    }
    foreach p $pins($ch) {
        lassign $p net x y0 kind
        set y $track($ch,$net)
        if {$kind eq "g"} {
            rect m1 [expr {$x - 0.11}] [expr {$y0 - 0.15}] [expr {$x + 0.11}] [expr {$y0 + 0.15}]
            via 1 $x $y0 0.11 0.1
            set y0 [expr {$y0 - 0.15}]
        }
        rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y + 0.15}]
        via 2 $x $y 0.1 0.15
    }
    return [expr {$y + 0.6 * [llength $ends] + 0.3}]
}

# a fixed channel, one track per net in the order given
proc fixed_channel {ch y nets} {
    global track
    set i 0
    foreach net $nets {
        set track($ch,$net) [expr {$y + 0.45 + 0.6 * $i}]
        incr i
    }
    return [expr {$y + 0.6 * $i + 0.3}]
}

proc reach {ch net x} {
    global track span
    if {![info exists track($ch,$net)]} { error "no track $net in channel $ch" }
    lappend span($ch,$net) $x
    return $track($ch,$net)
}

proc fixed_pin {ch name k net} {
    set x [sx $name $k]
    set y [reach $ch $net $x]
    rect m2 [expr {$x - 0.1}] [expr {[get $name bot] + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via 2 $x $y 0.1 0.15
}

# a rail's Metal1 up to Metal4 at x, for the supply's spine
proc stack {net x y} {
    global stacks
    via 1 $x $y 0.15 0.15
    via 2 $x $y 0.15 0.15
    via 3 $x $y 0.15 0.15
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend stacks($net) $y
}

proc draw_spines {} {
    global spines spine_x track stacks
    foreach net [array names spine_x] {
        set x $spine_x($net)
        set ys {}
        if {[info exists spines($net)]} {
            foreach ch $spines($net) {
                lappend ys $track($ch,$net)
                via 3 $x $track($ch,$net) 0.15 0.15
            }
        }
        if {[info exists stacks($net)]} { lappend ys {*}$stacks($net) }
        if {[llength $ys] > 1} {
            rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        }
    }
}

proc draw_tracks {} {
    global track span
    foreach key [array names span] {
        set xs $span($key)
        set y $track($key)
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }
}

# strip k of a device straight onto the tap rail below it
proc tie {name k y} {
    set x [sx $name $k]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {[get $name top] - 0.1}]
    via 1 $x $y 0.15 0.15
}

# Metal1 from a gate contact down onto the strip to its right (r), its left (l) or both (b).
# A one-sided patch keeps 0.18 um from the gate contact on the far side of the strip.
proc gate_to_strip {name k side} {
    set x [sx $name $k]
    set t [get $name top]
    set x1 [expr {$side eq "r" ? $x + 0.02 : $x - 0.3}]
    set x2 [expr {$side eq "l" ? $x - 0.02 : $x + 0.3}]
    rect m1 $x1 [expr {$t - 0.2}] $x2 [expr {$t + 0.3}]
}

# Metal1 grown under the unused bottom gate contacts of short fingers, to the least area allowed
proc padfill {name} {
    for {set k 0} {$k < [get $name nf]} {incr k} {
        set x [gx $name $k]
        rect m1 [expr {$x - 0.18}] [expr {[get $name bot] - 0.45}] [expr {$x + 0.18}] [expr {[get $name bot] - 0.14}]
    }
}

# strip Metal1 of narrow fingers grown to the least area allowed
proc stripfill {name} {
    for {set k 0} {$k <= [get $name nf]} {incr k} {
        set x [sx $name $k]
        rect m1 [expr {$x - 0.21}] [expr {[get $name bot] + 0.04}] [expr {$x + 0.21}] [expr {[get $name top] - 0.04}]
    }
}

# Metal1 joining the top gate contacts of fingers k and k + 1 across strip k + 1
proc bridge {name k} {
    set t [get $name top]
    rect m1 [gx $name $k] [expr {$t + 0.14}] [gx $name [expr {$k + 1}]] [expr {$t + 0.3}]
}

# Metal1 over a whole dummy, down to the rail below
proc cover {name rail {inset 0.05}} {
    rect m1 [expr {[get $name x0] + $inset}] $rail [expr {[get $name x1] - $inset}] [expr {[get $name y1] - 0.1}]
}

# substrate tie rail with its Metal1, centred at y
proc ptap {x1 x2 y} {
    rect hvpsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect hvpsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# n-well tie rail, with the well around it
proc ntap {x1 x2 y} {
    rect nwell [expr {$x1 - 0.8}] [expr {$y - 0.8}] [expr {$x2 + 0.8}] [expr {$y + 0.8}]
    rect hvnsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect hvnsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc port_label {net ch} {
    global track span
    set x [tcl::mathfunc::min {*}$span($ch,$net)]
    set y $track($ch,$net)
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c m3
}

proc rail_label {net x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c m1
}

# UNIT ARRAY
# Seven rows of eight fingers: an end dummy, three drain-sharing pairs, an end dummy. Drains sit
# on strips 2, 4 and 6, so each pair belongs to one group. The middle row holds the two single
# units, sump's and group 0's, on either side of group 1, each beside a dummy tied to its drain.
# That row stops after strip 7, and its two left fingers are the dummies. Full dummy rows sit above
# and below. The groups' centroids meet at the middle of the array, except the reference diode's
# and those of the two single units, which sit mirrored about it.
set array_rows {
    {g4 vbu g4}
    {g4 g2 g4}
    {g3 vbu g3}
    {sump g1 g0}
    {g3 V g3}
    {g4 g2 g4}
    {g4 vbu g4}
}
set left 2.0
set right [expr {$left + 8 * 10.38 + 0.3}]
set rail0 0.3
ptap $left $right $rail0
stack vssa $spine_x(vssa) $rail0
mos adum0 nmos unit $left 0.9 nf 8 viasrc 0 viadrn 0
set y [expr {[get adum0 y1] + 0.5}]

set row 0
foreach slots $array_rows {
    set name arow$row
    set nf [expr {[lindex $slots 2] eq "g0" ? 7 : 8}]
    mos $name nmos unit $left $y nf $nf

    # strip Metal1 grown to the least area the rules allow
    for {set k 0} {$k <= $nf} {incr k} {
        set x [sx $name $k]
        rect m1 [expr {$x - 0.2}] [expr {[get $name bot] + 0.04}] [expr {$x + 0.2}] [expr {[get $name top] - 0.04}]
    }

    set drains {}
    foreach s $slots { if {$s ne "V" && [lsearch $drains $s] < 0} { lappend drains $s } }
    set top [fixed_channel a$row [expr {[get $name y1] + 0.1}] $drains]
    foreach k {2 4 6} s $slots {
        if {$s ne "V"} { fixed_pin a$row $name $k $s }
    }

    # gates: units joined across their strips, dummies tied to a strip beside them
    set gates {V vbu vbu vbu vbu vbu vbu V}
    if {[lindex $slots 1] eq "V"} { lset gates 3 V; lset gates 4 V }
    if {$nf == 7} { set gates {V V vbu vbu vbu vbu g0} }
    for {set k 1} {$k < $nf - 1} {incr k} {
        if {[lindex $gates $k] eq "vbu" && [lindex $gates [expr {$k + 1}]] eq "vbu"} { bridge $name $k }
    }
    gate_to_strip $name 0 r
    if {$nf == 8} {
        gate_to_strip $name 8 l
    } else {
        gate_to_strip $name 1 b
        gate_to_strip $name 2 l
        gate_to_strip $name 7 l
        fixed_pin a$row $name 7 g0
    }
    if {[lindex $slots 1] eq "V"} {
        gate_to_strip $name 3 r
        gate_to_strip $name 4 b
        gate_to_strip $name 5 l
        set x [sx $name 4]
        rect m2 [expr {$x - 0.1}] [expr {[get $name bot] + 0.1}] [expr {$x + 0.1}] [expr {[get $name top] + 0.6}]
    }
    set y [expr {$top + 0.4}]
    incr row
}
mos adum1 nmos unit $left $y nf 8 viasrc 0 viadrn 0
set rail1 [expr {[get adum1 y1] + 0.6}]
ptap $left $right $rail1
stack vssa $spine_x(vssa) $rail1
cover adum0 $rail0
rect m1 [expr {[get adum1 x0] + 0.05}] [expr {[get adum1 y0] + 0.1}] [expr {[get adum1 x1] - 0.05}] $rail1

# sources: Metal2 down each source column from rail to rail, broken at the middle row's strips
# that carry sump or group 0
foreach k {0 1 3 5 7 8} {
    set x [sx adum0 $k]
    if {$k in {0 1 7}} {
        rect m2 [expr {$x - 0.1}] [expr {$rail0 - 0.15}] [expr {$x + 0.1}] [expr {[get arow3 y0] - 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {[get arow4 y0] + 0.2}] [expr {$x + 0.1}] [expr {$rail1 + 0.15}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$rail0 - 0.15}] [expr {$x + 0.1}] [expr {$rail1 + 0.15}]
    }
    if {$k in {0 1}} {
        rect m2 [expr {$x - 0.2}] [get arow3 bot] [expr {$x + 0.2}] [get arow3 top]
    }
    via 1 $x $rail0 0.15 0.1
    via 1 $x $rail1 0.15 0.1
}

# unit gates: Metal2 down the centres of fingers 2 and 5, with a via onto every unit row's gate
# contact, since the dummy pair splits its row's gates in two
foreach f {2 5} {
    set vbu_x [gx arow0 $f]
    rect m2 [expr {$vbu_x - 0.1}] [expr {[get arow0 top] + 0.14}] [expr {$vbu_x + 0.1}] [expr {$track(a6,vbu) + 0.15}]
    for {set row 0} {$row < 7} {incr row} {
        set v [expr {[get arow$row top] + 0.29}]
        rect m1 [expr {$vbu_x - 0.11}] [expr {$v - 0.15}] [expr {$vbu_x + 0.11}] [expr {$v + 0.15}]
        via 1 $vbu_x $v 0.11 0.1
    }
    foreach row {0 2 6} {
        via 2 $vbu_x [reach a$row vbu $vbu_x] 0.1 0.15
    }
}
foreach {net chans} {g4 {a0 a1 a5 a6} g3 {a2 a4} g2 {a1 a5} g1 a3 g0 a3 sump a3 vbu a6} {
    foreach ch $chans {
        reach $ch $net $spine_x($net)
        lappend spines($net) $ch
    }
}

# DAC CONTROL ROW
# NMOS over a substrate rail, with the vclk inverters and the vdda sources in wells of their own
set y0 [expr {$rail1 + 0.9}]
set rail [expr {$rail1 + 0.3}]
set x [expr {$left + 0.3}]
set x [expr {[mos ref_sink nmos ref_sink $x $y0] + 0.6}]
set x [expr {[mos ref_cas nmos ref_cas $x $y0] + 0.6}]
set x [expr {[mos bt_diode nmos bt_diode $x $y0] + 0.6}]
set x [expr {[mos bt_cas nmos bt_cas $x $y0] + 0.6}]
set x [expr {[mos invn_a nmos inv_n $x $y0] + 0.6}]
set x [expr {[mos invn_b nmos inv_n $x $y0] + 0.6}]
set x [mos invn_c nmos inv_n $x $y0 nf 1]

set nrail [expr {$rail1 + 1.7}]
set y0p [expr {$nrail + 0.3}]
set x [expr {$x + 2.0}]
set vclk_start $x
set x [expr {[mos invp_a pmos inv_p $x $y0p] - 0.6}]
set x [expr {[mos invp_b pmos inv_p $x $y0p] - 0.6}]
set x [mos invp_c pmos inv_p $x $y0p nf 1]
ntap [expr {$vclk_start + 0.62}] [expr {$x - 0.62}] $nrail
set vclk_rail [list [expr {$vclk_start + 1.0}] $nrail]

set x [expr {$x + 2.0}]
set x [expr {[mos sw nmos sw $x $y0] + 0.6}]
set x [expr {[mos cas_p nmos cas $x $y0] + 0.6}]
# The hold device's 0.9 um gap keeps its strip ties on the rail clear of the vias of the array's
# source columns below.
set x [expr {[mos cas_n nmos cas $x $y0] + 0.9}]
set x [mos hold nmos hold $x $y0]
set x [expr {$x + 3.0}]
set vdda_start $x
set x [expr {[mos ref_p pmos ref_p $x $y0p conn_gates 1] - 0.6}]
set x [mos bt_psrc pmos bt_psrc $x $y0p]
ntap [expr {$vdda_start + 0.62}] [expr {max($x - 0.62, $spine_x(vdda) + 0.5)}] $nrail
set kvdda_rail $nrail

# sources onto the rails
foreach d {invn_a invn_b invn_c invp_a invp_b invp_c sw} { padfill $d }
foreach d {bt_cas bt_diode} { stripfill $d }
tie ref_sink 1 $rail1
tie bt_diode 1 $rail1
tie invn_a 1 $rail1
tie invn_b 1 $rail1
tie invn_c 1 $rail1
for {set k 0} {$k <= 5} {incr k} { tie hold $k $rail1 }
foreach d {invp_a invp_b invp_c} { tie $d 1 $nrail }
tie ref_p 1 $kvdda_rail
tie bt_psrc 1 $kvdda_rail

pin ck ref_sink 0 ref_mid
gpin ck ref_sink 0 vbn
pin ck ref_cas 0 ref_p
pin ck ref_cas 1 ref_mid
gpin ck ref_cas 0 vbc
foreach {d b0 b1 t0 t1} {invn_a bit_b4 bit_b3 trim4 trim3 invn_b bit_b2 bit_b1 trim2 trim1
                         invp_a bit_b4 bit_b3 trim4 trim3 invp_b bit_b2 bit_b1 trim2 trim1} {
    pin ck $d 0 $b0
    pin ck $d 2 $b1
    gpin ck $d 0 $t0
    gpin ck $d 1 $t1
}
foreach d {invn_c invp_c} {
    pin ck $d 0 bit_b0
    gpin ck $d 0 trim0
}
foreach k {0 1 2 3 4} net {bit_b4 bit_b3 bit_b2 bit_b1 bit_b0} {
    gpin ck hold $k $net
}
foreach k {0 1 2 3 4 5 6 7 8 9 10} net {sumn g4 sump g3 sumn g2 sump g1 sumn g0 sump} {
    pin ck sw $k $net
}
foreach k {0 1 2 3 4 5 6 7 8 9} net {trim4 bit_b4 bit_b3 trim3 trim2 bit_b2 bit_b1 trim1 trim0 bit_b0} {
    gpin ck sw $k $net
}
foreach {d source drain} {cas_p sump tdp cas_n sumn tdn} {
    pin ck $d 0 $source
    pin ck $d 1 $drain
    gpin ck $d 0 vbt
}
pin ck bt_cas 0 vbt
pin ck bt_cas 1 bt_mid
gpin ck bt_cas 0 vbt
pin ck bt_diode 0 bt_mid
gpin ck bt_diode 0 bt_mid
pin ck ref_p 0 ref_p
pin ck ref_p 2 vbu
gpin ck ref_p 0 ref_p
pin ck bt_psrc 0 vbt
gpin ck bt_psrc 0 ref_p

set top 0
foreach d {ref_sink ref_cas invn_a sw cas_p ref_p} {
    set top [expr {max($top, [get $d y1])}]
}
set ck_base [expr {$top + 0.3}]
set ck_top [channel ck $ck_base {g4 g3 g2 g1 g0 vbu sump tdp tdn vbc vbn vbt}]
stack vssa $spine_x(vssa) $rail1

# CASCODE BIAS CAPACITOR
# Right of the DAC row beside its channel and right of the vdda spine, clear of every track and of
# Cc, so nothing runs under either plate.
set x [expr {$spine_x(vdda) + 1.0}]
box ${x}um [q $ck_base]um ${x}um [q $ck_base]um
set cap [magic::gencell_create cap_cmim sg13g2 $size(c_vbt)]
select cell $cap
lassign [box values] bx0 by0 bx1 by1
select clear

# top plate (vbt) on TopMetal1 to a Metal5 island left of the plate, then down to its spine
set y [expr {($by0 + $by1) / 2.0}]
rect m6 [expr {$spine_x(vbt) - 1.0}] [expr {$y - 1.0}] [expr {$bx0 + 3.0}] [expr {$y + 1.0}]
rect m5 [expr {$spine_x(vbt) - 1.0}] [expr {$y - 1.0}] [expr {$spine_x(vbt) + 1.0}] [expr {$y + 1.0}]
rect via5 [expr {$spine_x(vbt) - 0.5}] [expr {$y - 0.5}] [expr {$spine_x(vbt) + 0.5}] [expr {$y + 0.5}]
via 4 $spine_x(vbt) $y 0.15 0.5
lappend stacks(vbt) $y

# bottom plate (vssa) on Metal5 down to the array's top rail
set x [expr {($bx0 + $bx1) / 2.0}]
rect m5 [expr {$x - 1.0}] [expr {$rail1 - 0.5}] [expr {$x + 1.0}] [expr {$by0 + 1.0}]
foreach n {1 2 3} { via $n $x $rail1 0.15 0.15 }
via 4 $x $rail1 0.15 0.5
foreach m {m2 m3 m4} { rect $m [expr {$x - 0.2}] [expr {$rail1 - 0.2}] [expr {$x + 0.2}] [expr {$rail1 + 0.2}] }

# INPUT PAIR, DEGENERATION AND RESISTORS
# The pair is a cross-quad: n1 and p1 in the lower row, p2 and n2 above, dummies at both ends.
# The triode halves follow in one device, n1 p1 p2 n2 between dummies tied to s1.
set qrail1 [expr {$ck_top + 0.4}]
set y0 [expr {$qrail1 + 0.6}]
set x $left
set x [expr {[mos qdum0 nmos in $x $y0 nf 1 viasrc 0 viadrn 0] + 0.6}]
set x [expr {[mos in_n1 nmos in $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos in_p1 nmos in $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos qdum1 nmos in $x $y0 nf 1 viasrc 0 viadrn 0] + 0.6}]
set x [mos deg nmos deg $x $y0]
ptap $left [expr {max($x, $spine_x(vssa)) + 0.5}] $qrail1
stack vssa $spine_x(vssa) $qrail1
cover qdum0 $qrail1
cover qdum1 $qrail1
set rx [expr {$x + 1.5}]
set rx [expr {[res r_null_a r_null $rx [expr {$y0 + 1.0}]] + 1.0}]
set rx [expr {[res r_null_b r_null $rx [expr {$y0 + 1.0}]] + 1.0}]
res r_link r_link $rx [expr {$y0 + 1.0}]

foreach {d drain source gate} {in_n1 d1 s1 inn in_p1 d2 s2 inp} {
    foreach k {0 2 4} { pin cq1 $d $k $drain }
    foreach k {1 3} { pin cq1 $d $k $source }
    gpin cq1 $d 1 $gate
}
foreach k {1 2 3 4 5} net {s1 tail s2 tail s1} { pin cq1 deg $k $net }
foreach k {1 2 3} { bridge deg $k }
gpin cq1 deg 2 vgdeg
gate_to_strip deg 0 r
gate_to_strip deg 1 l
gate_to_strip deg 5 r
gate_to_strip deg 6 l
hpin cq1 r_null_a l tdn
hpin cq1 r_null_a r null_mid
hpin cq1 r_null_b l null_mid
hpin cq1 r_null_b r comp
hpin cq1 r_link l ibias
hpin cq1 r_link r vbn
set cq1_top [channel cq1 [expr {[get in_n1 y1] + 0.3}] {d1 d2 tdn s1 s2 inn inp vgdeg tail comp ibias vbn}]

set qrail2 [expr {$cq1_top + 0.4}]
set y0 [expr {$qrail2 + 0.6}]
set x $left
set x [expr {[mos qdum2 nmos in $x $y0 nf 1 viasrc 0 viadrn 0] + 0.6}]
set x [expr {[mos in_p2 nmos in $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos in_n2 nmos in $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos qdum3 nmos in $x $y0 nf 1 viasrc 0 viadrn 0] + 0.8}]

# tail, pair cascodes and bias devices beside the upper row of the pair
set x [expr {[mos tail nmos tail $x $y0] + 0.6}]
set x [expr {[mos pcas_n nmos pair_cas $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos pcas_p nmos pair_cas $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos sink nmos sink $x $y0 conn_gates 1] + 0.6}]
set x [expr {[mos bias nmos bias $x $y0] + 0.6}]
set x [expr {[mos pbias_sink nmos pbias_sink $x $y0] + 0.6}]
set x [expr {[mos cas_diode nmos cas_diode $x $y0] + 0.6}]
set x [expr {[mos deg_ref nmos deg_ref $x $y0] + 0.6}]
set x [mos bl_sink nmos bl_sink $x $y0]
ptap $left [expr {$x + 0.5}] $qrail2
stripfill cas_diode
stripfill bl_sink
foreach {d k} {tail 1 sink 1 sink 3 bias 1 pbias_sink 1 cas_diode 1 bl_sink 1} { tie $d $k $qrail2 }
pin cq2 tail 0 tail
pin cq2 tail 2 tail
gpin cq2 tail 0 vbn
bridge tail 0
foreach {d source drain} {pcas_n d1 tdp pcas_p d2 tdn} {
    foreach k {0 2 4} { pin cq2 $d $k $source }
    foreach k {1 3} { pin cq2 $d $k $drain }
    gpin cq2 $d 1 vgdeg
}
pin cq2 bl_sink 0 vbl
gpin cq2 bl_sink 0 vbn
pin cq2 sink 0 out
pin cq2 sink 2 out
pin cq2 sink 4 out
gpin cq2 sink 1 vbn
pin cq2 bias 0 ibias
gpin cq2 bias 0 vbn
pin cq2 pbias_sink 0 vbp
gpin cq2 pbias_sink 0 vbn
pin cq2 cas_diode 0 vbc
gpin cq2 cas_diode 0 vbc
pin cq2 deg_ref 0 vgdeg
pin cq2 deg_ref 1 tail
gpin cq2 deg_ref 0 vgdeg
stack vssa $spine_x(vssa) $qrail2
cover qdum2 $qrail2
cover qdum3 $qrail2

foreach {d drain source gate} {in_p2 d2 s2 inp in_n2 d1 s1 inn} {
    foreach k {0 2 4} { pin cq2 $d $k $drain }
    foreach k {1 3} { pin cq2 $d $k $source }
    gpin cq2 $d 1 $gate
}
set top 0
foreach d {in_p2 tail sink} { set top [expr {max($top, [get $d y1])}] }
set cq2_top [channel cq2 [expr {$top + 0.3}] {tdp tdn s1 s2 d1 d2 inn inp vbn vbc tail vgdeg out ibias vbp vbl}]

# PMOS ROWS
# The bias sources sharing one gate (cas_src, pbias, deg_src) take half their fingers in each row,
# in opposite order. The mirror is ABBA between dummies.
set prail [expr {$cq2_top + 0.7}]
set y0 [expr {$prail + 0.3}]
set x $left
set x [expr {[mos plong_a pmos plong $x $y0 conn_gates 1] - 0.6}]
set x [expr {[mos mdum0 pmos load $x $y0 viasrc 0 viadrn 0] - 0.6}]
set x [expr {[mos load_d1 pmos load $x $y0] - 0.6}]
set x [expr {[mos load_1 pmos load $x $y0] - 0.6}]
set x [expr {[mos load_2 pmos load $x $y0] - 0.6}]
set x [expr {[mos load_d2 pmos load $x $y0] - 0.6}]
set x [mos mdum1 pmos load $x $y0 viasrc 0 viadrn 0]
ntap [expr {$left + 0.62}] [expr {max($x - 0.62, $spine_x(vdda) + 0.5)}] $prail
stack vdda $spine_x(vdda) $prail
cover mdum0 $prail 0.6
cover mdum1 $prail 0.6
foreach k {0 2 4 6} { tie plong_a $k $prail }
pin cpa plong_a 1 vbc
pin cpa plong_a 3 vbp
pin cpa plong_a 5 vgdeg
gpin cpa plong_a 0 vbp
foreach {d drain} {load_d1 tdp load_1 tdn load_2 tdn load_d2 tdp} {
    tie $d 0 $prail
    pin cpa $d 1 $drain
    gpin cpa $d 0 tdp
}
set cpa_top [channel cpa [expr {[get plong_a y1] + 0.3}] {vbc vbp vgdeg tdp tdn}]

set prail_b [expr {$cpa_top + 0.7}]
set y0 [expr {$prail_b + 0.3}]
set x $left
set x [expr {[mos plong_b pmos plong $x $y0 conn_gates 1] - 0.6}]
set x [expr {[mos out pmos out $x $y0 conn_gates 1] - 0.6}]
set x [expr {[mos clamp pmos clamp $x $y0] - 0.6}]
set x [mos bl_src pmos bl_src $x $y0]
ntap [expr {$left + 0.62}] [expr {max($x - 0.62, $spine_x(vdda) + 0.5)}] $prail_b
stack vdda $spine_x(vdda) $prail_b
foreach k {0 2 4 6} { tie plong_b $k $prail_b }
pin cpb plong_b 1 vgdeg
pin cpb plong_b 3 vbp
pin cpb plong_b 5 vbc
gpin cpb plong_b 0 vbp
pin cpb out 0 out
pin cpb out 2 out
tie out 1 $prail_b
gpin cpb out 0 tdn
padfill clamp
pin cpb clamp 0 tdn
pin cpb clamp 1 vssa
gpin cpb clamp 0 vbl
stripfill bl_src
pin cpb bl_src 0 vbl
tie bl_src 1 $prail_b
gpin cpb bl_src 0 vbl
set cp_top [channel cpb [expr {[get plong_b y1] + 0.3}] {vbc vbp vgdeg tdn out vssa vbl}]

# COMPENSATION CAPACITOR
# It sits above the top PMOS row at the left, clear of every channel, and the spines stay right of
# it, so that nothing runs under the bottom plate.
box ${left}um [q [expr {$cp_top + 0.6}]]um ${left}um [q [expr {$cp_top + 0.6}]]um
set cap [magic::gencell_create cap_cmim sg13g2 $size(c_comp)]
select cell $cap
lassign [box values] cx0 cy0 cx1 cy1
select clear

# bottom plate (out) on Metal5 out to its spine
set y [expr {$cy0 + 8.0}]
rect m5 $cx1 [expr {$y - 1.0}] [expr {$spine_x(out) + 0.5}] [expr {$y + 1.0}]
via 4 $spine_x(out) $y 0.15 0.5
lappend stacks(out) $y

# top plate (comp) on TopMetal1 to a Metal5 island beside the plate, then down to its spine
set y [expr {$cy1 - 5.0}]
rect m6 [expr {$cx1 - 3.0}] [expr {$y - 1.0}] [expr {$spine_x(comp) + 1.0}] [expr {$y + 1.0}]
rect m5 [expr {$spine_x(comp) - 1.0}] [expr {$y - 1.0}] [expr {$spine_x(comp) + 1.0}] [expr {$y + 1.0}]
rect via5 [expr {$spine_x(comp) - 0.5}] [expr {$y - 0.5}] [expr {$spine_x(comp) + 0.5}] [expr {$y + 0.5}]
via 4 $spine_x(comp) $y 0.15 0.5
lappend stacks(comp) $y

# SUPPLIES AND PORTS
stack vdda $spine_x(vdda) $kvdda_rail
draw_spines
draw_tracks
foreach {net ch} {inp cq1 inn cq1 out cpb trim4 ck trim3 ck trim2 ck trim1 ck trim0 ck ibias cq2 vbn ck vbc ck} {
    port_label $net $ch
}
rail_label vclk {*}$vclk_rail
rail_label vdda [expr {$left + 1.0}] $prail
rail_label vssa [expr {$left + 1.0}] $rail0

save core
gds write core_raw.gds
quit -noprompt
