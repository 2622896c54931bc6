# dac array layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Remove the old GDS first, because magic exits 0 even when this script stops on an error.
file delete -force dac.gds

# keep the generator's cell names repeatable
random seed 1
load dac -silent
box 0 0 0 0

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc prototype {name device params} {
    magic::gencell sg13g2::$device $name {*}$params nf 1 m 1 guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

proc place {cell name x y {flip 0}} {
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# Draw a via2 at a pad, a metal3 stub at height y and a via2 on a metal2 track.
proc stub {xpad y xtrack} {
    set left [expr {min($xpad, $xtrack) - 0.15}]
    set right [expr {max($xpad, $xtrack) + 0.15}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect via2 [expr {$xpad - 0.1}] [expr {$y - 0.1}] [expr {$xpad + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$xtrack - 0.1}] [expr {$y - 0.1}] [expr {$xtrack + 0.1}] [expr {$y + 0.1}]
}

proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# floorplan in um, about the generator's cell origins
set pitch 2.0
set bottom 2.9
set xSink 17.34
set xSwitch 39.5
set xCascode 50.6
set xUnit 64.8
set xInp 35.2
set xInn 35.8
set xVddSwitch 49.0
set xVddCascode 52.0
set xVddBus 70.5
set xVssBus 0.5
for {set i 0} {$i < 13} {incr i} {
    set xCk($i) [expr {41.2 + 0.6 * $i}]
    set xCs($i) [expr {52.6 + 0.6 * $i}]
}

# device prototypes
puts "dac: generating devices"
set unitCell [prototype proto_unit sg13_lv_pmos {w 1 l 8}]
set cascodeCell [prototype proto_cascode sg13_lv_pmos {w 1 l 0.5}]
set cascodeDummyCell [prototype proto_cascode_dummy sg13_lv_pmos {w 1 l 0.5 viagate 0}]
set switchCell [prototype proto_switch sg13_lv_pmos {w 0.3 l 0.13 botc 0 viasrc 0 viadrn 0 viagate 0}]
set sinkCell [prototype proto_sink sg13_lv_nmos {w 4 l 30}]

# unit sources
puts "dac: unit row"
set unitSlots [list dummy]
for {set i 0} {$i < 13} {incr i} { lappend unitSlots "u${i}a" }
for {set i 12} {$i >= 0} {incr i -1} { lappend unitSlots "u${i}b" }
lappend unitSlots dummy

set k 0
foreach slot $unitSlots {
    set y [expr {$bottom + $pitch * $k}]
    set dPad [expr {$xUnit - 4.19}]
    set sPad [expr {$xUnit + 4.19}]
    place $unitCell "unit_$k" $xUnit $y
    if {$slot eq "dummy"} {
        # tie the dummy to vdd
        stub $dPad $y $xVddBus
        rect via2 [expr {$sPad - 0.1}] [expr {$y - 0.1}] [expr {$sPad + 0.1}] [expr {$y + 0.1}]
        stub [expr {$xUnit + 3.1}] [expr {$y + 0.72}] $xVddBus
    } else {
        set cell [string range $slot 1 end-1]
        stub $dPad $y $xCs($cell)
        stub $sPad $y $xVddBus
        lappend csY($cell) $y
    }
    incr k
}

# vbu gate strap over the real units only
set yUnitTop [expr {$bottom + $pitch * 26 + 0.865}]
set yUnitBottom [expr {$bottom + $pitch - 0.865}]
rect metal2 [expr {$xUnit - 0.15}] $yUnitBottom [expr {$xUnit + 0.15}] $yUnitTop

# cascodes
puts "dac: cascode row"
set cascodeBottom [expr {$bottom + 13.0}]
for {set k 0} {$k < 15} {incr k} {
    set y [expr {$cascodeBottom + $pitch * $k}]
    set dPad [expr {$xCascode - 0.44}]
    set sPad [expr {$xCascode + 0.44}]
    if {$k == 0 || $k == 14} {
        place $cascodeDummyCell "cascode_$k" $xCascode $y
        stub $dPad $y $xVddCascode
        rect via2 [expr {$sPad - 0.1}] [expr {$y - 0.1}] [expr {$sPad + 0.1}] [expr {$y + 0.1}]

        # Tie both gate contacts to the source on metal1, because LVS drops a shorted
        # dummy only with its gate on the rail, and a lone gate pad is below the metal2 minimum area.
        rect metal1 $xCascode [expr {$y + 0.43}] [expr {$xCascode + 0.59}] [expr {$y + 0.825}]
        rect metal1 $xCascode [expr {$y - 0.825}] [expr {$xCascode + 0.59}] [expr {$y - 0.43}]
    } else {
        place $cascodeCell "cascode_$k" $xCascode $y
        set cell [expr {$k - 1}]
        stub $dPad $y $xCk($cell)
        stub $sPad $y $xCs($cell)
        lappend ckY($cell) $y
        lappend csY($cell) $y
    }
}

# vbuc gate strap over the real cascodes only
rect metal2 [expr {$xCascode - 0.1}] [expr {$cascodeBottom + $pitch - 0.865}] \
    [expr {$xCascode + 0.1}] [expr {$cascodeBottom + $pitch * 13 + 0.865}]

# steering switches
puts "dac: switch row"
set switchSlots [list dummy]
for {set i 0} {$i < 13} {incr i} { lappend switchSlots "p$i" "n$i" }
lappend switchSlots dummy

set k 0
foreach slot $switchSlots {
    set y [expr {$bottom + $pitch * $k}]
    set yPad [expr {$y - 0.095}]
    set dPad [expr {$xSwitch - 0.75}]
    set sPad [expr {$xSwitch + 0.75}]
    place $switchCell "switch_$k" $xSwitch $y

    # Take source, drain and gate out on metal1 to vias clear of the gate, because
    # the generator's own vias on a 0.13 um gate break the metal1 and via1 spacing.
    foreach {pad x1 x2} [list $dPad [expr {$xSwitch - 0.95}] [expr {$xSwitch - 0.125}] \
                              $sPad [expr {$xSwitch + 0.125}] [expr {$xSwitch + 0.95}]] {
        rect metal1 $x1 [expr {$y - 0.175}] $x2 [expr {$y - 0.015}]
        rect metal1 [expr {$pad - 0.2}] [expr {$yPad - 0.15}] [expr {$pad + 0.2}] [expr {$yPad + 0.15}]
        rect via1 [expr {$pad - 0.1}] [expr {$yPad - 0.1}] [expr {$pad + 0.1}] [expr {$yPad + 0.1}]
    }
    rect metal2 [expr {$xSwitch - 1.25}] [expr {$yPad - 0.15}] [expr {$xSwitch - 0.6}] [expr {$yPad + 0.15}]
    rect metal2 [expr {$xSwitch + 0.6}] [expr {$yPad - 0.15}] [expr {$xSwitch + 1.25}] [expr {$yPad + 0.15}]
    rect metal1 [expr {$xSwitch - 0.13}] [expr {$y + 0.195}] [expr {$xSwitch + 0.13}] [expr {$y + 1.15}]
    rect via1 [expr {$xSwitch - 0.1}] [expr {$y + 0.85}] [expr {$xSwitch + 0.1}] [expr {$y + 1.05}]
    rect metal2 [expr {$xSwitch - 0.2}] [expr {$y + 0.75}] [expr {$xSwitch + 0.2}] [expr {$y + 1.15}]

    if {$slot eq "dummy"} {
        # tie the dummy to vdd
        stub $dPad $yPad $xVddSwitch
        rect via2 [expr {$sPad - 0.1}] [expr {$yPad - 0.1}] [expr {$sPad + 0.1}] [expr {$yPad + 0.1}]
        stub $xSwitch [expr {$y + 0.95}] $xVddSwitch
    } else {
        set side [string index $slot 0]
        set cell [string range $slot 1 end]
        if {$side eq "p"} {
            stub $dPad $yPad $xInp
            lappend inpY $yPad
            set pin "d$cell"
        } else {
            stub $dPad $yPad $xInn
            lappend innY $yPad
            set pin "dn$cell"
        }
        stub $sPad $yPad $xCk($cell)
        lappend ckY($cell) $yPad

        # take the gate up to metal4 and out to the left edge
        rect via2 [expr {$xSwitch - 0.1}] [expr {$y + 0.85}] [expr {$xSwitch + 0.1}] [expr {$y + 1.05}]
        rect metal3 [expr {$xSwitch - 0.2}] [expr {$y + 0.75}] [expr {$xSwitch + 0.2}] [expr {$y + 1.15}]
        rect via3 [expr {$xSwitch - 0.1}] [expr {$y + 0.85}] [expr {$xSwitch + 0.1}] [expr {$y + 1.05}]
        rect metal4 0 [expr {$y + 0.825}] [expr {$xSwitch + 0.2}] [expr {$y + 1.075}]
        set gateY($pin) [expr {$y + 0.95}]
    }
    incr k
}

# sinks, interleaved p n n p and mirrored so the drains face the inputs
puts "dac: sink row"
set sinkSlots {dummy p n n p dummy}
set sinkPitch 6.0
set sinkBottom [expr {$bottom + 12.0}]
set k 0
foreach slot $sinkSlots {
    set y [expr {$sinkBottom + $sinkPitch * $k}]
    set dPad [expr {$xSink + 15.19}]
    set sPad [expr {$xSink - 15.19}]
    place $sinkCell "sink_$k" $xSink $y 1
    if {$slot eq "dummy"} {
        # tie the dummy to vss
        stub $dPad $y $xVssBus
        rect via2 [expr {$sPad - 0.1}] [expr {$y - 0.1}] [expr {$sPad + 0.1}] [expr {$y + 0.1}]
        stub [expr {$xSink - 14.5}] [expr {$y + 2.22}] $xVssBus
    } else {
        # Take the drain stub 0.5 um above the centre to clear the switch drain stubs at the input tracks.
        set yDrain [expr {$y + 0.5}]
        if {$slot eq "p"} {
            stub $dPad $yDrain $xInp
            lappend inpY $yDrain
        } else {
            stub $dPad $yDrain $xInn
            lappend innY $yDrain
        }
        stub $sPad $y $xVssBus
    }
    incr k
}

# vsink gate strap over the real sinks only
set ySinkBottom [expr {$sinkBottom + $sinkPitch - 2.365}]
set ySinkTop [expr {$sinkBottom + $sinkPitch * 4 + 2.365}]
rect metal2 [expr {$xSink - 0.15}] $ySinkBottom [expr {$xSink + 0.15}] $ySinkTop

# signal tracks
puts "dac: tracks"
proc span {values} {
    set sorted [lsort -real $values]
    return [list [expr {[lindex $sorted 0] - 0.25}] [expr {[lindex $sorted end] + 0.25}]]
}
for {set i 0} {$i < 13} {incr i} {
    track $xCk($i) {*}[span $ckY($i)]
    track $xCs($i) {*}[span $csY($i)]
}
track $xInp {*}[span $inpY]
track $xInn {*}[span $innY]

# well ring and taps
puts "dac: well and substrate taps"
rect nwell 36.5 0 71.4 60.2
foreach {x1 y1 x2 y2} {36.9 0.4 71.0 1.4  36.9 58.8 71.0 59.8  36.9 0.4 37.9 59.8  70.0 0.4 71.0 59.8} {
    rect nsd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
foreach {x1 y1 x2 y2} {0 10.9 34.5 11.9  0 48.0 34.5 49.0  0 10.9 1.0 49.0  33.5 10.9 34.5 49.0} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# supply buses
rect metal2 [expr {$xVddBus - 0.4}] 0.5 [expr {$xVddBus + 0.4}] 59.7
rect via1 [expr {$xVddBus - 0.25}] 0.6 [expr {$xVddBus + 0.25}] 59.6
foreach x [list $xVddSwitch $xVddCascode] {
    track $x 0.5 59.7
    foreach y {0.6 58.9} {
        rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.7}]
        rect via1 [expr {$x - 0.15}] [expr {$y + 0.15}] [expr {$x + 0.15}] [expr {$y + 0.55}]
    }
}
rect metal2 [expr {$xVssBus - 0.4}] 11.0 [expr {$xVssBus + 0.4}] 48.9
rect via1 [expr {$xVssBus - 0.25}] 11.1 [expr {$xVssBus + 0.25}] 48.8

# ports in the subcircuit's order
puts "dac: ports"
port_label vdd metal2 [expr {$xVddBus - 0.4}] 30 [expr {$xVddBus + 0.4}] 30.5
port_label vss metal2 [expr {$xVssBus - 0.4}] 30 [expr {$xVssBus + 0.4}] 30.5
set yInp [lindex [span $inpY] 0]
set yInn [lindex [span $innY] 0]
port_label inp metal2 [expr {$xInp - 0.15}] $yInp [expr {$xInp + 0.15}] [expr {$yInp + 0.3}]
port_label inn metal2 [expr {$xInn - 0.15}] $yInn [expr {$xInn + 0.15}] [expr {$yInn + 0.3}]
port_label vbu metal2 [expr {$xUnit - 0.15}] $yUnitBottom [expr {$xUnit + 0.15}] [expr {$yUnitBottom + 0.3}]
port_label vbuc metal2 [expr {$xCascode - 0.1}] [expr {$cascodeBottom + $pitch - 0.865}] \
    [expr {$xCascode + 0.1}] [expr {$cascodeBottom + $pitch - 0.565}]
port_label vsink metal2 [expr {$xSink - 0.15}] $ySinkBottom [expr {$xSink + 0.15}] [expr {$ySinkBottom + 0.3}]
foreach prefix {d dn} {
    for {set i 0} {$i < 13} {incr i} {
        set y $gateY($prefix$i)
        port_label $prefix$i metal4 0 [expr {$y - 0.125}] 0.3 [expr {$y + 0.125}]
    }
}

# check and write
puts "dac: checking and writing [file join $out dac.gds]"
select top cell
drc catchup
set errors [drc list count total]
puts "dac: magic drc count $errors"
gds write dac.gds
puts "dac: done"
quit -noprompt
