# ---------------------------------------------------------------------------
# olibuf_layout.tcl  Layout of the drawn olibuf leaf blocks
# ---------------------------------------------------------------------------
# Run by make layout under Magic with the kit's magicrc. Writes
# build/layout/CELL.gds for each cell named in OLIBUF_CELLS (default all).
# OLIBUF_NETLABELS=1 adds a plain label to every track, which names the
# nets in Magic's own extraction when a short has to be found.

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# MOS:       type  L  finger width  fingers (W = finger width x fingers)
# res_high_po:  w  l (split into equal straight pieces in series)
# MIM:          w  l (one plate)

# olibuf_pass
array set size {
    XMPCS   {pfet    0.18   7     64}
}

# olibuf_outstage
array set size {
    XMBP    {pfet    0.25   5     1}
    XMBN    {nfet    0.5    2     1}
    XR1     {res     0.35   30}
    XMP1R   {pfet    0.15   3.5   1}
    XMB1    {nfet    0.5    2     1}
    XMB2    {pfet    0.25   5     1}
    XMN1R   {nfet    0.15   2     1}
    XR2     {res     0.35   30}
    XMNSF   {nfetlvt 0.35   25    48}
    XMND    {nfetlvt 0.35   25    8}
    XMPSF   {pfet    0.15   25    48}
    XMPD    {pfet    0.15   25    8}
    XCDN    {mim     50     50}
    XCDP    {mim     50     50}
    XMFN0   {pfet    0.25   5     13}
    XMFNS   {pfet    0.25   5     15}
    XSW1I   {pfet    0.15   10    1}
    XSW1    {pfet    0.15   10    4}
    XMP1    {pfet    0.15   3.5   10}
    XMFP0   {nfet    0.5    2     12}
    XMFPS   {nfet    0.5    2     14}
    XSW2    {nfet    0.15   10    2}
    XSW2O   {nfet    0.15   10    1}
    XMN1    {nfet    0.15   2     17}
    XCFN    {mim     16     16}
    XCFP    {mim     23     23}
    XMSNK   {nfet    0.5    2     15}
    XMPG    {pfet    0.18   4.67  1}
    XRZ     {res     1      8.75}
    XCZ     {mim     100    100}
    XCV1    {mim     15.6   15.6}
    XCV2    {mim     15.6   15.6}
    XCIP    {mim     15.6   15.6}
    XCIN    {mim     15.6   15.6}
    XK1     {pfet    0.25   1     1}
    XK1L    {nfet    2      0.42  1}
    XK2     {nfet    0.25   0.5   1}
    XK2L    {pfet    2.5    0.42  1}
    XC1P    {pfet    0.25   1     1}
    XC1N    {nfet    0.25   0.5   1}
    XC1Q    {pfet    0.25   1     1}
    XC1M    {nfet    0.25   0.5   1}
    XC2P    {pfet    0.25   1     1}
    XC2N    {nfet    0.25   0.5   1}
    XA1PA   {pfet    0.25   1     1}
    XA1PB   {pfet    0.25   1     1}
    XA1NA   {nfet    0.25   1     1}
    XA1NB   {nfet    0.25   1     1}
    XA1P    {pfet    0.25   2     1}
    XA1U    {pfet    0.25   1.25  1}
    XA1N    {nfet    0.25   1     1}
    XA1D    {nfet    0.5    0.5   1}
    XA2PA   {pfet    0.25   2     1}
    XA2PB   {pfet    0.25   2     1}
    XA2NA   {nfet    0.25   1     1}
    XA2NB   {nfet    0.25   1     1}
    XA2U    {pfet    0.25   1.25  1}
    XA2D    {nfet    0.5    0.5   1}
    XT1C    {mim     22     22}
    XT2C    {mim     22     22}
    XO2P    {pfet    4      0.42  1}
    XO2N    {nfet    0.15   4     1}
    XA3PA   {pfet    0.25   1     1}
    XA3PB   {pfet    0.25   1     1}
    XA3NA   {nfet    0.25   1     1}
    XA3NB   {nfet    0.25   1     1}
    XA3P    {pfet    0.25   1     1}
    XA3T    {pfet    1.25   0.5   1}
    XA3N    {nfet    0.25   0.5   1}
    XA3S    {nfet    1      0.42  1}
    XPDK1   {pfet    0.25   1     1}
    XPDK2   {nfet    0.25   1     1}
    XPDS1   {nfet    0.25   1     1}
    XPDS2   {pfet    0.25   1     1}
    XPDO    {nfet    0.25   1     1}
    XPDBP   {pfet    0.25   1     1}
    XPDBN   {nfet    0.5    1     1}
    XPDV1   {pfet    0.25   1     1}
    XPDV2   {nfet    0.5    1     1}
    XPDG    {pfet    0.25   2     1}
    XPDNN   {nfetlvt 0.42   2     1}
    XPDNP   {pfet    0.25   2     1}
    XPDPN   {nfetlvt 0.42   2     1}
    XPDPP   {pfet    0.25   2     1}
}

# olibuf_r2rdet. Each comparator device of W = 10 um (one finger in the
# schematic) is drawn as two 5 um fingers, the 15 um references of the high
# detector as three, for the common-centroid groups.
array set size {
    XBP     {pfet    4      2     20}
    XBN     {nfet    10     1     20}
    XFL     {pfet    4      2     9}
    XRHL    {res     0.35   47}
    XRPL    {pfet    0.15   25    1}
    XRL0    {res     0.35   79}
    XSWH    {pfet    0.25   4     1}
    XRHH    {res     0.35   47}
    XRH0    {res     0.35   88}
    XRNH    {nfetlvt 0.35   25    1}
    XFN     {pfet    4      2     8}
    XDN     {nfet    10     1     8}
    XSH     {nfet    10     1     9}
    XLA1    {nfetlvt 4      5     2}
    XLA2    {nfetlvt 4      5     2}
    XLTA    {nfet    10     1     10}
    XLB1    {nfetlvt 4      5     2}
    XLB2    {nfetlvt 4      5     2}
    XLTB    {nfet    10     1     8}
    XLD     {pfet    0.25   20    2}
    XLM     {pfet    0.25   20    2}
    XLH1    {nfet    10     1     2}
    XLH2    {nfet    10     1     4}
    XLHW    {nfet    0.25   1     1}
    XHA1    {nfetlvt 4      5     2}
    XHA2    {nfetlvt 4      5     3}
    XHTA    {nfet    10     1     10}
    XHB1    {nfetlvt 4      5     2}
    XHB2    {nfetlvt 4      5     3}
    XHTB    {nfet    10     1     8}
    XHD     {pfet    0.25   20    2}
    XHM     {pfet    0.25   20    2}
    XHH1    {nfet    10     1     2}
    XHH2    {nfet    10     1     4}
    XHHW    {nfet    0.25   1     1}
    XLS     {pfet    0.25   4     1}
    XLK     {nfet    10     1     5}
    XHS     {pfet    0.25   4     1}
    XHK     {nfet    10     1     5}
    XG1N    {nfet    0.25   0.5   1}
    XG1P    {pfet    0.25   1     1}
    XG2N    {nfet    0.25   0.5   1}
    XG2P    {pfet    0.25   1     1}
    XD1P    {pfet    0.25   1     1}
    XD1N    {nfet    0.25   0.5   1}
    XD1S    {nfet    10     1     6}
    XD1C    {mim     5      5}
    XD1BN   {nfet    0.25   0.5   1}
    XD1BP   {pfet    0.25   1     1}
    XD2P    {pfet    0.25   1     1}
    XD2N    {nfet    0.25   0.5   1}
    XD2S    {nfet    10     1     6}
    XD2C    {mim     5      5}
    XD2BN   {nfet    0.25   0.5   1}
    XD2BP   {pfet    0.25   1     1}
    XG3NA   {nfet    0.25   1     1}
    XG3NB   {nfet    0.25   1     1}
    XG3PA   {pfet    0.25   1     1}
    XG3PB   {pfet    0.25   1     1}
    XG4N    {nfet    0.25   0.5   1}
    XG4P    {pfet    0.25   1     1}
    XG5NA   {nfet    0.25   1     1}
    XG5NB   {nfet    0.25   1     1}
    XG5NC   {nfet    0.25   1     1}
    XG5PA   {pfet    0.25   1     1}
    XG5PB   {pfet    0.25   1     1}
    XG5PC   {pfet    0.25   1     1}
    XG6N    {nfet    0.25   0.5   1}
    XG6P    {pfet    0.25   1     1}
    XPBP    {pfet    0.25   1     1}
    XPBN    {nfet    0.5    1     1}
    XPNS    {nfet    0.5    1     1}
    XPQL    {nfet    0.5    1     1}
    XPHN    {nfet    0.5    1     1}
    XPQH    {nfet    0.5    1     1}
    XPOL    {pfet    0.25   1     1}
    XPEL    {nfet    0.25   1     1}
    XPOH    {pfet    0.25   1     1}
    XPEH    {pfet    0.25   1     1}
    XPK1    {nfet    0.25   1     1}
    XPK2    {nfet    0.25   1     1}
    XPLD    {pfet    0.25   1     1}
    XPHD    {pfet    0.25   1     1}
}

# ---------------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------------
# Finger geometry follows the kit's own MOS generator: 0.29 um source and
# drain strips with a 0.17 um contact stripe, gate contacts 0.32 um clear of
# the diffusion.

set SD      0.29
set BREAK   0.30
set GAPX    1.20
set BAR     0.35
set TRACKW  0.40
set TRACKS  0.40
set RESGAP  1.30
set RESSEG  25.0

drc off
snap internal

proc u {x} { return [expr {round($x / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} { rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# ---------------------------------------------------------------------------
# Pins and channels
# ---------------------------------------------------------------------------
# A pin is a first-metal riser from a terminal into the channel above or
# below its row, ending on the horizontal second-metal track of its net.
# Channels list their tracks by hand, bottom first.

proc channel {name nets} {
    set ::chan($name) $nets
}

proc track_width {name net} {
    if {[info exists ::wide($net)]} { return $::wide($net) }
    return $::TRACKW
}

proc side {net} {
    if {[lsearch -exact $::chan($::above) $net] >= 0} { return up }
    if {[lsearch -exact $::chan($::below) $net] >= 0} { return down }
    error "net $net is in neither $::below nor $::above"
}

proc pin {net x y dir {width 0.23}} {
    if {$dir eq "up"} { set c $::above } else { set c $::below }
    lappend ::pins [list $c $net $x $y $dir $width]
}

proc place_channel {name} {
    set y [expr {$::ycur + $::TRACKS}]
    foreach net $::chan($name) {
        set w [track_width $name $net]
        set ::track($name,$net) [expr {$y + $w / 2.0}]
        set ::span($name,$net) {}
        set y [expr {$y + $w + $::TRACKS}]
    }
    set ::ycur $y
}

proc finish_pins {} {
    foreach p $::pins {
        lassign $p c net x y dir w
        if {![info exists ::track($c,$net)]} { error "no track for $net in $c" }
        set yt $::track($c,$net)
        set h [expr {$w / 2.0}]
        if {$dir eq "up"} { rect metal1 [expr {$x - $h}] $y [expr {$x + $h}] [expr {$yt + 0.2}] } \
        else              { rect metal1 [expr {$x - $h}] [expr {$yt - 0.2}] [expr {$x + $h}] $y }
        via1 $x $yt
        foreach other $::span($c,$net) {
            if {$other != $x && abs($other - $x) < 0.5} {
                rect metal1 [expr {min($x, $other) - 0.13}] [expr {$yt - 0.2}] [expr {max($x, $other) + 0.13}] [expr {$yt + 0.2}]
                rect via1 [expr {min($x, $other) - 0.13}] [expr {$yt - 0.13}] [expr {max($x, $other) + 0.13}] [expr {$yt + 0.13}]
            }
        }
        lappend ::span($c,$net) $x
        lappend ::risers($c) [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $w]
    }
    foreach key [array names ::risers] {
        set list $::risers($key)
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] na xa ya1 ya2 wa
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] nb xb yb1 yb2 wb
                if {$na eq $nb} continue
                if {abs($xa - $xb) < ($wa + $wb) / 2.0 + 0.14 && $ya1 < $yb2 + 0.14 && $yb1 < $ya2 + 0.14} {
                    error "risers of $na and $nb meet in $key at x = $xa"
                }
            }
        }
    }
}

proc strap {net x {extra {}} {width 0.6}} {
    set ys $extra
    foreach key [array names ::track *,$net] {
        set c [lindex [split $key ,] 0]
        lappend ys $::track($key)
        lappend ::span($c,$net) $x
        via2 $x $::track($key)
    }
    set ys [lsort -real $ys]
    set h [expr {$width / 2.0}]
    rect metal3 [expr {$x - $h}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $h}] [expr {[lindex $ys end] + 0.3}]
    set ::strapx($net) $x
}

proc finish_tracks {} {
    foreach key [array names ::span] {
        if {[llength $::span($key)] == 0} continue
        lassign [split $key ,] c net
        set xs [lsort -real $::span($key)]
        set h [expr {[track_width $c $net] / 2.0}]
        set y $::track($key)
        rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $h}]
        if {[info exists ::env(OLIBUF_NETLABELS)]} {
            box values [u [lindex $xs 0]] [u $y] [u [lindex $xs 0]] [u $y]
            label ${net}_$c FreeSans 0.2um 0 0 0 c metal2
        }
    }
}

# ---------------------------------------------------------------------------
# Finger array
# ---------------------------------------------------------------------------
# Common-centroid finger order: pairs of each device spread evenly over
# the left half and mirrored into the right half. Odd pairs and single
# fingers go to the centre.

proc centroid {devs} {
    set middle {}
    set singles {}
    set total 0
    foreach dev $devs {
        set n [lindex $::size($dev) 3]
        set pairs [expr {$n / 2}]
        set half($dev) [expr {$pairs / 2}]
        set placed($dev) 0
        incr total $half($dev)
        if {$pairs % 2} { lappend middle $dev }
        if {$n % 2} { lappend singles $dev }
    }
    set left {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        set lag -1e9
        foreach dev $devs {
            if {$placed($dev) >= $half($dev)} continue
            set l [expr {double($k) * $half($dev) / $total - $placed($dev)}]
            if {$l > $lag} { set lag $l; set best $dev }
        }
        incr placed($best)
        lappend left $best $best
    }
    set m [expr {[llength $middle] / 2}]
    set centre {}
    foreach dev [lrange $middle 0 [expr {$m - 1}]] { lappend centre $dev $dev }
    set centre [concat $centre $singles]
    foreach dev [lrange $middle $m end] { lappend centre $dev $dev }
    return [concat $left $centre [lreverse $left]]
}

# Fingers of one device, with another device's single fingers in the middle
proc around {dev inner} {
    set n [lindex $::size($dev) 3]
    set a [expr {$n / 2}]
    return [concat [lrepeat $a $dev] [lrepeat [lindex $::size($inner) 3] $inner] [lrepeat [expr {$n - $a}] $dev]]
}

# seq names the device of each finger, nets maps a device to {d g s}. The
# fingers alternate source and drain, and a strip is shared where the nets
# of the neighbouring fingers agree; elsewhere the diffusion is broken. With
# dummy set, one shorted finger closes each end, tied to the end strip.
# gates "bar": one poly bar and a contact at the left end; "each": a contact
# on every gate (L of 0.5 um or more).

proc fingers {x0 y0 type L W seq nets {gates bar} {dummy 0}} {
    global SD BREAK BAR
    switch $type {
        nfet    { set gt nfet;    set dt ndiff; set ct ndc }
        nfetlvt { set gt nfetlvt; set dt ndiff; set ct ndc }
        pfet    { set gt pfet;    set dt pdiff; set ct pdc }
    }

    # strips and gates
    set items {}
    set prev ""
    set k 0
    foreach dev $seq {
        lassign [dict get $nets $dev] d g s
        incr k
        set next [lindex $seq $k]
        if {$prev eq $d} {
            set l $d; set r $s
        } elseif {$prev eq $s} {
            set l $s; set r $d
        } elseif {$next ne "" && $next ne $dev && [lsearch -exact [dict get $nets $next] $s] >= 0} {
            set l $d; set r $s
        } else {
            set l $s; set r $d
        }
        if {$prev ne $l} {
            if {$prev ne ""} { lappend items brk }
            lappend items [list sd $l]
        }
        lappend items [list gate $g] [list sd $r]
        set prev $r
    }
    if {$dummy} {
        set first [lindex $items 0 1]
        set last  [lindex $items end 1]
        set items [concat [list [list tie $first] [list dummy $first]] $items \
                          [list [list dummy $last] [list tie $last]]]
    }

    set yt [expr {$y0 + $W}]
    set gnet [lindex $items [lsearch -index 0 $items gate] 1]
    set gdir [side $gnet]
    if {$gdir eq "up"} { set ye $yt; set sg 1; set yd $y0; set sd -1 } \
    else               { set ye $y0; set sg -1; set yd $yt; set sd 1 }

    set x $x0
    set island $x0
    set gx {}
    set strips {}
    foreach item $items {
        switch [lindex $item 0] {
            brk {
                rect $dt $island $y0 $x $yt
                set x [expr {$x + $BREAK}]
                set island $x
            }
            sd - tie {
                set net [lindex $item 1]
                rect $ct [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$yt - 0.06}]
                rect li  [expr {$x + 0.06}] [expr {$y0 - 0.02}] [expr {$x + 0.23}] [expr {$yt + 0.02}]
                if {[lindex $item 0] eq "sd"} {
                    rect viali  [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$yt - 0.06}]
                    rect metal1 [expr {$x + 0.03}] $y0 [expr {$x + 0.26}] $yt
                    set dir [side $net]
                    pin $net [expr {$x + 0.145}] [expr {$dir eq "up" ? $yt : $y0}] $dir
                }
                lappend strips $x
                set x [expr {$x + $SD}]
            }
            gate - dummy {
                rect $gt $x $y0 [expr {$x + $L}] $yt
                rect poly $x [expr {$y0 - 0.13}] [expr {$x + $L}] $y0
                rect poly $x $yt [expr {$x + $L}] [expr {$yt + 0.13}]
                if {[lindex $item 0] eq "gate"} {
                    lappend gx $x
                } else {
                    # tie on the side away from the gate contacts
                    set xc [expr {$x < $x0 + 1.0 ? $x + $L - 0.165 : $x + 0.165}]
                    set yc [expr {$yd + $sd * 0.32}]
                    rect poly $x $yd [expr {$x + $L}] [expr {$yd + $sd * 0.155}]
                    rect poly [expr {$xc - 0.165}] [expr {$yd + $sd * 0.155}] [expr {$xc + 0.165}] [expr {$yd + $sd * 0.485}]
                    rect pc   [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
                }
                set x [expr {$x + $L}]
            }
        }
    }
    rect $dt $island $y0 $x $yt

    # dummy ties: one li bar from the outer strip to the end strip
    if {$dummy} {
        set yc [expr {$yd + $sd * 0.32}]
        foreach {a b} [list [lindex $strips 0] [lindex $strips 1] [lindex $strips end-1] [lindex $strips end]] {
            rect li [expr {$a + 0.06}] $yd [expr {$a + 0.23}] $yc
            rect li [expr {$b + 0.06}] $yd [expr {$b + 0.23}] $yc
            rect li [expr {$a + 0.06}] [expr {$yc - 0.085}] [expr {$b + 0.23}] [expr {$yc + 0.085}]
        }
    }

    # gate contacts
    if {$gates eq "bar"} {
        set xb [expr {$x0 - 0.3}]
        set yb [expr {$ye + $sg * ($BAR + 0.185)}]
        foreach g $gx { rect poly $g $ye [expr {$g + $L}] [expr {$ye + $sg * $BAR}] }
        rect poly [expr {$xb - 0.165}] [expr {$ye + $sg * $BAR}] [expr {[lindex $gx end] + $L}] [expr {$ye + $sg * ($BAR + 0.37)}]
        rect pc [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect li [expr {$xb - 0.165}] [expr {$yb - 0.085}] [expr {$xb + 0.165}] [expr {$yb + 0.085}]
        rect viali [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect metal1 [expr {$xb - 0.145}] [expr {$yb - 0.145}] [expr {$xb + 0.145}] [expr {$yb + 0.145}]
        pin $gnet $xb [expr {$yb + $sg * 0.145}] $gdir 0.29
    } else {
        foreach g $gx item [lsearch -all -inline -index 0 $items gate] {
            set xc [expr {$g + $L / 2.0}]
            set yc [expr {$ye + $sg * 0.32}]
            set net [lindex $item 1]
            rect poly $g $ye [expr {$g + $L}] [expr {$ye + $sg * 0.485}]
            rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            rect li [expr {$xc - 0.165}] [expr {$yc - 0.085}] [expr {$xc + 0.165}] [expr {$yc + 0.085}]
            rect viali [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            rect metal1 [expr {$xc - 0.115}] [expr {$yc - 0.145}] [expr {$xc + 0.115}] [expr {$yc + 0.145}]
            pin $net $xc [expr {$yc + $sg * 0.145}] [side $net]
        }
    }
    return $x
}

# ---------------------------------------------------------------------------
# Rows, rings and wells
# ---------------------------------------------------------------------------

proc ring {x1 y1 x2 y2 type net} {
    # centreline box, contacts stop 0.3 um short of the corners
    if {$type eq "p"} { set dt psd; set ct psc } else { set dt nsd; set ct nsc }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $dt [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $ct [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect li  [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $dt [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $ct [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect li  [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    set dir [side $net]
    foreach x [list $x1 $x2] {
        set y [expr {$dir eq "up" ? $y2 : $y1}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
        pin $net $x $y $dir
    }
}

# Row of devices between two channels. kind: n (substrate), p (n-well),
# iso (p-well in deep n-well, n-well ring on AVDD). body: ring net.
# Each entry: x offset, then the arguments of fingers after x0 y0, or
# "res" and the arguments of res after x y0.

proc row {below above kind body entries} {
    set ::below $below
    set ::above $above
    set margin [expr {$kind eq "iso" ? 3.2 : 1.6}]
    set y0 [expr {$::ycur + $margin + 1.1}]
    set x [expr {$::xleft + $margin + 1.0}]
    set top $y0
    foreach entry $entries {
        set x [expr {$x + [lindex $entry 0]}]
        set what [lindex $entry 1]
        if {$what eq "res"} {
            set x [res $x [expr {$y0 + 0.5}] {*}[lrange $entry 2 end]]
            set top [expr {max($top, $::restop + 0.5)}]
        } else {
            lassign $entry dx dev
            lassign $::size($dev) type L W n
            set x [fingers [expr {$x + 0.5}] $y0 $type $L $W {*}[lrange $entry 2 end]]
            set top [expr {max($top, $y0 + $W)}]
        }
        set x [expr {$x + $::GAPX}]
    }
    set x1 [expr {$::xleft + $margin}]
    set x2 [expr {$x - $::GAPX + 1.0}]
    set rb [expr {$y0 - 1.1}]
    set rt [expr {$top + 1.1}]
    switch $kind {
        n   { ring $x1 $rb $x2 $rt p $body }
        p   { ring $x1 $rb $x2 $rt n $body
              rect nwell [expr {$x1 - 0.45}] [expr {$rb - 0.45}] [expr {$x2 + 0.45}] [expr {$rt + 0.45}] }
        iso { # the n-well ring overlaps the deep n-well edge by 1.03 um
              # inside and 0.4 um outside, as the kit's generator draws it
              ring $x1 $rb $x2 $rt p $body
              set d 1.6
              rect dnwell [expr {$x1 - $d}] [expr {$rb - $d}] [expr {$x2 + $d}] [expr {$rt + $d}]
              set a [expr {$x1 - $d + 0.315}]
              set b [expr {$rb - $d + 0.315}]
              set c [expr {$x2 + $d - 0.315}]
              set e [expr {$rt + $d - 0.315}]
              foreach {p q r s} [list $a $b $c $b  $a $e $c $e  $a $b $a $e  $c $b $c $e] {
                  rect nwell [expr {$p - 0.715}] [expr {$q - 0.715}] [expr {$r + 0.715}] [expr {$s + 0.715}]
              }
              ring $a $b $c $e n AVDD }
    }
    set ::ycur [expr {$rt + $margin}]
    set ::xright [expr {max($::xright, $x2 + $margin)}]
}

# ---------------------------------------------------------------------------
# Resistors and capacitors
# ---------------------------------------------------------------------------
# A res_high_po is drawn as equal straight pieces in series, joined on first
# metal at alternate ends. Magic adds 0.16 um to the drawn body length.

proc res {x y0 dev a b} {
    global RESGAP RESSEG
    lassign $::size($dev) kind w l
    # an odd count of pieces ends at the top, an even count at the bottom
    set n [expr {int(ceil($l / $RESSEG - 1e-9))}]
    if {([side $b] eq "up") != ($n % 2 == 1)} { incr n }
    set body [expr {double($l) / $n - 0.16}]
    set head 2.16
    set ends {}
    for {set i 0} {$i < $n} {incr i} {
        set xa [expr {$x + $i * ($w + $RESGAP)}]
        set xb [expr {$xa + $w}]
        set xc [expr {($xa + $xb) / 2.0}]
        set y1 [expr {$y0 + $head}]
        set y2 [expr {$y1 + $body}]
        rect xpc $xa $y0 $xb $y1
        rect xhrpoly $xa $y1 $xb $y2
        rect xpc $xa $y2 $xb [expr {$y2 + $head}]
        foreach {ya yb} [list $y0 $y1 $y2 [expr {$y2 + $head}]] {
            rect viali [expr {$xc - 0.095}] [expr {$ya + 0.085}] [expr {$xc + 0.095}] [expr {$yb - 0.09}]
            rect metal1 [expr {$xc - 0.125}] [expr {$ya + 0.025}] [expr {$xc + 0.125}] [expr {$yb - 0.03}]
        }
        lappend ends [list $xc $y0 [expr {$y2 + $head}]]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $ends $i] xa ya1 ya2
        lassign [lindex $ends [expr {$i + 1}]] xb
        if {$i % 2 == 0} { set yj [expr {$ya2 - 0.5}] } else { set yj [expr {$ya1 + 0.5}] }
        rect metal1 [expr {$xa - 0.125}] [expr {$yj - 0.2}] [expr {$xb + 0.125}] [expr {$yj + 0.2}]
    }
    lassign [lindex $ends 0] xa ya1
    if {[side $a] ne "down"} { error "$dev: first end must go down" }
    pin $a $xa [expr {$ya1 + 0.025}] down 0.25
    lassign [lindex $ends end] xb yb1 yb2
    set dir [side $b]
    pin $b $xb [expr {$dir eq "up" ? $yb2 - 0.03 : $yb1 + 0.025}] $dir 0.25
    if {$n % 2 == 1 && $dir ne "up" || $n % 2 == 0 && $dir ne "down"} { error "$dev: wrong end" }
    set ::restop [expr {$y0 + 2 * $head + $body}]
    return [expr {$x + $n * ($w + $RESGAP) - $RESGAP}]
}

# MIM: bottom plate on third metal, top plate contact and fourth metal.
# Returns the plate box.
proc mim {x y dev} {
    lassign $::size($dev) kind w l
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + $w + 0.3}] [expr {$y + $l + 0.3}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x + $w - 0.5}] [expr {$y + $l - 0.5}]
    rect metal4 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + $w - 0.3}] [expr {$y + $l - 0.3}]
    return [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
}

# A column of capacitors at XCAP from Y up, each given as device, top-plate
# net and bottom-plate net, 3 um apart; returns the next free Y.
proc cap_column {xcap y caps} {
    foreach {dev topnet botnet} $caps {
        lassign [mim $xcap $y $dev] x1 y1 x2 y2
        cap_wire $botnet $xcap [expr {$y1 + 3.0}] bottom
        cap_wire $topnet $xcap [expr {$y1 + 6.0}] top
        set y [expr {$y2 + 3.0}]
    }
    return $y
}

# Capacitor wires: fourth metal from a plate to the net's strap, with a
# via3 on the strap. A bottom plate first leaves on a third-metal tab.
proc cap_wire {net xcap y plate} {
    lappend ::capys($net) $y
    if {$plate eq "bottom"} {
        rect metal3 [expr {$xcap - 3.3}] [expr {$y - 0.5}] [expr {$xcap - 0.3}] [expr {$y + 0.5}]
        via3 [expr {$xcap - 2.7}] $y
        set xcap [expr {$xcap - 2.7}]
    }
    lappend ::capwires [list $net $xcap $y]
}

proc finish_caps {} {
    foreach w $::capwires {
        lassign $w net xcap y
        set xs $::strapx($net)
        rect metal4 [expr {$xs - 0.4}] [expr {$y - 0.5}] [expr {$xcap + 0.3}] [expr {$y + 0.5}]
        via3 $xs $y
    }
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

proc start_cell {name} {
    load $name -silent
    select top cell
    erase *
    array unset ::chan
    array unset ::track
    array unset ::span
    array unset ::risers
    array unset ::strapx
    array unset ::wide
    array unset ::capys
    set ::capwires {}
    set ::pins {}
    set ::ycur 0.0
    set ::xleft 0.0
    set ::xright 0.0
    set ::below ""
    set ::above ""
}

proc label_port {name index} {
    if {[info exists ::strapx($name)]} {
        set x $::strapx($name)
        set keys [lsort [array names ::track *,$name]]
        set y $::track([lindex $keys 0])
        box values [u [expr {$x - 0.3}]] [u [expr {$y - 0.3}]] [u [expr {$x + 0.3}]] [u [expr {$y + 0.3}]]
        set layer metal3
    } else {
        set key [lindex [lsort [array names ::track *,$name]] 0]
        set x [lindex [lsort -real $::span($key)] 0]
        set y $::track($key)
        box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
        set layer metal2
    }
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

proc end_cell {name ports} {
    finish_pins
    finish_tracks
    set i 1
    foreach p $ports { label_port $p $i; incr i }
    # Magic's own rules, for the drawing log only
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$name: $count Magic DRC errors"
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            set where {}
            foreach b [lrange $boxes 0 2] {
                lappend where [format "(%.3f %.3f %.3f %.3f)" {*}[lmap v $b {expr {$v * 0.005}}]]
            }
            puts "  $why: [llength $boxes] at [join $where { }]"
        }
    }
    file mkdir build/layout
    gds write build/layout/$name.gds
}

# ---------------------------------------------------------------------------
# olibuf_pass
# ---------------------------------------------------------------------------

proc olibuf_pass {} {
    start_cell olibuf_pass
    set ::wide(AVDD) 3.0
    set ::wide(OUT)  3.0
    channel c0 {AVDD}
    channel c1 {G OUT}
    place_channel c0
    set n [lindex $::size(XMPCS) 3]
    row c0 c1 p AVDD [list \
        [list 0 XMPCS [lrepeat $n XMPCS] {XMPCS {OUT G AVDD}} bar 1]]
    place_channel c1
    end_cell olibuf_pass {AVDD OUT G}
}

# ---------------------------------------------------------------------------
# olibuf_outstage
# ---------------------------------------------------------------------------
# Rows from the bottom: NMOS fold sinks and SW2, MNSF/MND in their deep
# n-well, MPSF/MPD in their n-well, PMOS fold sources, SW1 and the G load,
# PMOS switch logic and clamps, NMOS switch logic and clamps, resistors.
# Each logic row takes its nets from the channel above it. Straps on the
# right, then a column of capacitors, and XCZ above them all.

proc olibuf_outstage {} {
    start_cell olibuf_outstage
    foreach net {AVDD AVSS OUT} { set ::wide($net) 1.0 }

    channel c0 {AVSS NB2}
    channel c1 {iosn VB1 FP FS G VB2 G2F G2O OUT X}
    channel c2 {FQ GN AVDD}
    channel c3 {FS GP X OUT AVDD}
    channel c4 {VB2 FN FQ FI NB1 G1F iosp G VB1}
    channel c5 {ena AVDD GN GP OUT iosp VB1 G G1F FN K1 K2 L1Cn L1C L2C T1N
                sw1 sw2 L2F G2F G2N G2O A1U A2U A3T}
    channel c6 {iosn ena_n AVSS GN GP OUT VB2 FP K1 K2 L1Cn L1C L2C T1N G1F
                sw1 sw2 L2F G2F G2N G2O A1M A2M A3M A1D A2D A3S NB1 NB2 G}
    channel c7 {AVDD AVSS GZ}

    # fold sinks, MN1 and SW2
    place_channel c0
    set nfold {XMBN {iosn iosn AVSS} XMB1 {VB1 iosn AVSS} XMFP0 {FP iosn AVSS}
               XMFPS {FS iosn AVSS} XMSNK {OUT iosn AVSS}}
    row c0 c1 n AVSS [list \
        [list 0 XMSNK [centroid {XMSNK XMFPS XMFP0 XMB1 XMBN}] $nfold bar 1] \
        [list 0 XMN1 [around XMN1 XMN1R] {XMN1 {G VB2 FP} XMN1R {VB2 VB2 NB2}} bar 1] \
        [list 0 XSW2 {XSW2 XSW2} {XSW2 {FP G2F FS}}] \
        [list 0 XSW2O XSW2O {XSW2O {OUT G2O FS}}]]

    # MNSF and MND
    place_channel c1
    row c1 c2 iso OUT [list \
        [list 0 XMNSF [centroid {XMNSF XMND}] {XMNSF {FQ GN OUT} XMND {GN GN X}} bar 1]]

    # MPSF and MPD
    place_channel c2
    row c2 c3 p OUT [list \
        [list 0 XMPSF [centroid {XMPSF XMPD}] {XMPSF {FS GP OUT} XMPD {GP GP X}} bar 1]]

    # fold sources, MP1, SW1 and the G load
    place_channel c3
    set pfold {XMBP {iosp iosp AVDD} XMB2 {VB2 iosp AVDD} XMFN0 {FN iosp AVDD}
               XMFNS {FI iosp AVDD}}
    row c3 c4 p AVDD [list \
        [list 0 XMFNS [centroid {XMFNS XMFN0 XMB2 XMBP}] $pfold bar 1] \
        [list 0 XMP1 [around XMP1 XMP1R] {XMP1 {G VB1 FN} XMP1R {VB1 VB1 NB1}} bar 1] \
        [list 0 XSW1I XSW1I {XSW1I {FQ G1F FI}}] \
        [list 0 XSW1 [lrepeat 4 XSW1] {XSW1 {FN G1F FQ}}] \
        [list 0 XMPG XMPG {XMPG {G G AVDD}}]]

    # PMOS switch logic and clamps
    place_channel c4
    row c4 c5 p AVDD [singles \
        {XPDBP XPDV1 XPDG XPDNP XPDPP XPDK1 XPDS2 XK1 XK2L XC1P XC1Q XC2P
         XA1PA XA1PB XA1P XA1U XA2PA XA2PB XA2U XO2P XA3PA XA3PB XA3P XA3T} \
        {XPDBP {iosp ena AVDD} XPDV1 {VB1 ena AVDD} XPDG {G ena AVDD}
         XPDNP {GN ena OUT} XPDPP {GP ena OUT} XPDK1 {K1 ena AVDD}
         XPDS2 {G2F ena AVDD} XK1 {K1 G1F FN} XK2L {K2 iosp AVDD}
         XC1P {L1Cn K1 AVDD} XC1Q {L1C L1Cn AVDD} XC2P {L2C K2 AVDD}
         XA1PA {T1N sw1 AVDD} XA1PB {T1N L2C AVDD} XA1P {G1F T1N A1U}
         XA1U {A1U iosp AVDD} XA2PA {G2F sw2 A2U} XA2PB {G2F L1C A2U}
         XA2U {A2U iosp AVDD} XO2P {L2F G2F AVDD} XA3PA {G2N sw2 AVDD}
         XA3PB {G2N L2F AVDD} XA3P {G2O G2N A3T} XA3T {A3T iosp AVDD}}]

    # NMOS switch logic and clamps
    place_channel c5
    row c5 c6 n AVSS [singles \
        {XPDBN XPDV2 XPDNN XPDPN XPDK2 XPDS1 XK1L XK2 XC1N XC1M XC2N
         XA1NA XA1NB XA1N XA1D XA2NA XA2NB XA2D XO2N XA3NA XA3NB XA3N XA3S XPDO} \
        {XPDBN {iosn ena_n AVSS} XPDV2 {VB2 ena_n AVSS} XPDNN {GN ena_n OUT}
         XPDPN {GP ena_n OUT} XPDK2 {K2 ena_n AVSS} XPDS1 {G1F ena_n AVSS}
         XPDO {G2O ena_n AVSS}
         XK1L {K1 iosn AVSS} XK2 {K2 G2F FP} XC1N {L1Cn K1 AVSS}
         XC1M {L1C L1Cn AVSS} XC2N {L2C K2 AVSS} XA1NA {T1N sw1 A1M}
         XA1NB {A1M L2C AVSS} XA1N {G1F T1N A1D} XA1D {A1D iosn AVSS}
         XA2NA {G2F sw2 A2M} XA2NB {A2M L1C A2D} XA2D {A2D iosn AVSS}
         XO2N {L2F G2F AVSS} XA3NA {G2N sw2 A3M} XA3NB {A3M L2F AVSS}
         XA3N {G2O G2N A3S} XA3S {A3S iosn AVSS}}]

    # resistors
    place_channel c6
    row c6 c7 n AVSS [list \
        [list 0 res XR1 NB1 AVDD] \
        [list 0 res XR2 NB2 AVSS] \
        [list 0 res XRZ G GZ]]
    place_channel c7
    set top $::ycur

    # straps for every net on more than one channel, AVDD and GZ first, so
    # that both lie under XCZ, and last the nets of the bias-line holds,
    # which climb beside XCZ to the holds above the capacitor column
    set held {VB1 iosp VB2 iosn AVSS}
    set nets {AVDD GZ}
    set seen {}
    foreach name [lsort -dictionary [array names ::chan]] {
        foreach net $::chan($name) {
            if {[lsearch -exact $seen $net] >= 0 && [lsearch -exact $nets $net] < 0
                && [lsearch -exact $held $net] < 0} { lappend nets $net }
            lappend seen $net
        }
    }
    lappend nets {*}$held

    # capacitors: a column right of the straps and of a second AVDD strap,
    # XCZ above the rows, and the bias-line holds in the column beside XCZ
    set xs [expr {$::xright + 1.0}]
    set xavdd [expr {$xs + 1.4 * [llength $nets]}]
    set xcap [expr {$xavdd + 1.4 + 3.0}]
    set y [cap_column $xcap 0.0 {XCDN GN X  XCDP X GP  XT1C G1F AVSS  XT2C G2F AVSS  XCFN FN OUT  XCFP FP OUT}]
    set ycz [expr {max($top, $y) + 3.0}]
    set ycztop [lindex [mim 1.0 $ycz XCZ] 3]
    lappend ::capys(AVDD) $ycz
    lappend ::capys(GZ) [expr {$ycz - 2.0}]
    set ::capys(AVDD2) {}
    set y [cap_column $xcap $y {XCV1 VB1 AVDD2  XCIP iosp AVDD2  XCV2 VB2 AVSS  XCIN iosn AVSS}]
    if {$y > $ycztop} { error "the bias-line holds rise above XCZ" }

    # straps
    set i 0
    foreach net $nets {
        set extra {}
        if {[info exists ::capys($net)]} { set extra $::capys($net) }
        strap $net [expr {$xs + 1.4 * $i}] $extra
        incr i
    }
    # the second AVDD strap, right of XCZ, for the holds of VB1 and iosp
    set x1 $::strapx(AVDD)
    strap AVDD $xavdd $::capys(AVDD2)
    set ::strapx(AVDD2) $xavdd
    set ::strapx(AVDD) $x1

    # the AVDD strap runs into the bottom plate of XCZ, GZ climbs on fourth metal
    set x $::strapx(GZ)
    via3 $x [expr {$ycz - 2.0}]
    rect metal4 [expr {$x - 0.5}] [expr {$ycz - 2.5}] [expr {$x + 0.5}] [expr {$ycz + 1.0}]
    finish_caps
    end_cell olibuf_outstage {AVDD AVSS OUT GN GP X sw1 sw2 iosp iosn ena ena_n G}
}

# ---------------------------------------------------------------------------
# olibuf_r2rdet
# ---------------------------------------------------------------------------
# Two columns of rows with the straps between them. First column from the
# bottom: the long tails (each common-centroid group cut in two rows, the
# second half-row mirrored), the idetn and NSH mirrors, the comparator
# quads, NMOS and PMOS logic. Second column: the MNSF replica in its deep
# n-well, the MPSF replica in its n-well, PMOS bias and mirror loads,
# resistors.

proc halves {seq} {
    set n [expr {([llength $seq] + 1) / 2}]
    return [list [lrange $seq 0 [expr {$n - 1}]] [lrange $seq $n end]]
}

proc singles {devs nets} {
    set entries {}
    foreach dev $devs { lappend entries [list 0 $dev $dev [dict create $dev [dict get $nets $dev]]] }
    return $entries
}

proc olibuf_r2rdet {} {
    start_cell olibuf_r2rdet
    foreach net {AVDD AVSS} { set ::wide($net) 1.0 }

    set tails {XLTA {SLA idetn AVSS} XLTB {SLB idetn AVSS} XLH1 {LH idetn LH2}
               XHTA {SHA idetn AVSS} XHTB {SHB idetn AVSS} XHH1 {HH idetn HH2}}
    set mirror {XBN {idetn idetn AVSS} XLH2 {LH2 idetn AVSS} XHH2 {HH2 idetn AVSS}
                XLK {EL idetn AVSS} XHK {EH idetn AVSS} XD1S {KD1S idetn AVSS}
                XD2S {KD2S idetn AVSS} XDN {NSH NSH AVSS} XSH {QH NSH AVSS}}
    set pairs {XLA1 {LD IN SLA} XLA2 {OL QL SLA} XLB1 {LD IN SLB} XLB2 {OL QH SLB}
               XHA1 {HD IN SHA} XHA2 {OH QL SHA} XHB1 {HD IN SHB} XHB2 {OH QH SHB}}
    set nlogic {XG1N {ELB EL AVSS} XG2N {EHB EH AVSS} XD1N {KD1 sw1_n KD1S}
                XD1BN {ED1 KD1 AVSS} XD2N {KD2 sw2_n KD2S} XD2BN {ED2 KD2 AVSS}
                XG3NA {sw2_n EL G3M} XG3NB {G3M ED1 AVSS} XG4N {sw2 sw2_n AVSS}
                XG5NA {sw1_n EHB G5M} XG5NB {G5M ELB G5L} XG5NC {G5L ED2 AVSS}
                XG6N {sw1 sw1_n AVSS} XLHW {OL EL LH} XHHW {OH EH HH}
                XPBN {idetn enb_n AVSS} XPNS {NSH enb_n AVSS} XPQL {QL enb_n AVSS}
                XPHN {HN enb_n AVSS} XPQH {QH enb_n AVSS} XPEL {EL enb_n AVSS}
                XPK1 {KD1 enb_n AVSS} XPK2 {KD2 enb_n AVSS}}
    set pbias {XBP {idetp idetp AVDD} XFL {QL idetp AVDD} XFN {NSH idetp AVDD}
               XLD {LD LD AVDD} XLM {OL LD AVDD} XHD {HD HD AVDD} XHM {OH HD AVDD}}
    set plogic {XSWH {HT enb_n AVDD} XLS {EL OL AVDD} XHS {EH OH AVDD}
                XG1P {ELB EL AVDD} XG2P {EHB EH AVDD} XD1P {KD1 sw1_n AVDD}
                XD1BP {ED1 KD1 AVDD} XD2P {KD2 sw2_n AVDD} XD2BP {ED2 KD2 AVDD}
                XG3PA {sw2_n EL AVDD} XG3PB {sw2_n ED1 AVDD} XG4P {sw2 sw2_n AVDD}
                XG5PA {sw1_n EHB AVDD} XG5PB {sw1_n ELB AVDD} XG5PC {sw1_n ED2 AVDD}
                XG6P {sw1 sw1_n AVDD} XPBP {idetp enb AVDD} XPOL {OL enb AVDD}
                XPOH {OH enb AVDD} XPEH {EH enb AVDD} XPLD {LD enb AVDD}
                XPHD {HD enb AVDD}}

    channel c0  {}
    channel c1  {idetn SLA SLB LH LH2 AVSS}
    channel c2  {idetn SLA SLB LH LH2 AVSS}
    channel c3  {idetn SHA SHB HH HH2 AVSS}
    channel c4  {idetn SHA SHB HH HH2 AVSS}
    channel c5  {idetn LH2 HH2 EL EH KD1S KD2S NSH QH AVSS}
    channel c6  {idetn LH2 HH2 EL EH KD1S KD2S NSH QH AVSS}
    channel c7  {LD IN SLA OL QL SLB QH HD SHA OH SHB AVSS}
    channel c8  {G3M G5M G5L KD1S KD2S LH HH idetn NSH QL HN QH
                 ELB EHB KD1 ED1 KD2 ED2 sw1 sw2 sw1_n sw2_n EL EH OL OH enb_n}
    channel c9  {EL OL EH OH ELB EHB KD1 sw1_n ED1 KD2 sw2_n ED2 sw2 sw1 enb_n
                 HT idetp enb LD HD AVDD}
    channel c10 {}
    channel c11 {DH0 HN QH AVDD}
    channel c12 {DL0 AVSS QLS}
    channel c13 {idetp NSH LD OL HD OH AVDD QL DL0 HT DH0}
    channel c14 {QLS AVSS HN}

    # first column: tails
    lassign [halves [centroid {XLTA XLTB XLH1}]] a b
    place_channel c0
    row c0 c1 n AVSS [list [list 0 XLTA $a $tails]]
    place_channel c1
    row c1 c2 n AVSS [list [list 0 XLTA $b $tails]]
    lassign [halves [centroid {XHTA XHTB XHH1}]] a b
    place_channel c2
    row c2 c3 n AVSS [list [list 0 XHTA $a $tails]]
    place_channel c3
    row c3 c4 n AVSS [list [list 0 XHTA $b $tails]]

    # idetn and NSH mirrors
    lassign [halves [centroid {XBN XLH2 XHH2 XLK XHK XD1S XD2S}]] a b
    lassign [halves [centroid {XSH XDN}]] c d
    place_channel c4
    row c4 c5 n AVSS [list [list 0 XBN $a $mirror] [list 0 XSH $c $mirror]]
    place_channel c5
    row c5 c6 n AVSS [list [list 0 XBN $b $mirror] [list 0 XSH $d $mirror]]

    # comparator quads
    place_channel c6
    row c6 c7 n AVSS [list \
        [list 0 XLA1 {XLA1 XLA2 XLA2 XLA1 XLB1 XLB2 XLB2 XLB1} $pairs each] \
        [list 0 XHA1 {XHA2 XHA1 XHA2 XHA1 XHA2 XHB2 XHB1 XHB2 XHB1 XHB2} $pairs each]]

    # logic and power-down, NMOS then PMOS
    place_channel c7
    row c7 c8 n AVSS [singles [dict keys $nlogic] $nlogic]
    place_channel c8
    row c8 c9 p AVDD [singles [dict keys $plogic] $plogic]
    place_channel c9
    set top $::ycur

    # straps between the columns, for every net on more than one channel
    set nets {}
    set seen {}
    foreach name [lsort -dictionary [array names ::chan]] {
        foreach net $::chan($name) {
            if {[lsearch -exact $seen $net] >= 0 && [lsearch -exact $nets $net] < 0} { lappend nets $net }
            lappend seen $net
        }
    }
    foreach net {KD1 KD2} { if {[lsearch -exact $nets $net] < 0} { lappend nets $net } }
    set xs [expr {$::xright + 1.0}]

    # second column: MNSF replica, MPSF replica, PMOS bias and mirror loads,
    # resistors
    set ::ycur 0.0
    set ::xleft [expr {$xs + 1.4 * [llength $nets]}]
    place_channel c10
    row c10 c11 iso QH [list [list 0 XRNH XRNH {XRNH {DH0 HN QH}} bar 1]]
    set xcap [expr {$::xright + 3.0}]
    place_channel c11
    row c11 c12 p QLS [list [list 0 XRPL XRPL {XRPL {DL0 AVSS QLS}} bar 1]]
    place_channel c12
    row c12 c13 p AVDD [list \
        [list 0 XFL [centroid {XFL XBP XFN}] $pbias] \
        [list 0 XLD {XLD XLM XLM XLD} $pbias] \
        [list 0 XHD {XHD XHM XHM XHD} $pbias]]
    place_channel c13
    row c13 c14 n AVSS [list \
        [list 0 res XRHL QL QLS] \
        [list 0 res XRL0 DL0 AVSS] \
        [list 0 res XRHH HT HN] \
        [list 0 res XRH0 DH0 HN]]
    place_channel c14

    # delay capacitors beside the MNSF replica
    set y 2.0
    foreach {dev topnet} {XD1C KD1 XD2C KD2} {
        lassign [mim $xcap $y $dev] x1 y1 x2 y2
        cap_wire AVSS $xcap [expr {$y1 + 1.5}] bottom
        cap_wire $topnet $xcap [expr {$y1 + 4.5}] top
        set y [expr {$y2 + 4.0}]
    }
    set i 0
    foreach net $nets {
        set extra {}
        if {[info exists ::capys($net)]} { set extra $::capys($net) }
        strap $net [expr {$xs + 1.4 * $i}] $extra
        incr i
    }
    finish_caps
    end_cell olibuf_r2rdet {AVDD AVSS IN sw1 sw1_n sw2 sw2_n idetp idetn enb enb_n}
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# Magic stays at its prompt after a script error, so every error must end
# the run with a non-zero status for make.
set cells {olibuf_pass olibuf_outstage olibuf_r2rdet}
if {[info exists env(OLIBUF_CELLS)]} { set cells $env(OLIBUF_CELLS) }
if {[catch {foreach cell $cells { $cell }} problem]} {
    puts stderr "olibuf_layout: $problem"
    exit 1
}
quit -noprompt
