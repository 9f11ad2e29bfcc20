# grucap_core: Cref array, swap matrix, chargers with trim legs and both oscillators

# unit capacitor and device sizes
set cap_unit 9.1
set cap_pitch 10.5
set switch_n_w 2
set switch_p_w 4
set unit_w 1
set unit_l 10

drc off
snap internal
load grucap_core -force
tech unlock *

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
}

proc label_port {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# devices
# The PCell's own labels give the pad places, so each new cell is saved and read back once.
proc device {name type xc yc w l nf} {
    global pad hw hh
    set xc [expr {round($xc * 200) / 200.0}]
    set yc [expr {round($yc * 200) / 200.0}]
    box [um $xc] [um $yc] [um $xc] [um $yc]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100 \
        viasrc -100 viadrn -100 set_y_to_guard 0.8
    set def [instance list celldef $name]
    load $def
    catch {save $def}
    load grucap_core
    set file [open $def.mag]
    set text [read $file]
    close $file
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2
    set hw($name) [expr {($x2 - $x1) / 400.0}]
    set hh($name) [expr {($y2 - $y1) / 400.0}]
    select cell $name
    move w [um $hw($name)]
    move s [um $hh($name)]
    select clear
    set columns {}
    set pad($name,G) {}
    foreach {- layer lx ly label} [regexp -all -inline {rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $text] {
        set px [expr {$xc + $lx / 200.0}]
        set py [expr {$yc + $ly / 200.0}]
        switch -glob $label {
            B { set pad($name,B) [list [list [expr {$xc - $hw($name)}] $yc]] }
            G* { lappend pad($name,G) [list $px $py] }
            default { lappend columns [list $px $py] }
        }
    }
    set columns [lsort -real -index 0 $columns]
    set pitch [expr {[lindex $columns 1 0] - [lindex $columns 0 0]}]
    set left [lindex $columns 0]
    set pad($name,D) {}
    set pad($name,S) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set point [list [expr {[lindex $left 0] + $k * $pitch}] [lindex $left 1]]
        lappend pad($name,[expr {$k % 2 ? "S" : "D"}]) $point
    }
    set pad($name,G) [lsort -real -index 0 $pad($name,G)]

    # Narrow contacts fall under the Metal1 minimum area, so each gets a patch below its centre.
    if {$w < 0.6} {
        foreach point [concat $pad($name,D) $pad($name,S)] {
            lassign $point px py
            rect metal1 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] $py
        }
    }
}

# a row centred on x0 at height yc, as {name type w l nf}; returns the tallest half height
proc row {x0 yc gap devices} {
    global hh
    set widths {}
    foreach spec $devices {
        lassign $spec name type w l nf
        lappend widths [expr {$nf * ($l + 0.44) + 1.1}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {$x0 - $total / 2.0}]
    set tallest 0
    foreach spec $devices width $widths {
        lassign $spec name type w l nf
        device $name $type [expr {$x + $width / 2.0}] $yc $w $l $nf
        set x [expr {$x + $width + $gap}]
        set tallest [expr {max($tallest, $hh($name))}]
    }
    return $tallest
}

# routing: metal2 stubs from the pads, one metal3 track a net in each channel, metal4 risers
proc channel {name y} {
    global track_base track_next
    set track_base($name) $y
    set track_next($name) 0
}

proc track {chan net} {
    global track_base track_next track_y
    if {![info exists track_y($chan,$net)]} {
        set track_y($chan,$net) [expr {$track_base($chan) - 0.6 * $track_next($chan)}]
        incr track_next($chan)
    }
    return $track_y($chan,$net)
}

proc reach {chan net x} {
    global extent
    lappend extent($chan,$net) $x
}

proc via2_at {x y} { rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
proc via3_at {x y} { rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }

proc hook {chan net args} {
    global pad
    set ty [track $chan $net]
    foreach {name term} $args {
        foreach point $pad($name,$term) {
            lassign $point x y
            if {$ty < $y} {
                rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
            } else {
                rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
            }
            via2_at $x $ty
            reach $chan $net $x
        }
    }
}

proc rise {net x args} {
    set ys {}
    foreach chan $args {
        set y [track $chan $net]
        lappend ys $y
        via3_at $x $y
        reach $chan $net $x
    }
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

proc trunks {} {
    global extent track_y
    foreach key [array names extent] {
        set xs $extent($key)
        set y $track_y($key)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    }
}

# Cref array
set columns 6
set cap_half [expr {$columns * $cap_pitch / 2.0}]
set cap_y0 0.0
set unit_box [expr {($cap_unit + 1.2) / 2.0}]
set plate [expr {($cap_unit - 0.4) / 2.0}]
set dummy 0
set unit 0
for {set row 0} {$row < $columns} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {-$cap_half + ($column + 0.5) * $cap_pitch}]
        set yc [expr {$cap_y0 + ($row + 0.5) * $cap_pitch}]
        set inner [expr {$row > 0 && $row < $columns - 1 && $column > 0 && $column < $columns - 1}]
        if {$inner} {
            set name cref[incr unit]
        } else {
            set name dummy[incr dummy]
        }
        place cap_cmim $name [expr {$xc - $unit_box}] [expr {$yc - $unit_box}] w $cap_unit l $cap_unit
    }
}

# bottom plates and the VSS frame that ties the dummy top plates
set frame_in [expr {$cap_half + 1.0}]
set frame_out [expr {$cap_half + 3.5}]
set cap_yc [expr {$cap_y0 + $cap_half}]
rect metal5 -$frame_out [expr {$cap_yc - $frame_out}] $frame_out [expr {$cap_yc + $frame_out}]
foreach {x1 y1 x2 y2} [list \
        -$frame_out -$frame_out $frame_out -$frame_in \
        -$frame_out $frame_in $frame_out $frame_out \
        -$frame_out -$frame_in -$frame_in $frame_in \
        $frame_in -$frame_in $frame_out $frame_in] {
    rect metal6 $x1 [expr {$cap_yc + $y1}] $x2 [expr {$cap_yc + $y2}]
    rect via5 [expr {$x1 + 0.5}] [expr {$cap_yc + $y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$cap_yc + $y2 - 0.5}]
}
set edge [expr {$cap_half - $cap_pitch / 2.0 + $plate - 0.5}]
for {set index 0} {$index < $columns} {incr index} {
    set along [expr {-$cap_half + ($index + 0.5) * $cap_pitch}]
    rect metal6 [expr {$along - 2}] [expr {$cap_yc + $edge}] [expr {$along + 2}] [expr {$cap_yc + $frame_in + 0.5}]
    rect metal6 [expr {$along - 2}] [expr {$cap_yc - $frame_in - 0.5}] [expr {$along + 2}] [expr {$cap_yc - $edge}]
    rect metal6 $edge [expr {$cap_yc + $along - 2}] [expr {$frame_in + 0.5}] [expr {$cap_yc + $along + 2}]
    rect metal6 [expr {-$frame_in - 0.5}] [expr {$cap_yc + $along - 2}] -$edge [expr {$cap_yc + $along + 2}]
}

# CREF top plates, led out on TopMetal2 over the bottom dummies
set sheet [expr {$cap_half - $cap_pitch * 1.5 + $plate}]
rect metal6 -$sheet [expr {$cap_yc - $sheet}] $sheet [expr {$cap_yc + $sheet}]
set cref_y [expr {$cap_yc - $frame_out - 4.0}]
rect via6 -1.2 [expr {$cap_yc - $sheet + 0.2}] 1.2 [expr {$cap_yc - $sheet + 2.6}]
rect metal7 -1.2 [expr {$cref_y - 1.2}] 1.2 [expr {$cap_yc - $sheet + 2.6}]
rect via6 -1.2 [expr {$cref_y - 1.2}] 1.2 [expr {$cref_y + 1.2}]
rect metal6 -1.2 [expr {$cref_y - 1.2}] 1.2 [expr {$cref_y + 1.2}]
rect via5 -0.6 [expr {$cref_y - 0.6}] 0.6 [expr {$cref_y + 0.6}]
rect via4 -0.4 [expr {$cref_y - 0.4}] 0.4 [expr {$cref_y + 0.4}]
rect via3 -0.4 [expr {$cref_y - 0.4}] 0.4 [expr {$cref_y + 0.4}]


# swap matrix on the axis, NMOS row over PMOS row
set y [expr {$cref_y - 4.0}]
channel swap_n_gate $y
set y [expr {$y - 3.5}]
set half [row 0 $y 1.6 [list \
    [list ma1 nmos $switch_n_w 0.13 1] [list mc1 nmos $switch_n_w 0.13 1] [list mi1 nmos 0.3 0.13 1] \
    [list mb1 nmos $switch_n_w 0.13 1] [list md1 nmos $switch_n_w 0.13 1]]]
channel swap_n_sd [expr {$y - $half - 0.6}]
set y [expr {$y - $half - 8.0}]
channel swap_p_gate $y
set y [expr {$y - 3.5}]
set half [row 0 $y 1.6 [list \
    [list ma2 pmos $switch_p_w 0.13 1] [list mc2 pmos $switch_p_w 0.13 1] [list mi2 pmos 0.6 0.13 1] \
    [list mb2 pmos $switch_p_w 0.13 1] [list md2 pmos $switch_p_w 0.13 1]]]
channel swap_p_sd [expr {$y - $half - 0.6}]

hook swap_n_gate SWAP_B ma1 G mb1 G
hook swap_n_gate SWAP mc1 G md1 G mi1 G
hook swap_n_sd T1 ma1 D mc1 D
hook swap_n_sd T2 mb1 S md1 S
hook swap_n_sd CX ma1 S md1 D
hook swap_n_sd CREF mc1 S mb1 D
hook swap_n_sd SWAP_B mi1 D
hook swap_n_sd VSS mi1 S ma1 B mc1 B mi1 B mb1 B md1 B
hook swap_p_gate SWAP ma2 G mb2 G mi2 G
hook swap_p_gate SWAP_B mc2 G md2 G
hook swap_p_sd T1 ma2 D mc2 D
hook swap_p_sd T2 mb2 S md2 S
hook swap_p_sd CX ma2 S md2 D
hook swap_p_sd CREF mc2 S mb2 D
hook swap_p_sd SWAP_B mi2 D
hook swap_p_sd VDDA mi2 S ma2 B mc2 B mi2 B mb2 B md2 B

rise SWAP_B -9.6 swap_n_sd swap_n_gate swap_p_gate swap_p_sd
rise SWAP 9.6 swap_n_gate swap_p_gate
rise T1 -10.4 swap_n_sd swap_p_sd
rise T2 10.4 swap_n_sd swap_p_sd
rise CX -11.2 swap_n_sd swap_p_sd
rise CREF 0 swap_n_sd swap_p_sd
rect metal4 -0.4 [track swap_n_sd CREF] 0.4 [expr {$cref_y + 0.4}]

trunks

# output
select top cell
gds write grucap_core
catch {save grucap_core}
quit -noprompt
