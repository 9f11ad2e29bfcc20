# grucap_core: Cref array, swap matrix, chargers with trim legs and both oscillators

# sizes: Cref unit, swap switches, charger and trim unit (1 um fingers of 10 um)
set cap_unit 9.1
set cap_pitch 10.5
set switch_n_w 2
set switch_p_w 4
set unit_w 1
set unit_l 10
set charger_parts 14
set timer_parts 4

# Metal3 track pitch in the routing channels
set track_pitch 0.5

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

proc stack {x y top} {
    foreach layer [lrange {via2 via3 via4} 0 [expr {$top - 2}]] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc via1_rects {text} {
    set section [lindex [regexp -inline {<< via1 >>\n((?:rect [^\n]*\n)*)} $text] 1]
    return [regsub -all {rect } $section ""]
}

# transistors
# Each PCell is saved and read back once, so that its own port labels give the pad places.
# The gate is contacted on top only, so sources and drains leave downwards on Metal2.
proc device {name type xc yc w l nf} {
    global pad hw hh flip
    set xc [expr {round($xc * 200) / 200.0}]
    set yc [expr {round($yc * 200) / 200.0}]
    set side [expr {[info exists flip($name)] ? "viagr" : "viagl"}]
    box [um $xc] [um $yc] [um $xc] [um $yc]
    set gates [expr {$nf > 1 ? 1 : 0}]
    # Sources and drains of wide fingers take their Metal2 at the lower end only. A strip the
    # length of the finger doubles the coupling between source and drain, which across an open
    # swap switch carries one oscillator's reset into the other's load.
    set via [expr {$w >= 1 ? "+10" : -100}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 0 $side 100 \
        viasrc $via viadrn $via set_y_to_guard 0.4 conn_gates $gates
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
            B {
                set ring [expr {[info exists flip($name)] ? $hw($name) : -$hw($name)}]
                set pad($name,B) [list [list [expr {$xc + $ring}] $yc]]
            }
            G* { lappend pad($name,G) [list $px $py] }
            default {
                # a wide finger's pad sits on its lowest via
                set low $ly
                if {$w >= 1} {
                    foreach {x1 y1 x2 y2} [via1_rects $text] {
                        if {$x1 <= $lx && $lx <= $x2} { set low [expr {min($low, $y1 + 20)}] }
                    }
                }
                lappend columns [list $px [expr {$yc + $low / 200.0}]]
            }
        }
    }
    set columns [lsort -real -index 0 $columns]
    set pitch [expr {[lindex $columns 1 0] - [lindex $columns 0 0]}]
    set left [lindex $columns 0]
    set pad($name,D) {}
    set pad($name,S) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set point [list [expr {[lindex $left 0] + $k * $pitch}] [lindex $left 1]]
        set term [expr {($k % 2) ^ ([info exists flip($name)] && $nf % 2) ? "S" : "D"}]
        lappend pad($name,$term) $point
    }
    set pad($name,G) [lsort -real -index 0 $pad($name,G)]
}

# Narrow contacts fall under the Metal1 minimum area, so each gets a patch below its centre.
proc patch {name} {
    global pad
    foreach point [concat $pad($name,D) $pad($name,S)] {
        lassign $point px py
        rect metal1 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] $py
    }
}

proc shift {name dy} {
    global pad
    select cell $name
    move n [um $dy]
    select clear
    foreach term {G D S B} {
        set moved {}
        foreach point $pad($name,$term) {
            lappend moved [list [lindex $point 0] [expr {[lindex $point 1] + $dy}]]
        }
        set pad($name,$term) $moved
    }
}

# MIM capacitor: the top plate rises on TopMetal1 to a stack above, the bottom plate drops on
# Metal5 to a stack below, and both stacks end on Metal2 pads (G above, D below).
proc mim {name xc yc w} {
    global pad obstacles
    set half [expr {$w / 2.0 + 0.6}]
    place cap_cmim $name [expr {$xc - $half}] [expr {$yc - $half}] w $w l $w
    set top [expr {$yc + $half + 2.5}]
    rect metal6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] $top
    rect via5 [expr {$xc - 0.4}] [expr {$top - 1.22}] [expr {$xc + 0.4}] [expr {$top - 0.42}]
    stack $xc [expr {$top - 0.82}] 4
    set bottom [expr {$yc - $half - 1.5}]
    rect metal5 [expr {$xc - 0.5}] $bottom [expr {$xc + 0.5}] [expr {$yc - $half + 0.2}]
    stack $xc [expr {$bottom + 0.5}] 4
    set pad($name,G) [list [list $xc [expr {$top - 0.82}]]]
    set pad($name,D) [list [list $xc [expr {$bottom + 0.5}]]]
    set pad($name,S) {}
    set pad($name,B) {}
    lappend obstacles [list [expr {$xc - 0.4}] [expr {$top - 1.3}] [expr {$xc + 0.4}] [expr {$top - 0.3}]]
    lappend obstacles [list [expr {$xc - 0.4}] [expr {$bottom}] [expr {$xc + 0.4}] [expr {$bottom + 1.0}]]
}

# device widths in a row, guard rings included
proc widths {devices} {
    set widths {}
    foreach spec $devices {
        lassign $spec name type w l nf
        if {$type eq "mim"} {
            lappend widths [expr {$w + 1.2}]
        } else {
            lappend widths [expr {$nf * ($l + 0.44) + 1.1}]
        }
    }
    return $widths
}

proc row_width {devices gap} {
    set widths [widths $devices]
    return [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
}

# A row centred on x0 under the channel line ytop. Each entry is {name type w l nf G D S B},
# or {name mim w top bottom}. Gates and top plates go to the channel above, everything else
# to the channel below. Returns the line for the next row.
proc build_row {tag x0 ytop gap devices {mirrored 0}} {
    global hh track_pitch
    set widths [widths $devices]
    set total [row_width $devices $gap]

    set x [expr {$x0 - $total / 2.0}]
    set tallest 0
    set centres {}
    set gate_nets {}
    foreach spec $devices width $widths {
        lassign $spec name type w l nf gate
        set xc [expr {$x + $width / 2.0}]
        lappend centres $xc
        if {$type eq "mim"} {
            set tallest [expr {max($tallest, $w / 2.0 + 3.4)}]
            lappend gate_nets [lindex $spec 3]
        } else {
            device $name $type $xc 0 $w $l $nf
            set tallest [expr {max($tallest, $hh($name))}]
            lappend gate_nets $gate
        }
        set x [expr {$x + $width + $gap}]
    }

    set gate_count [llength [lsort -unique $gate_nets]]
    if {"T_1" in $gate_nets || "T_2" in $gate_nets} { incr gate_count }
    set yc [expr {$ytop - $track_pitch * ($gate_count - 1) - 0.6 - $tallest}]
    channel $tag.gate $ytop
    channel $tag.sd [expr {$yc - $tallest - 0.6}]
    # T1 and T2 take the first tracks, each with one track below it, so that their trunks see
    # the same neighbours and both nodes keep the same wiring capacitance. Where both run along
    # one row, the track between them is VDDA's: a reset of one oscillator then couples to the
    # supply rather than to the other's timing node (3.7 fF T1 to T2 with an empty track there
    # stretched the other's period by 0.16%).
    global track_next sd_order
    foreach net {T_1 T_2} {
        if {$net in $gate_nets} {
            track $tag.gate $net
            incr track_next($tag.gate)
        }
    }
    set nets [concat {*}[lmap spec $devices {lrange $spec 6 8}]]
    set shield [expr {"T_1" in $nets && "T_2" in $nets && "VDDA" in $nets}]
    if {[info exists sd_order($tag)]} {
        foreach net $sd_order($tag) {
            if {$net eq "-"} { incr track_next($tag.sd) } else { track $tag.sd $net }
        }
    }
    foreach net {T_1 T_2} {
        if {$net in $nets && ![info exists sd_order($tag)]} {
            track $tag.sd $net
            if {$shield && $net eq "T_1"} {
                track $tag.sd VDDA
            } else {
                incr track_next($tag.sd)
            }
        }
    }
    # A mirrored row takes its tracks in its twin's order, so that every net of OSC2 has the
    # neighbours of its OSC1 twin. Otherwise CD and DX of OSC2 end up on adjacent tracks and
    # the coupling makes the pulse timer ring.
    if {$mirrored} {
        foreach spec [lreverse $devices] {
            if {[lindex $spec 1] eq "mim"} {
                track $tag.gate [lindex $spec 3]
                track $tag.sd [lindex $spec 4]
            } else {
                track $tag.gate [lindex $spec 5]
                foreach net [lrange $spec 6 8] { track $tag.sd $net }
            }
        }
    }
    foreach spec $devices xc $centres {
        lassign $spec name type w l nf gate drain source bulk
        if {$type eq "mim"} {
            mim $name $xc $yc $w
            hook $tag.gate [lindex $spec 3] $name G
            hook $tag.sd [lindex $spec 4] $name D
        } else {
            shift $name $yc
            if {$w < 0.6} { patch $name }
            hook $tag.gate $gate $name G
            hook $tag.sd $drain $name D
            hook $tag.sd $source $name S
            hook $tag.sd $bulk $name B
        }
    }
    # PMOS at the narrow gap share one well, or their wells would leave notches.
    global hw well
    if {$gap < 1.6 && [lsearch -index 1 -not $devices pmos] < 0} {
        set first [lindex $devices 0 0]
        set last [lindex $devices end 0]
        set well($tag) [list \
            [expr {[lindex $centres 0] - $hw($first) - 0.46}] [expr {$yc - $tallest - 0.46}] \
            [expr {[lindex $centres end] + $hw($last) + 0.46}] [expr {$yc + $tallest + 0.46}]]
        rect nwell {*}$well($tag)
    }

    return [expr {$yc - $tallest - 0.7 - $track_pitch * $track_next($tag.sd)}]
}

# routing: Metal2 stubs from the pads, one Metal3 track a net in each channel, Metal4 risers
proc channel {name y} {
    global track_base track_next
    set track_base($name) $y
    set track_next($name) 0
}

proc track {chan net} {
    global track_base track_next track_y track_pitch
    if {![info exists track_y($chan,$net)]} {
        set track_y($chan,$net) [expr {$track_base($chan) - $track_pitch * $track_next($chan)}]
        incr track_next($chan)
    }
    return $track_y($chan,$net)
}

proc reach {chan net x} {
    global extent
    lappend extent($chan,$net) $x
}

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
            rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            reach $chan $net $x
        }
    }
}

# The timing nodes rise on Metal5, a layer further from the bias tracks that they cross.
proc rise {net x chans} {
    set high [expr {[kind $net] eq "T"}]
    set ys {}
    foreach chan $chans {
        set y [track $chan $net]
        lappend ys $y
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$high} {
            rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        reach $chan $net $x
    }
    set y1 [expr {min([tcl::mathfunc::min {*}$ys] - 0.15, [tcl::mathfunc::max {*}$ys] - 0.45)}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 0.6)}]
    rect [expr {$high ? "metal5" : "metal4"}] [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    global obstacles
    lappend obstacles [list [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] [kind $net]]
}

proc channels_of {net} {
    global track_y
    set chans {}
    foreach key [array names track_y *,$net] {
        lappend chans [string range $key 0 end-[expr {[string length $net] + 1}]]
    }
    return [lsort $chans]
}

# Risers of nets of different kinds keep a wider gap. The slow nodes (the timing node and its
# trip level, the detector's A, B and TX, CD and DX of the pulse timer, and the two loads) sit
# next to no riser that switches at the edge, nor next to each other. Packed side by side, the
# risers put 6.7 fF between VR and RST and 6.8 fF between DX and RST, and the pulse timer rang.
proc kind {net} {
    set base [regsub {_[12]$} $net ""]
    if {$base in {TS C VCP CM V1 V2 V3 V5 V6 PB NB}} { return quiet }
    if {$base in {T VR A B CD DX TX CX CREF}} { return $base }
    if {$base in {RST DY DZ TY OUT ON RN OSC1 OSC2}} { return switching }
    return other
}

proc free {x y1 y2 {class other}} {
    global obstacles
    foreach box $obstacles {
        lassign $box bx1 by1 bx2 by2 other
        if {$other eq ""} { set other other }
        set margin 0.45
        if {$class ne $other && $class ne "other" && $other ne "other"} { set margin 1.5 }
        if {$x + $margin > $bx1 && $x - $margin < $bx2 && $y2 + 0.45 > $by1 && $y1 - 0.45 < $by2} {
            return 0
        }
    }
    return 1
}

proc span {net} {
    global track_y
    set ys [lmap chan [channels_of $net] {set track_y($chan,$net)}]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# One riser joins all the channel tracks of a net. A shared net takes the first free
# column from the axis outwards. An oscillator's net takes the free column nearest the middle
# of its pads, which keeps its tracks short, and its OSC2 twin takes the mirrored column.
proc riser {net step {twin ""}} {
    global track_y extent
    set chans [channels_of $net]
    if {[llength $chans] < 2} { return }
    lassign [span $net] y1 y2
    set start $step
    if {$twin ne ""} {
        lassign [span $twin] z1 z2
        set xs [lsort -real [concat {*}[lmap chan $chans {set extent($chan,$net)}]]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set start [expr {round($middle / 0.6) * 0.6}]
    }
    set class [kind $net]
    set found 0
    for {set k 0} {$k < 240} {incr k} {
        set x [expr {$start + ($twin eq "" ? $k : ($k % 2 ? ($k + 1) / 2 : -$k / 2)) * $step}]
        if {abs($x) >= 70 || ($twin ne "" && $x > -0.6)} { continue }
        if {[free $x $y1 $y2 $class] && ($twin eq "" || [free [expr {-$x}] $z1 $z2 $class])} {
            set found 1
            break
        }
    }
    if {!$found} { error "no free riser column for $net" }
    rise $net $x $chans
    if {$twin ne ""} { rise $twin [expr {-$x}] [channels_of $twin] }
}

proc trunks {} {
    global extent track_y
    foreach key [array names extent] {
        set xs $extent($key)
        set y $track_y($key)
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.6)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.75)}]
        rect metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

proc label_port {net} {
    global extent track_y
    set chan [lindex [channels_of $net] 0]
    set x [lindex $extent($chan,$net) 0]
    set y $track_y($chan,$net)
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1um 0 0 0 c metal3
    port make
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
rect via2 -0.2 [expr {$cref_y - 0.2}] 0.2 [expr {$cref_y + 0.2}]
set pad(cref,G) {}
set pad(cref,D) [list [list 0 $cref_y]]


set obstacles [list [list -0.4 [expr {$cref_y - 0.4}] 0.4 [expr {$cref_y + 0.4}]]]

# bottom plates to VSS at both lower corners of the frame
set plate_y [expr {$cap_yc - ($frame_in + $frame_out) / 2.0}]
foreach x [list [expr {-($frame_in + $frame_out) / 2.0}] [expr {($frame_in + $frame_out) / 2.0}]] {
    stack $x $plate_y 4
}
set pad(plate,G) {}
set pad(plate,D) [list [list [expr {-($frame_in + $frame_out) / 2.0}] $plate_y] [list [expr {($frame_in + $frame_out) / 2.0}] $plate_y]]

# net names: shared nets and ports as they are, the rest of oscillator N as NAME_N
proc net {side name} {
    switch -glob $name {
        VDDA - VSS - PB - NB { return $name }
        EN { return OSC${side}_EN }
        OUT { return OSC$side }
        D[0-3] { return TRIM${side}_[string index $name 1] }
        default { return ${name}_$side }
    }
}

# swap matrix on the axis, NMOS row over PMOS row, T1 switches left and T2 switches right
set flip(mb1) 1
set flip(md1) 1
set flip(mb2) 1
set flip(md2) 1
# The inverter for SWAP sits at the right end, so that x0 puts the four switches on the axis.
# Every pair of T1, T2, CX and CREF couples one oscillator's reset into the other's load in
# one of the two states, so their tracks keep apart, with a supply between CX and CREF.
set sd_order(swap_n) {T_1 T_2 - - CX VSS CREF}
set sd_order(swap_p) {T_1 T_2 - - CX VDDA CREF}
set y [expr {$cref_y - 3.0}]
set offset [expr {(0.13 + 0.44 + 1.1 + 1.6) / 2.0}]
set y [build_row swap_n $offset $y 1.6 [list \
    [list ma1 nmos $switch_n_w 0.13 1 SWAP_B T_1 CX VSS] \
    [list mc1 nmos $switch_n_w 0.13 1 SWAP T_1 CREF VSS] \
    [list mb1 nmos $switch_n_w 0.13 1 SWAP_B T_2 CREF VSS] \
    [list md1 nmos $switch_n_w 0.13 1 SWAP T_2 CX VSS] \
    [list mi1 nmos 0.3 0.13 1 SWAP SWAP_B VSS VSS]]]
hook swap_n.gate CREF cref D
hook swap_n.gate VSS plate D
set y [build_row swap_p $offset $y 1.6 [list \
    [list ma2 pmos $switch_p_w 0.13 1 SWAP T_1 CX VDDA] \
    [list mc2 pmos $switch_p_w 0.13 1 SWAP_B T_1 CREF VDDA] \
    [list mb2 pmos $switch_p_w 0.13 1 SWAP T_2 CREF VDDA] \
    [list md2 pmos $switch_p_w 0.13 1 SWAP_B T_2 CX VDDA] \
    [list mi2 pmos 0.6 0.13 1 SWAP SWAP_B VDDA VDDA]]]

# oscillator rows: OSC1 left of the axis and OSC2 mirrored on the right
# Entries are {name type w l nf G D S B} or {name mim w top bottom}, with OSC1's net names.
proc side_row {side specs} {
    global flip
    set row {}
    foreach spec $specs {
        set name [lindex $spec 0]_$side
        if {[lindex $spec 1] eq "mim"} {
            lassign $spec - type w top bottom
            lappend row [list $name mim $w [net $side $top] [net $side $bottom]]
        } else {
            lassign $spec - type w l nf gate drain source bulk
            lappend row [list $name $type $w $l $nf [net $side $gate] [net $side $drain] \
                [net $side $source] [net $side $bulk]]
        }
        if {$side == 2} { set flip($name) 1 }
    }
    if {$side == 2} { set row [lreverse $row] }
    return $row
}

# One row of each oscillator at the same height, centred at -x0 and x0. With no x0 both rows
# close up on the axis, a row gap apart.
proc build_pair {tag y gap specs {x0 ""}} {
    if {$x0 eq ""} {
        set x0 [expr {([row_width [side_row 1 $specs] $gap] + $gap) / 2.0}]
    }
    set left [build_row ${tag}a -$x0 $y $gap [side_row 1 $specs]]
    set right [build_row ${tag}b $x0 $y $gap [side_row 2 $specs] 1]
    # PMOS rows that meet on the axis share their well across it.
    global well
    if {[info exists well(${tag}a)] && [info exists well(${tag}b)]} {
        lassign $well(${tag}a) - y1 x1
        lassign $well(${tag}b) x2 - - y2
        if {$x2 - $x1 < 1.0} { rect nwell $x1 $y1 $x2 $y2 }
    }
    return [expr {min($left, $right)}]
}

# timing node cluster
# Every device on T and the whole trip detector sit right under the swap matrix, so that T's
# tracks span only the swap rows and the first two rows here. The tail on NB comes last, so
# that no T track or riser meets a bias track.
set detector_rows {
    {
        {mn2 nmos 2 1.5 1 VR B TS VSS} {mn1 nmos 2 1.5 1 T A TS VSS}
        {mn8 nmos 0.3 2 1 C C VSS VSS} {mn7 nmos 1.2 1 1 C TX VSS VSS}
        {mr nmos 2 0.13 2 RST VSS T VSS}
    }
    {
        {mp8 pmos 0.15 2.4 1 B C VDDA VDDA} {mp7 pmos 0.6 1.2 1 A TX VDDA VDDA}
        {mp6 pmos 0.24 1.2 1 B A VDDA VDDA} {mp5 pmos 0.24 1.2 1 A B VDDA VDDA}
        {mp4 pmos 0.3 1.2 1 B B VDDA VDDA} {mp3 pmos 0.3 1.2 1 A A VDDA VDDA}
        {mcc pmos 4 0.5 2 VCP CM T VDDA}
    }
    {
        {mtl1 nmos 4 4 2 NB VSS TS VSS} {mtl2 nmos 4 4 2 NB VSS TS VSS}
        {mtl3 nmos 4 4 2 NB VSS TS VSS} {mtl4 nmos 4 4 2 NB VSS TS VSS}
    }
}
# logic that shares a detector row, on its outer side
set detector_neighbours {
    {}
    {
        {mcs pmos 1 0.13 1 ENB CS VDDA VDDA} {mi1p pmos 0.5 0.13 1 EN ENB VDDA VDDA}
        {mch pmos 1 0.13 1 TY CD VDDA VDDA} {mo1p pmos 1 0.13 1 DZ ON VDDA VDDA}
        {mo2p pmos 1 0.13 1 ENB OUT ON VDDA} {mi2p pmos 0.5 0.13 1 TX TY VDDA VDDA}
        {mi3p pmos 0.5 0.13 1 DX DY VDDA VDDA} {mi4p pmos 0.5 0.13 1 DY DZ VDDA VDDA}
    }
    {}
}
set number 0
foreach specs $detector_rows neighbours $detector_neighbours {
    set y [build_pair detector$number $y 0.8 [concat $neighbours $specs]]
    incr number
}

# the rest of both oscillators
set osc_rows {
    {
        {mck pmos 4 4 1 VCP VDDA VDDA VDDA}
        {mv1 pmos 4 2 1 V1 V1 VDDA VDDA} {mv2 pmos 4 2 1 V2 V2 V1 V1} {mv3 pmos 4 2 1 V3 V3 V2 V2}
        {mv4 pmos 4 2 1 VR VR V3 V3} {mv5 pmos 4 2 1 V5 V5 VR VR} {mv6 pmos 4 2 1 V6 V6 V5 V5}
        {mv7 pmos 4 2 1 VSS VSS V6 V6}
    }
    {
        {cvt mim 6.9 VDDA VR} {cvb mim 8 VR VSS} {cd mim 6.2 CD VSS}
    }
    {
        {mnd nmos 2 2 1 TN TN VSS VSS}
        {mg3na nmos 0.3 0.13 1 EN S3 G3 VSS} {mg3nb nmos 0.3 0.13 1 D3 G3 VSS VSS}
        {mg2na nmos 0.3 0.13 1 EN S2 G2 VSS} {mg2nb nmos 0.3 0.13 1 D2 G2 VSS VSS}
        {mg1na nmos 0.3 0.13 1 EN S1 G1 VSS} {mg1nb nmos 0.3 0.13 1 D1 G1 VSS VSS}
        {mg0na nmos 0.3 0.13 1 EN S0 G0 VSS} {mg0nb nmos 0.3 0.13 1 D0 G0 VSS VSS}
    }
    {
        {mnm nmos 4 2 3 TN CD VSS VSS}
        {mde nmos 0.3 0.13 1 ENB CD VSS VSS} {mdn nmos 0.15 1 1 CD DX VSS VSS}
        {mi1n nmos 0.3 0.13 1 EN ENB VSS VSS} {mi2n nmos 0.3 0.13 1 TX TY VSS VSS}
        {mi3n nmos 0.3 0.13 1 DX DY VSS VSS} {mi4n nmos 0.3 0.13 1 DY DZ VSS VSS}
        {mr1n nmos 0.3 0.13 1 DZ RST RN VSS} {mr2n nmos 0.3 0.13 1 EN RN VSS VSS}
        {mo1n nmos 0.5 0.13 1 DZ OUT VSS VSS} {mo2n nmos 0.5 0.13 1 ENB OUT VSS VSS}
        {mcn nmos 1 4 2 NB VSS VCP VSS}
    }
    {
        {mdp pmos 0.15 1 1 CD DX VDDA VDDA}
        {mr1p pmos 0.5 0.13 1 DZ RST VDDA VDDA} {mr2p pmos 0.5 0.13 1 EN RST VDDA VDDA}
        {mw3 pmos 0.3 1 1 S3 A3 VDDA VDDA} {mw2 pmos 0.3 1 1 S2 A2 VDDA VDDA}
        {mw1 pmos 0.3 1 1 S1 A1 VDDA VDDA} {mw0 pmos 0.3 1 1 S0 A0 VDDA VDDA}
        {mg3pa pmos 0.5 0.13 1 EN S3 VDDA VDDA} {mg3pb pmos 0.5 0.13 1 D3 S3 VDDA VDDA}
        {mg2pa pmos 0.5 0.13 1 EN S2 VDDA VDDA} {mg2pb pmos 0.5 0.13 1 D2 S2 VDDA VDDA}
        {mg1pa pmos 0.5 0.13 1 EN S1 VDDA VDDA} {mg1pb pmos 0.5 0.13 1 D1 S1 VDDA VDDA}
        {mg0pa pmos 0.5 0.13 1 EN S0 VDDA VDDA} {mg0pb pmos 0.5 0.13 1 D0 S0 VDDA VDDA}
    }
}
set number 0
foreach specs $osc_rows {
    # The ladder's wells sit on different nets and need the wider gap.
    set gap [expr {[lsearch -index 0 $specs mv1] >= 0 ? 1.6 : 0.8}]
    set y [build_pair osc$number $y $gap $specs 26]
    incr number
}

# trim legs: 15 unit PMOS a side in series chains into CM, T1 and T2 units alternating
set chain {
    mb3 CM A3  mb2a B21 A2  mb2b CM B21  mb1a B11 A1  mb1b B12 B11  mb1c B13 B12  mb1d CM B13
    mb0a B01 A0  mb0b B02 B01  mb0c B03 B02  mb0d B04 B03  mb0e B05 B04  mb0f B06 B05
    mb0g B07 B06  mb0h CM B07
}
set units {}
foreach {unit drain source} $chain { lappend units [list $unit $drain $source] }
proc unit {side unit drain source} {
    global unit_w unit_l
    return [list t${side}_$unit pmos $unit_w $unit_l 1 PB [net $side $drain] [net $side $source] VDDA]
}

# Each row is mirrored about the axis, a unit of one leg facing the same unit of the other.
# The slot left over on each side takes the cascode bias device, which has the same size.
lappend units {mcb VCP VDDA}
for {set index 0} {$index < 4} {incr index} {
    set order {}
    set twins {}
    for {set slot 0} {$slot < 4} {incr slot} {
        set a [expr {($index + $slot) % 2 ? 2 : 1}]
        lassign [lindex $units [expr {4 * $index + $slot}]] name drain source
        if {$name eq "mcb"} {
            lappend order [list mcb_$a pmos 0.15 $unit_l 1 [net $a VCP] [net $a VCP] VDDA VDDA]
            set twins [linsert $twins 0 [list mcb_[expr {3 - $a}] pmos 0.15 $unit_l 1 \
                [net [expr {3 - $a}] VCP] [net [expr {3 - $a}] VCP] VDDA VDDA]]
        } else {
            lappend order [unit $a $name $drain $source]
            set twins [linsert $twins 0 [unit [expr {3 - $a}] $name $drain $source]]
        }
    }
    foreach spec $twins { set flip([lindex $spec 0]) 1 }
    set y [build_row trim$index 0 $y 0.8 [concat $order $twins]]
}

# chargers and pulse-timer sources, one common-centroid group of two-finger parts
# LVS merges the parallel parts back into the schematic's single devices.
proc part {kind side index} {
    global unit_w unit_l
    if {$kind eq "mc"} {
        return [list mc${side}_$index pmos $unit_w $unit_l 2 PB CS_$side CM_$side VDDA]
    }
    return [list mt${side}_$index pmos $unit_w $unit_l 2 PB VDDA TN_$side VDDA]
}

set rows {}
for {set index 1} {$index < $charger_parts} {incr index 2} {
    lappend rows [list mc $index [expr {$index + 1}]]
}
for {set index 1} {$index < $timer_parts} {incr index 2} {
    lappend rows [list mt $index [expr {$index + 1}]]
}
set number 0
foreach spec $rows {
    lassign $spec kind a b
    if {$number % 2} {
        set order [list [part $kind 2 $a] [part $kind 1 $a] [part $kind 1 $b] [part $kind 2 $b]]
    } else {
        set order [list [part $kind 1 $a] [part $kind 2 $a] [part $kind 2 $b] [part $kind 1 $b]]
    }
    set flip([lindex $order 2 0]) 1
    set flip([lindex $order 3 0]) 1
    set y [build_row charger$number 0 $y 0.8 $order]
    incr number
}

# risers: shared nets first, then each oscillator's nets in mirrored columns
foreach name {VSS VDDA PB NB CREF CX} {
    riser $name -0.6
}
# The swap controls rise right of the axis, away from the CREF riser: beside it they put
# 6.2 fF on CREF.
foreach name {SWAP SWAP_B} {
    riser $name 0.6
}
proc twin {name} {
    if {[regexp {^TRIM1_(\d)$} $name -> bit]} { return TRIM2_$bit }
    if {[regexp {^OSC1(_EN)?$} $name -> tail]} { return OSC2$tail }
    return [regsub {_1$} $name _2]
}
set names {}
foreach key [array names track_y] {
    set name [lindex [split $key ,] end]
    if {[regexp {^(OSC1|OSC1_EN|TRIM1_\d)$} $name] ||
        ([regexp {_1$} $name] && ![string match TRIM2_* $name])} {
        lappend names $name
    }
}
# The timing node takes its column first, next to its switches.
foreach name [concat T_1 [lsort -unique [lsearch -all -inline -not $names T_1]]] {
    riser $name -0.6 [twin $name]
}

trunks

# ports
foreach name {VDDA VSS PB NB OSC1_EN OSC2_EN SWAP TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
              TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CX OSC1 OSC2} {
    label_port $name
}

# output
select top cell
gds write grucap_core
catch {save grucap_core}
quit -noprompt
