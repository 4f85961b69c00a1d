# SIZES
# UNIT the sink units and dummies, PC precharge, BA the fixed IB1 cascodes, TA
# and TD the IB1 top switches, TN2, TP2 and PD2 the IB2 gate switches and their
# dump twins, C2 the IB2 cascodes, CVTH, CRAMP and RDIV the ramp parts, CM1 to
# CM7 the comparator devices (CM1 also XM2, CM3 also XM4).
# key    model  w (um, total)  l (um)  fingers or segments
set sizes {
    UNIT  n  8     10    1
    PC    p  4     0.13  1
    BA    n  48    0.13  16
    TA    n  128   0.26  16
    TD    n  128   0.26  16
    TN2   n  0.6   0.13  1
    TP2   p  1.2   0.13  1
    PD2   n  0.6   0.13  1
    C2    n  0.75  0.13  1
    CVTH  n  20    16    1
    CRAMP c  11.5  11.5  1
    RDIV  r  1     77.6  4
    CM1   n  10    1     2
    CM3   p  16    0.5   2
    CM5   n  4     1     1
    CM6   p  4     0.13  1
    CM7   n  0.3   2     1
}

# DRAWING
# Blocks are drawn flat in the top cell through one transform, so a mirrored
# half is the same procedure run with sx = -1.
set ox 0
set oy 0
set sx 1
set prefix ""

proc fmt {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc X {x} { global ox sx; fmt [expr {$ox + $sx * $x}] }
proc Y {y} { global oy; fmt [expr {$oy + $y}] }

proc origin {x y mirror p} {
    global ox oy sx prefix
    set ox $x; set oy $y; set sx [expr {$mirror ? -1 : 1}]; set prefix $p
}

proc rect {layer x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]; set c [Y $y1]; set d [Y $y2]
    box values [expr {min($a,$b)}]um [expr {min($c,$d)}]um [expr {max($a,$b)}]um [expr {max($c,$d)}]um
    paint $layer
}

# DEVICES
# A record holds the local centre, finger width, length, finger count and
# flip, so pins are found in block coordinates.
proc size {key} {
    global sizes
    set i [lsearch -exact $sizes $key]
    lrange $sizes [expr {$i + 1}] [expr {$i + 4}]
}

proc finger {key} {
    lassign [size $key] model w l nf
    expr {double($w) / $nf}
}

proc span {key} {
    lassign [size $key] model w l nf
    expr {$nf * ($l + 0.38) + 0.3}
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [fmt [expr {[X $x] - ($x2 - $x1) / 2.0}]] [fmt [expr {[Y $y] - ($y2 - $y1) / 2.0}]]
}

proc fet {name key x y {flip 0}} {
    global dev prefix sx
    lassign [size $key] model w l nf
    set wf [fmt [expr {double($w) / $nf}]]
    # shorter source and drain strips keep metal2 clear of a joined gate bar
    set cover 100
    if {$nf > 1 && $l >= 0.42} { set cover [expr {int(100 * ($wf - 0.4) / ($wf - 0.15))}] }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${model}mos $prefix$name w $wf l $l nf $nf \
        conn_gates [expr {$nf > 1}] viasrc $cover viadrn $cover
    place $prefix$name $x $y
    if {$flip ^ ($sx < 0)} { sideways }
    select clear
    set dev($prefix$name) [list $x $y $wf $l $nf $flip $cover $model]
    if {$nf == 1 && $l < 0.42} {
        padgate $x [gy $name top] top
        padgate $x [gy $name bot] bot
    }
}

proc part {name device x y args} {
    global prefix
    box values 0 0 0 0
    magic::gencell sg13g2::$device $prefix$name {*}$args
    place $prefix$name $x $y
    select clear
}

proc sd {name k} {
    global dev prefix
    lassign $dev($prefix$name) x y w l nf flip
    set pitch [expr {$l + 0.38}]
    fmt [expr {$x + ($flip ? -1 : 1) * ($k * $pitch - $nf * $pitch / 2.0)}]
}

proc gx {name {finger -1}} {
    global dev prefix
    lassign $dev($prefix$name) x y w l nf flip
    if {$finger < 0} { set finger [expr {($nf - 1) / 2}] }
    fmt [expr {($flip ? -1 : 1) * ($l + 0.38) / 2 + [sd $name $finger]}]
}

proc gy {name side} {
    global dev prefix
    lassign $dev($prefix$name) x y w l nf flip
    fmt [expr {$y + ($side eq "top" ? 1 : -1) * ($w / 2.0 + 0.22)}]
}

proc cx {name} { global dev prefix; lindex $dev($prefix$name) 0 }
proc cy {name} { global dev prefix; lindex $dev($prefix$name) 1 }

# usable half height of a source or drain strip for a via2
proc reach {name} {
    global dev prefix
    lassign $dev($prefix$name) x y w l nf flip cover
    set strip [expr {$l < 0.42 && $w >= 0.58 ? $w - 0.36 : $w - 0.15}]
    expr {$strip * $cover / 200.0 - 0.25}
}

# WIRES
set wire 0.3

proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer y x1 x2} {
    global wire
    set h [expr {$wire / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2} {
    global wire
    set h [expr {$wire / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# a short gate's contact alone is under the metal2 area rule
proc padgate {x y side} {
    set out [expr {$side eq "top" ? 0.4 : -0.4}]
    rect m2 [expr {$x - 0.15}] [expr {$y - $out / 4}] [expr {$x + 0.15}] [expr {$y + $out}]
}

# cut: a via with the least metal around it, the wires give the area
proc cut {n x y} {
    rect m$n [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m[expr {$n + 1}] [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    via $n $x $y
}

# pad: metal3 long enough for the area rule, away from the gate in use
proc pad {x y dir} {
    rect m3 [expr {$x - 0.1}] [expr {$y - $dir * 0.145}] [expr {$x + 0.1}] [expr {$y + $dir * 0.61}]
}

# pin: via2 on a source or drain strip
proc pin {name k y} {
    global dev prefix
    lassign $dev($prefix$name) x0 y0 w l nf flip
    set x [sd $name $k]
    # a narrow contact alone is under the metal1 and metal2 area rules
    set out [expr {($k == 0) == ($flip == 0) ? -0.45 : 0.45}]
    if {$w < 0.5} {
        rect m1 [expr {$x + $out}] [expr {$y - 0.13}] [expr {$x - $out / 3.5}] [expr {$y + 0.13}]
    }
    if {[reach $name] < 0.1} {
        rect m2 [expr {$x + $out}] [expr {$y - 0.145}] [expr {$x - $out / 4.5}] [expr {$y + 0.145}]
    }
    cut 2 $x $y
    return $x
}

# lane: a pin on the track y, or on the strip centre with a metal4 jumper
proc lane {name k y} {
    global dev prefix
    set middle [cy $name]
    if {abs($y - $middle) <= [reach $name]} { return [pin $name $k $y] }
    set x [pin $name $k $middle]
    pad $x $middle [expr {[lindex $dev($prefix$name) 7] eq "p" ? 1 : -1}]
    drop $x $middle
    vwire m4 $x $middle $y
    drop $x $y
    return $x
}

proc gate {name side {finger -1}} {
    global dev prefix
    lassign $dev($prefix$name) x0 y0 w l nf
    set x [gx $name $finger]
    set y [gy $name $side]
    if {$nf == 1 && $l < 0.42} { padgate $x $y $side }
    cut 2 $x $y
    pad $x $y [expr {$side eq "top" ? 1 : -1}]
    return $x
}

# drop: metal3 to metal4
proc drop {x y} { cut 3 $x $y }

# stub: a gate taken on metal4 to a track
proc stub {name side y {finger -1}} {
    set x [gate $name $side $finger]
    set g [gy $name $side]
    drop $x $g
    vwire m4 $x $g $y
    drop $x $y
    return $x
}

# stack: metal1 up to metal4
proc stack {x y} {
    foreach n {1 2 3} { cut $n $x $y }
    hwire m1 $y [expr {$x - 0.15}] [expr {$x + 0.15}]
    vwire m2 $x [expr {$y - 0.1}] [expr {$y + 0.1}]
    vwire m3 $x [expr {$y - 0.1}] [expr {$y + 0.1}]
    vwire m4 $x [expr {$y - 0.1}] [expr {$y + 0.1}]
}

proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
}

proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
}

proc portlabel {name layer x y} {
    set a [X $x]; set b [Y $y]
    box values [expr {$a - 0.1}]um [expr {$b - 0.1}]um [expr {$a + 0.1}]um [expr {$b + 0.1}]um
    label $name c $layer
    select area label
    port make
    select clear
}

# SINK ARRAY
# The common-centroid plan is the comment grid that gen_sinks.py writes into
# ta_sinks.spice, top row first. Rows hang below y = 0 with a substrate strip
# between them. X1 rises on the axis, X2A and X2B beside it.
proc plan {} {
    set handle [open cells/ta_sinks.spice]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*   ([D1-4AB ]+)$} $line -> letters]} { lappend rows $letters }
    }
    close $handle
    return $rows
}

proc sinks {rows} {
    lassign [size UNIT] model w l
    set pitchx [expr {$l + 1.4}]
    set pitchy [expr {$w + 2.2}]
    set middle [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
    set edge [expr {$middle * $pitchx + $l / 2 + 1.4}]
    set bar [expr {$l / 2 - 0.2}]
    set strip [expr {$l / 2 + 0.19}]
    ptap [expr {-$edge - 0.3}] [expr {$edge + 0.3}] 0
    stack -$edge 0
    stack $edge 0
    set spans {}
    foreach letters $rows r [lsort -integer [lsearch -all $rows *]] {
        set y [expr {-($r + 0.5) * $pitchy}]
        set used 0
        foreach letter $letters c [lsearch -all $letters *] {
            set x [expr {($c - $middle) * $pitchx}]
            set name S${r}_$c
            fet $name UNIT $x $y
            pin $name 1 [expr {$y - 2.5}]
            switch $letter {
                D {
                    pin $name 0 [expr {$y - 2.5}]
                    set g [gy $name bot]
                    rect m2 [expr {$x + $bar}] [expr {$g - 0.145}] [expr {$x + $strip + 0.1}] [expr {$g + 0.5}]
                }
                A - B {
                    # the A lane and spine run on past their ends to the B lengths
                    set spine [expr {$letter eq "A" ? -1.5 : 1.5}]
                    set x [pin $name 0 [expr {$y + 1.5}]]
                    hwire m3 [expr {$y + 1.5}] [expr {$letter eq "A" ? $x - 3.0 : $x}] $spine
                    drop $spine [expr {$y + 1.5}]
                    lappend spans X2$letter [expr {$y + 1.5}]
                    gate $name top
                    set used 1
                }
                default {
                    pin $name 0 [expr {$y + 2.5}]
                    gate $name top
                    set used 1
                }
            }
        }
        set y1 [expr {$y - 0.5 * $pitchy}]
        ptap [expr {-$edge - 0.3}] [expr {$edge + 0.3}] $y1
        foreach x [list -$edge $edge] {
            stack $x $y1
            drop $x [expr {$y - 2.5}]
        }
        hwire m3 [expr {$y - 2.5}] -$edge $edge
        if {$used} {
            hwire m3 [expr {$y + 2.5}] [expr {-$middle * $pitchx}] [expr {$middle * $pitchx}]
            drop 0 [expr {$y + 2.5}]
            lappend spans X1 [expr {$y + 2.5}]
            set g [gy S${r}_0 top]
            hwire m3 $g [expr {-$edge - 1}] [expr {$edge + 1}]
            drop [expr {-$edge - 1}] $g
            drop [expr {$edge + 1}] $g
            lappend spans VBN $g
        }
    }
    vwire m4 -$edge 0 $y1
    vwire m4 $edge 0 $y1
    return [list $edge $y1 $spans]
}

# STEERING SWITCHES
# The fixed IB1 cascodes and the IB2 cascodes sit in the lowest row over the
# array, the IB1 top switches above them. The IB2 gate switches follow: the
# NMOS of each pass gate with its pull-down, then the PMOS, with the gate node
# on metal4 between the NMOS pair. The A half is drawn at x < 0 and mirrored
# for B; the dump branch of IB1 is on the axis.
set yb 4.0
set yt [expr {$yb + ([finger BA] + [finger TA]) / 2 + 2.0}]
set jog [expr {$yt + [finger TA] / 2 + 1.5}]
set ytap [expr {$jog + 1.0}]
set yn [expr {$ytap + 2.5}]
set yp [expr {$yn + 7.6}]
set ywell [expr {$yp + 4.0}]
set tracks {GA2 0 NA2 1 PREN 2}

# rails of the A side, mirrored for B
set xvdd -1.0
set xra -28.85
set xvcn -30.0
set xvss -30.6
set xport -33.0

proc track {net} {
    global tracks yn
    expr {$yn + 2.2 + 0.7 * [dict get $tracks [string map {NB NA GB GA} $net]]}
}

proc column {tag x ngate pgate cascode} {
    global yn yp jog
    fet TN$tag TN2 [expr {$x - [span TN2] / 2 - 0.6}] $yn
    fet PD$tag PD2 [expr {$x + [span PD2] / 2 + 0.6}] $yn
    fet TP$tag TP2 [expr {$x - [span TP2] / 2 - 1.2}] $yp

    # pass gate and pull-down
    set nf [lindex [size TN2] 3]
    for {set k 1} {$k <= $nf} {incr k 2} { pin TN$tag $k $yn }
    for {set k 0} {$k <= $nf} {incr k 2} { lane TN$tag $k [expr {$yn - 1.0}] }
    set nf [lindex [size PD2] 3]
    for {set k 0} {$k <= $nf} {incr k 2} { pin PD$tag $k $yn }
    for {set k 1} {$k <= $nf} {incr k 2} { lane PD$tag $k [expr {$yn - 1.8}] }
    hwire m3 $yn [sd TN$tag 1] [sd PD$tag [expr {$nf - $nf % 2}]]
    set nf [lindex [size TP2] 3]
    for {set k 1} {$k <= $nf} {incr k 2} { pin TP$tag $k $yp }
    for {set k 0} {$k <= $nf} {incr k 2} { lane TP$tag $k [expr {$yp + 1.5}] }
    hwire m3 $yp [sd TP$tag 1] $x
    hwire m3 $yp [sd TP$tag [expr {$nf - 1 + $nf % 2}]] $x

    # gate node down to the cascode
    drop $x $yp
    drop $x $yn
    vwire m4 $x $yp $jog
    drop $x $jog
    set g [gate $cascode top]
    hwire m3 $jog [expr {min($x, $g) - 0.2}] [expr {max($x, $g) + 0.2}]
    drop $g $jog
    vwire m4 $g $jog [gy $cascode top]
    drop $g [gy $cascode top]

    stub TN$tag top [track $ngate]
    stub PD$tag top [track $pgate]
    stub TP$tag bot [track $pgate]
}

# one IB1 branch: fixed cascode below, top switch above, joined on metal4
proc branch {tag x top} {
    global yb yt
    fet B$tag BA $x $yb
    fet T$tag $top $x $yt
    set nf [lindex [size BA] 3]
    for {set k 0} {$k <= $nf} {incr k} { pin B$tag $k [expr {$k % 2 ? $yb - 0.8 : $yb + 0.8}] }
    hwire m3 [expr {$yb + 0.8}] [sd B$tag 0] [sd B$tag $nf]
    gate B$tag top
    set nf [lindex [size $top] 3]
    set half [expr {[span BA] / 2 - 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [pin T$tag $k [expr {$k % 2 ? $yt - 2.0 : $yt + 2.0}]]
        if {$k % 2 && abs($x - [cx B$tag]) <= $half} {
            drop $x [expr {$yt - 2.0}]
            drop $x [expr {$yb + 0.8}]
            vwire m4 $x [expr {$yb + 0.8}] [expr {$yt - 2.0}]
        }
    }
    hwire m3 [expr {$yt - 2.0}] [expr {[sd T$tag 1] - 0.2}] [expr {[sd T$tag [expr {$nf - 1}]] + 0.2}]
}

proc switches {} {
    global yb yt yn yp ytap ywell xvdd xra xvcn xvss xport
    origin 0 0 0 ""
    branch D 0 TD
    gate TD bot
    hwire m3 [gy TD bot] [gx TD] $xport
    set middle [expr {max([span BA], [span TD]) / 2}]
    set vcn [gy BD top]
    foreach mirror {0 1} half {A B} {
        origin 0 0 $mirror ${half}_
        set dump [expr {-$middle - 1.6}]
        set main [expr {$dump - 1.2}]
        fet CD2 C2 $dump $yb 1
        fet C2 C2 $main $yb
        branch $half [expr {$main - [span C2] / 2 - 1.6 - [span BA] / 2}] TA
        fet PC PC -20 $yp

        # IB2 cascodes: sources together, drains out to RA and VDD
        set x2 [fmt [expr {([pin C2 1 $yb] + [pin CD2 1 $yb]) / 2}]]
        hwire m3 $yb [sd C2 1] [sd CD2 1]
        drop $x2 $yb
        vwire m4 $x2 $yb 1.5
        drop $x2 1.5
        hwire m3 1.5 $x2 -1.5
        drop -1.5 1.5
        foreach name {C2 CD2} out {-0.8 0.8} {
            set x [fmt [expr {[pin $name 0 $yb] + $out}]]
            hwire m3 $yb [sd $name 0] $x
            drop $x $yb
            vwire m4 $x $yb [expr {$yt + 2.0}]
            drop $x [expr {$yt + 2.0}]
        }
        hwire m3 [expr {$yt + 2.0}] $xra [expr {[sd C2 0] - 0.8}]
        drop $xra [expr {$yt + 2.0}]
        hwire m3 [expr {$yt + 2.0}] [expr {[sd CD2 0] + 0.8}] 0

        # top switch gate out to the edge
        hwire m3 [gy T$half top] [gate T$half top] $xport

        column 2 [expr {$main - 1.0}] G${half}2 N${half}2 C2
        column D2 [expr {$dump + 1.9}] N${half}2 G${half}2 CD2

        # precharge
        hwire m3 $yp [pin PC 0 $yp] $xra
        drop $xra $yp
        stack [lane PC 1 $ywell] $ywell
        stub PC bot [track PREN]

        # control tracks out to the edge
        foreach net [list G${half}2 N${half}2] from {PDD2 TND2} {
            hwire m3 [track $net] [gx $from] $xport
        }

        # supplies and bias at the sides
        drop $xvdd [expr {$yt + 2.0}]
        vwire m4 $xvdd [expr {$yt + 2.0}] $ywell
        stack $xvdd $ywell
        foreach y [list $vcn [expr {$yn - 1.0}] [expr {$yp + 1.5}]] { drop $xvcn $y }
        vwire m4 $xvcn $vcn [expr {$yp + 1.5}]
        drop $xvss [expr {$yn - 1.8}]
        stack $xvss $ytap
    }
    origin 0 0 0 ""
    hwire m3 [track PREN] $xport [expr {-$xport}]
    hwire m3 [expr {$yb - 0.8}] [sd A_BA 0] [expr {-[sd A_BA 0]}]
    drop 0 [expr {$yb - 0.8}]
    hwire m3 $vcn $xvcn [expr {-$xvcn}]
    hwire m3 [expr {$yn - 1.0}] $xvcn [expr {-$xvcn}]
    hwire m3 [expr {$yn - 1.8}] $xvss [expr {-$xvss}]
    hwire m3 [expr {$yp + 1.5}] $xvcn [expr {-$xvcn}]
    ptap -30.9 30.9 $ytap
    ntap -30.9 30.9 $ywell
    rect nwell -31.2 [expr {$yp - 3.6}] 31.2 [expr {$ywell + 0.7}]
}

# RAMP AND THRESHOLD
# Two capacitors mirrored about the axis, the divider on the axis between
# them and three gate capacitors on VTH below.
proc capacitor {name x y} {
    lassign [size CRAMP] model w l
    part $name cap_cmim $x $y w $w l $l
    set h [expr {$w / 2 + 0.6}]
    set via [expr {$x - $h - 1.5}]

    # top plate out on TopMetal1, bottom plate down on metal5
    rect m6 [expr {$x - $w / 2 + 1}] [expr {$y - 0.9}] [expr {$via - 0.9}] [expr {$y + 0.9}]
    rect m5 [expr {$via - 0.6}] [expr {$y - 0.6}] [expr {$via + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$via - 0.31}] [expr {$y - 0.31}] [expr {$via + 0.31}] [expr {$y + 0.31}]
    cut 4 $via $y
    vwire m4 $via [expr {$y - 0.3}] [expr {$y + 0.3}]
    set bottom [expr {$y - $h - 0.6}]
    rect m5 [expr {$x - 0.6}] [expr {$y - $h + 0.2}] [expr {$x + 0.6}] [expr {$bottom - 0.5}]
    cut 4 $x $bottom
    return [list $via $y $x $bottom]
}

# Each leg is drawn as segments in series, joined on metal2 at alternate
# ends, and LVS merges them back into one resistor.
proc divider {x0 y0 pitch} {
    lassign [size RDIV] model w l count
    set seg [fmt [expr {$l / $count}]]
    set reach [expr {$seg / 2 + 0.28}]
    set n [expr {3 * $count}]
    for {set i 0} {$i < $n} {incr i} {
        part R$i rppd [expr {$x0 + $i * $pitch}] $y0 w $w l $seg guard 0 bar 0
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set end [expr {$i % 2 ? -$reach : $reach}]
        rect m2 [expr {$x0 + $i * $pitch}] [expr {$y0 + $end - 0.2}] [expr {$x0 + ($i + 1) * $pitch}] [expr {$y0 + $end + 0.2}]
    }

    # leg ends at the bottom: VDD, VTH, the mid node, VSS
    set taps {}
    foreach i [list 0 [expr {$count - 1}] [expr {2 * $count - 1}] [expr {$n - 1}]] {
        lappend taps [expr {$x0 + $i * $pitch}]
    }
    return [list $taps [expr {$y0 - $reach}]]
}

proc ramp {} {
    global yramp
    origin 0 $yramp 0 R_
    foreach i {0 1 2} x {-17.5 0 17.5} {
        fet CV$i CVTH $x 10.5
        foreach k {0 1} { pin CV$i $k 10.5 }
        gate CV$i top
    }
    hwire m3 10.5 [sd CV0 0] [sd CV2 1]
    hwire m3 [gy CV0 top] [gx CV0] [gx CV2]
    ptap -26.5 26.5 -0.6
    ptap -26.5 26.5 21.6
    foreach x {-26 26} {
        drop $x 10.5
        hwire m3 10.5 $x [expr {$x < 0 ? [sd CV0 0] : [sd CV2 1]}]
        vwire m4 $x -0.6 21.6
        stack $x -0.6
        stack $x 21.6
    }

    lassign [divider -11 34 2.0] taps tapy
    lassign $taps vddx vthx midx vssx
    foreach x [list $vddx $vthx $vssx] {
        cut 2 $x $tapy
        pad $x $tapy -1
        drop $x $tapy
    }
    vwire m4 $vthx $tapy [gy CV0 top]
    drop $vthx [gy CV0 top]
    vwire m4 $vssx $tapy 10.5
    drop $vssx 10.5

    foreach mirror {0 1} {
        origin 0 $yramp $mirror R${mirror}_
        lassign [capacitor C -21 33] rx ry bx by
        vwire m4 $bx $by 21.6
        stack $bx 21.6
    }
    return [list $vddx $vthx $tapy $rx $ry]
}

# COMPARATOR
# Drawn for the A side with the inputs toward the axis, mirrored for B.
proc comparator {} {
    set yn 3.5
    set yp 13.0
    fet M1 CM1 2.0 $yn
    fet M2 CM1 6.0 $yn
    fet M5 CM5 9.8 $yn
    fet M7 CM7 13.5 [expr {$yn - 1.5}]
    fet M3 CM3 2.0 $yp
    fet M4 CM3 6.0 $yp
    fet M6 CM6 13.5 $yp
    rect nwell 0.4 [expr {$yp - 4.7}] 15.0 19.2
    ntap 0.9 14.6 18.5
    ptap 0 15.6 0

    # tail
    set y [expr {$yn - 0.9}]
    hwire m3 $y [pin M1 1 $y] [pin M5 0 $y]
    pin M2 1 $y

    # mirror
    set y [expr {$yn + 1.2}]
    set spine [sd M1 0]
    hwire m3 $y [pin M1 0 $y] [pin M1 2 $y]
    set top [expr {$yp - 1.5}]
    hwire m3 $top [pin M3 0 $top] [pin M3 2 $top]
    hwire m3 $top $spine [sd M3 0]
    set g [gy M3 bot]
    hwire m3 $g $spine [gate M4 bot]
    gate M3 bot
    foreach y2 [list $y $top $g] { drop $spine $y2 }
    vwire m4 $spine $y $top

    # stage
    set y [expr {$yn + 0.4}]
    set spine [sd M2 2]
    hwire m3 $y [pin M2 0 $y] [pin M2 2 $y]
    set top [expr {$yp - 0.5}]
    hwire m3 $top [pin M4 0 $top] $spine
    pin M4 2 $top
    set g [gy M6 bot]
    hwire m3 $g $spine [gate M6 bot]
    foreach y2 [list $y $top $g] { drop $spine $y2 }
    vwire m4 $spine $y $top
    drop [gx M6] $g
    vwire m4 [gx M6] $g [gy M7 top]
    drop [gate M7 top] [gy M7 top]

    # output
    set top [expr {$yp - 0.8}]
    set x [lane M7 0 $top]
    hwire m3 $top $x [pin M6 0 $top]

    # supplies
    set top [expr {$yp + 1.5}]
    hwire m3 $top [pin M3 1 $top] [pin M6 1 $top]
    pin M4 1 $top
    set x [sd M6 1]
    drop $x $top
    vwire m4 $x $top 18.5
    stack $x 18.5
    stack [lane M5 1 0] 0
    stack [lane M7 1 0] 0

    # inputs
    gate M1 bot
    gate M2 bot
    gate M5 bot
}

# TOP
# The array hangs below y = 0, the switches sit above it, and the ramp row
# with the comparators on both sides sits above the switches.
set ysinks -2.0
set yramp [expr {$ywell + 3.4}]
set ycomp [expr {$ywell + 2.8}]
set yvbc [expr {$ywell + 1.4}]
set yvth [expr {$ywell + 2.0}]
set yvdd [expr {$yramp + 22.6}]
set xcomp -33.0

proc core {} {
    global yb yt yn ysinks yramp ycomp yvbc yvth yvdd xcomp xvdd xra xvcn xvss xport ywell
    cellname rename (UNNAMED) ta_rampcore
    load ta_rampcore

    origin 0 $ysinks 0 ""
    lassign [sinks [plan]] edge bottom spans
    switches
    lassign [ramp] vddx vthx tapy rx ry
    origin $xcomp $ycomp 1 A_
    comparator
    origin [expr {-$xcomp}] $ycomp 0 B_
    comparator
    origin 0 0 0 ""
    set ylane [expr {$yramp + [gy R_CV0 top]}]

    # array to switches
    set lanes [dict create]
    foreach {net y} $spans { dict lappend lanes $net [expr {$y + $ysinks}] }
    vwire m4 0 [tcl::mathfunc::min {*}[dict get $lanes X1]] [expr {$yb - 0.8}]
    set low [expr {min([dict get $lanes X2A], [dict get $lanes X2B])}]
    vwire m4 -1.5 $low 1.5
    vwire m4 1.5 $low 1.5
    set vbn [dict get $lanes VBN]
    foreach x [list [expr {-$edge - 1}] [expr {$edge + 1}]] {
        vwire m4 $x [tcl::mathfunc::min {*}$vbn] [tcl::mathfunc::max {*}$vbn]
    }

    # ground
    set y [expr {$ysinks + 1.4}]
    hwire m3 $y -$edge $edge
    foreach x [list -$edge $edge $xvss [expr {-$xvss}]] { drop $x $y }
    foreach x [list -$edge $edge] { vwire m4 $x $ysinks $y }
    foreach x [list $xvss [expr {-$xvss}]] {
        vwire m4 $x $y $ycomp
        stack $x $ycomp
    }
    ptap [expr {$xcomp - 15.6}] [expr {15.6 - $xcomp}] $ycomp

    # ramp nodes, threshold, comparator bias and supply
    foreach mirror {0 1} half {A B} {
        origin 0 0 $mirror ${half}_
        vwire m4 $xra [expr {$yt + 2.0}] [expr {$yramp + $ry}]
        set g [expr {$ycomp + [gy M1 bot]}]
        hwire m3 $g $xra [expr {$xcomp - [gx M1]}]
        drop $xra $g
        foreach net {M2 M5} y [list $yvth $yvbc] {
            set x [expr {$xcomp - [gx $net]}]
            drop $x $y
            vwire m4 $x $y [expr {$ycomp + [gy $net bot]}]
            drop $x [expr {$ycomp + [gy $net bot]}]
        }
        set x [expr {$xcomp - [sd M6 1]}]
        vwire m4 $x [expr {$ycomp + 18.5}] $yvdd
        drop $x $yvdd
        vwire m4 $xvdd $ywell $yvdd
        drop $xvdd $yvdd
    }
    origin 0 0 0 ""
    foreach y [list $yvth $yvbc $yvdd] far [list [gx A_M2] [gx A_M5] [sd A_M6 1]] {
        hwire m3 $y [expr {$xcomp - $far}] [expr {$far - $xcomp}]
    }
    vwire m4 $vthx $ylane $yvth
    drop $vthx $yvth
    vwire m4 $vddx [expr {$yramp + $tapy}] $yvdd
    drop $vddx $yvdd

    # ports
    portlabel RA m4 $xra [expr {$yramp + $ry}]
    portlabel RB m4 [expr {-$xra}] [expr {$yramp + $ry}]
    portlabel VTH m3 0 $yvth
    portlabel VBC m3 -20 $yvbc
    portlabel VDD m3 -20 $yvdd
    portlabel VSS m3 -20 [expr {$ysinks + 1.4}]
    portlabel FA m4 [expr {$xcomp - [sd A_M7 0]}] [expr {$ycomp + 8.6}]
    portlabel FB m4 [expr {[sd B_M7 0] - $xcomp}] [expr {$ycomp + 8.6}]
    portlabel VBN m4 [expr {-$edge - 1}] [lindex $vbn 0]
    portlabel VCN m4 $xvcn [expr {$yn - 1.0}]
    set x [expr {$xport + 0.5}]
    portlabel GA1 m3 $x [gy A_TA top]
    portlabel GB1 m3 [expr {-$x}] [gy B_TB top]
    portlabel GD1 m3 $x [gy TD bot]
    foreach net {GA2 NA2 PREN} { portlabel $net m3 $x [track $net] }
    foreach net {GB2 NB2} { portlabel $net m3 [expr {-$x}] [track $net] }
}

# OUTPUT
# Magic leaves the EXTBlock layer (111/0) out of rppd, so it is added to the
# GDS over each resistor's poly, grown by 0.18 um.
proc output {} {
    file mkdir build/layout
    gds write build/layout/ta_rampcore.gds
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region()
        for layer in [(5, 0), (128, 0)]:
            index = layout.find_layer(*layer)
            if index is not None:
                region += db.Region(cell.shapes(index))
        cell.shapes(block).insert(region.merged().sized(180))
layout.write(sys.argv[1])
} build/layout/ta_rampcore.gds
}

# Magic goes on after a failed command and exits with 0, so a failure is
# turned into an exit code here and no stale GDS is left behind.
file delete -force build/layout/ta_rampcore.gds
if {[catch {core; output} message]} {
    puts stderr "ta_rampcore: $message"
    exit 1
}
quit -noprompt
