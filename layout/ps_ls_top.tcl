set out_dir build/layout
file mkdir $out_dir

# Cell names from the generators carry a random suffix; fix it for a repeatable GDS.
random seed 1
snap internal
load ps_ls_top -silent

source layout/draw.tcl

# WIRING SCHEME
# Every row of devices has a channel of met2 tracks above it for the diffusion
# columns and one below it for the gates, one track per net. A met1 stub runs
# from each column or gate pad to its net's track, and met3 risers at the left
# join the tracks of a net that appears in more than one channel.
#
# The weakly held nodes (sn, rn, dset, dclr, and preb, which only the long M18
# holds at vlo) lie only beside quiet nets, with extra vhi, vlo and pre tracks
# and risers as shields, because a few fF to a pulsed or flipping neighbour
# kicks them beyond their rails. The mirror gate iref lies between msrc and vss
# for the same reason: a kick from a pulsed track raises the pulse current.
set track_pitch 0.7
array set track {}
array set track_x {}
set stubs {}

proc channel {name y0 nets} {
    global track track_pitch
    set i 0
    foreach net $nets {
        set track($name,$net) [expr {$y0 + $i * $track_pitch}]
        incr i
    }
}

proc reach {chan net x} {
    global track_x
    lappend track_x($chan,$net) $x
}

proc stub {chan net x y} {
    global stubs
    lappend stubs $chan $net $x $y
    reach $chan $net $x
}

# DEVICES
# Generator cells sit with their lower left corner at (x, y). Offsets of the
# first diffusion column and of the gate pads differ between NMOS and PMOS.
proc mos {name kind w l nf x y cols gate up down} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0 topc 0
    if {[string match n* $kind]} {
        set xo 0.145; set yo 0.44; set p0 0.05; set p1 0.28; set margin 0.29
    } else {
        set xo 0.325; set yo 0.5; set p0 0.065; set p1 0.295; set margin 0.65
    }
    set pitch [expr {$l + 0.29}]
    set k 0
    foreach net $cols {
        stub $up $net [expr {$x + $xo + $k * $pitch}] [expr {$y + $yo + $w - 0.1}]
        incr k
    }
    set g1 [expr {$x + $xo + 0.165}]
    set g2 [expr {$x + $xo + $nf * $pitch - 0.165}]
    if {$nf > 1} {
        rect m1 $g1 [expr {$y + $p0}] $g2 [expr {$y + $p1}]
    }
    stub $down $gate [expr {$x + $xo + $pitch / 2}] [expr {$y + $p1 - 0.1}]
    return [expr {$x + $margin + $nf * $pitch}]
}

proc row {x y gap up down devices} {
    foreach {name kind w l nf cols gate} $devices {
        set x [expr {[mos $name $kind $w $l $nf $x $y $cols $gate $up $down] + $gap}]
    }
    return $x
}

# FLOOR PLAN
# Substrate part below (mirror, cascodes, sense resistor), deep n-well above.
set dnw_bottom 25.0
set dnw_top 78.0

channel sub_gate 2.0 {set clr vss iref}
channel sub_drain 18.5 {dset mset mclr msrc iref vss dclr}
channel n_gate 27.5 {sn pre rn vlo preb vhi q qb g}
channel n_drain 42.0 {out g qd q nq qb nqb pq1 pq2 pb1 pb2 vlo preb vhi}
channel p_gate 51.8 {vlo sn vhi rn pre q qb g}
channel p_drain 68.3 {dset sn vhi rn dclr vlo preb pre q qb qd g out}

# MIRROR
# 1:20 common-centroid row of 0.55/1 fingers: M0 in the middle, M1 (a) and M2 (b)
# in two-finger units alternating outwards, a dummy finger at each end.
set fw 0.55
set fl 1
set mirror {}
lappend mirror MD0 nfet_01v8 $fw $fl 1 {vss vss} vss
set order {a b a b a b a b a b M0 b a b a b a b a b a}
set count(a) 0
set count(b) 0
foreach unit $order {
    switch $unit {
        a {lappend mirror M1_$count(a) nfet_01v8 $fw $fl 2 {mset msrc mset} iref; incr count(a)}
        b {lappend mirror M2_$count(b) nfet_01v8 $fw $fl 2 {mclr msrc mclr} iref; incr count(b)}
        M0 {lappend mirror M0 nfet_01v8 $fw $fl 1 {msrc iref} iref}
    }
}
lappend mirror MD1 nfet_01v8 $fw $fl 1 {vss vss} vss
set x [row 30.5 5.0 0.6 sub_drain sub_gate $mirror]

# CASCODES
set x [row [expr {$x + 2.4}] 5.0 1.2 sub_drain sub_gate {
    M3 nfet_g5v0d10v5 6 0.5 2 {mset dset mset} set
    M4 nfet_g5v0d10v5 6 0.5 2 {mclr dclr mclr} clr
}]
set sub_right $x

# SENSE RESISTOR
# Local interconnect, 1 um wide and 1.6 um long between its contacts.
rect rli1 28.0 6.0 29.0 7.6
foreach {y1 y2 chan net} {5.4 6.0 sub_gate vss 7.6 8.2 sub_drain msrc} {
    rect li 28.0 $y1 29.0 $y2
    rect m1 28.1 $y1 28.9 $y2
    rect mcon 28.2 [expr {$y1 + 0.1}] 28.8 [expr {$y2 - 0.1}]
}
stub sub_gate vss 28.5 5.6
stub sub_drain msrc 28.5 7.9

# LATCH, PRESET AND BUFFER NMOS
# In the p-well of the deep n-well, on vlo.
set x [row 28.5 34.5 1.0 n_drain n_gate {
    M31 nfet_g5v0d10v5 1 0.5 1 {vlo q} vlo
    M11 nfet_g5v0d10v5 1.5 0.5 1 {q nq} sn
    M12 nfet_g5v0d10v5 1.5 0.5 1 {nq vlo} qb
    M19 nfet_g5v0d10v5 1.5 0.5 1 {q pq1} sn
    M20 nfet_g5v0d10v5 1.5 0.5 1 {pq1 pq2} qb
    M21 nfet_g5v0d10v5 1.5 0.5 1 {pq2 vlo} pre
    M26 nfet_g5v0d10v5 2 0.5 1 {qd vlo} q
    M18 nfet_g5v0d10v5 0.42 4 1 {preb vlo} pre
    M24 nfet_g5v0d10v5 1.5 0.5 1 {vlo pb2} preb
    M23 nfet_g5v0d10v5 1.5 0.5 1 {pb2 pb1} q
    M22 nfet_g5v0d10v5 1.5 0.5 1 {pb1 qb} rn
    M16 nfet_g5v0d10v5 1.5 0.5 1 {vlo nqb} q
    M15 nfet_g5v0d10v5 1.5 0.5 1 {nqb qb} rn
    M28 nfet_g5v0d10v5 2 0.5 1 {g vlo} qb
    M30 nfet_g5v0d10v5 6 0.5 2 {vlo out vlo} g
    M32 nfet_g5v0d10v5 1 0.5 1 {vlo qb} vlo
}]
set n_right $x

# LATCH, LIMITER, PRESET AND BUFFER PMOS
# In an n-well on vhi inside the deep n-well.
set x [row 28.5 58.6 1.0 p_drain p_gate {
    M5 pfet_g5v0d10v5 8 0.5 1 {dset sn} vlo
    M7 pfet_g5v0d10v5 0.42 2 1 {sn vhi} vlo
    M33 pfet_g5v0d10v5 1 0.5 1 {q vhi} vhi
    M9 pfet_g5v0d10v5 4 0.5 1 {q vhi} sn
    M10 pfet_g5v0d10v5 4 0.5 1 {vhi q} qb
    M25 pfet_g5v0d10v5 4 0.5 1 {qd vhi} q
    M17 pfet_g5v0d10v5 4 0.5 1 {vhi preb} pre
    M27 pfet_g5v0d10v5 4 0.5 1 {g vhi} qb
    M29 pfet_g5v0d10v5 8 0.5 3 {out vhi out vhi} g
    M14 pfet_g5v0d10v5 4 0.5 1 {vhi qb} q
    M13 pfet_g5v0d10v5 4 0.5 1 {qb vhi} rn
    M34 pfet_g5v0d10v5 1 0.5 1 {vhi qb} vhi
    M8 pfet_g5v0d10v5 0.42 2 1 {vhi rn} vlo
    M6 pfet_g5v0d10v5 8 0.5 1 {rn dclr} vlo
}]
set p_right $x

# DEEP N-WELL
# The n-well ring overlaps the deep n-well edge; the PMOS row has its own band
# of n-well joined to the ring, with a tap line under the row.
set dnw_right [expr {max($n_right, $p_right) + 2.0}]
rect dnwell $dnw_bottom $dnw_bottom $dnw_right $dnw_top
set ring_left [expr {$dnw_bottom + 0.55}]
set ring_right [expr {$dnw_right - 0.55}]
rect nwell [expr {$dnw_bottom - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_bottom + 1.5}]
rect nwell [expr {$dnw_bottom - 0.4}] [expr {$dnw_top - 1.5}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
rect nwell [expr {$dnw_bottom - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_bottom + 1.5}] [expr {$dnw_top + 0.4}]
rect nwell [expr {$dnw_right - 1.5}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
rect nwell [expr {$dnw_bottom - 0.4}] 57.0 [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
tap_ring mvnsd mvnsc $ring_left [expr {$dnw_bottom + 0.55}] $ring_right [expr {$dnw_top - 0.55}]
tap_line mvnsd mvnsc $ring_left 57.8 $ring_right 57.8 0

# P-well tap on vlo under the NMOS row. The gate stubs cross it in met1, so it
# has no met1 of its own. A contact and a stub down to the vlo track stand
# wherever there is room, at least 0.7 um from every other stub.
set tap_right [expr {$dnw_right - 2.5}]
tap_line mvpsd mvpsc 27.5 33.5 $tap_right 33.5 0
set gate_stubs {}
foreach {chan net x y} $stubs {
    if {$chan eq "n_gate"} {lappend gate_stubs $x}
}
for {set tx 27.5} {$tx <= $tap_right} {set tx [expr {$tx + 0.1}]} {
    set free 1
    foreach x $gate_stubs {
        if {abs($x - $tx) < 0.7} {set free 0; break}
    }
    if {$free} {
        rect mcon [expr {$tx - 0.085}] 33.415 [expr {$tx + 0.085}] 33.585
        rect m1 [expr {$tx - 0.18}] 33.25 [expr {$tx + 0.18}] 33.75
        stub n_gate vlo $tx 33.6
        lappend gate_stubs $tx
    }
}

# PRESET CAPACITORS AND BALANCING RESISTORS
# In the substrate right of the deep n-well: two MIM units in series from qb to pre,
# each with a snake of high-resistance poly across it. C1 has qb on its top plate
# and mid on its bottom plate; C2 has mid on its top plate and pre on its bottom
# plate, so only one plate of mid faces the substrate.
set preset_x 76.0
set preset_y 38.0
box values ${preset_x}um ${preset_y}um ${preset_x}um ${preset_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 9 l 9
box values [expr {$preset_x + 13.0}]um ${preset_y}um [expr {$preset_x + 13.0}]um ${preset_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C2 w 9 l 9
set res_y [expr {$preset_y + 13.0}]
box values ${preset_x}um ${res_y}um ${preset_x}um ${res_y}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R2 l 27 nx 10 snake 1 guard 0
box values [expr {$preset_x + 10.0}]um ${res_y}um [expr {$preset_x + 10.0}]um ${res_y}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R3 l 27 nx 10 snake 1 guard 0

# RISERS
# vhi and vlo have two risers each, as shields. dset stands apart, since
# nothing quiet runs between it and dclr above the substrate channels.
set risers {
    pre 10.0 qb 11.0 q 12.0 g 13.0 qd 14.0 out 15.0 vhi 16.0 sn 17.0
    vlo 18.0 rn 19.0 vlo 20.0 preb 21.0 vhi 22.0 dclr 23.0 iref 24.0 dset 26.5
}
foreach {net x} $risers {
    set riser_x($net) $x
}

# OUTER RING
# Substrate ties on vss around the whole cell.
set outer_right [expr {max($sub_right, $dnw_right + 0.4) + 2.6}]
set outer_top [expr {$dnw_top + 3.0}]
tap_ring psd psc 0.0 0.0 $outer_right $outer_top

# TRACKS AND STUBS
foreach {chan net x y} $stubs {
    set ty $track($chan,$net)
    if {$ty > $y} {
        rect m1 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$ty + 0.13}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$ty - 0.13}] [expr {$x + 0.18}] $y
    }
    via via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
}

# Substrate tracks on vss end on the outer ring, vhi on the n-well ring.
foreach chan {sub_gate sub_drain} {
    reach $chan vss 0.0
    via via1 -0.13 [expr {$track($chan,vss) - 0.13}] 0.13 [expr {$track($chan,vss) + 0.13}]
}
reach p_drain vhi $ring_left
via via1 [expr {$ring_left - 0.13}] [expr {$track(p_drain,vhi) - 0.13}] [expr {$ring_left + 0.13}] [expr {$track(p_drain,vhi) + 0.13}]

foreach {net x} $risers {
    set ys {}
    foreach key [array names track *,$net] {
        set ty $track($key)
        lappend ys $ty
        reach [lindex [split $key ,] 0] $net $x
        via via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# set and clr run out to the left edge for their ports. The vss track below
# dclr runs on past the cascodes as a shield.
reach sub_drain vss $sub_right
foreach {chan net} {n_gate vhi n_drain vhi p_drain vlo p_drain pre} {
    reach $chan $net [expr {max($n_right, $p_right) - 1.0}]
}
reach sub_gate set 5.0
reach sub_gate clr 5.0

# PRESET WIRING
# qb and pre come along their drain-channel tracks to a met3 riser each, left and
# right of the units. Resistor terminals are joined in met1 along one line.
proc terminal {x y} {
    rect mcon [expr {$x + 0.09}] [expr {$y + 0.99}] [expr {$x + 0.26}] [expr {$y + 1.16}]
}
set qb_x [expr {$preset_x - 2.2}]
set pre_x [expr {$preset_x + 24.5}]
set join_y [expr {$res_y + 1.08}]
foreach {net x} [list qb $qb_x pre $pre_x] {
    reach p_drain $net $x
    set ty $track(p_drain,$net)
    via via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    via via2 [expr {$x - 0.15}] [expr {$join_y - 0.15}] [expr {$x + 0.15}] [expr {$join_y + 0.15}]
}

# qb: R2's left terminal, and C1's top plate through a via3 left of the unit
terminal $preset_x $res_y
rect m1 [expr {$qb_x + 0.8}] [expr {$join_y - 0.23}] [expr {$preset_x + 0.32}] [expr {$join_y + 0.22}]
via via1 [expr {$qb_x + 0.87}] [expr {$join_y - 0.13}] [expr {$qb_x + 1.13}] [expr {$join_y + 0.13}]
rect m2 [expr {$qb_x - 0.2}] [expr {$join_y - 0.18}] [expr {$qb_x + 1.2}] [expr {$join_y + 0.18}]
rect m3 [expr {$qb_x - 0.2}] [expr {$preset_y + 6.3}] [expr {$qb_x + 0.2}] [expr {$track(p_drain,qb) + 0.2}]
via via3 [expr {$qb_x - 0.16}] [expr {$preset_y + 6.34}] [expr {$qb_x + 0.16}] [expr {$preset_y + 6.66}]
rect m4 [expr {$qb_x - 0.25}] [expr {$preset_y + 6.1}] [expr {$preset_x + 1.0}] [expr {$preset_y + 6.9}]

# mid: R2's right and R3's left terminal, C1's bottom plate and C2's top plate
terminal [expr {$preset_x + 7.47}] $res_y
terminal [expr {$preset_x + 10.0}] $res_y
rect m1 [expr {$preset_x + 7.5}] [expr {$join_y - 0.23}] [expr {$preset_x + 10.32}] [expr {$join_y + 0.22}]
via via1 [expr {$preset_x + 8.47}] [expr {$join_y - 0.13}] [expr {$preset_x + 8.73}] [expr {$join_y + 0.13}]
rect m2 [expr {$preset_x + 8.45}] [expr {$join_y - 0.18}] [expr {$preset_x + 9.5}] [expr {$join_y + 0.18}]
via via2 [expr {$preset_x + 9.05}] [expr {$join_y - 0.15}] [expr {$preset_x + 9.35}] [expr {$join_y + 0.15}]
rect m3 [expr {$preset_x + 9.0}] [expr {$preset_y + 9.0}] [expr {$preset_x + 9.4}] [expr {$join_y + 0.2}]
rect m4 [expr {$preset_x + 10.4}] [expr {$preset_y + 4.1}] [expr {$preset_x + 13.8}] [expr {$preset_y + 4.9}]

# pre: R3's right terminal and C2's bottom plate
terminal [expr {$preset_x + 17.47}] $res_y
rect m1 [expr {$preset_x + 17.5}] [expr {$join_y - 0.23}] [expr {$pre_x - 0.8}] [expr {$join_y + 0.22}]
via via1 [expr {$pre_x - 1.13}] [expr {$join_y - 0.13}] [expr {$pre_x - 0.87}] [expr {$join_y + 0.13}]
rect m2 [expr {$pre_x - 1.2}] [expr {$join_y - 0.18}] [expr {$pre_x + 0.2}] [expr {$join_y + 0.18}]
rect m3 [expr {$pre_x - 0.2}] [expr {$preset_y + 4.0}] [expr {$pre_x + 0.2}] [expr {$track(p_drain,pre) + 0.2}]
rect m3 [expr {$preset_x + 23.5}] [expr {$preset_y + 4.0}] [expr {$pre_x + 0.2}] [expr {$preset_y + 5.0}]

foreach key [array names track_x] {
    set xs [lsort -real $track_x($key)]
    set ty $track($key)
    set track_left($key) [expr {[lindex $xs 0] - 0.25}]
    rect m2 $track_left($key) [expr {$ty - 0.19}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.19}]
}

# PORTS
set index 1
foreach {net chan} {set sub_gate clr sub_gate iref sub_gate pre n_gate out n_drain vhi p_drain vlo n_gate} {
    set key $chan,$net
    set x $track_left($key)
    port_label $net m2 $x [expr {$track($key) - 0.19}] [expr {$x + 0.5}] [expr {$track($key) + 0.19}] $index
    incr index
}
rect m2 4.0 10.0 5.0 11.0
port_label vdd m2 4.0 10.0 5.0 11.0 8
port_label vss m1 -0.25 8.0 0.25 9.0 9

select top cell
gds write $out_dir/ps_ls_top.gds
quit -noprompt
