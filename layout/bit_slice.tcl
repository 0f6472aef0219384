set root [file normalize [file join [file dirname [info script]] ..]]
set spice_dir [expr {[info exists env(SLICE_SPICE)] ? $env(SLICE_SPICE) : "$root/spice"}]
set out_dir [expr {[info exists env(SLICE_OUT)] ? $env(SLICE_OUT) : "$root/build/layout"}]
file mkdir $out_dir/cells
file delete -force $out_dir/bit_slice.mag
cd $out_dir

# PLACEMENT RULES
set top bit_slice
set column_pitch 3.2          ;# estimated width of the 6T cell under logic rules
set group_order {column column_mux write_driver conveyor sense_amp output_latch}
set matched {conveyor {{XPL XPR}} sense_amp {{XNL XNR} {XNA XNB}}}
set finger_max 3.0
set metal4_span 4             ;# shortest segment that tries metal4 first
set plan_name [expr {[info exists env(SLICE_PLAN)] ? $env(SLICE_PLAN) : "tight"}]

# The column tiles take the left 12.8 um. The select and write gates need
# about 32 vertical nets at once, more than two layers of straight trunks on
# the 0.66 um grid hold in 12.8 um, so the slice is drawn twice as wide as its
# columns and the gates sit beside the tiles.
set slice_width [expr {8 * $column_pitch}]
set inset 0.2
set unit_gap 0.30
set tap_every 3.0
set track_pitch 0.42
set track_width 0.14          ;# narrow, with pads at the vias, to cut coupling between tracks
set stub_width 0.26
set trunk_width 0.34
set trunk_pitch 0.66

proc on_grid {v} {expr {round($v * 200.0) / 200.0}}
proc microns {v} {return "[format %.3f [on_grid $v]]um"}
proc rect {layer x0 y0 x1 y1} {
    box values [microns [expr {min($x0,$x1)}]] [microns [expr {min($y0,$y1)}]] \
        [microns [expr {max($x0,$x1)}]] [microns [expr {max($y0,$y1)}]]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# NETLIST
# Subcircuits come from the top file and, by name, from spice/<name>.spice.
proc read_spice {path} {
    global subckt
    set fh [open $path]
    set lines {}
    foreach line [split [read $fh] \n] {
        set line [string trim [regsub {\$.*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $fh
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                set name [string tolower [lindex $words 1]]
                dict set subckt $name ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                dict set subckt $name body {}
            }
            .ends {set name ""}
            .include {read_spice [file join [file dirname $path] [string trim [lindex $words 1] \"']]}
            default {
                if {$name ne "" && [string match -nocase x* [lindex $words 0]]} {
                    dict with subckt $name {lappend body $words}
                }
            }
        }
    }
}

proc find_subckt {name} {
    global subckt spice_dir
    if {![dict exists $subckt $name] && [file exists $spice_dir/$name.spice]} {
        read_spice $spice_dir/$name.spice
    }
    if {![dict exists $subckt $name]} {error "no subcircuit $name"}
    return [dict get $subckt $name]
}

# Devices of one instance, with nets named as seen from the top
proc flatten {name prefix netmap} {
    set devices {}
    foreach words [dict get [find_subckt $name] body] {
        set params [lsearch -all -inline [lrange $words 1 end] *=*]
        set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set model [string tolower [lindex $nodes end]]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        set inst [lindex $words 0]
        if {[regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> type]} {
            set device [dict create name $prefix$inst local $inst type $type model $model]
            foreach key {d g s b} net $nets {dict set device $key $net}
            foreach param $params {
                lassign [split [string tolower $param] =] key value
                dict set device $key [expr {double([string trimright $value u])}]
            }
            lappend devices $device
        } else {
            set map {}
            foreach port [dict get [find_subckt $model] ports] net $nets {dict set map $port $net}
            lappend devices {*}[flatten $model $prefix$inst/ $map]
        }
    }
    return $devices
}

set subckt {}
read_spice $spice_dir/$top.spice
set ports [dict get $subckt $top ports]

# Top-level instances by kind, in netlist order
set kinds {}
foreach words [dict get $subckt $top body] {
    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
    set kind [string tolower [lindex $nodes end]]
    set map {}
    foreach port [dict get [find_subckt $kind] ports] net [lrange $nodes 0 end-1] {dict set map $port $net}
    dict lappend kinds $kind [flatten $kind [lindex $words 0]/ $map]
}
foreach kind [dict keys $kinds] {
    if {[lsearch $group_order $kind] < 0} {lappend group_order $kind}
}

# DEVICE CELLS
# One generated cell per type and size, with its contact positions and well
# read back from the saved view.
set cells {}
proc device_cell {type w l} {
    global cells out_dir top
    set key $type/$w/$l
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set gen sky130::sky130_fd_pr__${type}fet_01v8
    set params [dict merge [${gen}_defaults] [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    set name [magic::gencell_makecell $gen {*}$params]
    load $name
    cd $out_dir/cells
    save $name
    cd $out_dir
    set fh [open $out_dir/cells/$name.mag]
    set layer ""
    set vias {}
    set ymax -1e9
    set well {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "viali"} {lappend vias [list $x0 $y0 $x1 $y1]}
            if {$layer eq "nwell"} {set well [list [expr {$y0 * 0.005}] [expr {$y1 * 0.005}]]}
            if {$layer in {poly metal1}} {set ymax [expr {max($ymax, $y1 * 0.005)}]}
        }
    }
    close $fh
    set sd {}
    foreach via $vias {
        lassign $via x0 y0 x1 y1
        set cx [expr {($x0 + $x1) * 0.0025}]
        set cy [expr {($y0 + $y1) * 0.0025}]
        if {$cy > $w / 2.0} {set gate [list $cx $cy]} else {lappend sd $cx}
    }
    set cell [dict create name $name sd [lsort -real $sd] gate $gate top $ymax well $well]
    dict set cells $key $cell
    load $top
    return $cell
}

# UNITS
# A unit is one finger or one tap. Matched pairs are split into two fingers
# each, placed A B B A between dummies of the same size, all facing one way.
proc fingers {device} {
    global finger_max
    set w [dict get $device w]
    set count [expr {int(ceil($w / $finger_max - 1e-6))}]
    set each [expr {round($w / $count * 100.0) / 100.0}]
    return [lrepeat $count [dict merge $device [dict create w $each dummy 0]]]
}

proc dummy {device} {
    set body [dict get $device b]
    return [dict merge $device [dict create name [dict get $device name]_dummy \
        d $body g $body s $body dummy 1]]
}

proc matched_units {a b} {
    set wa [expr {[dict get $a w] / 2.0}]
    if {$wa >= 0.42} {
        set a1 [dict merge $a [dict create w $wa dummy 0]]
        set b1 [dict merge $b [dict create w $wa dummy 0]]
        set units [list $a1 $b1 $b1 $a1]
    } else {
        set units [list [dict merge $a {dummy 0}] [dict merge $b {dummy 0}]]
    }
    set end [dummy [lindex $units 0]]
    return [list $end {*}$units $end]
}

# Order within a piece: column by column, and in a column the devices gated
# by a port first, so that each select line and each control line stays short
proc by_gate {a b} {
    global ports
    set ga [dict get [lindex [lindex $a 1] 0] g]
    set gb [dict get [lindex [lindex $b 1] 0] g]
    set ra [expr {$ga in $ports ? [lsearch $ports $ga] : 1000}]
    set rb [expr {$gb in $ports ? [lsearch $ports $gb] : 1000}]
    return [expr {$ra - $rb}]
}

# Devices of a column that share a gate and a size, such as the precharge,
# clamp and read mux devices of BL and BLB, go finger by finger side by side,
# so that both bitlines and both data lines see the same wiring
proc side_by_side {sequence} {
    set keys {}
    foreach item $sequence {
        set unit [lindex $item 1 0]
        dict lappend keys [list [dict get $unit g] [dict get $unit w] [dict get $unit l] [llength [lindex $item 1]]] $item
    }
    set twins {}
    set singles {}
    dict for {key items} $keys {
        if {[llength $items] != 2} {
            lappend singles {*}$items
            continue
        }
        set units {}
        foreach a [lindex $items 0 1] b [lindex $items 1 1] {lappend units $a $b}
        lappend twins [list plain $units]
    }
    return [concat $twins $singles]
}

proc by_column {a b} {
    set ca [column_of [lindex $a 1 0]]
    set cb [column_of [lindex $b 1 0]]
    if {$ca eq $cb} {return 0}
    if {$ca eq ""} {return 1}
    if {$cb eq ""} {return -1}
    return [expr {$ca - $cb}]
}

proc unit_width {unit} {
    global unit_gap
    if {[dict get $unit kind] eq "tap"} {return [expr {0.17 + $unit_gap}]}
    return [expr {[dict get $unit l] + 0.58 + $unit_gap}]
}

proc on_bitline {device} {
    expr {[regexp {^BLB?[0-9]+$} [dict get $device d]] || [regexp {^BLB?[0-9]+$} [dict get $device s]]}
}

# Rows of one group, top first: PMOS on a bitline, NMOS on a bitline, other
# PMOS on VDDP, PMOS on other wells, and other NMOS.
# Each row is a list of units with x offsets from the group's left edge.
proc group_rows {devices width kind} {
    global matched tap_every
    set pairs [expr {[dict exists $matched $kind] ? [dict get $matched $kind] : {}}]
    set paired {}
    foreach pair $pairs {lappend paired {*}$pair}
    set sequences {}
    set plain {}
    foreach device $devices {
        set class [list [dict get $device type] [dict get $device b] [on_bitline $device]]
        if {[lsearch $paired [dict get $device local]] >= 0} continue
        dict lappend plain $class [list plain [fingers $device]]
    }
    foreach pair $pairs {
        set found {}
        foreach name $pair {
            foreach device $devices {
                if {[dict get $device local] eq $name} {lappend found $device}
            }
        }
        if {[llength $found] == 0} continue
        if {[llength $found] != 2} {error "$kind has no matched pair $pair"}
        set first [lindex $found 0]
        set class [list [dict get $first type] [dict get $first b] [on_bitline $first]]
        dict lappend sequences $class [list pair [matched_units {*}$found]]
    }
    dict for {class sequence} $plain {
        if {$kind eq "column"} {set sequence [side_by_side $sequence]}
        if {![dict exists $sequences $class]} {
            dict set sequences $class [lsort -command by_column [lsort -command by_gate $sequence]]
            continue
        }

        # the pairs' own reset and equalize devices flank the pairs
        set pair_nets {}
        foreach unit [concat {*}[lmap item [dict get $sequences $class] {lindex $item 1}]] {
            if {![dict get $unit dummy]} {lappend pair_nets [dict get $unit d]}
        }
        set near {}
        set far {}
        foreach item $sequence {
            set unit [lindex $item 1 0]
            if {[dict get $unit d] in $pair_nets || [dict get $unit s] in $pair_nets} {
                lappend near $item
            } else {
                lappend far $item
            }
        }
        dict set sequences $class [concat [lrange $near 0 0] [dict get $sequences $class] [lrange $near 1 end] $far]
    }
    set order {}
    foreach class [lsort [dict keys $sequences]] {
        lassign $class type body edge
        if {$type eq "p"} {
            set rank [expr {$edge ? 0 : ($body eq "VDDP" ? 2 : 3)}]
        } else {
            set rank [expr {$edge ? 1 : 4}]
        }
        lappend order [list $rank $class]
    }
    set rows {}
    foreach entry [lsort -integer -index 0 $order] {
        set class [lindex $entry 1]
        set type [lindex $class 0]
        set row {}
        set x 0.0
        set since_tap 1e9
        foreach sequence [dict get $sequences $class] {
            lassign $sequence how units
            set span 0.0
            foreach unit $units {set span [expr {$span + [unit_width [dict set unit kind mos]]}]}
            set tap_width [unit_width [dict create kind tap]]
            set k 0
            foreach unit $units {
                dict set unit kind mos
                set inside [expr {$how eq "pair" && $k > 0}]
                set need [unit_width $unit]
                if {$how eq "pair" && $k == 0} {set need [expr {$span + 2 * $tap_width}]}
                if {$x + $need > $width + 1e-6 || ($since_tap > $tap_every && !$inside)} {
                    if {$x + $need > $width + 1e-6} {
                        if {[llength $row]} {lappend rows [list $class $row]}
                        set row {}
                        set x 0.0
                    }
                    lappend row [dict create kind tap type $type b [lindex $class 1] x $x]
                    set x [expr {$x + $tap_width}]
                    set since_tap 0.0
                }
                dict set unit x $x
                lappend row $unit
                set x [expr {$x + [unit_width $unit]}]
                set since_tap [expr {$since_tap + [unit_width $unit]}]
                incr k
            }

            # a pair is too long to reach a tap on one side only
            if {$how eq "pair"} {
                lappend row [dict create kind tap type $type b [lindex $class 1] x $x]
                set x [expr {$x + $tap_width}]
                set since_tap 0.0
            }
        }
        if {[llength $row]} {lappend rows [list $class $row]}
    }
    return $rows
}

# Column of a device, from the trailing digit of the nets it touches
proc column_of {device} {
    set digits {}
    foreach key {d g s} {
        set tail [lindex [split [dict get $device $key] /] end]
        if {[regexp {\D([0-3])$} $tail -> digit]} {lappend digits $digit}
    }
    set digits [lsort -unique $digits]
    return [expr {[llength $digits] == 1 ? $digits : ""}]
}

# GROUPS
# Kinds with four instances, and the devices of other kinds that sit on the
# bitlines of one column, go into four column tiles at the array's pitch.
# The data line equalizer goes with the conveyor, so that DL and DLB stay
# short.
set tiles [lrepeat 4 {}]
set groups {}
set data_line {}
set data_nets {}
foreach words [dict get $subckt $top body] {
    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
    if {[string tolower [lindex $nodes end]] eq "conveyor"} {set data_nets [lrange $nodes 0 1]}
}
proc on_data_line {device} {
    global data_nets
    expr {[dict get $device d] in $data_nets && [dict get $device s] in $data_nets}
}
foreach kind $group_order {
    if {![dict exists $kinds $kind]} continue
    set instances [dict get $kinds $kind]
    if {[llength $instances] == 4} {
        for {set i 0} {$i < 4} {incr i} {
            lset tiles $i [concat [lindex $tiles $i] [lindex $instances $i]]
        }
        continue
    }
    set shared {}
    foreach devices $instances {
        foreach device $devices {
            set column [column_of $device]
            if {$kind ne "conveyor" && [on_data_line $device]} {
                lappend data_line $device
            } elseif {$column eq "" || ![on_bitline $device]} {
                lappend shared $device
            } else {
                lset tiles $column [concat [lindex $tiles $column] [list $device]]
            }
        }
    }
    if {$kind eq "conveyor"} {lappend shared {*}$data_line}
    if {[llength $shared]} {lappend groups [list $kind $shared]}
}

# tiles must match device for device
for {set i 0} {$i < 4} {incr i} {
    set indexed {}
    set k 0
    foreach device [lindex $tiles $i] {
        lappend indexed [dict set device index $k]
        incr k
    }
    lset tiles $i $indexed
}
foreach a [lindex $tiles 0] b [lindex $tiles 3] {
    if {$a eq "" || $b eq "" || [dict get $a w] != [dict get $b w] || [dict get $a l] != [dict get $b l]} {
        error "column tiles differ at [dict get $a name]"
    }
}

# Rows of the whole slice, top row first
set rows {}
foreach entry [group_rows [lindex $tiles 0] [expr {$column_pitch - 2 * $inset}] column] {
    lassign $entry class units
    set row {}
    for {set i 0} {$i < 4} {incr i} {
        set offset [expr {$i * $column_pitch + $inset}]
        set devices [lindex $tiles $i]
        foreach unit $units {
            dict set unit x [expr {[dict get $unit x] + $offset}]
            if {[dict get $unit kind] eq "mos"} {
                set device [lindex $devices [dict get $unit index]]
                set unit [dict merge $device [dict filter $unit key w x kind dummy]]
                if {[dict get $unit dummy]} {set unit [dummy $unit]}
            }
            lappend row $unit
        }
    }
    lappend rows [list $class $row]
}

# PIECES
# Each group is cut into pieces of one device class, and the column logic by
# role. A piece is one or more rows of units. Every gate on WEN goes into the
# write pieces, next to the write driver, because WEN sets the write's delay.
proc row_end {units} {
    set end 0.0
    foreach unit $units {set end [expr {max($end, [dict get $unit x] + [unit_width $unit])}]}
    return $end
}
set roles {
    column_mux/XWP1 write.p column_mux/XWP2 write.p column_mux/XWIP write.p column_mux/XWP write.p
    column_mux/XWN1 write.n column_mux/XWN2 write.n column_mux/XWIN write.n column_mux/XWN write.n
    sense_amp/XWP write.p sense_amp/XWN write.n
    column_mux/XPP1 precharge.p column_mux/XPP2 precharge.p
    column_mux/XPN1 select.n column_mux/XPN2 select.n
    column_mux/XRP1 read.p column_mux/XRP2 read.p
    column_mux/XRN1 select.n column_mux/XRN2 select.n column_mux/XRN3 select.n
    column_mux/XRP3 enable.p column_mux/XSP enable.p column_mux/XSN select.n
}
set parts {}
set part_kind {}
foreach group $groups {
    lassign $group kind devices
    foreach device $devices {
        set name $kind.[dict get $device type].[dict get $device b]
        set role $kind/[regsub {[0-3]} [dict get $device local] ""]
        if {[dict exists $roles $role]} {set name [dict get $roles $role]}
        dict lappend parts $name $device
        if {![dict exists $part_kind $name]} {dict set part_kind $name $kind}
    }
}
set pieces {}
dict for {name part} $parts {
    dict set pieces $name [group_rows $part [expr {$slice_width - 2 * $inset}] [dict get $part_kind $name]]
}

# FLOORPLAN
# Rows from the top. A tile item takes the next column tile row of that type
# (with +, all that are left), and pieces fill a row from the left. The write gates and the write driver
# sit on and above the write mux row, the read and precharge gates beside the
# tile rows that they drive, and the conveyor, the amplifier and the latch's
# comparator in adjacent rows under the read mux. Pieces left out of the plan
# go at the bottom. The spread plan, with the read and precharge gates in a
# row of their own, is for netlists that leave the tight one no room.
set plans {
    tight {
        {write.p write_driver.p.VDDP}
        {write.n}
        {tile.n+ write_driver.n.VSS}
        {tile.p precharge.p}
        {select.n}
        {tile.p read.p}
        {tile.p enable.p}
        {tile.p}
        {tile.p}
        {conveyor.p.VDDP sense_amp.p.VDDP}
        {sense_amp.n.VSS}
        {output_latch.p.VDDP}
        {output_latch.n.VSS}
        {output_latch.p.VDD}
    }
    spread {
        {write.p write_driver.p.VDDP}
        {write.n}
        {tile.n+ write_driver.n.VSS}
        {precharge.p read.p enable.p}
        {select.n}
        {tile.p}
        {tile.p}
        {tile.p}
        {tile.p}
        {tile.p}
        {conveyor.p.VDDP sense_amp.p.VDDP}
        {sense_amp.n.VSS}
        {output_latch.p.VDDP}
        {output_latch.n.VSS}
        {output_latch.p.VDD}
    }
}
set plan [dict get $plans $plan_name]
proc shift {units dx} {
    set shifted {}
    foreach unit $units {lappend shifted [dict set unit x [expr {[dict get $unit x] + $dx}]]}
    return $shifted
}
proc fits {row piece_row} {
    global slice_width inset
    lassign $row class units
    lassign $piece_row piece_class piece_units
    if {[lrange $class 0 1] ne [lrange $piece_class 0 1]} {return 0}
    set start [expr {[llength $units] ? [row_end $units] + 0.1 : $inset}]
    expr {$start + [row_end $piece_units] <= $slice_width - $inset + 1e-6}
}
proc append_piece {row piece_row} {
    global inset
    lassign $row class units
    set start [expr {[llength $units] ? [row_end $units] + 0.1 : $inset}]
    return [list $class [concat $units [shift [lindex $piece_row 1] $start]]]
}

set tile_queue {p {} n {}}
foreach row $rows {dict lappend tile_queue [lindex $row 0 0] $row}
set rows {}
set placed {}
set last_tile -1
foreach line [concat $plan [lmap name [dict keys $pieces] {list $name}]] {
    set current ""
    foreach name $line {
        if {[regexp {^tile\.([pn])(\+?)$} $name -> type all]} {
            set take [expr {$all eq "+" ? [llength [dict get $tile_queue $type]] : 1}]
            foreach row [lrange [dict get $tile_queue $type] 0 [expr {$take - 1}]] {
                if {$current ne ""} {lappend rows $current}
                set current $row
                set last_tile [llength $rows]
            }
            dict set tile_queue $type [lrange [dict get $tile_queue $type] $take end]
            continue
        }
        if {![dict exists $pieces $name] || [dict exists $placed $name]} continue
        dict set placed $name 1
        foreach piece_row [dict get $pieces $name] {
            if {$current ne "" && [fits $current $piece_row]} {
                set current [append_piece $current $piece_row]
                continue
            }
            if {$current ne ""} {lappend rows $current}
            set current [list [lindex $piece_row 0] [shift [lindex $piece_row 1] $inset]]
        }
    }
    if {$current ne ""} {lappend rows $current}
}

# tile rows that the plan did not name stay with the others
set rest [concat [dict get $tile_queue p] [dict get $tile_queue n]]
if {[llength $rest]} {set rows [linsert $rows [expr {$last_tile + 1}] {*}$rest]}
set rows [lreverse $rows]

# TERMINALS
# Each row gets band 2r below it (sources, drains, taps) and band 2r+1 above
# it (gates). A terminal is {net band x kind row}.
load $top
set terminals {}
set row_index 0
foreach entry $rows {
    lassign $entry class units
    set placed {}
    set sd_band [expr {2 * $row_index}]
    set gate_band [expr {2 * $row_index + 1}]
    foreach unit $units {
        set x [dict get $unit x]
        if {[dict get $unit kind] eq "tap"} {
            dict set unit cx [expr {$x + 0.085}]
            lappend terminals [list [dict get $unit b] $sd_band [dict get $unit cx] sd $row_index]
        } else {
            set cell [device_cell [dict get $unit type] [dict get $unit w] [dict get $unit l]]
            set cx [expr {$x + [dict get $unit l] / 2.0 + 0.29}]
            dict set unit cx $cx
            dict set unit cell $cell
            lassign [dict get $cell sd] left right
            lappend terminals [list [dict get $unit d] $sd_band [expr {$cx + $left}] sd $row_index]
            lappend terminals [list [dict get $unit s] $sd_band [expr {$cx + $right}] sd $row_index]
            lappend terminals [list [dict get $unit g] $gate_band \
                [expr {$cx + [lindex [dict get $cell gate] 0]}] gate $row_index]
        }
        lappend placed $unit
    }
    lset rows $row_index 1 $placed
    incr row_index
}
set band_count [expr {2 * [llength $rows]}]
set top_band $band_count

# SHARED GAPS
# A net with gates on one row and sources or drains on the row above can join
# them on one track of the gate band, which saves a trunk and a track. Such
# tracks sit above the band's other tracks, so their stubs from the upper row
# cross only each other, and their stubs are kept 0.42 um apart.
set stub_clearance 0.42
proc clear_of {xs others} {
    global stub_clearance
    foreach x $xs {
        foreach other $others {
            if {abs($x - $other) < $stub_clearance} {return 0}
        }
    }
    return 1
}
set by_band {}
foreach terminal $terminals {
    lassign $terminal net band x
    dict lappend by_band $band,$net $x
}
set moves {}
set joined {}
for {set band 1} {$band < $band_count - 1} {incr band 2} {
    set upper [expr {$band + 1}]
    set taken_gates {}
    set taken_sds {}
    dict for {key gate_xs} $by_band {
        lassign [split $key ,] b net
        if {$b != $band || ![dict exists $by_band $upper,$net]} continue
        set sd_xs [dict get $by_band $upper,$net]
        if {![clear_of $sd_xs $taken_gates] || ![clear_of $gate_xs $taken_sds]} continue
        lappend taken_gates {*}$gate_xs
        lappend taken_sds {*}$sd_xs
        dict set moves $upper,$net $band
        dict set joined $band,$net 1
    }
}
set moved {}
foreach terminal $terminals {
    lassign $terminal net band
    if {[dict exists $moves $band,$net]} {lset terminal 1 [dict get $moves $band,$net]}
    lappend moved $terminal
}
set terminals $moved

# TRUNKS
# Nets are joined between bands by vertical segments, one for each pair of
# neighbouring bands of a net, on metal3 or metal4. A metal4 segment leaves a
# metal3 pad in both of its bands. Segments of one net may jog from band to
# band, which lets long nets give way in the crowded middle of the slice.
# Bitlines keep one straight trunk each, at their column position, up to the
# top edge where the array abuts.
set net_bands {}
set net_xs {}
foreach terminal $terminals {
    lassign $terminal net band x
    dict lappend net_bands $net $band
    dict lappend net_xs $net $x
}
set segments {}
set obstacles {}
set trunk_grid {}
for {set x [expr {$inset + 0.25}]} {$x < $slice_width - $inset - 0.2} {set x [expr {$x + $trunk_pitch}]} {
    lappend trunk_grid $x
}

# A gate band and the next row's source band lie close together, a source
# band and its own row's gate band do not.
proc layer_free {net x lo hi layer} {
    global obstacles trunk_pitch
    if {$lo % 2 == 0} {incr lo -1}
    if {$hi % 2 == 1} {incr hi}
    foreach obstacle $obstacles {
        lassign $obstacle tnet tx tlo thi tlayer
        if {$tlayer ne $layer || $hi < $tlo || $lo > $thi} continue
        if {$tnet eq $net && abs($x - $tx) < 1e-6} continue
        if {abs($x - $tx) < $trunk_pitch - 1e-6} {return 0}
    }
    return 1
}
proc segment_fits {net x lo hi layer pads} {
    if {![layer_free $net $x $lo $hi $layer]} {return 0}
    if {$layer eq "m4"} {
        foreach band $pads {
            if {![layer_free $net $x $band $band m3]} {return 0}
        }
    }
    return 1
}
proc place_segment {net x lo hi layer pads} {
    global obstacles segments
    lappend obstacles [list $net $x $lo $hi $layer]
    if {$layer eq "m4"} {
        foreach band $pads {lappend obstacles [list $net $x $band $band m3]}
    }
    lappend segments [list $net $x $lo $hi $layer $pads]
}

set wanted {}
dict for {net bands} $net_bands {
    set bands [lsort -integer -unique $bands]
    dict set net_bands $net $bands
    if {[regexp {^BLB?([0-3])$} $net -> i]} {
        set x [expr {($i + ([string match BLB* $net] ? 0.75 : 0.25)) * $column_pitch}]
        set x [lindex $trunk_grid [expr {int(round(($x - [lindex $trunk_grid 0]) / $trunk_pitch))}]]
        place_segment $net $x [lindex $bands 0] $top_band m4 $bands
        continue
    }
    set xs [lsort -real [dict get $net_xs $net]]
    set centre [lindex $xs [expr {[llength $xs] / 2}]]
    foreach lo [lrange $bands 0 end-1] hi [lrange $bands 1 end] {
        lappend wanted [list $net [expr {$hi - $lo}] $centre $lo $hi]
    }
}

# Longest segments first, each at the free grid position nearest its net's
# terminals, on metal4 when it is long. A fixed grid leaves no slivers.
# Positions beside or over another net's segment cost extra, because two
# trunks side by side over a few rows couple more than a short jog costs.
proc coupling {net x lo hi layer} {
    global obstacles trunk_pitch
    set cost 0.0
    foreach obstacle $obstacles {
        lassign $obstacle tnet tx tlo thi tlayer
        if {$tnet eq $net} continue
        set overlap [expr {min($hi, $thi) - max($lo, $tlo) + 1}]
        if {$overlap <= 0} continue
        set dx [expr {abs($x - $tx)}]
        if {$tlayer ne $layer && $dx < 0.5} {
            set cost [expr {$cost + 0.4 * $overlap}]
        } elseif {$tlayer eq $layer && $dx < 1.5 * $trunk_pitch} {
            set cost [expr {$cost + 0.3 * $overlap}]
        } elseif {$tlayer eq $layer && $dx < 2.5 * $trunk_pitch} {
            set cost [expr {$cost + 0.1 * $overlap}]
        }
    }
    return $cost
}
foreach want [lsort -integer -decreasing -index 1 $wanted] {
    lassign $want net span centre lo hi
    set best ""
    set layers [expr {$span >= $metal4_span ? {m4 m3} : {m3 m4}}]
    foreach layer $layers {
        foreach x $trunk_grid {
            if {![segment_fits $net $x $lo $hi $layer [list $lo $hi]]} continue
            set cost [expr {0.2 * abs($x - $centre) + [coupling $net $x $lo $hi $layer]}]
            if {$layer ne [lindex $layers 0]} {set cost [expr {$cost + 0.5}]}
            if {$best eq "" || $cost < [lindex $best 2]} {set best [list $x $layer $cost]}
        }
    }
    if {$best eq ""} {error "no room for $net between bands $lo and $hi"}
    place_segment $net [lindex $best 0] $lo $hi [lindex $best 1] [list $lo $hi]
}
set segment_xs {}
foreach segment $segments {
    lassign $segment net x lo hi layer pads
    foreach band $pads {dict lappend segment_xs $band,$net $x}
}

# TRACKS
# Left-edge packing of each band's nets onto metal2 tracks.
set band_nets {}
foreach terminal $terminals {
    lassign $terminal net band x
    dict lappend band_nets $band [list $net $x]
}
set tracks {}
set track_counts {}
for {set band 0} {$band < $band_count} {incr band} {
    set spans {}
    if {[dict exists $band_nets $band]} {
        set by_net {}
        foreach item [dict get $band_nets $band] {dict lappend by_net {*}$item}
        dict for {net xs} $by_net {
            if {[dict exists $segment_xs $band,$net]} {lappend xs {*}[dict get $segment_xs $band,$net]}
            if {[llength $xs] < 2 && [lsearch $ports $net] < 0} continue
            set xs [lsort -real $xs]
            lappend spans [list $net [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
        }
    }
    set ends {}
    foreach group {0 1} {
        # a free slot keeps the joined nets' stubs clear of the vias below
        if {$group && [llength $ends]} {lappend ends 1e9}
        set first [llength $ends]
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x0 x1
            if {[dict exists $joined $band,$net] != $group} continue
            set slot $first
            while {$slot < [llength $ends] && [lindex $ends $slot] + 0.16 > $x0} {incr slot}
            if {$slot == [llength $ends]} {lappend ends $x1} else {lset ends $slot $x1}
            dict set tracks $band,$net [list $slot $x0 $x1]
        }
    }
    lappend track_counts [llength $ends]
}

# Extent of a row's well, covering the wells that the generator draws
proc row_well {units base} {
    set lo [expr {$base - 0.3}]
    set hi $lo
    foreach unit $units {
        if {[dict get $unit kind] ne "mos"} continue
        set w [dict get $unit w]
        set hi [expr {max($hi, $base + $w + 0.55)}]
        set well [dict get $unit cell well]
        if {[llength $well]} {
            set lo [expr {min($lo, $base + $w / 2.0 + [lindex $well 0])}]
            set hi [expr {max($hi, $base + $w / 2.0 + [lindex $well 1])}]
        }
    }
    return [list $lo $hi]
}

# VERTICAL POSITIONS
# Rows are stacked from the bottom. Wells that do not merge stay 1.27 um
# apart.
set y 0.3
set row_base {}
set band_y {}
set previous_well ""
set well_top ""
set row_index 0
foreach entry $rows {
    lassign $entry class units
    set below [lindex $track_counts [expr {2 * $row_index}]]
    set above [lindex $track_counts [expr {2 * $row_index + 1}]]
    set base [expr {$y + 0.3 + $below * $track_pitch}]
    if {[lindex $class 0] eq "p" && $previous_well ne [lindex $class 1] && $well_top ne ""} {
        set base [expr {max($base, $base - [lindex [row_well $units $base] 0] + $well_top + 1.3)}]
    }
    dict set band_y [expr {2 * $row_index}] [expr {$base - 0.44}]
    set height 0.0
    foreach unit $units {
        if {[dict get $unit kind] eq "mos"} {
            set cell [dict get $unit cell]
            set height [expr {max($height, [dict get $unit w] / 2.0 + [dict get $cell top])}]
        }
    }
    set top_y [expr {$base + $height}]
    if {[lindex $class 0] eq "p"} {
        set well_top [lindex [row_well $units $base] 1]
    }
    dict set band_y [expr {2 * $row_index + 1}] [expr {$top_y + 0.3 + 0.14}]
    lappend row_base $base
    set y [expr {$top_y + 0.3 + $above * $track_pitch}]
    set previous_well [expr {[lindex $class 0] eq "p" ? [lindex $class 1] : ""}]
    incr row_index
}
set slice_height [expr {$y + 0.3}]

# y of a track, counted away from its row
proc track_y {band slot} {
    global band_y track_pitch
    set sign [expr {$band % 2 ? 1 : -1}]
    return [expr {[dict get $band_y $band] + $sign * $slot * $track_pitch}]
}

# DEVICES, TAPS AND WELLS
# Wells span the slice, so that slices abut, and join across the bands
# between rows of one well.
set row_index 0
set previous_well ""
foreach entry $rows {
    lassign $entry class units
    lassign $class type body
    set base [lindex $row_base $row_index]
    foreach unit $units {
        set cx [dict get $unit cx]
        if {[dict get $unit kind] eq "tap"} {
            rect [expr {$type eq "p" ? "nsc" : "psc"}] [expr {$cx - 0.085}] [expr {$base + 0.05}] [expr {$cx + 0.085}] [expr {$base + 0.45}]
            rect li [expr {$cx - 0.085}] [expr {$base - 0.03}] [expr {$cx + 0.085}] [expr {$base + 0.53}]
            rect [expr {$type eq "p" ? "nsd" : "psd"}] [expr {$cx - 0.085}] [expr {$base - 0.07}] [expr {$cx + 0.085}] [expr {$base + 0.57}]
            square mcon $cx [expr {$base + 0.25}] 0.17
            rect m1 [expr {$cx - 0.13}] [expr {$base + 0.395}] [expr {$cx + 0.13}] $base
            continue
        }
        set w [dict get $unit w]
        set cell [dict get $unit cell]
        box values 0 0 0 0
        getcell [dict get $cell name] child 0 0 parent [microns $cx] [microns [expr {$base + $w / 2.0}]]
    }
    if {$type eq "p"} {
        lassign [row_well $units $base] well_lo well_hi
        if {$previous_well eq $body} {set well_lo $previous_well_top}
        rect nwell 0 $well_lo $slice_width $well_hi
        set previous_well $body
        set previous_well_top $well_hi
    } else {
        set previous_well ""
    }
    incr row_index
}

# STUBS AND VIAS
set via_pads {}
foreach terminal $terminals {
    lassign $terminal net band x kind row_index
    if {![dict exists $tracks $band,$net]} continue
    set slot [lindex [dict get $tracks $band,$net] 0]
    set ty [track_y $band $slot]
    set h [expr {$stub_width / 2.0}]
    if {$kind eq "gate"} {
        # gate contact centre to above the track
        set units [lindex $rows $row_index 1]
        set gy ""
        foreach unit $units {
            if {[dict get $unit kind] ne "mos"} continue
            set cell [dict get $unit cell]
            if {abs([dict get $unit cx] + [lindex [dict get $cell gate] 0] - $x) < 1e-6} {
                set gy [expr {[lindex $row_base $row_index] + [dict get $unit w] / 2.0 + [lindex [dict get $cell gate] 1]}]
            }
        }
        rect m1 [expr {$x - $h}] $gy [expr {$x + $h}] [expr {$ty + 0.18}]
    } else {
        rect m1 [expr {$x - $h}] [expr {[lindex $row_base $row_index] + 0.1}] [expr {$x + $h}] [expr {$ty - 0.18}]
    }
    square via1 $x $ty 0.26
    dict lappend via_pads $band,$net [list [expr {$x - 0.16}] [expr {$x + 0.16}]]
}

# TRACKS AND TRUNKS
dict for {key track} $tracks {
    lassign [split $key ,] band net
    lassign $track slot x0 x1
    set ty [track_y $band $slot]
    rect m2 $x0 [expr {$ty - $track_width / 2.0}] $x1 [expr {$ty + $track_width / 2.0}]
}
set labelled {}
foreach segment $segments {
    lassign $segment net x lo hi layer pads
    set ys {}
    foreach band $pads {
        set ty [track_y $band [lindex [dict get $tracks $band,$net] 0]]
        lappend ys $ty
        square via2 $x $ty 0.28
        dict lappend via_pads $band,$net [list [expr {$x - 0.185}] [expr {$x + 0.185}]]
        if {$layer eq "m4"} {
            rect m3 [expr {$x - 0.17}] [expr {$ty - 0.36}] [expr {$x + 0.17}] [expr {$ty + 0.36}]
            square via3 $x $ty 0.32
        }
    }
    set ys [lsort -real $ys]
    set y1 [expr {$hi == $top_band ? $slice_height : [lindex $ys end] + 0.2}]
    set h [expr {$trunk_width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $h}] $y1
    if {$hi == $top_band && [lsearch $ports $net] >= 0} {
        box values [microns [expr {$x - $h}]] [microns [expr {$y1 - 0.34}]] [microns [expr {$x + $h}]] [microns $y1]
        label $net c $layer
        port make [expr {[lsearch $ports $net] + 1}]
        dict set labelled $net 1
    }
}

# Every via on a track gets an m2 pad, because the narrow track does not
# enclose it. Pads closer than the spacing rule are joined.
dict for {key spans} $via_pads {
    lassign [split $key ,] band net
    set ty [track_y $band [lindex [dict get $tracks $key] 0]]
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x0 x1
        if {[llength $merged] && $x0 < [lindex $merged end 1] + 0.2} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
        } else {
            lappend merged $span
        }
    }
    foreach span $merged {
        rect m2 [lindex $span 0] [expr {$ty - 0.14}] [lindex $span 1] [expr {$ty + 0.14}]
    }
}

# other ports are labelled on a track
dict for {key track} $tracks {
    lassign [split $key ,] band net
    if {[lsearch $ports $net] < 0 || [dict exists $labelled $net]} continue
    lassign $track slot x0 x1
    set ty [track_y $band $slot]
    box values [microns $x0] [microns [expr {$ty - $track_width / 2.0}]] [microns [expr {$x0 + 0.28}]] [microns [expr {$ty + $track_width / 2.0}]]
    label $net c m2
    port make [expr {[lsearch $ports $net] + 1}]
    dict set labelled $net 1
}
foreach port $ports {
    if {![dict exists $labelled $port]} {error "port $port has no metal"}
}

# OUTPUT
select top cell
puts "bit_slice: [format %.2f $slice_width] x [format %.2f $slice_height] um, [llength $rows] rows, [llength $segments] segments"
save $top
gds write $top.gds
quit -noprompt
