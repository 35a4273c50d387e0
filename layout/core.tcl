# mbar_core drawn with the kit's generators (Magic); make layout writes build/layout/mbar_core.gds

# --- Sizes (schematic: spice/mbar_core.spice) ------------------------------------------
set wf     20.0     ;# finger width of MN1, MN2, MX, MS
set l_sw   0.6      ;# MN1, MN2: w = 3000u l = 0.6u ng = 150
set nf_sw  150
set l_mx   0.6      ;# MX: w = 1000u l = 0.6u ng = 50
set nf_mx  50
set l_ms   0.5      ;# MS: w = 600u l = 0.5u ng = 30
set nf_ms  30
set w_mf   10.0     ;# MF: w = 400u l = 0.6u ng = 40
set l_mf   0.6
set nf_mf  40
set w_st   10.0     ;# ST1A ST0A ST1B ST0B: w = 20u l = 0.6u ng = 2
set l_st   0.6
set nf_st  2
set c_cc   68.3     ;# C1, C2: 7.0 pF
set c_f    28.3     ;# CF1, CF2: 1.2 pF
set c_t1   36.5     ;# CT1A, CT1B: 2.0 pF
set c_t0   25.8     ;# CT0A, CT0B: 1.0 pF

# --- Placement ---------------------------------------------------------------------------
set pitch_sw [expr {$l_sw + 0.38}]       ;# finger pitch: l + 2 x 0.19 (gate to contact centre)
set pitch_mx [expr {$l_mx + 0.38}]
set pitch_ms [expr {$l_ms + 0.38}]
set pitch_st [expr {$l_st + 0.38}]
set pitch_mf [expr {$l_mf + 0.38}]
set x_mn   104.3    ;# MN1 at -x_mn, MN2 at +x_mn; MX at 0 (6 um between the arrays)
set y_ms   -38.1    ;# MS centre: its top 1 um under the VSS bus
set y_mf   19.0     ;# MF centre, on the axis above the LA bar
set x_st1  -98.35   ;# ST1A under CT1A
set x_st0  -132.3   ;# ST0A under CT0A
set y_st   19.0     ;# trim switches' centre
set y_cap  35.0     ;# lower edge of the caps' Metal5
set gap_c  2.8      ;# MIM to MIM
set x_c1   -9.0     ;# C1's MIM edge nearest the axis
set x_ring 190.0    ;# outer edge of the tie ring
set y_rb   -51.2    ;# lower edge of the ring's Metal1
set y_rt   107.1    ;# upper edge of the ring's Metal1
set x_sg   15.68    ;# SG runs on Metal4 at x = +-x_sg (over MX's columns 40 to 42)
set x_g    182.5    ;# G1 runs on Metal2 at x = -x_g, G2 at +x_g

# --- Helpers -----------------------------------------------------------------------------
drc off
gds readonly true

proc um {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}

# paint LAYER over the rectangle x1 y1 x2 y2 (um)
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the same, and its mirror image about the axis
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# a substrate tie: the kit's subconn_draw (psd, contacts, Metal1) on a contact strip
# 0.3 um across, centred on the line from x1 y1 to x2 y2 (one of them horizontal)
proc tie {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        box values [um $x1] [um [expr {$y1 - 0.15}]] [um $x2] [um [expr {$y1 + 0.15}]]
    } else {
        box values [um [expr {$x1 - 0.15}]] [um $y1] [um [expr {$x1 + 0.15}]] [um $y2]
    }
    sg13g2::subconn_draw
}

# a port label on LAYER at x y, made a port of the cell in schematic order
set port_no 0
proc pin {name layer x y} {
    global port_no
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make [incr port_no]
    select clear
}

# one device cell from a kit generator
proc mos {name w l nf} {
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    # gate contacts on one side only (the generator's top), Via1 over 90 % of each
    # source and drain so that the gate's Metal2 strip keeps its spacing
    sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
             viasrc 90 viadrn 90 doports 0]]
}
proc mim {name side} {
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $side l $side doports 0]]
}

# place CELL with its origin at x y (orientation "" or h (mirrored) or v (upside down))
proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# x of column i (0 .. nf) of a MOS cell centred at xc; even columns are drains
proc col {xc i nf pitch} {return [expr {$xc + ($i - $nf / 2.0) * $pitch}]}

# --- Devices -----------------------------------------------------------------------------
mos mbar_core_mn $wf $l_sw $nf_sw
mos mbar_core_mx $wf $l_mx $nf_mx
mos mbar_core_ms $wf $l_ms $nf_ms
mos mbar_core_st $w_st $l_st $nf_st
mos mbar_core_mf $w_mf $l_mf $nf_mf
mim mbar_core_cc $c_cc
mim mbar_core_cf $c_f
mim mbar_core_ct1 $c_t1
mim mbar_core_ct0 $c_t0

cellname create mbar_core
load mbar_core -silent

# Generated MOS cells (w = 20): Activ y -10.095 .. 9.905, source/drain Metal2 stripes
# (0.2 um) y -9.075 .. 8.885, gate strip (Metal1 + Metal2) y 9.98 .. 10.27 above.
place mbar_core_mn [expr {-$x_mn}] 0            ;# MN1: drains LA, gate G1
place mbar_core_mn $x_mn 0 h                    ;# MN2: drains LB, gate G2
place mbar_core_mx 0 0 v                        ;# MX: drains LA, sources LB, gate (below) SG
place mbar_core_ms 0 $y_ms v                    ;# MS: drains VOUT, gate (below) SG
place mbar_core_mf 0 $y_mf                      ;# MF: drains LA, sources LB, gate SX
place mbar_core_st $x_st1 $y_st                 ;# ST1A: T1A, TRIM1
place mbar_core_st $x_st0 $y_st                 ;# ST0A: T0A, TRIM0
place mbar_core_st [expr {-$x_st1}] $y_st h     ;# ST1B
place mbar_core_st [expr {-$x_st0}] $y_st h     ;# ST0B

# MIM caps, lower Metal5 edges at y_cap, from the axis outwards: C, CT1, CT0, CF
set xr $x_c1
foreach {cell side} [list mbar_core_cc $c_cc mbar_core_ct1 $c_t1 mbar_core_ct0 $c_t0 \
                         mbar_core_cf $c_f] {
    set xc [expr {$xr - $side / 2.0}]
    set yc [expr {$y_cap + 0.6 + $side / 2.0}]
    place $cell $xc $yc                          ;# left half: C1 CT1A CT0A CF1
    place $cell [expr {-$xc}] $yc h              ;# right half: C2 CT1B CT0B CF2
    set cx($cell) $xc
    set xr [expr {$xr - $side - $gap_c}]
}

# --- Switches MN1, MN2: drains up into LA/LB plates, sources down into the VSS bus ------
for {set i 0} {$i <= $nf_sw} {incr i} {
    set x [col [expr {-$x_mn}] $i $nf_sw $pitch_sw]
    if {$i % 2 == 0} {
        mrect via2 [expr {$x - 0.1}] -8.0 [expr {$x + 0.1}] 8.0
    } else {
        mrect m2 [expr {$x - 0.1}] -13.1 [expr {$x + 0.1}] -9.0
    }
}
set xa [expr {-$x_mn - $nf_sw / 2.0 * $pitch_sw - 0.6}]    ;# plates' outer edge
set xb [expr {-$x_mn + $nf_sw / 2.0 * $pitch_sw + 0.6}]    ;# plates' inner edge
mrect m3 $xa -8.5 $xb 8.5                      ;# LA (left), LB (right): Metal3 plate
mrect m4 $xa -8.5 $xb 8.5                      ;# and Metal4 over it
foreach y {-7.5 -4.5 -1.5 1.5 4.5 7.5} {
    mrect via3 [expr {$xa + 0.3}] [expr {$y - 0.1}] [expr {$xb - 0.3}] [expr {$y + 0.1}]
}
# gates: the strip runs on to the G1 (G2) riser at the outer end
mrect m2 [expr {-$x_g - 1.0}] 9.98 [col [expr {-$x_mn}] 0 $nf_sw $pitch_sw] 10.27
mrect m2 [expr {-$x_g - 1.0}] 9.98 [expr {-$x_g + 1.0}] 48.0

# --- Coil shunt MX (upside down): drains up to the LA bar, sources to LB on Metal4 ------
for {set i 0} {$i <= $nf_mx} {incr i} {
    set x [col 0 $i $nf_mx $pitch_mx]
    rect via2 [expr {$x - 0.1}] -8.0 [expr {$x + 0.1}] 8.0
    if {$i % 2 == 0} {
        rect m3 [expr {$x - 0.15}] -8.0 [expr {$x + 0.15}] 10.8
    } else {
        rect m3 [expr {$x - 0.15}] -8.0 [expr {$x + 0.15}] 8.0
        rect via3 [expr {$x - 0.1}] -7.5 [expr {$x + 0.1}] 7.5
    }
}
set xm [expr {$nf_mx / 2.0 * $pitch_mx + 0.7}]
rect m3 -35.0 10.6 $xm 13.0                    ;# LA bar over MX
mrect m3 -35.0 8.4 $xb 10.6                    ;# joins the bar to MN1's plate (and MN2's stub)
rect m4 [expr {-$xm}] -8.5 [expr {-$xb}] 8.5   ;# LB: Metal4 over MX, into MN2's plate
# coupling-capacitor risers on Metal4, LB (to C1) left of the axis, LA (to C2) right
rect m4 -7.0 8.0 -2.0 65.0
rect m4 2.0 10.6 7.0 65.0
rect via3 2.3 10.9 6.7 12.7

# --- Fast coil shunt MF on the axis: drains down to the LA bar, sources to LB on Metal4 ---
# Centred on the mirror line like MX, so LA and LB see the same device.
for {set i 0} {$i <= $nf_mf} {incr i} {
    set x [col 0 $i $nf_mf $pitch_mf]
    rect via2 [expr {$x - 0.1}] [expr {$y_mf - 4.0}] [expr {$x + 0.1}] [expr {$y_mf + 3.8}]
    if {$i % 2 == 0} {
        rect m3 [expr {$x - 0.15}] 12.9 [expr {$x + 0.15}] [expr {$y_mf + 4.0}]
    } else {
        rect m3 [expr {$x - 0.15}] [expr {$y_mf - 5.0}] [expr {$x + 0.15}] [expr {$y_mf + 6.6}]
    }
}
set xf2 [expr {$nf_mf / 2.0 * $pitch_mf + 0.4}]
rect m3 [expr {-$xf2}] [expr {$y_mf + 5.6}] $xf2 [expr {$y_mf + 6.6}]  ;# sources' strap
foreach x {-16.0 13.0} {                                               ;# down to LB over MX
    rect m4 $x 8.0 [expr {$x + 3.0}] [expr {$y_mf + 6.6}]
    rect via3 [expr {$x + 0.3}] [expr {$y_mf + 5.7}] [expr {$x + 2.7}] [expr {$y_mf + 6.5}]
}
rect m2 -0.98 [expr {$y_mf + 4.98}] 0.98 [expr {$y_mf + 5.6}]          ;# SX pad on the gate strip

# --- VSS bus and the VOUT shunt MS (upside down, gate below) ------------------------------
rect m2 [expr {-$x_ring}] -27.0 $x_ring -13.0
rect m3 [expr {-$x_ring}] -27.0 $x_ring -13.0
foreach y {-26.0 -23.0 -20.0 -17.0 -14.0} {
    rect via2 [expr {-$x_ring + 0.5}] [expr {$y - 0.1}] [expr {$x_ring - 0.5}] [expr {$y + 0.1}]
}
for {set i 0} {$i <= $nf_ms} {incr i} {
    set x [col 0 $i $nf_ms $pitch_ms]
    if {$i % 2 == 0} {
        rect via2 [expr {$x - 0.1}] [expr {$y_ms - 8.0}] [expr {$x + 0.1}] [expr {$y_ms + 8.0}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y_ms + 9.0}] [expr {$x + 0.1}] -26.9
    }
}
set xv [expr {$nf_ms / 2.0 * $pitch_ms + 0.5}]
rect m3 [expr {-$xv}] [expr {$y_rb - 1.4}] $xv [expr {$y_ms + 8.5}]   ;# VOUT plate

# --- SG: from MS's gate strip up to MX's, on Metal4 at x = +-x_sg -------------------------
set y_gms [expr {$y_ms - 10.27}]                ;# MS's gate strip, lower edge
# The pads cover the gate strips' whole height between two columns: the strips' Metal2
# steps by 0.045 um at each gate via, and a pad edge near a step leaves a notch (M2.b).
mrect m2 [col 0 $nf_ms $nf_ms $pitch_ms] $y_gms [expr {$x_sg + 0.98}] [expr {$y_gms + 0.29}]
foreach {yl yh} [list $y_gms [expr {$y_gms + 1.27}] -11.3 -9.98] {
    mrect m2 [expr {$x_sg - 0.98}] $yl [expr {$x_sg + 0.98}] $yh
    mrect m3 [expr {$x_sg - 0.5}] $yl [expr {$x_sg + 0.5}] [expr {$yl + 1.0}]
    mrect via2 [expr {$x_sg - 0.4}] [expr {$yl + 0.1}] [expr {$x_sg + 0.4}] [expr {$yl + 0.9}]
    mrect via3 [expr {$x_sg - 0.4}] [expr {$yl + 0.1}] [expr {$x_sg + 0.4}] [expr {$yl + 0.9}]
}
mrect m4 [expr {$x_sg - 0.5}] $y_gms [expr {$x_sg + 0.5}] -10.3

# --- Trim switches: sources to the top tie row, drains to their caps, gates to TRIM -----
foreach {xs bit} [list $x_st1 1 $x_st0 0] {
    set xd1 [col $xs 0 $nf_st $pitch_st]
    set xd2 [col $xs 2 $nf_st $pitch_st]
    mrect m1 [expr {$xs - 0.15}] 12.4 [expr {$xs + 0.15}] 14.1      ;# source to VSS
    mrect via2 [expr {$xd1 - 0.1}] 15.0 [expr {$xd1 + 0.1}] 22.8
    mrect via2 [expr {$xd2 - 0.1}] 15.0 [expr {$xd2 + 0.1}] 22.8
    mrect m3 [expr {$xs - 1.2}] 14.9 [expr {$xs + 1.2}] 22.9
    mrect via3 [expr {$xs - 1.0}] 15.2 [expr {$xs + 1.0}] 22.6
    mrect m4 [expr {$xs - 1.2}] 14.9 [expr {$xs + 1.2}] 34.5       ;# T1x / T0x riser
    mrect m5 [expr {$xs - 1.5}] 31.5 [expr {$xs + 1.5}] [expr {$y_cap + 0.5}]
    mrect via4 [expr {$xs - 1.0}] 31.9 [expr {$xs + 1.0}] 34.1
    # gate: a Metal2 spur from the gate strip up to its TRIM line (Metal3), on a cap
    # over the whole strip (no notch at its gate vias' steps)
    set yt [expr {$bit ? 26.0 : 28.5}]
    mrect m2 [expr {$xs - 0.98}] 23.98 [expr {$xs + 0.98}] 24.6
    mrect m2 [expr {$xs - 0.2}] 24.6 [expr {$xs + 0.2}] [expr {$yt + 1.0}]
    mrect via2 [expr {$xs - 0.2}] [expr {$yt + 0.3}] [expr {$xs + 0.2}] [expr {$yt + 0.7}]
}
set xt [expr {-$x_st0 + 0.7}]
rect m3 [expr {-$xt}] 26.0 $xt 27.0            ;# TRIM1
rect m3 [expr {-$xt}] 28.5 $xt 29.5            ;# TRIM0

# --- Caps' plates ------------------------------------------------------------------------
# C1's bottom plate (LB) and C2's (LA): a Metal5 tab over the risers, Via4 between
mrect m5 [expr {$x_c1 + 0.6}] $y_cap -2.0 [expr {$y_cap + $c_cc + 1.2}]
mrect via4 -6.7 [expr {$y_cap + 1.0}] -2.3 64.5
# top plates (G1, G2): a TopMetal1 strap along the row, down to the riser at x = -x_g
mrect m6 [expr {-$x_g - 2.0}] [expr {$y_cap + 4.0}] [expr {$x_c1 - 1.0}] [expr {$y_cap + 14.0}]
mrect m3 [expr {-$x_g - 1.0}] 40.0 [expr {-$x_g + 1.0}] 48.0
mrect m4 [expr {-$x_g - 1.0}] 40.0 [expr {-$x_g + 1.0}] 48.0
mrect m5 [expr {-$x_g - 1.0}] 40.0 [expr {-$x_g + 1.0}] 48.0
mrect via2 [expr {-$x_g - 0.8}] 40.2 [expr {-$x_g + 0.8}] 47.8
mrect via3 [expr {-$x_g - 0.8}] 40.2 [expr {-$x_g + 0.8}] 47.8
mrect via4 [expr {-$x_g - 0.8}] 40.2 [expr {-$x_g + 0.8}] 47.8
mrect via5 [expr {-$x_g - 0.9}] 40.1 [expr {-$x_g + 0.9}] 47.9
# CF1's and CF2's bottom plates (VSS): a Metal5 tab out to the ring, stacked down to it
set xf [expr {$cx(mbar_core_cf) - $c_f / 2.0 - 0.6}]
mrect m5 [expr {-$x_ring}] 55.0 $xf 61.0
foreach layer {m2 m3 m4} {mrect $layer [expr {-$x_ring}] 55.0 [expr {-$x_ring + 2.0}] 61.0}
foreach via {via1 via2 via3 via4} {
    mrect $via [expr {-$x_ring + 0.2}] 55.5 [expr {-$x_ring + 1.8}] 60.5
}

# --- Substrate ties (LU.b): Metal1 lines, then one tie a segment ---------------------------
mrect m1 [expr {-$x_ring}] $y_rb [expr {-$x_ring + 2.0}] $y_rt     ;# ring, left and right
rect m1 [expr {-$x_ring}] $y_rb $x_ring [expr {$y_rb + 0.9}]         ;# ring, bottom
rect m1 [expr {-$x_ring}] [expr {$y_rt - 1.2}] $x_ring $y_rt         ;# ring, top
rect m1 [expr {-$x_ring}] 11.4 $x_ring 12.6                          ;# top tie row
rect m1 [expr {-$x_ring}] -16.0 $x_ring -14.75                       ;# bottom tie row
rect via1 [expr {-$x_ring + 0.2}] -15.6 [expr {$x_ring - 0.2}] -15.2 ;# bottom row to the bus
mrect via1 [expr {-$x_ring + 0.2}] -26.8 [expr {-$x_ring + 1.8}] -13.2 ;# bus to the ring
set xr1 [expr {-$x_ring + 1.0}]
set xn1 [expr {-$x_mn - $nf_sw / 2.0 * $pitch_sw - 0.5}]   ;# MN1's outer end
set xn2 [expr {-$x_mn + $nf_sw / 2.0 * $pitch_sw + 0.5}]   ;# MN1's inner end
set xmx [expr {$nf_mx / 2.0 * $pitch_mx + 0.1}]
tie $xr1 [expr {$y_rb + 0.5}] $xr1 [expr {$y_rt - 0.5}]              ;# ring, left
tie [expr {-$xr1}] [expr {$y_rb + 0.5}] [expr {-$xr1}] [expr {$y_rt - 0.5}] ;# ring, right
tie [expr {$xr1 + 0.5}] [expr {$y_rb + 0.45}] [expr {-$xr1 - 0.5}] [expr {$y_rb + 0.45}] ;# ring, bottom
tie [expr {$xr1 + 0.5}] [expr {$y_rt - 0.6}] [expr {-$xr1 - 0.5}] [expr {$y_rt - 0.6}] ;# ring, top
tie $xn1 12.0 $xn2 12.0                        ;# top row, over MN1
tie [expr {-$xmx}] 12.0 $xmx 12.0              ;# top row, over MX
tie [expr {-$xn2}] 12.0 [expr {-$xn1}] 12.0    ;# top row, over MN2
tie $xn1 -15.37 $xn2 -15.37                    ;# bottom row, under MN1
tie [expr {-$xmx}] -15.37 $xmx -15.37          ;# bottom row, under MX (over MS)
tie [expr {-$xn2}] -15.37 [expr {-$xn1}] -15.37 ;# bottom row, under MN2
foreach xs [list $x_st1 $x_st0] {
    mrect m1 [expr {$xs - 3.3}] 12.4 [expr {$xs - 2.7}] 24.0
    tie [expr {$xs - 3.0}] 14.0 [expr {$xs - 3.0}] 23.8           ;# beside each trim switch
    tie [expr {-$xs + 3.0}] 14.0 [expr {-$xs + 3.0}] 23.8
}

# --- Ports, in the schematic's order -----------------------------------------------------
pin LA    m3 [expr {$xa + 2.0}] 0.0
pin LB    m3 [expr {-$xa - 2.0}] 0.0
pin G1    m2 [expr {-$x_g}] 30.0
pin G2    m2 $x_g 30.0
pin VOUT  m3 0.0 [expr {$y_rb - 0.7}]
pin SG    m4 $x_sg -21.5
pin SX    m2 0.0 [expr {$y_mf + 5.3}]
pin TRIM1 m3 0.0 26.5
pin TRIM0 m3 0.0 29.0
pin VSS   m2 0.0 -21.5

file mkdir build/layout
gds write build/layout/mbar_core.gds
quit -noprompt
