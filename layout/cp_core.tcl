# run from the output folder under the kit's magicrc, see the layout target of the Makefile
set pitch 88.8
set xfirst 46.0
set stages 5
set width [expr {$xfirst + ($stages - 1) * $pitch + 44.6}]

load cp_core
tech unlock *
units microns

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# drawing frame of one branch: stage centre, side (-1 branch A, +1 branch B) and vertical flip
proc frame {x y sx {sy 1}} { set ::fx $x; set ::fy $y; set ::fsx $sx; set ::fsy $sy }
proc X {u} { expr {$::fx + $::fsx * $u} }
proc Y {v} { expr {$::fy + $::fsy * $v} }
proc at {layer u1 v1 u2 v2} { rect $layer [X $u1] [Y $v1] [X $u2] [Y $v2] }

# via stack from metal level "from" up to "to" (1 = Metal1 ... 5 = Metal5)
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.19}] [expr {$y - 0.22}] [expr {$x + 0.19}] [expr {$y + 0.22}]
        if {$level < $to} { rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    }
}
proc ustack {u v from to} { stack [X $u] [Y $v] $from $to }

# tap strip on a centre line, and a ring of four strips
proc strip {contact diffusion x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect m1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x1 + 0.08}] [expr {$y2 + 0.08}]
        rect $contact [expr {$x1 - 0.08}] [expr {$y1 + 0.3}] [expr {$x1 + 0.08}] [expr {$y2 - 0.3}]
    } else {
        rect m1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y1 + 0.08}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.08}] [expr {$x2 - 0.3}] [expr {$y1 + 0.08}]
    }
    rect $diffusion [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
proc ring {contact diffusion x1 y1 x2 y2} {
    strip $contact $diffusion $x1 $y1 $x2 $y1
    strip $contact $diffusion $x1 $y2 $x2 $y2
    strip $contact $diffusion $x1 $y1 $x1 $y2
    strip $contact $diffusion $x2 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# devices from the kit generators, gates joined on top, no ports
proc device {type w nf} {
    magic::gencell_makecell sg13g2::$type w $w l 0.13 nf $nf guard 0 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 100 doports 0
}
set cell(n) [device sg13_lv_nmos 2 4]
set cell(p) [device sg13_lv_pmos 2 6]
set cell(c) [device sg13_lv_pmos 0.5 1]
set cell(pump) [magic::gencell_makecell sg13g2::cap_cmim w 41.2 l 41.2 wmax 41.2 lmax 41.2 doports 0]
set cell(cs) [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7 doports 0]

# place a transistor at (u, v) of the frame, with the inner contacts strapped in Metal1 below the
# diffusion and the outer (via) contacts in Metal2 further below; returns the inner pin's u
proc mos {kind u v w nf} {
    set orient [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} "$::fsx,$::fsy"]
    box 0 0 0 0
    getcell $::cell($kind) $orient child 0 0 parent [X $u]um [Y $v]um
    set bottom [expr {$v - $w / 2.0 - 0.095}]
    set top [expr {$v + $w / 2.0 - 0.095}]
    for {set j 0} {$j <= $nf} {incr j} {
        set c [expr {$u + ($j - $nf / 2.0) * 0.51}]
        if {$j % 2} {
            at m1 [expr {$c - 0.1}] [expr {$bottom - 0.5}] [expr {$c + 0.1}] [expr {$bottom + 0.1}]
            set inner $c
        } else {
            at m2 [expr {$c - 0.1}] [expr {$bottom - 1.2}] [expr {$c + 0.1}] [expr {$bottom + 0.1}]
        }
    }
    set first [expr {$u - $nf / 2.0 * 0.51}]
    at m1 [expr {$first + 0.41}] [expr {$bottom - 0.8}] [expr {$inner + 0.1}] [expr {$bottom - 0.5}]
    at m2 [expr {$first - 0.1}] [expr {$bottom - 1.5}] [expr {$first + $nf * 0.51 + 0.1}] [expr {$bottom - 1.2}]
    at m1 [expr {$u - 0.1}] [expr {$top + 0.2}] [expr {$u + 0.1}] [expr {$top + 0.9}]
    ustack $u [expr {$top + 0.75}] 1 2
    ustack $inner [expr {$bottom - 0.65}] 1 3
    return $inner
}

# capacitor plates: top plate in TopMetal1 brought down to Metal4 at (x, y)
proc plate_down {x y} {
    rect m6 [expr {$x - 1.5}] [expr {$y + 0.6}] [expr {$x + 1.5}] [expr {$y + 4.9}]
    rect via5 [expr {$x - 1.0}] [expr {$y + 1.25}] [expr {$x + 1.0}] [expr {$y + 2.55}]
    rect m5 [expr {$x - 1.2}] [expr {$y - 0.5}] [expr {$x + 1.2}] [expr {$y + 2.75}]
    stack $x $y 4 5
}

# phase buses in Metal4: name, bottom edge
set buses {DA 44.4 DB 50.4 DC -30.0 DD -33.0}
foreach {name y} $buses {
    rect m4 0 $y $width [expr {$y + ($name in {DA DB} ? 4.0 : 2.0)}]
}
proc tab {x1 x2 from name} {
    set y [dict get $::buses $name]
    set h [expr {$name in {DA DB} ? 4.0 : 2.0}]
    set far [expr {$y < 0 ? $y : $y + $h}]
    rect m5 $x1 $from $x2 $far
    rect via4 [expr {$x1 + 0.2}] [expr {$y + 0.3}] [expr {$x2 - 0.2}] [expr {$y + $h - 0.3}]
}

# rows of one stage, in stage coordinates (y = 0 is the lower edge of the pumping capacitors)
set pmos_row -10.0
set nmos_row -20.0
set s_track -14.6
set vss_box {-24.0 -26.6 24.0 -4.6}

for {set k 1} {$k <= $stages} {incr k} {
    set cx [expr {$xfirst + ($k - 1) * $pitch}]
    set odd [expr {$k % 2}]

    # guard ring on VSS, with a bar between the two wells
    lassign $vss_box x1 y1 x2 y2
    ring psc psd [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
    strip psc psd [expr {$cx + $x1}] -15.2 [expr {$cx + $x2}] -15.2
    rect m1 [expr {$k == 1 ? 0 : $cx - $pitch + $x2}] -26.68 [expr {$cx + $x1}] -26.52

    # pmos well on the stage output
    ring nsc nsd [expr {$cx - 11.0}] -13.2 [expr {$cx + 11.0}] -7.5
    rect nwell [expr {$cx - 11.39}] -13.59 [expr {$cx + 11.39}] -7.11

    # isolated pwell: nwell ring over nBuLay, pwell tie ring inside, all on the stage input
    rect dnwell [expr {$cx - 6.05}] -23.75 [expr {$cx + 6.05}] -16.2
    foreach {x1 y1 x2 y2} {-6.45 -24.15 6.45 -23.1  -6.45 -16.85 6.45 -15.8  -6.45 -24.15 -5.4 -15.8  5.4 -24.15 6.45 -15.8} {
        rect nwell [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
    }
    rect pwell [expr {$cx - 5.4}] -23.1 [expr {$cx + 5.4}] -16.85
    ring nsc nsd [expr {$cx - 5.925}] -23.625 [expr {$cx + 5.925}] -16.325
    ring psc psd [expr {$cx - 4.6}] -22.3 [expr {$cx + 4.6}] -17.7

    foreach side {-1 1} {
        frame $cx 0 $side

        # pumping capacitor, bottom plate tab up to its phase bus
        box 0 0 0 0
        getcell $cell(pump) child 0 0 parent [X 22.2]um 21.2um
        set phase [expr {($side < 0) == $odd ? "DA" : "DB"}]
        tab [X 17.2] [X 27.2] 42.4 $phase
        plate_down [X 5.3] -4.0

        # auxiliary capacitor beside the pmos row, bottom plate tab down to its bus
        box 0 0 0 0
        getcell $cell(cs) child 0 0 parent [X 18.1]um -10.3um
        set aux [expr {($side < 0) == $odd ? "DC" : "DD"}]
        tab [X 16.1] [X 20.1] -14.4 $aux
        rect m6 [X 11.8] -11.3 [X 15.5] -9.3
        rect via5 [X 12.15] -10.61 [X 12.77] -9.99
        rect m5 [X 11.2] -11.0 [X 13.0] -9.6
        stack [X 11.6] -10.3 4 5

        # main pmos, restore pmos and cross restore pmos
        set main [mos p 3.0 $pmos_row 2 6]
        set restore [mos c 7.0 [expr {$pmos_row - 0.75}] 0.5 1]
        mos c 9.0 [expr {$pmos_row - 0.75}] 0.5 1

        # pumped node: spine in Metal4 from the capacitor down past the nmos row
        at m4 5.1 -4.2 5.5 [expr {$side < 0 ? -24.8 : -25.6}]
        foreach {u v} [list $main -11.745 7.0 -9.845] {
            at m3 5.3 [expr {$v - 0.15}] $u [expr {$v + 0.15}]
            ustack 5.3 $v 3 4
        }
        ustack 7.0 -9.845 2 3

        # auxiliary node: spine in Metal4 from the top crossing down to the restore drains
        at m4 11.4 [expr {$side < 0 ? -5.4 : -6.2}] 11.8 -11.745
        at m3 3.0 -8.495 11.6 -8.195
        ustack 3.0 -8.345 2 3
        ustack 11.6 -8.345 3 4
        at m3 $restore -11.895 11.6 -11.595
        ustack 11.6 -11.745 3 4

        # other branch's auxiliary node to the cross restore gate, across the axis
        set level [expr {$side < 0 ? -6.2 : -5.4}]
        at m2 8.9 -9.845 9.1 $level
        ustack 9.0 $level 2 3
        at m3 9.0 [expr {$level - 0.15}] -11.6 [expr {$level + 0.15}]
        ustack -11.6 $level 3 4

        # nmos, flipped so that its gate faces down
        frame $cx 0 $side -1
        set drain [mos n 2.5 [expr {-$nmos_row}] 2 4]
        frame $cx 0 $side
        at m3 5.3 -18.405 $drain -18.105
        ustack 5.3 -18.255 3 4

        # other branch's pumped node to the nmos gate, across the axis
        set level [expr {$side < 0 ? -25.6 : -24.8}]
        at m2 2.4 -21.655 2.6 $level
        ustack 2.5 $level 2 3
        at m3 2.5 [expr {$level - 0.15}] -5.3 [expr {$level + 0.15}]
        ustack -5.3 $level 3 4

        # pwell tie ring to the nwell ring
        at m1 4.6 -20.15 5.925 -19.85
    }

    # stage output: pmos sources, their well, and on to the next stage
    rect m2 [expr {$cx - 11.0}] -12.595 [expr {$cx + 11.0}] -12.295
    stack [expr {$cx - 11.0}] -12.445 1 2
    stack [expr {$cx + 11.0}] -12.445 1 2
    stack [expr {$cx + 10.4}] -12.445 2 3
    rect m3 [expr {$cx + 10.2}] -12.445 [expr {$cx + 10.6}] $s_track
    set next [expr {$k == $stages ? $width : $cx + $pitch - 4.6}]
    rect m3 [expr {$cx + 10.2}] [expr {$s_track - 0.15}] $next [expr {$s_track + 0.15}]

    # stage input: nmos sources and bulk, both rings
    rect m2 [expr {$cx - 4.6}] -17.705 [expr {$cx + 4.6}] -17.405
    stack [expr {$cx - 4.6}] -17.555 1 3
    stack [expr {$cx + 4.6}] -17.555 1 2
    rect m3 [expr {$cx - 4.8}] $s_track [expr {$cx - 4.4}] -17.555
    if {$k == 1} { rect m3 0 [expr {$s_track - 0.15}] [expr {$cx - 4.4}] [expr {$s_track + 0.15}] }
}

# ports, in the schematic's order
pin DA m4 0.5 46.4
pin DB m4 0.5 52.4
pin DC m4 0.5 -29.0
pin DD m4 0.5 -32.0
pin VDD m3 0.5 $s_track
pin VOUT m3 [expr {$width - 0.5}] $s_track
pin VSS m1 0.5 -26.6

select top cell
writeall force
gds write cp_core.gds
quit -noprompt
