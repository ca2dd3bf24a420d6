# ----------------------------------------------------------------------------
# vco_core.tcl  Magic drawing of the VCO integrator core
# ----------------------------------------------------------------------------

# Fixed seed, so the generated cell names repeat from run to run
random seed 2026
load vco_core

# ---- Drawing helpers -------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A cut region with both of its metals grown past it
proc via {cut x y {width 0.2} {height 0.2}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    set grow [expr {$cut eq "via5" ? 0.4 : 0.1}]
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - $hw - $grow}] [expr {$y - $hh - $grow}] \
            [expr {$x + $hw + $grow}] [expr {$y + $hh + $grow}]
    }
    rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# ---- Channels --------------------------------------------------------------
# Drains and sources rise on Metal2 to Metal3 tracks above the device row,
# gates fall on Metal2 to tracks below it, and capacitor plates come down
# on Metal4 to the upper tracks. VIN runs between the supplies, away from
# SUM: any coupling between them puts charge on CINT whenever VIN moves.
set upper {VSS VIN VDD so1 so2 si1 si2 VDARK SUM OUT wi wo rs rr rg tail xa xb ya za zb vcp vcn}
set lower {P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOS WOR CLR NB PB INM VDARK rg ya vcp vcn}
set index 0
foreach net $upper { dict set uppery $net [expr {8.0 + $index}]; incr index }
set index 0
foreach net $lower { dict set lowery $net [expr {-3.0 - $index}]; incr index }

proc up {net x y} {
    global uppery upperx
    set track [dict get $uppery $net]
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track
    via via2 $x $track
    lappend upperx($net) $x
}

proc down {net x y} {
    global lowery lowerx
    set track [dict get $lowery $net]
    rect m2 [expr {$x - 0.1}] $track [expr {$x + 0.1}] $y
    via via2 $x $track
    lappend lowerx($net) $x
}

proc drop {net x y {width 1.0}} {
    global uppery upperx
    set track [dict get $uppery $net]
    rect m4 [expr {$x - $width / 2.0}] $track [expr {$x + $width / 2.0}] $y
    via via3 $x $track
    lappend upperx($net) $x
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# ---- Devices ---------------------------------------------------------------
# Every transistor has its own tap ring, held 0.9 um from its core: with no
# top gate contact the generator's own distance puts the ring's pSD too near
# the gate (pSD.i1, pSD.j1). Rings stand 0.84 um apart, so that their
# thick-oxide markers (and PMOS wells) merge while the taps keep their
# spacing. A Metal1 rail joins the ring bottoms of a group.
set margin {nmos 0.42 pmos 0.77}

proc place {name type w l x {nf 1}} {
    box values [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf m 1 \
        guard 1 topc 0 botc 1 set_y_to_guard 0.9
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [expr {$x + ($x2 - $x1) - 2 * [dict get $::margin $type]}]
}

proc terminal {name pin} {
    goto $name/$pin
    return [lrange [box values] 0 1]
}

proc device {name type w l drain gate source x} {
    set right [place $name $type $w $l $x]
    up $drain {*}[terminal $name D]
    up $source {*}[terminal $name S]
    down $gate {*}[terminal $name G]
    return $right
}

proc group {x ring type devices} {
    set start $x
    foreach spec $devices {
        set x [expr {[device [lindex $spec 0] $type {*}[lrange $spec 1 end] $x] + 0.84}]
    }
    rect m1 [expr {$start - 1.2}] -0.08 [expr {$x - 0.84}] 0.08
    via via1 [expr {$start - 0.9}] 0
    up $ring [expr {$start - 0.9}] 0
    return $x
}

# CS switches, under the sampling array
group 8.0 VSS nmos {
    {MS1A 0.5 0.45 so1 P1  VDARK}
    {MS1B 0.5 0.45 so1 P2  VIN}
    {MS1C 0.5 0.45 si1 P1E VDARK}
    {MS1D 0.5 0.45 si1 P2E SUM}
    {MS2A 0.5 0.45 so2 Q1  VDARK}
    {MS2B 0.5 0.45 so2 Q2  VIN}
    {MS2C 0.5 0.45 si2 Q1E VDARK}
    {MS2D 0.5 0.45 si2 Q2E SUM}
}

# Clear switch, under CI1
group 75.0 VSS nmos {
    {MCLR 1 0.45 OUT CLR SUM}
}

# CW switches and window ramp mirrors, under CW
set x [group 125.0 VSS nmos {
    {MWIR 2   0.45 wi WIR VDARK}
    {MWIN 2   0.45 wi WIN SUM}
    {MWOS 2   0.45 wo WOS rs}
    {MRS  0.5 2    rs NB  VSS}
    {MWOR 2   0.45 wo WOR rr}
    {MRN  0.5 2    rg NB  VSS}
}]
group [expr {$x + 3.0}] VDARK pmos {
    {MRR 1 2 rr rg VDARK}
    {MRD 1 2 rg rg VDARK}
}

# OTA, NMOS side. The input pair is one diffusion of eight 4 um fingers,
# ABBAABBA: xa drains on strips 0, 4 and 8, xb on 2 and 6, tail between.
set x 195.0
set x [expr {[device MT nmos 1 2 tail NB VSS $x] + 0.84}]
set x [expr {[place XM12 nmos 4 2 $x 8] + 0.84}]
lassign [terminal XM12 D0] strip0 stripy
set pitch [expr {[lindex [terminal XM12 S1] 0] - $strip0}]
foreach strip {0 1 2 3 4 5 6 7 8} net {xa tail xb tail xa tail xb tail xa} {
    up $net [expr {$strip0 + $strip * $pitch}] $stripy
}
foreach finger {0 1 2 3 4 5 6 7} net {VDARK INM INM VDARK VDARK INM INM VDARK} {
    down $net {*}[terminal XM12 G$finger]
}
foreach spec {
    {MNA  2   1 ya   vcn za}
    {MNB  2   1 OUT  vcn zb}
    {MMA  1   2 za   ya  VSS}
    {MMB  1   2 zb   ya  VSS}
    {MBN  0.5 8 vcn  vcn VSS}
    {MBPS 0.5 4 vcp  NB  VSS}
} {
    set x [expr {[device [lindex $spec 0] nmos {*}[lrange $spec 1 end] $x] + 0.84}]
}
rect m1 193.8 -0.08 [expr {$x - 0.84}] 0.08
via via1 194.1 0
up VSS 194.1 0

# OTA, PMOS side
group [expr {$x + 3.0}] VDD pmos {
    {MPA  2   2 xa  PB  VDD}
    {MPB  2   2 xb  PB  VDD}
    {MCA  4   1 ya  vcp xa}
    {MCB  4   1 OUT vcp xb}
    {MBP  0.5 8 vcp vcp VDD}
    {MBNS 0.5 2 vcn PB  VDD}
}

# ---- Capacitors ------------------------------------------------------------
# Plates stand on Metal5 (bottom) with the top plate on TopMetal1, 0.8 um
# inside. Cell origin is the lower left corner of the bottom plate.
set capy 40.0

proc capacitor {name side x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 80 lmax 80
}

# Bottom plate: a Metal5 tab below the plate, then Metal4 down
proc bottom_tab {net x y} {
    rect m5 [expr {$x - 1.5}] [expr {$y - 3.0}] [expr {$x + 1.5}] $y
    via via4 $x [expr {$y - 2.0}] 1.0 1.0
    drop $net $x [expr {$y - 2.0}]
}

# Top plate: a TopMetal1 tab over a Metal5 island below the plate
proc top_tab {net x y} {
    rect m6 [expr {$x - 1.5}] [expr {$y - 3.8}] [expr {$x + 1.5}] [expr {$y + 1.3}]
    rect m5 [expr {$x - 1.2}] [expr {$y - 6.0}] [expr {$x + 1.2}] [expr {$y - 1.5}]
    via via5 $x [expr {$y - 2.6}] 1.6 1.6
    via via4 $x [expr {$y - 5.0}] 1.0 1.0
    drop $net $x [expr {$y - 5.0}]
}

# Integrating pair CI1 and CI2 mirrored about CW, load CL beside them
set big {
    CI1 57.7 48.0  SUM 0.7 OUT 0.3
    CW  71.6 113.0 wi  0.3 wo  0.7
    CI2 57.7 191.9 SUM 0.3 OUT 0.7
    CL  25.8 257.0 OUT 0.3 VSS 0.7
}
foreach {name side x top at bottom bt} $big {
    capacitor $name $side $x $capy
    set plate [expr {$side + 1.2}]
    top_tab $top [expr {$x + $at * $plate}] $capy
    bottom_tab $bottom [expr {$x + $bt * $plate}] $capy
}

# ---- Sampling array --------------------------------------------------------
# Four rows of four 4.03 um units. CS1 and CS2 have two units each in the
# middle, A B over B A with A for CS1, inside a ring of twelve dummies. Each
# dummy's top plate is tied to its own bottom plate and every dummy to VSS,
# so LVS drops them as shorted dummies.
set unit 4.03
set plate [expr {$unit + 1.2}]
set half [expr {$plate / 2.0}]
set columnpitch [expr {$plate + 6.0}]
set rowpitch [expr {$plate + 4.0}]
set csx 0.0

proc unit_at {column row} {
    global csx capy columnpitch rowpitch
    return [list [expr {$csx + $column * $columnpitch}] [expr {$capy + $row * $rowpitch}]]
}

# Dummy short: an outward Metal5 tab under a TopMetal1 strap, one TopVia1
proc dummy {name column row side} {
    global plate
    lassign [unit_at $column $row] x y
    capacitor $name $::unit $x $y
    set cx [expr {$x + $plate / 2.0}]
    set cy [expr {$y + $plate / 2.0}]
    switch $side {
        down  { rect m5 [expr {$cx - 1.5}] [expr {$y - 3.0}] [expr {$cx + 1.5}] $y
                rect m6 [expr {$cx - 1.0}] [expr {$y - 3.0}] [expr {$cx + 1.0}] [expr {$y + 1.0}]
                via via5 $cx [expr {$y - 1.8}] 1.0 1.0 }
        up    { set top [expr {$y + $plate}]
                rect m5 [expr {$cx - 1.5}] $top [expr {$cx + 1.5}] [expr {$top + 3.0}]
                rect m6 [expr {$cx - 1.0}] [expr {$top - 1.0}] [expr {$cx + 1.0}] [expr {$top + 3.0}]
                via via5 $cx [expr {$top + 1.8}] 1.0 1.0 }
        left  { rect m5 [expr {$x - 3.0}] [expr {$cy - 1.5}] $x [expr {$cy + 1.5}]
                rect m6 [expr {$x - 3.0}] [expr {$cy - 1.0}] [expr {$x + 1.0}] [expr {$cy + 1.0}]
                via via5 [expr {$x - 1.8}] $cy 1.0 1.0 }
        right { set right [expr {$x + $plate}]
                rect m5 $right [expr {$cy - 1.5}] [expr {$right + 3.0}] [expr {$cy + 1.5}]
                rect m6 [expr {$right - 1.0}] [expr {$cy - 1.0}] [expr {$right + 3.0}] [expr {$cy + 1.0}]
                via via5 [expr {$right + 1.8}] $cy 1.0 1.0 }
    }
}

foreach {name column row side} {
    CD0 0 0 down   CD1  1 0 down   CD2  2 0 down   CD3  3 0 down
    CD4 0 1 left                                   CD5  3 1 right
    CD6 0 2 left                                   CD7  3 2 right
    CD8 0 3 up     CD9  1 3 up     CD10 2 3 up     CD11 3 3 up
} {
    dummy $name $column $row $side
}

# Dummy straps on Metal5 round the ring
foreach row {0 3} {
    foreach column {0 1 2} {
        lassign [unit_at $column $row] x y
        rect m5 [expr {$x + $plate}] [expr {$y + $half - 1.0}] [expr {$x + $columnpitch}] [expr {$y + $half + 1.0}]
    }
}
foreach column {0 3} {
    foreach row {0 1 2} {
        lassign [unit_at $column $row] x y
        rect m5 [expr {$x + $half - 1.0}] [expr {$y + $plate}] [expr {$x + $half + 1.0}] [expr {$y + $rowpitch}]
    }
}

# Dummies to VSS from the first bottom unit's tab
lassign [unit_at 0 0] x y
rect m5 [expr {$x + $half - 1.5}] [expr {$y - 6.0}] [expr {$x + $half + 1.5}] [expr {$y - 3.0}]
via via4 [expr {$x + $half}] [expr {$y - 5.0}] 1.0 1.0
drop VSS [expr {$x + $half}] [expr {$y - 5.0}]

# Core units. Every unit has the same two tabs: the top plate leaves on
# TopMetal1 into the outer column gap and the bottom plate on Metal5 into
# the middle one, so CS2's wiring is the mirror image of CS1's. Top and
# bottom leads fall to their tracks in different gaps: side by side on
# Metal4 they would add several fF across each capacitor.
set plates {CS1 {si1 so1} CS2 {si2 so2}}

# Metal4 lanes, as distances into the outer and middle gap from the unit.
# Upper and lower units take different lanes, so that their leads pass.
set lanes {2 {4.4 1.35} 1 {2.2 2.45}}

proc gap_x {edge out offset} {
    return [expr {$edge + $out * $offset}]
}

foreach {name capacitor column row} {
    CS1A CS1 1 2    CS2A CS2 2 2
    CS2B CS2 1 1    CS1B CS1 2 1
} {
    lassign [unit_at $column $row] x y
    capacitor $name $unit $x $y
    lassign [dict get $plates $capacitor] top bottom
    lassign [dict get $lanes $row] toplane bottomlane
    if {$column == 1} {
        set outer $x
        set inner [expr {$x + $plate}]
        set out -1
    } else {
        set outer [expr {$x + $plate}]
        set inner $x
        set out 1
    }
    set in [expr {-$out}]

    # Top plate
    rect m6 [gap_x $outer $out -1.5] [expr {$y + 2.6}] [gap_x $outer $out 3.4] [expr {$y + 4.6}]
    via via5 [gap_x $outer $out 2.5] [expr {$y + 3.6}] 1.0 1.0
    rect m5 [gap_x $outer $out 1.6] [expr {$y + 3.1}] [gap_x $outer $out 4.9] [expr {$y + 4.1}]
    via via4 [gap_x $outer $out $toplane] [expr {$y + 3.6}] 0.4 0.4
    drop $top [gap_x $outer $out $toplane] [expr {$y + 3.6}] 0.6

    # Bottom plate
    rect m5 [gap_x $inner $in -0.5] [expr {$y + 0.6}] [gap_x $inner $in 2.75] [expr {$y + 1.6}]
    via via4 [gap_x $inner $in $bottomlane] [expr {$y + 1.1}] 0.4 0.4
    drop $bottom [gap_x $inner $in $bottomlane] [expr {$y + 1.1}] 0.6
}

# ---- Channel links and tracks ----------------------------------------------
# Nets with both an upper and a lower track meet on Metal4 past the row's end
set x 292.0
foreach net {VDARK rg ya vcp vcn} {
    set low [dict get $lowery $net]
    via via3 $x $low
    lappend lowerx($net) $x
    drop $net $x $low
    set x [expr {$x + 2.0}]
}

foreach {tracks xs} {uppery upperx lowery lowerx} {
    foreach net [array names $xs] {
        set points [lsort -real [set ${xs}($net)]]
        set y [dict get [set $tracks] $net]
        rect m3 [expr {[lindex $points 0] - 0.2}] [expr {$y - 0.2}] \
            [expr {[lindex $points end] + 0.2}] [expr {$y + 0.2}]
    }
}

# ---- Ports and output ------------------------------------------------------
foreach net {VDD VSS VIN VDARK SUM OUT} {
    label_at $net m3 [lindex [lsort -real $upperx($net)] 0] [dict get $uppery $net]
}
foreach net {INM P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOR WOS CLR PB NB} {
    label_at $net m3 [lindex [lsort -real $lowerx($net)] 0] [dict get $lowery $net]
}

file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
