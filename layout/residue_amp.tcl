# ----------------------------------------------------------------------------
# residue_amp.tcl : residue amplifier core from the kit's generators
# ----------------------------------------------------------------------------

# Run from the project root by make layout, which writes
# build/layout/residue_amp.gds and nothing else.

# ----------------------------------------------------------------------------
# Sizes, as in spice/residue_amp.spice
# ----------------------------------------------------------------------------

set pair_dev    nfet_01v8   ;# Xin_p, Xin_n
set pair_w      32
set pair_l      1.9
set load_dev    pfet_01v8   ;# Xload_p, Xload_n, Xload_diode
set load_w      3
set load_l      6
set out_w       2           ;# Xout_p, Xout_n, each finger (m fingers)
set out_l       1
set out_m       3
set mirror_w    1           ;# every nfet mirror unit
set mirror_l    4
set cu          3.8         ;# Cf, sense capacitor
set cr          2.6         ;# CMFB refresh capacitor
set cc          16.5        ;# Miller capacitor
set rz_l        42          ;# nulling resistor, res_high_po 0.35 um

# The input pair is drawn as blocks of A A B B B B A A, four fingers a side
# each, so its centroid is common whatever the number of blocks. Fingers
# stay at most 8 um wide, which the rows are spaced for. One block of 8 um
# fingers took 2.7 fF off sump against two blocks of 4 um, in gate contacts
# and track (scratch extraction).
set pair_fw_max 8.0
set pair_blocks [expr {max(1, int(ceil($pair_w / (4*$pair_fw_max))))}]
set pair_fw     [expr {$pair_w / (4.0 * $pair_blocks)}]

if {$out_m != 3} {
    error "output stage pattern P N N P P N is drawn for m = 3, not $out_m"
}

set out_gds build/layout/residue_amp.gds

# ----------------------------------------------------------------------------
# Drawing helpers (microns)
# ----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m1 runs vertical and m2 horizontal at via1, so each metal gets its
# end enclosure along its own direction
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    square m3 $x $y 0.25
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.21
}

proc mcon {x y} {
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------

# The generator draws each device in a cell of its own. The cell is
# measured and then placed, because the generator rounds the device's
# offset from the cell origin.
proc generate {device params} {
    set key "$device $params"
    if {![info exists ::generated($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$device generated {*}$params
        set ::generated($key) [instance list celldef generated]
    }
    return $::generated($key)
}

proc measure {cell layer} {
    pushstack $cell
    select top cell
    select area $layer
    set bbox [select bbox]
    select clear
    popstack
    return $bbox
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    if {[instance list celldef generated] ne ""} {
        select cell generated
        delete
    }
}

# Transistor strip, placed by the lower left corner of its diffusion.
# Gate contacts are on one side only (top or bottom).
proc mos {name device xleft ybot w l nf side} {
    set pmos [string match *pfet* $device]
    set diff [expr {$pmos ? "pdiff" : "ndiff"}]
    set gate_to_pad [expr {$pmos ? 0.32 : 0.275}]
    set sides [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [generate $device [list w $w l $l nf $nf guard 0 {*}$sides]]
    lassign [measure $cell $diff] dx1 dy1 dx2 dy2
    place $cell $name [expr {$xleft - $dx1}] [expr {$ybot - $dy1}]
    set ytop [expr {$ybot + $dy2 - $dy1}]
    set ypad [expr {$side eq "top" ? $ytop + $gate_to_pad : $ybot - $gate_to_pad}]
    return [dict create xleft $xleft pitch [expr {$l + 0.29}] nf $nf \
        ybot $ybot ytop $ytop ypad $ypad side $side xright [expr {$xleft + $dx2 - $dx1}]]
}

proc gate_x {m i} {
    expr {[dict get $m xleft] + 0.145 + (0.5 + $i)*[dict get $m pitch]}
}

proc contact_x {m j} {
    expr {[dict get $m xleft] + 0.145 + $j*[dict get $m pitch]}
}

# MIM capacitor placed by the centre of its top plate; coverage is the
# share of the plate that its m4 contact covers
proc mim {name side cx cy {coverage 100}} {
    set cell [generate cap_mim_m3_1 [list w $side l $side ccov $coverage]]
    lassign [measure $cell mimcap] x1 y1 x2 y2
    place $cell $name [expr {$cx - ($x1 + $x2)/2}] [expr {$cy - ($y1 + $y2)/2}]
}

# ----------------------------------------------------------------------------
# Channels: one m2 track per net, filled in from the vias put on it
# ----------------------------------------------------------------------------

proc channel {name tracks} {
    foreach {net y} $tracks {
        set ::track($name,$net) $y
    }
}

proc stack {name y0 nets} {
    set tracks {}
    foreach net $nets {
        lappend tracks $net [expr {$y0 + [llength $tracks]/2*$::pitch}]
    }
    channel $name $tracks
}

proc track_y {channel net} {
    if {![info exists ::track($channel,$net)]} {
        error "channel $channel has no track for $net"
    }
    return $::track($channel,$net)
}

proc reach {channel net x} {
    lappend ::reach($channel,$net) $x
}

# m1 from a device terminal at (x, yfrom) to the net's track
proc drop {channel net x yfrom {width 0.23}} {
    set y [track_y $channel $net]
    vwire m1 $x $yfrom $y $width
    via1 $x $y
    reach $channel $net $x
}

# m3 trunk joining the net's tracks in several channels, and reaching
# up or down to any further ends
proc trunk {net x channels {ends {}}} {
    set ys $ends
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    vwire m3 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.4
}

proc draw_tracks {} {
    foreach key [array names ::reach] {
        lassign [split $key ,] channel net
        set xs [lsort -real $::reach($key)]
        hwire m2 $::track($key) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
    }
}

# Bridge the gate pads of fingers first..last of a strip
proc bridge {m first last} {
    set y [dict get $m ypad]
    rect m1 [gate_x $m $first] [expr {$y - 0.115}] [gate_x $m $last] [expr {$y + 0.115}]
}

# Dummy finger i: its gate pad joins contact j, so gate, drain and source
# are one net and LVS drops it
proc tie_dummy {m i j} {
    set xg [gate_x $m $i]
    set xc [contact_x $m $j]
    if {[dict get $m side] eq "top"} {
        set y1 [expr {[dict get $m ytop] - 0.2}]
        set y2 [expr {[dict get $m ypad] + 0.115}]
    } else {
        set y1 [expr {[dict get $m ypad] - 0.115}]
        set y2 [expr {[dict get $m ybot] + 0.2}]
    }
    if {$xg > $xc} {
        rect m1 [expr {$xc - 0.115}] $y1 [expr {$xc + 0.415}] $y2
    } else {
        rect m1 [expr {$xc - 0.415}] $y1 [expr {$xc + 0.115}] $y2
    }
}

# Gate pad of finger i to a track
proc gate_to {m i channel net} {
    set x [gate_x $m $i]
    if {[dict get $m side] eq "top"} {
        drop $channel $net $x [expr {[dict get $m ypad] - 0.1}]
    } else {
        drop $channel $net $x [expr {[dict get $m ypad] + 0.1}]
    }
}

# Contact j of a strip to a track, leaving from the side away from the gates
proc sd_to {m j channel net} {
    set x [contact_x $m $j]
    if {[dict get $m side] eq "top"} {
        drop $channel $net $x [expr {[dict get $m ybot] + 0.1}]
    } else {
        drop $channel $net $x [expr {[dict get $m ytop] - 0.1}]
    }
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

load residue_amp
units microns
snap internal

set width       180.0
set mirror_x    90.0    ;# centre of the mirror row
set sw_pitch    3.0     ;# switch columns
set pitch       0.6     ;# m2 tracks

# Rows from the bottom: mirror row, c1, input row, c2, pfet row, c3, then
# the capacitors. The pair's fingers and the switch nfets end at sw_top.
set row_m       5.4     ;# diffusion bottoms
set row_n       14.0
set sw_top      [expr {$row_n + $pair_fw_max}]
set c2_y0       [expr {$sw_top + 2.0}]
set row_p       [expr {$c2_y0 + 11.2}]
set c3_y0       [expr {$row_p + 4.0}]

# Input row from the left: the sump switches, the input pair, the sumn
# switches. Each switch set stands beside its summing node's trunk. The
# pfet row holds a load dummy, the loads, a load dummy, the sumn switch
# pfets, the diode strip and the output stage. The CMFB columns follow
# 6.5 um after it, between the nulling resistors' drops, and the n-well ends
# between them and the nfet-only switches.
proc strip_span {nf l} { expr {$nf*($l + 0.29) + 0.29} }
set sump_sw_x   16.0
set pair_x0     24.5
set pfet_x0     25.0
set sumn_sw_x   [expr {$pfet_x0 + 2*($load_l + 0.58) + [strip_span 4 $load_l] + 2.7}]
set diode_x     [expr {$sumn_sw_x + 2*$sw_pitch + 1.5}]
set pfet_end    [expr {$diode_x + [strip_span 4 $load_l] + 1.0 + [strip_span 8 $out_l]}]
set cmfb_x      [expr {ceil($pfet_end) + 6.5}]
set nwell_right [expr {$cmfb_x + 4*$sw_pitch + 0.5}]

# m3 trunks from c1 up, right of the input pair. xload stands between the
# stage-1 outputs, and all three keep 2.6 um from the outn trunk of the Cf
# array, where xload beside it picked up outn.
set v1p_x       51.2
set xload_x     52.4
set v1n_x       53.6

# Each differential pair of nets is kept apart by other tracks, so that
# the wiring adds little capacitance between the two sides.

# Channel below the mirror row. Each output lies between tail and a vss
# track at the same spacing, and xload sits above them all, where only its
# own drops reach it. With outn beside xload and outp beside tail the
# extracted core held 15.0 fF from xload to outn against 1.4 fF to outp and
# 10.2 fF from tail to outp against 0.5 fF to outn (signoff extract). The
# vss track is 0.8 um wide, so outn stands 0.85 um above it.
channel c0 {vss 1.0 outn 1.85 tail 2.45 outp 3.05 xload 4.25}
set c0_shield 3.65

# Between the mirror row and the input row. The stage-1 outputs, here and
# in c3, have quiet neighbours and no clock beside them. v1n lies between
# ibias and tail, and v1p between tail and a vss shield in the next slot.
stack c1 7.6 {phib phia pre rsti ampi ctrl ibias v1n tail v1p}
set c1_shield [expr {7.6 + 10*$pitch}]

# Between the input row and the pfet row. The summing nodes sit low, and
# their neighbours are tracks that end before the summing nodes begin
# (crop to ctrl serve only the CMFB columns) or inn. vcm beside sumn would
# add 4.2 fF to it (scratch extraction). inp and inn join the summing nodes
# while S1 is closed, so they are kept away from the outputs: inn beside
# outn raised the inter-stage gain error from 0.25 % to 0.99 % (residue,
# tt, extracted). The two nets of each Cf reset switch lie far apart, which
# keeps their drops short side by side. The loads' nets are on top, because
# the loads' drops come down over the pair.
# The empty slot below v1p, and the one above v1n in c3, give each
# stage-1 output the same neighbours.
stack c2 $c2_y0 {sump crop inn sumn ctrl crcp ibias inp outn crcn vcm cron outp
                 - v1p vdd v1n}

# Above the pfet row
stack c3 $c3_y0 {v1p vdd v1n - xload ampb rstib preb phiab phibb}

# ----------------------------------------------------------------------------
# Guard rings and supplies
# ----------------------------------------------------------------------------

# p-tap ring around the mirror and input rows
set ring_top [expr {$c2_y0 - 0.8}]
box [um 2.5] [um 4.6] [um 177.5] [um $ring_top]
units internal
sky130::subconn_guard_draw
units microns
set vss_y [track_y c0 vss]
foreach x {2.5 177.5} {
    vwire m1 $x $vss_y [expr {$ring_top - 0.4}] 0.29
    for {set y 5.0} {$y < $ring_top - 0.6} {set y [expr {$y + 1.0}]} { mcon $x $y }
    via1 $x $vss_y
}
hwire m2 $vss_y 0.3 179.7 0.8

# vss shield above outp, joined to the ring at both ends
foreach x {2.5 177.5} {
    via1 $x $c0_shield
}
hwire m2 $c0_shield 2.3 177.7

# n-tap ring and n-well around the pfet row
box [um 2.5] [um [expr {$row_p - 0.8}]] [um $nwell_right] [um [expr {$row_p + 3.2}]]
units internal
sky130::nwell_draw
units microns
set vdd_low [track_y c2 vdd]
set vdd_high [track_y c3 vdd]
foreach x [list 2.5 $nwell_right] {
    vwire m1 $x $vdd_low $vdd_high 0.29
    for {set y [expr {$row_p - 0.2}]} {$y < $row_p + 2.8} {set y [expr {$y + 1.0}]} { mcon $x $y }
    via1 $x $vdd_low
    via1 $x $vdd_high
    reach c2 vdd $x
    reach c3 vdd $x
}

# ----------------------------------------------------------------------------
# Mirror row: every nfet mirror unit in one strip
# ----------------------------------------------------------------------------

# Units pair up around a shared drain. The order of the pairs is symmetric
# about the bias diode at the centre, so each group has its centroid there:
# X load_fix, P sink_p, N sink_n, T tail, B bias, C load_fix with load_cmfb
# (cmfb unit outermost). A shorted dummy closes each end.
set mirror_pairs {X P N T P N T P N B N P T N P T N P C}
set mirror_nf [expr {2*[llength $mirror_pairs] + 2}]
set mirror_count [dict create X 0 P 0 N 0 T 0 B 0 C 0]
foreach pair $mirror_pairs {
    dict incr mirror_count $pair 2
}
foreach {group units} {P 12 N 12 T 8 B 2 X 2 C 2} {
    if {[dict get $mirror_count $group] != $units} {
        error "mirror group $group has [dict get $mirror_count $group] units, not $units"
    }
}

set mirror_span [expr {($mirror_nf - 1)*($mirror_l + 0.29) + $mirror_l + 0.58}]
set mm [mos xmirror nfet_01v8 [expr {$mirror_x - $mirror_span/2}] $row_m \
        $mirror_w $mirror_l $mirror_nf top]

# dummies and sources
tie_dummy $mm 0 0
tie_dummy $mm [expr {$mirror_nf - 1}] $mirror_nf
foreach j [list 0 $mirror_nf] {
    sd_to $mm $j c0 vss
}
for {set j 1} {$j < $mirror_nf} {incr j 2} {
    sd_to $mm $j c0 vss
}

# drains
set drain_net {X xload P outp N outn T tail C xload}
for {set k 0} {$k < [llength $mirror_pairs]} {incr k} {
    set pair [lindex $mirror_pairs $k]
    set j [expr {2*$k + 2}]
    if {$pair eq "B"} {
        # bias diode: drain straight up into the gate strip
        set x [contact_x $mm $j]
        rect m1 [expr {$x - 0.115}] [expr {[dict get $mm ytop] - 0.1}] \
                [expr {$x + 0.115}] [expr {[dict get $mm ypad]}]
    } else {
        sd_to $mm $j c0 [dict get $drain_net $pair]
    }
}

# gates: one ibias strip, the cmfb unit on ctrl
set cmfb_finger [expr {$mirror_nf - 2}]
bridge $mm 1 [expr {$cmfb_finger - 1}]
drop c1 ibias 57.2 [expr {[dict get $mm ypad]}]
gate_to $mm $cmfb_finger c1 ctrl

# ----------------------------------------------------------------------------
# Input row
# ----------------------------------------------------------------------------

# S1, precharge and Cf reset of each side
# name, nfet size, left net, right net, nfet gate, pfet gate, pfet size
set columns_sump {
    s1_p   {1 0.15}    inp  sump ampi ampb  {2 0.35}
    pre_sp {0.42 0.15} vcm  sump pre  preb  {0.84 0.35}
    cfr_p  {0.42 0.15} outn sump rsti rstib {0.84 0.35}
}
set columns_sumn {
    s1_n   {1 0.15}    sumn inn  ampi ampb  {2 0.35}
    pre_sn {0.42 0.15} sumn vcm  pre  preb  {0.84 0.35}
    cfr_n  {0.42 0.15} sumn outp rsti rstib {0.84 0.35}
}

# CMFB transmission gates
set columns_b {
    cra_op {0.42 0.15} outp crop phia phiab {0.84 0.35}
    crb_op {0.42 0.15} crop vcm  phib phibb {0.84 0.35}
    crb_on {0.42 0.15} vcm  cron phib phibb {0.84 0.35}
    cra_on {0.42 0.15} cron outn phia phiab {0.84 0.35}
}

# The nfets stand at the top of the input row, so that their drops to c2
# are short. Against nfets at row_n this took 3.2 fF off each summing node
# (scratch extraction).
proc tgate_columns {columns x0} {
    set x $x0
    foreach {name nsize left right ngate pgate psize} $columns {
        lassign $nsize w l
        set n [mos x${name}_n nfet_01v8_lvt [expr {$x - $l/2 - 0.29}] [expr {$::sw_top - $w}] \
               $w $l 1 bottom]
        gate_to $n 0 c1 $ngate
        sd_to $n 0 c2 $left
        sd_to $n 1 c2 $right
        lassign $psize w l
        set p [mos x${name}_p pfet_01v8_lvt [expr {$x - $l/2 - 0.29}] $::row_p $w $l 1 top]
        gate_to $p 0 c3 $pgate
        sd_to $p 0 c2 $left
        sd_to $p 1 c2 $right
        set x [expr {$x + $::sw_pitch}]
    }
}

tgate_columns $columns_sump $sump_sw_x
tgate_columns $columns_sumn $sumn_sw_x
tgate_columns $columns_b $cmfb_x

# CMFB nfet-only switches, right of the pfet row, so that no pfet drop
# comes down over their rising drops
set x [expr {$nwell_right + 1.0}]
foreach {name left right gate} {
    cra_cp crcp ctrl  phia
    crb_cp crcp ibias phib
    crb_cn ibias crcn phib
    cra_cn ctrl crcn  phia
} {
    set n [mos x$name nfet_01v8 [expr {$x - 0.365}] [expr {$sw_top - 0.42}] 0.42 0.15 1 bottom]
    gate_to $n 0 c1 $gate
    sd_to $n 0 c2 $left
    sd_to $n 1 c2 $right
    set x [expr {$x + $sw_pitch}]
}

# input pair: shorted dummy, blocks of A A B B B B A A, shorted dummy.
# A is Xin_n and B is Xin_p, so sump reaches its single inner group with
# one drop and the shorter track.
set pair_a  {sumn v1n}
set pair_b  {sump v1p}
set pair_nf [expr {8*$pair_blocks + 2}]
set pair_span [expr {($pair_nf - 1)*($pair_l + 0.29) + $pair_l + 0.58}]
# The pair grows to the right, under the pfet row, whose drops all end
# above the summing-node tracks. It must stay clear of the sumn switches
# and of the trunks from c1.
if {$pair_x0 + $pair_span > min($sumn_sw_x, $v1p_x) - 1.5} {
    error "input pair of $pair_span um no longer fits between the switch columns"
}
set mp [mos xpair $pair_dev $pair_x0 $row_n $pair_fw $pair_l $pair_nf top]
tie_dummy $mp 0 0
tie_dummy $mp [expr {$pair_nf - 1}] $pair_nf
sd_to $mp 0 c1 tail
sd_to $mp $pair_nf c1 tail
set drain_a [lindex $pair_a 1]
set drain_b [lindex $pair_b 1]
for {set block 0} {$block < $pair_blocks} {incr block} {
    set j [expr {8*$block + 1}]
    foreach {offset net} [list 0 tail 1 $drain_a 2 tail 3 $drain_b 4 tail 5 $drain_b 6 tail 7 $drain_a] {
        sd_to $mp [expr {$j + $offset}] c1 $net
    }
}
sd_to $mp [expr {$pair_nf - 1}] c1 tail

# gate groups
set gate_a [lindex $pair_a 0]
set gate_b [lindex $pair_b 0]
bridge $mp 1 2
gate_to $mp 1 c2 $gate_a
for {set block 0} {$block < $pair_blocks} {incr block} {
    set f [expr {8*$block + 3}]
    bridge $mp $f [expr {$f + 3}]
    gate_to $mp [expr {$f + 1}] c2 $gate_b
    set last [expr {$block == $pair_blocks - 1 ? $f + 5 : $f + 7}]
    bridge $mp [expr {$f + 4}] $last
    gate_to $mp [expr {$f + 5}] c2 $gate_a
}

# ----------------------------------------------------------------------------
# pfet row: stage-1 loads, diode, output stage
# ----------------------------------------------------------------------------

set load_fw [expr {$load_w / 2.0}]
set load_span [expr {$load_l + 0.58}]
set x $pfet_x0

# separate shorted dummy, loads A B B A, separate shorted dummy
proc pdummy {name x w l} {
    set d [mos $name $::load_dev $x $::row_p $w $l 1 top]
    gate_to $d 0 c3 vdd
    sd_to $d 0 c2 vdd
    sd_to $d 1 c2 vdd
    return [dict get $d xright]
}
set x [expr {[pdummy xload_dummy_l $x $load_fw $load_l] + 0.6}]
set ml [mos xloads $load_dev $x $row_p $load_fw $load_l 4 top]
foreach {j net} {0 v1p 1 vdd 2 v1n 3 vdd 4 v1p} {
    sd_to $ml $j c2 $net
}
bridge $ml 0 3
gate_to $ml 1 c3 xload
set x [expr {[dict get $ml xright] + 0.6}]
set x [pdummy xload_dummy_r $x $load_fw $load_l]
if {$x > $sumn_sw_x - 1.5} {
    error "loads end at $x, over the sumn switch pfets"
}

# diode: dummy C C dummy, drain up into its gate strip
set md [mos xdiode $load_dev $diode_x $row_p $load_fw $load_l 4 top]
tie_dummy $md 0 0
tie_dummy $md 3 4
foreach j {0 1 3 4} {
    sd_to $md $j c2 vdd
}
bridge $md 1 2
set xd [contact_x $md 2]
rect m1 [expr {$xd - 0.115}] [expr {[dict get $md ytop] - 0.1}] \
        [expr {$xd + 0.115}] [dict get $md ypad]
gate_to $md 1 c3 xload
set x [expr {[dict get $md xright] + 1.0}]

# output stage: dummy P N N P P N dummy
set mo [mos xout pfet_01v8_lvt $x $row_p $out_w $out_l 8 top]
tie_dummy $mo 0 0
tie_dummy $mo 7 8
foreach {j net} {0 outp 1 outp 2 vdd 3 outn 4 vdd 5 outp 6 vdd 7 outn 8 outn} {
    sd_to $mo $j c2 $net
}
gate_to $mo 1 c3 v1p
bridge $mo 2 3
gate_to $mo 2 c3 v1n
bridge $mo 4 5
gate_to $mo 4 c3 v1p
gate_to $mo 6 c3 v1n
if {abs([dict get $mo xright] - $pfet_end) > 0.01} {
    error "pfet row ends at [dict get $mo xright], not at the planned $pfet_end"
}

# ----------------------------------------------------------------------------
# Cf array: 4 x 4 common centroid inside a ring of dummies
# ----------------------------------------------------------------------------

# Unit plates, about the top-plate centre (cx, cy): bottom m3 reaches
# 2.1 left and 3.56 right (contact strip), top m4 1.705 each way. Magic
# keeps m3 that is not a bottom plate 1.34 um from every MIM edge (capm.11),
# which sets the column pitch.
set cf_x0    29.0       ;# top-plate centre of the lower left dummy
# The array stands 13.4 um above the pfet row, so that the ten c3 tracks
# keep clear of the outn collector below it
set cf_y0    [expr {$row_p + 13.4}]
set cf_px    7.7
set cf_py    5.6
# The Cf units contact their top plates over 20 % of the width. The m4
# then stays clear of the bottom plate's rim, which takes the top-to-bottom
# fringe that extraction adds to a unit from 1.59 fF to 0.73 fF (scratch
# extraction of one unit).
set cf_coverage 20
set cf_pattern {
    {P N N P}
    {N P P N}
    {N P P N}
    {P N N P}
}

proc cf_x {i} { expr {$::cf_x0 + $i*$::cf_px} }
proc cf_y {j} { expr {$::cf_y0 + $j*$::cf_py} }
proc cf_vchannel {k} { expr {[cf_x $k] + 3.56 + 0.6} }    ;# m3, right of column k
proc cf_hchannel {k} { expr {[cf_y $k] + 2.1 + 0.7} }     ;# m4, above row k

for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set cx [cf_x $i]
        set cy [cf_y $j]
        if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
            mim xcf_dummy_${i}_${j} $cu $cx $cy $cf_coverage
            # top plate to its own bottom-plate strip
            rect m4 $cx [expr {$cy - 0.4}] [expr {$cx + 3.3}] [expr {$cy + 0.4}]
            if {$j == 0} { vwire m4 $cx [expr {$cy - 2.8}] $cy 0.8 }
            if {$j == 5} { vwire m4 $cx $cy [expr {$cy + 2.8}] 0.8 }
            if {$i == 0} { hwire m3 $cy [expr {$cx - 3.74}] $cx 0.8 }
            if {$i == 5} { hwire m3 $cy $cx [expr {$cx + 4.36}] 0.8 }
            continue
        }
        set r [expr {$j - 1}]
        set c [expr {$i - 1}]
        set side [lindex $cf_pattern $r $c]
        mim xcf_${side}_${r}_${c} $cu $cx $cy $cf_coverage
        # top plate: P to the even m4 channels (sump), N to the odd (sumn)
        set up [expr {($side eq "P") == ($r % 2 == 1)}]
        set k [expr {$up ? $j : $j - 1}]
        vwire m4 $cx $cy [cf_hchannel $k] 0.5
        lappend cf_stubs($k) $cx
        # bottom plate: P (outn) to the even m3 channels, N (outp) to the odd
        set right [expr {($side eq "P") == ($c % 2 == 1)}]
        set k [expr {$right ? $i : $i - 1}]
        hwire m3 $cy $cx [cf_vchannel $k] 0.5
        lappend cf_arms($k) $cy
    }
}

# dummy ring: m4 above and below, m3 left and right, joined at the corners
hwire m4 [expr {[cf_y 0] - 2.8}] [expr {[cf_x 0] - 0.4}] [expr {[cf_x 5] + 0.4}] 0.8
hwire m4 [expr {[cf_y 5] + 2.8}] [expr {[cf_x 0] - 0.4}] [expr {[cf_x 5] + 0.4}] 0.8
set cf_left  [expr {[cf_x 0] - 3.74}]
set cf_right [expr {[cf_x 5] + 4.36}]
vwire m3 $cf_left  [expr {[cf_y 0] - 0.4}] [expr {[cf_y 5] + 0.4}] 0.8
vwire m3 $cf_right [expr {[cf_y 0] - 0.4}] [expr {[cf_y 5] + 0.4}] 0.8

# m4 channels: sump (even) out to the left, sumn (odd) out to the right,
# each only as far as its last unit. The collectors keep 2.5 um from the
# ring's m3 sides, which took 0.7 fF off sump and 0.4 fF off sumn against
# 1 um (scratch extraction).
set sump_x [expr {$cf_left - 2.5}]
set sumn_x [expr {$cf_right + 2.5}]
for {set k 0} {$k <= 4} {incr k} {
    set y [cf_hchannel $k]
    set xs [lsort -real $cf_stubs($k)]
    if {$k % 2 == 0} {
        hwire m4 $y [expr {$sump_x - 0.2}] [expr {[lindex $xs end] + 0.6}] 0.4
    } else {
        hwire m4 $y [expr {[lindex $xs 0] - 0.6}] [expr {$sumn_x + 0.2}] 0.4
    }
}
set collector_bottom [expr {[cf_y 0] - 4.1}]
vwire m4 $sump_x $collector_bottom [expr {[cf_hchannel 4] + 0.2}] 0.4
vwire m4 $sumn_x $collector_bottom [expr {[cf_hchannel 3] + 0.2}] 0.4

# m3 channels: outn (even) down to the bottom collector, outp (odd) up
set outn_y [expr {[cf_y 0] - 3.5}]
set outp_y [expr {[cf_y 5] + 3.5}]
for {set k 0} {$k <= 4} {incr k} {
    set x [cf_vchannel $k]
    set ys [lsort -real $cf_arms($k)]
    if {$k % 2 == 0} {
        vwire m3 $x $outn_y [expr {[lindex $ys end] + 0.5}] 0.4
    } else {
        vwire m3 $x [expr {[lindex $ys 0] - 0.5}] $outp_y 0.4
    }
}
hwire m3 $outn_y [expr {[cf_vchannel 0] - 0.2}] [expr {[cf_vchannel 4] + 0.2}] 0.4
set outp_x [expr {$sumn_x + 3.0}]
hwire m3 $outp_y [expr {[cf_vchannel 1] - 0.2}] [expr {$outp_x + 0.2}] 0.4

# ----------------------------------------------------------------------------
# Miller capacitors, nulling resistors, CMFB capacitors
# ----------------------------------------------------------------------------

set cc_y [expr {$cf_y0 + 6.0}]
set ccp_x [expr {$outp_x + 0.2 + 1.44 + $cc/2}]
set ccn_x [expr {$ccp_x + $cc + 4.0}]
mim xcc_p $cc $ccp_x $cc_y
mim xcc_n $cc $ccn_x $cc_y
hwire m3 $cc_y $outp_x [expr {$ccp_x - $cc/2}] 1.0
set outn_cc_x [expr {$ccn_x - $cc/2 - 1.44 - 0.2}]
hwire m3 $cc_y $outn_cc_x [expr {$ccn_x - $cc/2}] 1.0

# nulling resistors stand upright, their lower ends on the c3 tracks and
# their centres raised by half of any length beyond 35 um
set rz_y [expr {$cf_y0 + 12.0 + ($rz_l - 35)/2.0}]
set rzn_x [expr {$ccn_x + $cc/2 + 1.66 + 2.2}]
set rzp_x [expr {$rzn_x + 3.0}]
for {set k 0} {$k < 4} {incr k} {
    foreach x [list $rzn_x $rzp_x] {
        if {abs($cmfb_x + $k*$sw_pitch - $x) < 0.6} {
            error "nulling resistor drop at $x meets a CMFB pfet gate drop"
        }
    }
}
set rz_cell [generate res_high_po_0p35 [list l $rz_l]]
lassign [measure $rz_cell xpolycontact] rx1 ry1 rx2 ry2
place $rz_cell xrz_n $rzn_x $rz_y
place $rz_cell xrz_p $rzp_x $rz_y
set rz_low  [expr {$rz_y + $ry1 + 0.4}]
set rz_high [expr {$rz_y + $ry2 - 0.4}]
drop c3 v1n $rzn_x $rz_low 0.26
drop c3 v1p $rzp_x $rz_low 0.26

# upper ends to the Miller capacitor top plates on m4
foreach {x y cap_x} [list $rzn_x [expr {$rz_high - 0.8}] $ccn_x $rzp_x $rz_high $ccp_x] {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    hwire m4 $y $cap_x [expr {$x + 0.21}] 0.42
    vwire m4 $cap_x [expr {$cc_y + $cc/2 - 1.0}] $y 0.8
}

# sense and refresh capacitors: top plates and bottom plates go down to c2
set cap_y [expr {$cf_y0 + 1.0}]
set x [expr {$rzp_x + 4.5}]
foreach {name side top bottom} [list cs_p $cu outp ctrl cs_n $cu outn ctrl \
                                     cr_p $cr crop crcp cr_n $cr cron crcn] {
    set cx [expr {$x + $side/2 + 0.2}]
    mim x$name $side $cx $cap_y
    set low [expr {$cap_y - $side/2 - 1.75}]
    # top plate down on m4, then m3
    vwire m4 $cx $low [expr {$cap_y - 0.5}] 0.6
    via3 $cx $low
    trunk $top $cx {c2} $low
    # bottom plate down on m3
    set bx [expr {$cx - $side/2 + 0.2}]
    trunk $bottom $bx {c2} [expr {$cap_y - $side/2}]
    set x [expr {$cx + $side/2 + 1.66 + 1.8}]
}

# ----------------------------------------------------------------------------
# Trunks between channels
# ----------------------------------------------------------------------------

trunk tail  24.0 {c0 c1}
trunk xload $xload_x {c0 c3}
trunk ibias 56.5 {c1 c2}
trunk v1p   $v1p_x {c1 c2 c3}
trunk v1n   $v1n_x {c1 c2 c3}

# outn: Cf bottom collector at the middle m3 channel, Cc_n bottom plate
set outn_x [cf_vchannel 2]
trunk outn $outn_x {c0 c2} $outn_y
trunk outn $outn_cc_x {c2} $cc_y

# outp: Cf top collector, Cc_p bottom plate
trunk outp $outp_x {c0 c2} $outp_y

# summing nodes from the m4 collectors
foreach {net x} [list sump $sump_x sumn $sumn_x] {
    via3 $x [expr {$collector_bottom + 0.2}]
    trunk $net $x {c2} [expr {$collector_bottom + 0.2}]
}

# ctrl from the cmfb mirror unit to the CMFB switches
set ctrl_x [lindex [lsort -real $::reach(c2,ctrl)] end]
trunk ctrl $ctrl_x {c1 c2}

# Cf dummies to vdd
via2 $cf_left [track_y c3 vdd]
vwire m3 $cf_left [track_y c3 vdd] [cf_y 0] 0.8
reach c3 vdd $cf_left

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------

foreach {net channel} {
    vss c0  ibias c1  ampi c1  rsti c1  pre c1  phia c1  phib c1
    inp c2  inn c2  vcm c2  vdd c2
    ampb c3  rstib c3  preb c3  phiab c3  phibb c3
} {
    reach $channel $net 0.5
}
foreach net {outp outn} {
    reach c0 $net [expr {$width - 0.5}]
}

draw_tracks

# c1 shield on the ring's left side, as far as the stage-1 outputs reach
set xs [lsort -real [concat $::reach(c1,v1p) $::reach(c1,v1n)]]
via1 2.5 $c1_shield
hwire m2 $c1_shield 2.3 [expr {[lindex $xs end] + 0.5}]

foreach {net channel x} [list \
    vss c0 0.5  ibias c1 0.5  ampi c1 0.5  rsti c1 0.5  pre c1 0.5  phia c1 0.5 \
    phib c1 0.5  inp c2 0.5  inn c2 0.5  vcm c2 0.5  vdd c2 0.5 \
    ampb c3 0.5  rstib c3 0.5  preb c3 0.5  phiab c3 0.5  phibb c3 0.5 \
    outp c0 [expr {$width - 0.5}]  outn c0 [expr {$width - 0.5}]] {
    pin $net m2 $x [track_y $channel $net]
}

# inner nets that the benches probe
foreach {net channel} {sump c2 sumn c2 ctrl c2 v1p c2 v1n c2} {
    set x [lindex [lsort -real $::reach($channel,$net)] 0]
    pin $net m2 [expr {$x + 0.1}] [track_y $channel $net]
}

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

select top cell
drc catchup
drc check
drc catchup
puts "residue_amp: [lindex [box values] 2] x [lindex [box values] 3] um"
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] x $why at [lrange [lindex $boxes 0] 0 1]"
}
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
