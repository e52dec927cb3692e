set out_dir build/layout
file mkdir $out_dir

# Cell names from the generators carry a random suffix; fix it for a repeatable GDS.
random seed 1
snap internal
load ps_sw_a -silent

source layout/draw.tcl

# DEVICES
# Fingers of 10 um at a 0.79 um pitch. A_HI is one row of 48; A_LO is two rows of 40,
# which LVS merges back into W 800 nf 80. Drain contacts are the even columns.
set pitch 0.79
set rows {
    b 0  40 source drain
    a 15 40 source drain
    h 30 48 drain  source
}
foreach {row y nf lower upper} $rows {
    box values 0um ${y}um 0um ${y}um
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 ${row}_pfet w 10 l 0.5 nf $nf guard 0
}
box values 35um -4um 35um -4um
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 bleeder w 2.85 l 25.6 guard 0

# GATE BARS
# Poly contacts at both ends of every finger, joined by a met1 bar that runs out
# to the gate riser at the left.
foreach {row y nf lower upper} $rows {
    set x2 [expr {0.95 + ($nf - 1) * $pitch}]
    rect m1 -2.6 [expr {$y - 0.6}] $x2 [expr {$y + 0.295}]
    rect m1 -2.6 [expr {$y + 10.705}] $x2 [expr {$y + 11.6}]
    via via1 -2.5 [expr {$y - 0.55}] -1.7 [expr {$y + 0.245}]
    via via1 -2.5 [expr {$y + 10.755}] -1.7 [expr {$y + 11.55}]
}
rect m2 -2.6 -0.6 -1.6 26.6
rect m2 -2.6 29.4 -1.6 41.6

# SOURCE AND DRAIN STRAPS
# Two met2 straps over each row, the lower over y+0.65..5.11, the upper over
# y+5.39..10.35 (wide met2 needs 0.28 um), each with a via1 column on its own
# diffusion contacts.
#
# The kit's current limits are for average current (2.8 mA/um on met1 and met2,
# 6.8 mA/um on met3 and met4, 0.29 mA per via1 cut, 0.48 mA per via2 and via3 cut),
# so each segment is held to them with the RMS current of a switch over a burst, 4.7 mA
# at most (A_LO at ff_cold, burst bench of the CI run of 1d38fdb). The peak, 81.5 mA for
# A_HI at ff_cold, lasts about a nanosecond an edge, and the buses would not carry it as
# an average. Each segment's share of its switch current, against its limit:
#   met2 strap, 4.46 um       12.5 mA   18 % (A_HI drain, right end)
#   via1 column, 13 cuts      3.8 mA    4 % (two A_HI fingers)
#   met3 out trunk, 2.5 um    17 mA     about 27 % each, four trunks
#   met3 source bus, 6.9 um   47 mA     100 %
#   met4 out bus, 7.9 um      53 mA     100 %
foreach {row y nf lower upper} $rows {
    set x2 [expr {0.505 + $nf * $pitch}]
    rect m2 0.145 [expr {$y + 0.65}] $x2 [expr {$y + 5.11}]
    rect m2 0.145 [expr {$y + 5.39}] $x2 [expr {$y + 10.35}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {0.325 + $k * $pitch}]
        set strap [expr {$k % 2 == 0 ? "drain" : "source"}]
        if {$strap eq $lower} {
            via via1 [expr {$x - 0.13}] [expr {$y + 0.7}] [expr {$x + 0.13}] [expr {$y + 5.06}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$y + 5.44}] [expr {$x + 0.13}] [expr {$y + 10.3}]
        }
    }
}

# SOURCE BUSES
# Each met3 bus lies on the source strap of an outer row, with via2 all along.
rect m3 0 35.55 38.6 42.5
via via2 0.2 35.6 38.3 40.3
rect m3 0 -2.0 32.3 4.9
via via2 0.2 0.7 32.0 4.85

# TRUNKS
# met3 trunks at a 4 um pitch: s_lo up from its bus to the middle row, out across
# all three drain straps to the met4 bus.
foreach i {0 1 2 3 4 5 6 7} {
    set x1 [expr {1.0 + 4 * $i}]
    set x2 [expr {$x1 + 2.5}]
    if {$i % 2 == 0} {
        rect m3 $x1 4.9 $x2 20.11
        via via2 [expr {$x1 + 0.05}] 15.7 [expr {$x2 - 0.05}] 20.06
    } else {
        rect m3 $x1 5.39 $x2 35.11
        via via2 [expr {$x1 + 0.05}] 5.44 [expr {$x2 - 0.05}] 10.3
        via via2 [expr {$x1 + 0.05}] 20.44 [expr {$x2 - 0.05}] 25.3
        via via2 [expr {$x1 + 0.05}] 30.7 [expr {$x2 - 0.05}] 35.06
        via via3 [expr {$x1 + 0.05}] 15.55 [expr {$x2 - 0.05}] 23.45
    }
}
rect m4 0.5 15.55 33.0 23.45

# BLEEDER
# Its upper end meets the middle row's drain strap, carried on to the right.
rect m2 32.0 20.39 37.85 25.35
via via1 35.2 23.75 37.65 25.25
rect m1 35.5 -3.5 37.5 -2.3

# WELL AND TAPS
# One n-well holds both switches and the bleeder, inside an n+ tap ring on nw,
# with tap lines between the rows to keep every p+ diffusion within 15 um of a
# tap (LU.3). The lower line stops short of the bleeder. Each tap line carries
# met1 with contacts all along, because local interconnect alone would leave its
# middle a few kOhm from the ring. A p+ ring outside the well ties the substrate
# to the vss port.
rect nwell -5.2 -6.7 41.2 43.5
tap_ring mvnsd mvnsc -4.5 -6.0 40.5 42.8
tap_line mvnsd mvnsc -4.5 13.0 33.5 13.0 1
tap_line mvnsd mvnsc -4.5 28.0 40.5 28.0 1
tap_ring mvpsd mvpsc -7.0 -8.5 43.0 45.3

# PORTS
port_label g_hi m2 -2.6 33.0 -1.6 36.0 1
port_label g_lo m2 -2.6 10.0 -1.6 13.0 2
port_label out m4 2.0 17.0 4.0 21.0 3
port_label s_hi m3 10.0 40.5 12.0 42.0 4
port_label s_lo m3 10.0 -1.5 12.0 0.0 5
port_label rb m1 35.5 -3.5 37.5 -2.3 6
port_label nw m1 -4.75 10.0 -4.25 13.0 7
port_label vss m1 -7.25 20.0 -6.75 22.0 8

select top cell
gds write $out_dir/ps_sw_a.gds
quit -noprompt
