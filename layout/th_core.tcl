# ==============================================================================
# th_core.tcl  Magic layout of the track-and-hold core
# ==============================================================================

# ------------------------------------------------------------------------------
# Device values
# ------------------------------------------------------------------------------

# MOS widths are per finger: w x nf is the schematic's total width.
set follower_units    8                     ;# XQF, npn13G2v per side
set follower_le       2.5                   ;# XQF le
set clamp_units       8                     ;# XQC, npn13G2 per side
set switch            {w 5 l 0.13 nf 8}     ;# XMSH, XMSA: w=40u ng=8
set cascode           {w 5 l 0.45 nf 32}    ;# XMCA: w=160u ng=32
set tail              {w 5 l 0.5 nf 32}     ;# XMT: w=5u, rows x nf = m=160
set tail_rows         5                     ;# XMT rows per side
set collector         {w 4 l 13}            ;# XRCF rsil
set rail              {w 4 l 72}            ;# XRRAIL rsil
set divider_top       {w 1 l 34}            ;# XRCT rppd
set divider_bottom    {w 1 l 61}            ;# XRCB rppd
set cascode_cap       40                    ;# XCCASC, square side
set rail_cap          25                    ;# XCRAIL, square side
set cap_unit          4.4                   ;# C_H and C_X unit, square side
set hold_units        13                    ;# C_H per side
set cross_units       2                     ;# C_X per side
set cap_columns       3                     ;# active unit columns per side

# ------------------------------------------------------------------------------
# Output and kit cells
# ------------------------------------------------------------------------------

set out_dir   build/gds
set kit       $env(PDK_ROOT)/ihp-sg13g2
set python    [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file mkdir $out_dir
random seed 1

# Three devices come from the kit's KLayout PCells, one at a time, and are
# read back unchanged. The npn13G2V in sg13g2_pr.gds has le = 1 um, and
# Magic's npn generator gives GDS that the kit's deck refuses. Magic also
# writes rppd without its EXTBlock layer.
set pcell_gds $out_dir/th_core_pcells.gds
set pcell_script [string map [list @LE@ $follower_le @GDS@ $pcell_gds \
    @TW@ [dict get $divider_top w] @TL@ [dict get $divider_top l] \
    @BW@ [dict get $divider_bottom w] @BL@ [dict get $divider_bottom l]] {
import os, sys
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
for name, device, parameters in [
        ("npn13G2V_follower", "npn13G2V", {"le": "@LE@u", "Nx": 1}),
        ("rppd_divider_top", "rppd", {"w": "@TW@u", "l": "@TL@u"}),
        ("rppd_divider_bottom", "rppd", {"w": "@BW@u", "l": "@BL@u"})]:
    proxy = layout.create_cell(device, "SG13_dev", parameters)
    layout.cell(layout.convert_cell_to_static(proxy.cell_index())).name = name
    layout.delete_cell(proxy.cell_index())
layout.write("@GDS@")
}]
exec $python - << $pcell_script 2>@ stderr
set follower_cell npn13G2V_follower

gds readonly true
gds read $pcell_gds
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load th_core
select top cell

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# a shape and its image in the mirror axis x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via {type x y {width 0.3} {height 0.3}} {
    rect $type [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc pair_via {type x y {width 0.3} {height 0.3}} {
    via $type $x $y $width $height
    via $type [expr {-$x}] $y $width $height
}

# vias from metal <from> up to metal <to>, 0.4 um pads for the area rule
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y 0.4 0.4
    }
}

proc pair_stack {x y from to} {
    stack $x $y $from $to
    stack [expr {-$x}] $y $from $to
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {name cell x y {orientation {}}} {
    getcell $cell {*}$orientation child 0um 0um parent [snap $x]um [snap $y]um
    identify $name
}

# draws one device with Magic's generator and returns {cell width height}
proc make_device {type parameters} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type scratch {*}$parameters
    set cell [instance list celldef scratch]
    lassign [instance list abutment scratch] x1 y1 x2 y2
    select cell scratch
    delete
    return [list $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ------------------------------------------------------------------------------
# MOS strapping
# ------------------------------------------------------------------------------

# Sources and drains come up on Metal2 stripes, one per diffusion, drains on
# even stripes. Drains are strapped in Metal3 above the centre line, sources
# below, 1.2 um apart to keep the drain-source wiring capacitance down, and
# the gates along the Metal2 gate bars at the top and bottom.
proc mos_geometry {parameters} {
    set w  [dict get $parameters w]
    set l  [dict get $parameters l]
    set nf [dict get $parameters nf]
    set pitch [expr {$l + 0.38}]
    dict set geometry pitch $pitch
    dict set geometry half  [expr {$nf * $pitch / 2.0}]
    dict set geometry reach [expr {0.8 * $w / 2.0}]
    dict set geometry gate  [expr {$w / 2.0 + 0.22}]
    dict set geometry ring  [expr {$w / 2.0 + 0.59}]
    dict set geometry nf    $nf
    return $geometry
}

proc mos_straps {geometry x y {gates {top}}} {
    set pitch [dict get $geometry pitch]
    set half  [dict get $geometry half]
    set reach [dict get $geometry reach]
    set gate  [dict get $geometry gate]
    set nf    [dict get $geometry nf]

    rect metal3 [expr {$x - $half - 0.1}] [expr {$y + 0.6}] \
        [expr {$x + $half + 0.1}] [expr {$y + $reach}]
    rect metal3 [expr {$x - $half - 0.1}] [expr {$y - $reach}] \
        [expr {$x + $half + 0.1}] [expr {$y - 0.6}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe [expr {$x - $half + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$stripe - 0.1}] [expr {$y + 0.7}] \
                [expr {$stripe + 0.1}] [expr {$y + $reach - 0.1}]
        } else {
            rect via2 [expr {$stripe - 0.1}] [expr {$y - $reach + 0.1}] \
                [expr {$stripe + 0.1}] [expr {$y - 0.7}]
        }
    }

    foreach side $gates {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set bar [expr {$y + $sign * $gate}]
        rect metal3 [expr {$x - $half}] [expr {$bar - 0.15}] \
            [expr {$x + $half}] [expr {$bar + 0.15}]
        for {set k 0} {$k < $nf} {incr k 4} {
            via via2 [expr {$x - $half + ($k + 0.5) * $pitch}] $bar 0.3 0.2
        }
    }
}

# Metal1 pad on the outer side of the guard ring, stacked up to <metal>
proc ring_tap {geometry x side height metal} {
    set half [dict get $geometry half]
    set edge [expr {$x + $side * ($half + 0.43)}]
    set far  [expr {$edge + $side * 0.6}]
    rect metal1 $edge [expr {$height - 0.25}] $far [expr {$height + 0.25}]
    stack [expr {($edge + $far) / 2.0}] $height 1 $metal
    return [expr {($edge + $far) / 2.0}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set mos_common {guard 1 conn_gates 1 topc 1 botc 1 viasrc 90 viadrn 90}
lassign [make_device sg13_hv_nmos [concat $tail $mos_common]] tail_cell tail_width tail_height
lassign [make_device sg13_lv_nmos [concat $switch $mos_common]] switch_cell switch_width switch_height
lassign [make_device sg13_hv_nmos [concat $cascode $mos_common]] cascode_cell cascode_width cascode_height
lassign [make_device rsil [concat $collector {bar 0 guard 0}]] collector_cell
# The rail resistor is drawn as two halves in series, which LVS merges, so
# that it fits under the core.
set rail_half [dict replace $rail l [expr {[dict get $rail l] / 2.0}]]
lassign [make_device rsil [concat $rail_half {bar 0 guard 0}]] rail_cell
lassign [make_device cap_cmim [list w $cap_unit l $cap_unit]] unit_cell
# Magic's generator cuts a cap_cmim side to 30 um with no more than a message.
# The kit's deck allows 5625 um2 per MIM (MIM.g), so the limit is raised.
set mim_limits {wmax 75 lmax 75}
lassign [make_device cap_cmim [list w $rail_cap l $rail_cap {*}$mim_limits]] rail_cap_cell
lassign [make_device cap_cmim [list w $cascode_cap l $cascode_cap {*}$mim_limits]] cascode_cap_cell

set tail_geometry    [mos_geometry $tail]
set switch_geometry  [mos_geometry $switch]
set cascode_geometry [mos_geometry $cascode]

# Magic's rsil has its terminal pads centred 0.2 um beyond the body ends
proc rsil_end {parameters} {
    return [expr {[dict get $parameters l] / 2.0 + 0.2}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from the bottom: the two rail resistor halves, the divider legs, the
# VBN line, tails, switches, cascodes, clamps, followers, cross-over of the A
# nets and the capacitor array with the collector resistors beside it. P is
# drawn at x < 0 and N is its mirror image.
set follower_pitch  7.74
set follower_height [expr {6.2 + $follower_le}]
set clamp_pitch     6.7
set cap_pitch       [expr {$cap_unit + 1.45}]
set core_half       [expr {$follower_units / 2 * $follower_pitch}]
set mos_half        [expr {max($tail_width, $cascode_width) + 0.3}]
set edge_x          [expr {max($core_half, $mos_half) + 2.65}]
set vcc_x           [expr {$edge_x - 0.4}]

set rail_w     [dict get $rail w]
set rail_y0    [expr {$rail_w / 2.0 + 0.5}]
set rail_y1    [expr {$rail_y0 + $rail_w + 1.0}]
set rct_y      [expr {$rail_y1 + $rail_w / 2.0 + 1.0 + [dict get $divider_top w] / 2.0}]
set rcb_y      [expr {$rct_y + 2.0}]
set vbn_y      [expr {$rcb_y + [dict get $divider_bottom w] / 2.0 + 1.1}]
set tail_y0    [expr {$vbn_y + 1.2}]
set tail_top   [expr {$tail_y0 + $tail_rows * $tail_height}]
set switch_y   [expr {$tail_top + 1.4 + $switch_height / 2.0}]
set cascode_y  [expr {$switch_y + $switch_height / 2.0 + 1.6 + $cascode_height / 2.0}]
set clamp_y    [expr {$cascode_y + $cascode_height / 2.0 + 1.4 + 7.11}]
set follower_y [expr {$clamp_y + 7.11 + 0.6 + $follower_height + 1.05}]
set jog_p_y    [expr {$follower_y + $follower_height + 1.6}]
set jog_n_y    [expr {$jog_p_y + 1.2}]
set mim_bottom [expr {$jog_n_y + 4.2}]

# vertical Metal4 tracks on the P side, mirrored for N
set track_h      -13.0
set track_a      -17.0
set track_cross  [expr {-$cap_pitch}]
set track_gnd    -25.0
set track_vbn    -21.0
set track_tail   -9.75
set track_swap   -6.5
set track_vcf    [expr {-$vcc_x + 1.2}]
set track_rail   $track_vcf
set track_casc   [expr {-$track_vcf}]

# ------------------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------------------

set tail_x [expr {-(0.3 + $tail_width / 2.0)}]
for {set row 0} {$row < $tail_rows} {incr row} {
    set y [expr {$tail_y0 + ($row + 0.5) * $tail_height}]
    place xmtp$row $tail_cell $tail_x $y
    place xmtn$row $tail_cell [expr {-$tail_x}] $y
    foreach x [list $tail_x [expr {-$tail_x}]] side {-1 1} {
        mos_straps $tail_geometry $x $y
        set tap [ring_tap $tail_geometry $x $side [expr {$y - 1.1}] 3]
        rect metal3 $tap [expr {$y - 1.4}] $x [expr {$y - 0.8}]
    }
    set reach [dict get $tail_geometry reach]
    set gate  [expr {$y + [dict get $tail_geometry gate]}]
    pair_via via3 $track_tail [expr {$y + $reach / 2 + 0.1}]
    pair_via via3 $track_gnd  [expr {$y - $reach / 2 - 0.1}]
    pair_via via3 $track_vbn  $gate
}

pair metal4 [expr {$track_tail - 0.4}] $tail_y0 [expr {$track_tail + 0.4}] $switch_y
pair metal4 [expr {$track_vbn - 0.3}] [expr {$vbn_y - 0.3}] [expr {$track_vbn + 0.3}] $tail_top
pair_via via3 $track_vbn $vbn_y
pin VBN metal3 [expr {$track_vbn - 0.3}] [expr {$vbn_y - 0.3}] [expr {-$track_vbn + 0.3}] [expr {$vbn_y + 0.3}]

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

set switch_half [dict get $switch_geometry half]
set switch_gate [dict get $switch_geometry gate]
set reach       [dict get $switch_geometry reach]
place xmshp $switch_cell $track_h $switch_y
place xmshn $switch_cell [expr {-$track_h}] $switch_y
place xmsap $switch_cell $track_swap $switch_y
place xmsan $switch_cell [expr {-$track_swap}] $switch_y
foreach x [list $track_h $track_swap [expr {-$track_swap}] [expr {-$track_h}]] \
    gates {top bottom bottom top} {
    mos_straps $switch_geometry $x $switch_y $gates
}

# both switches of a side share the tail node
pair metal3 [expr {$track_h - $switch_half - 0.1}] [expr {$switch_y - $reach}] \
    [expr {$track_swap + $switch_half + 0.1}] [expr {$switch_y - 0.6}]
pair_via via3 $track_tail [expr {$switch_y - $reach / 2 - 0.1}]
pair_via via3 $track_h    [expr {$switch_y + $reach / 2 + 0.1}]
pair_via via3 $track_swap [expr {$switch_y + $reach / 2 + 0.1}]

# TRKP along the top gate bars, TRKN along the bottom ones
set top_bar    [expr {$switch_y + $switch_gate}]
set bottom_bar [expr {$switch_y - $switch_gate}]
pin TRKP metal3 [expr {$track_h - $switch_half}] [expr {$top_bar - 0.15}] \
    [expr {-$track_h + $switch_half}] [expr {$top_bar + 0.15}]
pin TRKN metal3 [expr {$track_swap - $switch_half}] [expr {$bottom_bar - 0.15}] \
    [expr {-$track_swap + $switch_half}] [expr {$bottom_bar + 0.15}]

# guard rings to the GND track, and across to the neighbour
set tap [ring_tap $switch_geometry $track_h -1 $switch_y 3]
rect metal3 $track_gnd [expr {$switch_y - 0.2}] $tap [expr {$switch_y + 0.2}]
rect metal3 [expr {-$track_gnd}] [expr {$switch_y - 0.2}] [expr {-$tap}] [expr {$switch_y + 0.2}]
ring_tap $switch_geometry [expr {-$track_h}] 1 $switch_y 3
pair_via via3 $track_gnd $switch_y
pair metal1 [expr {$track_h + $switch_half + 0.45}] [expr {$switch_y - 0.2}] \
    [expr {$track_swap - $switch_half - 0.45}] [expr {$switch_y + 0.2}]

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------

set cascode_x    [expr {-(0.3 + $cascode_width / 2.0)}]
set cascode_half [dict get $cascode_geometry half]
set reach        [dict get $cascode_geometry reach]
set cascode_gate [expr {$cascode_y + [dict get $cascode_geometry gate]}]
place xmcap $cascode_cell $cascode_x $cascode_y
place xmcan $cascode_cell [expr {-$cascode_x}] $cascode_y
mos_straps $cascode_geometry $cascode_x $cascode_y
mos_straps $cascode_geometry [expr {-$cascode_x}] $cascode_y
pair_via via3 $track_a    [expr {$cascode_y + $reach / 2 + 0.1}]
pair_via via3 $track_swap [expr {$cascode_y - $reach / 2 - 0.1}]
pair metal4 [expr {$track_swap - 0.3}] $switch_y [expr {$track_swap + 0.3}] $cascode_y

# VCASC runs along both top gate bars and out to its track on the N side
rect metal3 [expr {$cascode_x - [dict get $cascode_geometry half]}] [expr {$cascode_gate - 0.15}] \
    [expr {$track_casc + 0.3}] [expr {$cascode_gate + 0.15}]
via via3 $track_casc $cascode_gate

# guard ring taps below the ring, out to the GND track
set ring_inner [expr {$cascode_y - [dict get $cascode_geometry ring] + 0.08}]
set tap_x [expr {$cascode_x - $cascode_half + 1.0}]
pair metal1 [expr {$tap_x - 0.3}] [expr {$ring_inner - 0.7}] [expr {$tap_x + 0.3}] $ring_inner
pair_stack $tap_x [expr {$ring_inner - 0.4}] 1 3
pair metal3 $track_gnd [expr {$ring_inner - 0.6}] $tap_x [expr {$ring_inner - 0.2}]
pair_via via3 $track_gnd [expr {$ring_inner - 0.4}]

# ------------------------------------------------------------------------------
# Clamps
# ------------------------------------------------------------------------------

# Common-centroid rows: from the axis outwards the P half holds P N N P above
# and N P P N below, repeated, and the N half the complement.
proc interleave {row column} {
    set pattern [expr {$row eq "upper" ? {P N N P} : {N P P N}}]
    return [lindex $pattern [expr {($column - 1) % 4}]]
}

proc other {side} {
    return [expr {$side eq "P" ? "N" : "P"}]
}

# The rows abut on the middle line, the lower one turned over. Offsets from
# the middle line: base bar 2.07 to 2.31, emitter Metal2 2.545 to 4.1,
# collector bar 4.34 to 4.58, and the cell's origin at 3.33.
set clamp_columns [expr {$clamp_units / 2}]
set clamp_edge    [expr {$clamp_columns * $clamp_pitch}]
for {set column 1} {$column <= $clamp_columns} {incr column} {
    set x [expr {-($column - 0.5) * $clamp_pitch}]
    foreach row {upper lower} sign {1 -1} orientation {{} v} {
        set y [expr {$clamp_y + $sign * 3.33}]
        set left  [interleave $row $column]
        set right [other $left]
        place xqc${row}l$column npn13G2 $x $y $orientation
        place xqc${row}r$column npn13G2 [expr {-$x}] $y $orientation

        foreach cx [list $x [expr {-$x}]] side [list $left $right] {
            # base to VCL, collector to VRAIL
            via via1 $cx [expr {$clamp_y + $sign * 2.19}] 0.5 0.24
            rect metal2 [expr {$cx - 0.3}] [expr {$clamp_y + $sign * 0.5}] \
                [expr {$cx + 0.3}] [expr {$clamp_y + $sign * 2.31}]
            via via1 $cx [expr {$clamp_y + $sign * 4.46}] 0.5 0.24
            rect metal2 [expr {$cx - 0.3}] [expr {$clamp_y + $sign * 4.34}] \
                [expr {$cx + 0.3}] [expr {$clamp_y + $sign * 5.6}]

            # emitter to its side's bus, AP nearer the middle above
            set near [expr {($row eq "upper") == ($side eq "P")}]
            set bus  [expr {$near ? 2.78 : 3.875}]
            via via2 $cx [expr {$clamp_y + $sign * $bus}] 1.2 0.3
        }
    }
}

set span [expr {$clamp_edge + 0.4}]
rect metal2 [expr {-$span + 2.0}] [expr {$clamp_y - 0.5}] [expr {$edge_x - 1.0}] [expr {$clamp_y + 0.5}]
foreach sign {1 -1} {
    rect metal2 $track_rail [expr {$clamp_y + $sign * 5.3}] $span [expr {$clamp_y + $sign * 6.3}]
    rect metal3 -$span [expr {$clamp_y + $sign * 2.58}] $span [expr {$clamp_y + $sign * 2.98}]
    rect metal3 -$span [expr {$clamp_y + $sign * 3.68}] $span [expr {$clamp_y + $sign * 4.07}]
}
rect metal2 [expr {-$span - 0.8}] [expr {$clamp_y - 6.3}] [expr {-$span}] [expr {$clamp_y + 6.3}]
via via3 $track_a [expr {$clamp_y + 2.78}]
via via3 $track_a [expr {$clamp_y - 3.875}]
via via3 [expr {-$track_a}] [expr {$clamp_y + 3.875}]
via via3 [expr {-$track_a}] [expr {$clamp_y - 2.78}]
pin VCL metal2 [expr {$edge_x - 2.0}] [expr {$clamp_y - 0.5}] [expr {$edge_x - 1.0}] [expr {$clamp_y + 0.5}]

# ------------------------------------------------------------------------------
# Followers
# ------------------------------------------------------------------------------

# The rows abut on the middle line, the lower one turned over. Offsets from
# the middle line: base bar 1.45 to 2.1, emitter Metal2 2.82 to 3.38 + le,
# collector bar 4.1 + le to 4.75 + le, and the cell's centre 3.87 in from
# its left edge.
set follower_columns [expr {$follower_units / 2}]
set le $follower_le
set emitter_top [expr {3.38 + $le}]
set emitter_mid [expr {(6.2 + $le) / 2.0}]
set collector_bar [expr {4.425 + $le}]
for {set column 1} {$column <= $follower_columns} {incr column} {
    set left_x [expr {-$column * $follower_pitch}]
    foreach row {upper lower} sign {1 -1} orientation {{} v} {
        set left  [interleave $row $column]
        set right [other $left]
        place xqf${row}l$column $follower_cell $left_x $follower_y $orientation
        place xqf${row}r$column $follower_cell [expr {-$left_x - $follower_pitch}] $follower_y $orientation

        foreach cx [list [expr {$left_x + 3.87}] [expr {-$left_x - 3.87}]] side [list $left $right] {
            # base down to the middle buses, AP above the middle line
            set offset [expr {$row eq "upper" ? -0.35 : 0.35}]
            set jumper [expr {$cx + $offset}]
            set bar    [expr {$follower_y + $sign * 1.775}]
            set bus    [expr {$follower_y + ($side eq "P" ? 0.95 : -0.95)}]
            via via1 $jumper $bar
            rect metal2 [expr {$jumper - 0.15}] $bar [expr {$jumper + 0.15}] $bus
            via via2 $jumper $bus

            # emitter to its side's bus, HP nearer the base above
            set near [expr {($row eq "upper") == ($side eq "P")}]
            if {$near} {
                set low 2.9
                set high [expr {$emitter_mid - 0.7}]
            } else {
                set low [expr {$emitter_mid + 0.7}]
                set high [expr {$emitter_top - 0.08}]
            }
            rect via2 [expr {$cx - 0.9}] [expr {$follower_y + $sign * ($low + 0.15)}] \
                [expr {$cx + 0.9}] [expr {$follower_y + $sign * ($high - 0.15)}]

            # collector up to the outer buses, VCFP nearer the cell above
            set bar [expr {$follower_y + $sign * $collector_bar}]
            set bus [expr {$near ? 5.45 + $le : 6.75 + $le}]
            via via1 $cx $bar 0.6 0.3
            rect metal2 [expr {$cx - 0.3}] $bar [expr {$cx + 0.3}] [expr {$follower_y + $sign * ($bus + 0.15)}]
            via via2 $cx [expr {$follower_y + $sign * $bus}] 0.6 0.3
        }
    }
}

set span $core_half
foreach sign {1 -1} {
    rect metal3 [expr {-$span}] [expr {$follower_y + $sign * 2.9}] $span \
        [expr {$follower_y + $sign * ($emitter_mid - 0.7)}]
    rect metal3 [expr {-$span}] [expr {$follower_y + $sign * ($emitter_mid + 0.7)}] $span \
        [expr {$follower_y + $sign * ($emitter_top - 0.08)}]
    rect metal3 [expr {$track_vcf - 0.3}] [expr {$follower_y + $sign * (4.95 + $le)}] \
        [expr {-$track_vcf + 0.3}] [expr {$follower_y + $sign * (5.95 + $le)}]
    rect metal3 [expr {$track_vcf - 0.3}] [expr {$follower_y + $sign * (6.25 + $le)}] \
        [expr {-$track_vcf + 0.3}] [expr {$follower_y + $sign * (7.25 + $le)}]
    rect metal3 [expr {-$span}] [expr {$follower_y + $sign * 0.7}] $span [expr {$follower_y + $sign * 1.2}]
}

# Metal4 taps on the P side: HP, AP and VCFP, mirrored for N
set emitter_near [expr {($emitter_mid - 0.7 + 2.9) / 2.0}]
set emitter_far  [expr {($emitter_mid + 0.7 + $emitter_top - 0.08) / 2.0}]
via via3 $track_h [expr {$follower_y + $emitter_near}]
via via3 $track_h [expr {$follower_y - $emitter_far}]
via via3 [expr {-$track_h}] [expr {$follower_y + $emitter_far}]
via via3 [expr {-$track_h}] [expr {$follower_y - $emitter_near}]
via via3 $track_a [expr {$follower_y + 0.95}]
via via3 [expr {-$track_a}] [expr {$follower_y - 0.95}]
via via3 $track_vcf [expr {$follower_y + 5.45 + $le}]
via via3 $track_vcf [expr {$follower_y - 6.75 - $le}]
via via3 [expr {-$track_vcf}] [expr {$follower_y + 6.75 + $le}]
via via3 [expr {-$track_vcf}] [expr {$follower_y - 5.45 - $le}]
pair metal4 [expr {$track_vcf - 0.3}] [expr {$follower_y - 7.25 - $le}] \
    [expr {$track_vcf + 0.3}] [expr {$follower_y + 7.25 + $le}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Each half holds its C_H and C_X units in cap_columns x rows, ringed by dummy
# units so that every unit sees the same neighbours. The dummies below the C_X
# units carry the C_X bottom plate and those below the rest carry H, which is
# how both leave the array. All other dummies are shorted to GND.
set active_units [expr {$hold_units + $cross_units}]
if {$active_units % $cap_columns != 0 || $cross_units > $cap_columns} {
    error "C_H and C_X units must fill whole rows of $cap_columns"
}
set cap_rows [expr {$active_units / $cap_columns}]
set last_row [expr {$cap_rows + 1}]
set last_column [expr {$cap_columns + 1}]

# top and bottom plate nets of a unit, row 0 being the lower dummy row
proc unit_net {row column} {
    global cross_units last_row last_column
    if {$column == $last_column || $row == $last_row} {
        return {GND GND}
    }
    if {$row == 0} {
        return [expr {$column <= $cross_units ? {A A} : {H H}}]
    }
    if {$row == 1 && $column <= $cross_units} {
        return {H A}
    }
    return {H GND}
}

set plate [expr {$cap_unit / 2.0 - 0.2}]
set bottom_plate [expr {$cap_unit / 2.0 + 0.6}]
set row0_y [expr {$mim_bottom + $cap_unit / 2.0}]
for {set row 0} {$row <= $last_row} {incr row} {
    set y [expr {$row0_y + $row * $cap_pitch}]
    for {set column 1} {$column <= $last_column} {incr column} {
        set x [expr {-($column - 0.5) * $cap_pitch}]
        place xcul${row}_$column $unit_cell $x $y
        place xcur${row}_$column $unit_cell [expr {-$x}] $y
        lassign [unit_net $row $column] top bottom

        # same-net neighbours joined, top plates solid, bottom plates by straps
        if {$column < $last_column} {
            lassign [unit_net $row [expr {$column + 1}]] next_top next_bottom
            if {$next_top eq $top} {
                pair metal6 [expr {$x - $plate}] [expr {$y - $plate}] \
                    [expr {$x - $cap_pitch + $plate}] [expr {$y + $plate}]
            }
            if {$next_bottom eq $bottom} {
                pair metal5 [expr {$x - $bottom_plate}] [expr {$y - 0.8}] \
                    [expr {$x - $cap_pitch + $bottom_plate}] [expr {$y + 0.8}]
            }
        }
        if {$row < $last_row} {
            lassign [unit_net [expr {$row + 1}] $column] next_top next_bottom
            if {$next_top eq $top} {
                pair metal6 [expr {$x - $plate}] [expr {$y + $plate}] \
                    [expr {$x + $plate}] [expr {$y + $cap_pitch - $plate}]
            }
            if {$next_bottom eq $bottom} {
                pair metal5 [expr {$x - 0.8}] [expr {$y + $bottom_plate}] \
                    [expr {$x + 0.8}] [expr {$y + $cap_pitch - $bottom_plate}]
            }
        }
    }
}

# the top row joins across the axis
set array_top [expr {$row0_y + $last_row * $cap_pitch}]
rect metal6 [expr {-$cap_pitch / 2.0 + $plate}] [expr {$array_top - $plate}] \
    [expr {$cap_pitch / 2.0 - $plate}] [expr {$array_top + $plate}]
rect metal5 -0.8 [expr {$array_top - $bottom_plate}] 0.8 [expr {$array_top + $bottom_plate}]

# Exits below row 0: a Metal5 tab per exit, with the top plate brought down
# over it through TopVia1 and Via4 at least 0.81 um from the MIM (MIM.i).
set tab_bottom [expr {$mim_bottom - 2.9}]
set exit_y     [expr {$mim_bottom - 2.1}]
set cross_left  [expr {-$cross_units * $cap_pitch + $cap_pitch / 2.0 - $bottom_plate}]
set cross_right [expr {-$cap_pitch / 2.0 + $bottom_plate}]
pair metal5 $cross_left $tab_bottom $cross_right $mim_bottom
pair metal6 [expr {$cross_left + 0.8}] [expr {$tab_bottom - 0.1}] [expr {$cross_right - 0.8}] $row0_y
pair_via via5 $track_cross [expr {$exit_y + 0.3}] 1.0 1.0
pair_via via4 [expr {$track_cross + 2.0}] [expr {$tab_bottom + 0.4}]

set h_column [expr {$cross_units + 1}]
set h_x [expr {-($h_column - 0.5) * $cap_pitch}]
pair metal5 [expr {$h_x - $bottom_plate}] $tab_bottom [expr {$h_x + $bottom_plate}] $mim_bottom
pair metal6 [expr {$h_x - $plate}] [expr {$tab_bottom - 0.1}] [expr {$h_x + $plate}] $row0_y
pair_via via5 $h_x [expr {$exit_y + 0.3}] 1.0 1.0
pair_via via4 $track_h [expr {$tab_bottom + 0.4}]

# GND dummies: the outer column's plates reach past the array edge
set outer_x [expr {-($last_column - 0.5) * $cap_pitch - $bottom_plate}]
set gnd_top [expr {$array_top + $bottom_plate}]
pair metal5 [expr {$track_gnd - 1.0}] $tab_bottom $outer_x $gnd_top
pair metal6 [expr {$track_gnd - 1.0}] [expr {$row0_y - $plate}] [expr {$outer_x + 1.4}] [expr {$array_top + $plate}]
for {set row 0} {$row <= $last_row} {incr row 2} {
    set y [expr {$row0_y + $row * $cap_pitch}]
    pair_via via5 [expr {$track_gnd - 0.1}] $y 1.0 1.0
}
pair_via via4 $track_gnd [expr {$tab_bottom + 0.4}]

# ------------------------------------------------------------------------------
# A cross-over and the H and A tracks
# ------------------------------------------------------------------------------

# AN from the P-half C_X units crosses to the N track and AP the other way,
# one row apart, so the two crossings have the same length.
set cross_x [expr {$track_cross + 2.0}]
rect metal3 [expr {$cross_x - 0.3}] [expr {$jog_n_y - 0.3}] [expr {-$track_a + 0.3}] [expr {$jog_n_y + 0.3}]
rect metal3 [expr {$track_a - 0.3}] [expr {$jog_p_y - 0.3}] [expr {-$cross_x + 0.3}] [expr {$jog_p_y + 0.3}]
rect metal4 [expr {$cross_x - 0.3}] $jog_n_y [expr {$cross_x + 0.3}] [expr {$tab_bottom + 0.7}]
via via3 $cross_x $jog_n_y
via via3 [expr {-$track_a}] $jog_n_y
via via3 [expr {-$cross_x}] $jog_p_y
via via3 $track_a $jog_p_y
rect metal4 [expr {-$cross_x - 0.3}] $jog_p_y [expr {-$cross_x + 0.3}] [expr {$tab_bottom + 0.7}]

# Each follower cell holds about 1.2 fF of base-emitter metal that the model
# leaves out, which adds to the same-side coupling that C_X cancels. The
# opposite A therefore runs in Metal5 over a widened H track for an equal
# cross coupling: 50 um of 2.4 um overlap is about 9 fF per side.
set trim_length 50
set trim_top    [expr {$tab_bottom - 0.6}]
set trim_bottom [expr {$trim_top - $trim_length}]
pair metal5 [expr {$cross_left + 0.1}] [expr {$trim_top - 1.2}] [expr {$cross_left + 1.6}] $tab_bottom
pair metal5 [expr {$track_h - 1.2}] [expr {$trim_top - 1.2}] [expr {$cross_left + 1.6}] $trim_top
pair metal5 [expr {$track_h - 1.2}] $trim_bottom [expr {$track_h + 1.2}] $trim_top
pair metal4 [expr {$track_h - 1.2}] $trim_bottom [expr {$track_h + 1.2}] $trim_top

pin HP metal4 [expr {$track_h - 0.4}] $switch_y [expr {$track_h + 0.4}] [expr {$tab_bottom + 0.7}]
pin HN metal4 [expr {-$track_h - 0.4}] $switch_y [expr {-$track_h + 0.4}] [expr {$tab_bottom + 0.7}]
pin AP metal4 [expr {$track_a - 0.4}] $cascode_y [expr {$track_a + 0.4}] [expr {$jog_p_y + 0.3}]
pin AN metal4 [expr {-$track_a - 0.4}] $cascode_y [expr {-$track_a + 0.4}] [expr {$jog_n_y + 0.3}]
pin GND metal4 [expr {$track_gnd - 0.4}] [expr {$rcb_y - 0.3}] [expr {$track_gnd + 0.4}] [expr {$tab_bottom + 0.7}]
rect metal4 [expr {-$track_gnd - 0.4}] [expr {$rcb_y - 0.3}] [expr {-$track_gnd + 0.4}] [expr {$tab_bottom + 0.7}]

# ------------------------------------------------------------------------------
# Decoupling capacitors over the tails
# ------------------------------------------------------------------------------

# The cascode cap is wider than a half, so the rail cap takes the P edge and
# the cascode cap the rest, across the axis and down over the divider. This
# row is the widest of the block. Tabs and pads sit above the caps, below the
# H tracks' Metal5 widening. The gap between the MIMs is set by TopMetal1
# spacing, and Metal5 fills it, both bottom plates being GND.
set decap_gap  1.6
set decap_half [expr {($rail_cap + $cascode_cap + $decap_gap) / 2.0 + 0.6}]
set decap_top  [expr {$switch_y - $switch_height / 2.0 - 0.5}]
set tail_mid   [expr {($tail_y0 + $tail_top) / 2.0}]
set rail_cap_y    $tail_mid
set cascode_cap_y [expr {$decap_top - $cascode_cap / 2.0 - 0.6}]
if {$decap_top > $trim_bottom - 0.6 || $rail_cap_y + $rail_cap / 2.0 + 0.6 > $decap_top
    || $cascode_cap_y - $cascode_cap / 2.0 - 0.6 < $rail_y0 - $rail_w / 2.0} {
    error "decoupling caps do not fit between the rail resistors and the switches"
}

set rail_cap_x    [expr {-$decap_half + 0.6 + $rail_cap / 2.0}]
set cascode_cap_x [expr {$decap_half - 0.6 - $cascode_cap / 2.0}]
foreach cell [list $rail_cap_cell $cascode_cap_cell] side {-1 1} size [list $rail_cap $cascode_cap] \
    x [list $rail_cap_x $cascode_cap_x] y [list $rail_cap_y $cascode_cap_y] {
    place xc_decap$side $cell $x $y
    set edge [expr {$size / 2.0}]
    set gnd_x [expr {$side * -$track_gnd}]
    set pad_x [expr {$side * ($track_casc - 2.0)}]
    set pad_y [expr {$y + $edge + 1.8}]
    if {abs($pad_x - $x) + 1.0 > $edge - 0.2 || abs($gnd_x - $x) + 0.6 > $edge} {
        error "decoupling cap of $size um does not reach its pads"
    }

    # bottom plate to the GND track, top plate to its own track
    rect metal5 [expr {$gnd_x - 0.6}] [expr {$y + $edge}] [expr {$gnd_x + 0.6}] [expr {$y + $edge + 2.3}]
    via via4 $gnd_x $pad_y
    rect metal6 [expr {$pad_x - 1.0}] [expr {$y + $edge - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
    rect metal5 [expr {$pad_x - 0.7}] [expr {$pad_y - 0.7}] [expr {$pad_x + 0.7}] [expr {$pad_y + 0.7}]
    via via5 $pad_x $pad_y 1.0 1.0
    via via4 $pad_x $pad_y
    rect metal4 [expr {$pad_x - $side * 0.3}] [expr {$pad_y - 0.3}] [expr {$side * $track_casc}] [expr {$pad_y + 0.3}]
}
set rail_edge [expr {$rail_cap_x + $rail_cap / 2.0 + 0.6}]
rect metal5 $rail_edge [expr {$rail_cap_y - $rail_cap / 2.0 - 0.6}] \
    [expr {$cascode_cap_x - $cascode_cap / 2.0 - 0.6}] [expr {$rail_cap_y + $rail_cap / 2.0 + 0.6}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# follower collectors, beside the capacitor array
set end [rsil_end $collector]
set rcf_x [expr {-$edge_x + 4.6}]
set rcf_y [expr {$mim_bottom + $end + 0.1}]
place xrcfp $collector_cell $rcf_x $rcf_y
place xrcfn $collector_cell [expr {-$rcf_x}] $rcf_y
pair_via via2 $rcf_x [expr {$rcf_y - $end}] 1.2 0.2
pair metal3 $rcf_x [expr {$rcf_y - $end - 0.2}] $track_vcf [expr {$rcf_y - $end + 0.2}]
pair_via via3 $track_vcf [expr {$rcf_y - $end}]
pair metal4 [expr {$track_vcf - 0.3}] [expr {$follower_y + 7.25 + $le}] \
    [expr {$track_vcf + 0.3}] [expr {$rcf_y - $end}]
pair_via via2 $rcf_x [expr {$rcf_y + $end}] 1.2 0.2
pair metal3 -$vcc_x [expr {$rcf_y + $end - 0.2}] $rcf_x [expr {$rcf_y + $end + 0.2}]
pair_via via3 -$vcc_x [expr {$rcf_y + $end}]

# Rail halves in series: VRAIL leaves the lower one and VCC the upper one on
# the P side, and the two meet at the N end.
set end [rsil_end $rail_half]
place xrraila $rail_cell 0 $rail_y0 90
place xrrailb $rail_cell 0 $rail_y1 90
foreach y [list $rail_y0 $rail_y1] {
    pair_via via2 $end $y 0.2 1.2
}
rect metal3 [expr {$end - 0.2}] $rail_y0 [expr {$end + 0.2}] $rail_y1
rect metal3 $track_rail [expr {$rail_y0 - 0.3}] -$end [expr {$rail_y0 + 0.3}]
via via3 $track_rail $rail_y0
rect metal3 -$vcc_x [expr {$rail_y1 - 0.3}] -$end [expr {$rail_y1 + 0.3}]
via via3 -$vcc_x $rail_y1
rect metal4 [expr {$track_rail - 0.3}] $rail_y0 [expr {$track_rail + 0.3}] [expr {$clamp_y + 6.3}]
stack $track_rail [expr {$clamp_y + 5.8}] 2 4

# Cascode divider legs across the foot of the block, VCC and GND at the P
# end, VCASC at the N end. The PCells have their origin at the body's lower
# left corner and their Metal1 pads 0.28 um beyond the body ends.
foreach cell {rppd_divider_top rppd_divider_bottom} parameters [list $divider_top $divider_bottom] \
    y [list $rct_y $rcb_y] {
    set length [dict get $parameters l]
    set end [expr {$length / 2.0 + 0.28}]
    place x$cell $cell [expr {-$length / 2.0}] [expr {$y + [dict get $parameters w] / 2.0}] 90
    foreach x [list -$end $end] {
        via via1 $x $y 0.3 0.5
        via via2 $x $y 0.3 0.5
    }
    rect metal3 $end [expr {$y - 0.2}] $track_casc [expr {$y + 0.2}]
    via via3 $track_casc $y
    set foot [expr {$cell eq "rppd_divider_top" ? -$vcc_x : $track_gnd}]
    rect metal3 $foot [expr {$y - 0.2}] -$end [expr {$y + 0.2}]
    via via3 $foot $y
}

# VCASC track up to the cascode gates
rect metal4 [expr {$track_casc - 0.3}] $rct_y [expr {$track_casc + 0.3}] $cascode_gate

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

set supply_top [expr {$gnd_top + 1.0}]
pin VCC metal4 [expr {-$vcc_x - 0.4}] $rail_y1 [expr {-$vcc_x + 0.4}] [expr {$supply_top + 0.8}]
rect metal4 [expr {$vcc_x - 0.4}] [expr {$rcf_y + [rsil_end $collector]}] \
    [expr {$vcc_x + 0.4}] [expr {$supply_top + 0.8}]
rect metal4 [expr {-$vcc_x - 0.4}] $supply_top [expr {$vcc_x + 0.4}] [expr {$supply_top + 0.8}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
gds write $out_dir/th_core.gds
quit -noprompt
