# lengths in um; a generator puts its cell's guard-ring box at the box corner

load por_vstack -force
drc off

proc q {v} { format %.3f [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}
proc at {x y} { box [q $x]um [q $y]um [q $x]um [q $y]um }
# via1: metal2 0.32 along y, metal1 0.32 along $m1
proc via {x y {m1 x}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set a [expr {$m1 eq "x" ? 0.16 : 0.13}]
    set b [expr {$m1 eq "x" ? 0.13 : 0.16}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc vline {x y1 y2} { rect m2 [expr {$x - 0.13}] [expr {$y1}] [expr {$x + 0.13}] [expr {$y2}] }

# channels of m1 tracks, one net each; port lines of labelled m2 pads
proc channel {ch y0 step} { set ::chan($ch) [list $y0 $step]; set ::slots($ch) {} }
proc tracky {ch net} {
    lassign $::chan($ch) y0 step
    if {$step == 0} { return $y0 }
    set i [lsearch -exact $::slots($ch) $net]
    if {$i < 0} { lappend ::slots($ch) $net; set i [expr {[llength $::slots($ch)] - 1}] }
    return [expr {$y0 + $i * $step}]
}
proc track {ch net x} {
    if {[lindex $::chan($ch) 1] != 0} { lappend ::span($ch,$net) $x }
    return [tracky $ch $net]
}
# pin to its net's track or port
proc wire {x y net ch {m1 x}} {
    set ty [track $ch $net $x]
    via $x $y $m1
    if {[lindex $::chan($ch) 1] == 0} {
        vline $x [expr {min($y, $ty) - 0.16}] [expr {max($y, $ty) + 0.16}]
        rect m2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        lappend ::ports($net) [list m2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]]
        return
    }
    via $x $ty
    vline $x [expr {min($y, $ty) - 0.16}] [expr {max($y, $ty) + 0.16}]
}

# one finger in its guard ring, centred
proc mos {name type w l x y args} {
    set p [string match *pfet* $type]
    set hx [expr {$l / 2.0 + 0.715}]
    set hy [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
    at [expr {$x - $hx}] [expr {$y - $hy}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 {*}$args
    set ::dev($name) [list $x $y $w $l $p $hx $hy]
}
# strip l or r, gate g; top u or bottom d
proc pin {name which dir} {
    lassign $::dev($name) x y w l p
    set s [expr {$dir eq "u" ? 1 : -1}]
    switch $which {
        l { return [list [expr {$x - $l / 2.0 - 0.145}] [expr {$y + $s * ($w / 2.0 - 0.16)}]] }
        r { return [list [expr {$x + $l / 2.0 + 0.145}] [expr {$y + $s * ($w / 2.0 - 0.16)}]] }
        g { return [list $x [expr {$y + $s * ($w / 2.0 + ($p ? 0.32 : 0.275))}]] }
    }
}
proc strip {name which} {
    lassign $::dev($name) x y w l
    set c [expr {$which eq "l" ? $x - $l / 2.0 - 0.145 : $x + $l / 2.0 + 0.145}]
    return [list [expr {$c - 0.115}] [expr {$y - $w / 2.0}] [expr {$c + 0.115}] [expr {$y + $w / 2.0}]]
}
# gate pad on one side
proc gatebox {name dir} {
    lassign $::dev($name) x y w l p
    set s [expr {$dir eq "u" ? 1 : -1}]
    set a [expr {$y + $s * ($w / 2.0 + ($p ? 0.205 : 0.16))}]
    set b [expr {$y + $s * ($w / 2.0 + ($p ? 0.435 : 0.39))}]
    return [list [expr {$x - max($l / 2.0 - 0.02, 0.145)}] [expr {min($a, $b)}] [expr {$x + max($l / 2.0 - 0.02, 0.145)}] [expr {max($a, $b)}]]
}
proc tie {name which dir} {
    lassign $::dev($name) x y w l p
    lassign [strip $name $which] x1 y1 x2 y2
    lassign [gatebox $name $dir] gx1 gy1 gx2 gy2
    set e [expr {$dir eq "u" ? $y2 - 0.3 : $y1 + 0.3}]
    rect m1 [expr {$which eq "l" ? $x1 : $gx2 - 0.3}] $e [expr {$which eq "l" ? $gx1 + 0.3 : $x2}] [expr {$dir eq "u" ? $gy2 : $gy1}]
}

# matched row: DEV+ drain right, DEV- drain left, X dummy on the rail
# nets in $up go to $upch, the rest to $dnch, those in $both to each
proc row {tag type w l x0 y fingers rail up upch dnch {both {}}} {
    set hx [expr {$l / 2.0 + 0.715}]
    set n [llength $fingers]
    set f {}
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $fingers $i]
        set x [expr {$x0 + (2 * $i + 1) * $hx}]
        set extra [expr {$i == 0 ? {viagl 100} : ($i == $n - 1 ? {viagr 100} : {})}]
        if {$d eq "X"} {
            set nm ${tag}_x$i
            lassign [list $rail $rail $rail 0] nd ng ns flip
        } else {
            set nm ${tag}_[string range $d 0 end-1]_$i
            lassign $::nets([string range $d 0 end-1]) nd ng ns
            set flip [expr {[string index $d end] eq "-"}]
        }
        mos $nm $type $w $l $x $y {*}$extra
        lappend f [list $nm $d [expr {$flip ? $nd : $ns}] $ng [expr {$flip ? $ns : $nd}]]
    }
    set side {}
    foreach net [concat $up [list $rail]] { dict set side $net u }
    # dummies tied to their ring
    foreach k [list 0 [expr {$n - 1}]] s {-1 1} {
        set nm [lindex $f $k 0]
        lassign $::dev($nm) x yy ww ll p hxx hyy
        set g [lindex $f [expr {$k - $s}] 3]
        set o [expr {[dict exists $side $g] ? "d" : "u"}]
        lassign [gatebox $nm $o] - gy1 - gy2
        set rx [expr {$x + $s * $hxx}]
        set e [expr {$o eq "u" ? $yy + $ww / 2.0 - 0.3 : $yy - $ww / 2.0 + 0.3}]
        rect m1 [expr {$rx + $s * 0.115}] $e [expr {$x - $s * ($ll / 2.0 + 0.26)}] [expr {$o eq "u" ? $gy2 : $gy1}]
        set dir [expr {[dict exists $side $rail] ? "u" : "d"}]
        set rs [expr {$dir eq "u" ? 1 : -1}]
        wire $rx [expr {$yy + $rs * ($hyy - 0.5)}] $rail [expr {$dir eq "u" ? $upch : $dnch}] y
    }
    # shared strips bridged, one wire a group
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $f $k] nm d left g right
        set gd [expr {[dict exists $side $g] ? "u" : "d"}]
        if {$d ne "X" && $g eq $left} { tie $nm l $gd }
        if {$d ne "X" && $g eq $right} { tie $nm r $gd }
        foreach which {l r} net [list $left $right] {
            set prev [lindex $f [expr {$k - 1}]]
            set next [lindex $f [expr {$k + 1}]]
            if {$which eq "l" && $k > 0 && [lindex $prev 4] eq $net} {
                lassign [strip [lindex $prev 0] r] a1
                lassign [strip $nm l] - b2 c2 d2
                rect m1 $a1 $b2 $c2 $d2
                continue
            }
            if {$d eq "X" || ($which eq "r" && [lindex $next 1] eq "X" && $net eq $rail)} continue
            set sds [expr {$net in $both ? {u d} : ([dict exists $side $net] ? "u" : "d")}]
            foreach sd $sds {
                lassign [pin $nm $which $sd] px py
                wire $px $py $net [expr {$sd eq "u" ? $upch : $dnch}] y
            }
        }
    }
    # gate lines; a wire unless a diode
    set k 1
    while {$k < $n - 1} {
        set g [lindex $f $k 3]
        set gd [expr {[dict exists $side $g] ? "u" : "d"}]
        set j $k
        while {$j + 1 < $n - 1 && [lindex $f [expr {$j + 1}] 3] eq $g} { incr j }
        lassign [gatebox [lindex $f $k 0] $gd] x1 y1
        lassign [gatebox [lindex $f $j 0] $gd] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
        set tied 0
        for {set m $k} {$m <= $j} {incr m} {
            if {$g in [list [lindex $f $m 2] [lindex $f $m 4]]} { set tied 1 }
        }
        if {!$tied} {
            lassign [pin [lindex $f $k 0] g $gd] px py
            wire $px $py $g [expr {$gd eq "u" ? $upch : $dnch}]
        }
        set k [expr {$j + 1}]
    }
}

# small device: left, gate, right as {net channel}, "-" open
proc small {name type w l x y pl pg pr} {
    set p [string match *pfet* $type]
    mos $name $type $w $l $x $y {*}[expr {$p ? {viagl 100} : {}}]
    lassign $::dev($name) x y w l p hx hy
    foreach d {u d} {
        lassign [pin $name g $d] gx gy
        rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.13}] [expr {$gx + 0.2}] [expr {$gy + 0.13}]
    }
    foreach which {l g r} spec [list $pl $pg $pr] {
        lassign $spec net ch
        if {$net eq "-"} continue
        set d [expr {[tracky $ch $net] > $y ? "u" : "d"}]
        lassign [pin $name $which $d] px py
        wire $px $py $net $ch [expr {$which eq "g" ? "x" : "y"}]
        if {$p && $net eq "VDD" && $which eq "l"} {
            lassign [strip $name l] x1 y1 x2 y2
            rect m1 [expr {$x - $hx - 0.115}] $y1 $x2 $y2
        }
    }
}

# string of equal units, a dummy at each end
# unit length, as in the schematic
set unit_l 80
proc string_ {x0 y0 nodes chans} {
    set units [expr {[llength $nodes] - 1}]
    set nx [expr {$units + 2}]
    at $x0 $y0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rstring l $::unit_l nx $nx viagl 100 viagr 100
    set xr [expr {$x0 + 1.48 + 0.83 * ($nx - 1)}]
    set top [expr {$::unit_l + 2.59}]
    set pads [list {0.595 2.70} [list $top [expr {$top + 2.105}]]]
    for {set k 0} {$k < $nx} {incr k} { set ux($k) [expr {$x0 + 0.74 + 0.83 * $k}] }
    foreach k [list 0 [expr {$nx - 1}]] rx [list $x0 $xr] {
        foreach pd $pads {
            lassign $pd a b
            rect m1 [expr {$rx - 0.115 * ($k ? -1 : 1)}] [expr {$y0 + $a}] [expr {$ux($k) + 0.125 * ($k ? -1 : 1)}] [expr {$y0 + $b}]
        }
    }
    # node i joins units i and i + 1, odd nodes below
    for {set i 0} {$i <= $units} {incr i} {
        set net [lindex $nodes $i]
        lassign [lindex $pads [expr {$i % 2 ? 0 : 1}]] a b
        set ya [expr {$y0 + ($i % 2 ? $a : $b - 0.5)}]
        set yb [expr {$ya + 0.5}]
        set k [expr {$i == 0 ? 1 : $i}]
        set kk [expr {$i == 0 ? 1 : $i + 1}]
        rect m1 [expr {$ux($k) - 0.125}] $ya [expr {$ux($kk) + 0.125}] $yb
        if {[dict exists $chans $net]} {
            wire [expr {($ux($k) + $ux($kk)) / 2.0}] [expr {($ya + $yb) / 2.0}] $net [dict get $chans $net] y
        }
    }
    return $xr
}

# device nets: drain gate source
array set nets {
    M1 {VDD VDD n1}   M2 {n1 n1 n2}    MC {outc n1 n2}
    P1 {p1m PB VDD}   P1B {out PB p1m} P2 {p2m PB VDD}  P2B {out PB p2m}
}

# channels: first track, pitch
channel TC 85.6 0.8
channel PT 89.0 0
channel SC 72.9 -0.8
channel MC 63.4 -0.8
channel BC -0.8 -0.8
channel PS 6.0 0

# string: 30 units, n2 down to VSS
set xr [string_ 0 0 {n2 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 t3 c1 c2 c3 c4 c5 c6 c7 t2 d1 d2 d3 t1 e1 t0 th h1 h2 h3 VSS} \
    {n2 TC th TC t3 BC t2 BC t1 BC t0 BC}]
# everything else starts a fixed gap right of the string, so the string's length moves it
set x0 [expr {$xr + 4.45}]
proc rx {d} { return [expr {$::x0 + $d}] }

# stack and comparator copy, common centroid
row st nfet_01v8 8 4 [rx 0] 78.505 {X M1- M2- MC+ MC- M2+ M1+ X} VSS {n2 VSS} TC SC
# pb copies, one w = 4 finger a half as the reference's diode; their sum is centred on the row,
# with one shared out drain in the middle
row pa pfet_01v8_lvt 4 8 [rx 0] 67.0 {X P1+ P1B+ P2B- P2- X} VDD {out} SC MC

# name type w l x y left gate right
small MCC nfet_01v8    0.42 1    [rx 46]   78.5 {out SC} {VDD SC}   {outc SC}
small PY pfet_01v8_lvt 0.42 2    [rx 49.6]  78.5 {VDD SC} {out SC}   {YB TC}
small MR nfet_01v8     0.42 2    [rx 54.4]  78.5 {n1 SC}  {REARM PT} {n2 TC}
small NY nfet_01v8_lvt 2    8    [rx 62.4]  78.5 {YB TC}  {NB PT}    {VSS TC}
small S3 nfet_01v8     2    0.15 [rx 1]    2.3  {t3 BC}  {TB3 PS}   {t2 BC}
small S2 nfet_01v8     2    0.15 [rx 2.58] 2.3  {t2 BC}  {TB2 PS}   {t1 BC}
small S1 nfet_01v8     2    0.15 [rx 4.16] 2.3  {t1 BC}  {TB1 PS}   {t0 BC}
small S0 nfet_01v8     2    0.15 [rx 5.74] 2.3  {t0 BC}  {TB0 PS}   {th BC}
small SH nfet_01v8     2    0.15 [rx 7.32] 2.3  {th BC}  {HB PS}    {VSS BC}

# columns; VSS also on the string's ring
foreach {net x a b} [list th [expr {$xr + 1.0}] TC BC  VSS $xr TC BC] {
    set ya [track $a $net $x]
    set yb [track $b $net $x]
    via $x $ya
    via $x $yb
    vline $x [expr {min($ya, $yb) - 0.16}] [expr {max($ya, $yb) + 0.16}]
}
via $xr 42.0 y

# tracks
foreach key [array names span] {
    lassign [split $key ,] ch net
    set y [tracky $ch $net]
    set xs [lsort -real $span($key)]
    rect m1 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    set x1 [lindex $xs 0]
    lappend ports($net) [list m1 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]]
}

# ports, schematic order
foreach net {VDD VSS PB NB REARM TB3 TB2 TB1 TB0 HB YB} {
    lassign [lindex $ports($net) 0] layer x1 y1 x2 y2
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c $layer
    port make
}

select top cell
gds write por_vstack.gds
writeall force
quit -noprompt
