# wk_ring_core layout: the kit's device generators, placed and wired by explicit coordinates (um).
# Run by `make layout` (and `make ico-layout`): magic -dnull -noconsole -rcfile <kit magicrc> layout/wk_ring_core.tcl
# Writes build/layout/wk_ring_core.gds.
#
# floor plan, mirror axis x = 0
#   n-tap and vdd rail  y 17.15
#   pfet row, one nwell PT1 | 1a 1c 1d 1b 2b 2d 2c 2a | PT2 | MPD, gate pads at y 12.0
#   tracks, metal3      vbp, ph0, ph90, ph180, ph270, vring from top to bottom, 1 um pitch
#   nfet row            NT1 | 1a 1c 1d 1b 2b 2d 2c 2a | NT2 | MNB, gate pads at y 6.04
#   p-tap and vss rail  y 0
#   bias block          MD as two 32-finger halves, RD below them
# The four phase tracks run the same 10.1 um, each meets two drains and two gates, and each
# has two neighbours a quarter period away (a quiet line at the ends): no phase sits beside
# its complement, whose coupling would count twice. The ring's nodes hold about 10 fF, so
# every um of phase wire is kept short: core devices share the row taps instead of rings,
# at a 1.2 um pitch.

set outdir [expr {[info exists env(WK_LAYOUT_DIR)] ? $env(WK_LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
snap internal
cellname create wk_ring_core
load wk_ring_core

proc u {v} { return [expr {round($v * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# device from the kit's generator, its origin at (x, y)
proc dev {inst type x y args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    box 0 0 0 0
    magic::gencell sky130::$type $inst {*}$p
    set def [instance list celldef $inst]
    select cell $inst
    delete
    getcell $def child 0 0 parent [u $x] [u $y]
    identify $inst
    select clear
}
# metal1 to metal2
proc v1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# metal2 to metal3
proc v2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
# fets by their gate pads: an nfet's top pad ends at y, a pfet's bottom pad starts at y
proc nfet {inst x y w l nf} {
    dev $inst sky130_fd_pr__nfet_01v8 $x [expr {$y + 0.155 - $w / 2.0 - 0.39}] \
        w $w l $l nf $nf topc 1 botc 0 guard 0
}
proc pfet {inst x y w l nf} {
    dev $inst sky130_fd_pr__pfet_01v8 $x [expr {$y - 0.18 + $w / 2.0 + 0.435}] \
        w $w l $l nf $nf topc 0 botc 1 guard 0
}
proc label_on {name layer x y port} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port > 0} { port make $port }
}

# ---- y ----
set y_vss 0.0          ;# p-tap and vss rail
set y_vdd 17.15        ;# n-tap and vdd rail
set y_np 6.04          ;# nfet gate pads end; every nfet strip ends at 5.65
set y_pp 12.0          ;# pfet gate pads start; every pfet strip starts at 12.435
set y_vn 4.9           ;# vn buses, over the far ends of the nfet strips
set y_vp 14.1          ;# vp buses, over the far ends of the pfet strips
set y_nd 5.45          ;# drain vias, at the strips' gap ends
set y_pd 12.6
array set trk {vbp 11.6 ph0 10.6 ph90 9.6 ph180 8.6 ph270 7.6 vring 6.6}

# ---- x ----
set x_inv {4.65 3.45 2.25 1.05}  ;# a c d b, outer to inner; the stages' inner gates 1.2 um apart
set x_tail 7.9
set x_mpd 12.2                   ;# MPD and MNB beyond the right tail
set x_ph 5.05                    ;# phase tracks span +-5.05 um
set x_vring 13.9                 ;# vring riser from the bias block, left side
set x_vssr 13.95                 ;# vss riser from the bias block, right side

# ---- the ring's inverters ----
# stage 1 left (sources toward the axis), stage 2 right, mirrored. name, output, input, p width.
set inv1 {{a ph0 ph90 4} {c ph0 ph180 2} {d ph180 ph0 2} {b ph180 ph270 4}}
set inv2 {{a ph270 ph0 4} {c ph270 ph90 2} {d ph90 ph270 2} {b ph90 ph180 4}}
foreach s {1 2} {
    set sg [expr {$s == 1 ? -1 : 1}]
    foreach xi $x_inv iv [set inv$s] {
        lassign $iv nm ph_out ph_in wp
        set xc [expr {$sg * $xi}]
        set xs [expr {$xc - $sg * 0.22}]
        set xd [expr {$xc + $sg * 0.22}]
        # p 4 / n 2 main inverters (a, b), p 2 / n 1 latch (c, d)
        pfet mp$s$nm $xc $y_pp $wp 0.15 1
        nfet mn$s$nm $xc $y_np [expr {$wp / 2.0}] 0.15 1
        # sources to the tail buses
        v12 $xs $y_vp
        v12 $xs $y_vn
        # drains: one metal2 line across the gap, on the output track
        v1 $xd $y_pd
        v1 $xd $y_nd
        rect metal2 [expr {$xd - 0.14}] [expr {$y_nd - 0.16}] [expr {$xd + 0.14}] [expr {$y_pd + 0.16}]
        v2 $xd $trk($ph_out)
        # gates: one metal1 line 0.67 um from the drain line, whose coupling counts
        # twice in the latch (input and output are complements)
        set xg [expr {$xc - $sg * 0.45}]
        set xa [expr {min($xg, $xc) - 0.145}]
        set xb [expr {max($xg, $xc) + 0.145}]
        rect metal1 $xa [expr {$y_np - 0.23}] $xb $y_np
        rect metal1 $xa $y_pp $xb [expr {$y_pp + 0.23}]
        rect metal1 [expr {$xg - 0.145}] [expr {$y_np - 0.23}] [expr {$xg + 0.145}] [expr {$y_pp + 0.23}]
        v12 $xg $trk($ph_in)
    }
}

# ---- tails ----
foreach s {1 2} {
    set sg [expr {$s == 1 ? -1 : 1}]
    set xt [expr {$sg * $x_tail}]
    # pfet tail 6 x 4 / 0.5: strips S D S D S D S, sources to the vdd rail
    pfet mpt$s $xt $y_pp 4 0.5 6
    for {set k 0} {$k <= 6} {incr k} {
        set xx [expr {$xt - 2.37 + 0.79 * $k}]
        if {$k % 2} {
            v12 $xx $y_vp
        } else {
            rect metal1 [expr {$xx - 0.115}] 16.3 [expr {$xx + 0.115}] $y_vdd
        }
    }
    rect metal1 [expr {$xt - 2.205}] $y_pp [expr {$xt + 2.205}] [expr {$y_pp + 0.23}]
    rect metal1 [expr {$xt - 0.145}] $trk(vbp) [expr {$xt + 0.145}] [expr {$y_pp + 0.1}]
    v12 $xt $trk(vbp)
    # nfet tail 2 x 5 / 0.5: strips S D S, sources to the vss rail, drain to the vn bus
    nfet mnt$s $xt $y_np 5 0.5 2
    foreach xx [list [expr {$xt - 0.79}] [expr {$xt + 0.79}]] {
        rect metal1 [expr {$xx - 0.115}] $y_vss [expr {$xx + 0.115}] 0.8
    }
    v12 $xt $y_vn
    rect metal1 [expr {$xt - 0.625}] [expr {$y_np - 0.23}] [expr {$xt + 0.625}] $y_np
    rect metal1 [expr {$xt - 0.145}] [expr {$y_np - 0.1}] [expr {$xt + 0.145}] $trk(vring)
    v12 $xt $trk(vring)
}

# ---- MPD 3 x 4 / 0.5 diode and MNB 4 / 0.5, beyond the right tail ----
pfet mpd $x_mpd $y_pp 4 0.5 3
foreach k {0 2} {
    set xx [expr {$x_mpd - 1.185 + 0.79 * $k}]
    rect metal1 [expr {$xx - 0.115}] 16.3 [expr {$xx + 0.115}] $y_vdd
}
foreach k {1 3} {
    set xx [expr {$x_mpd - 1.185 + 0.79 * $k}]
    rect metal1 [expr {$xx - 0.115}] [expr {$y_pp + 0.1}] [expr {$xx + 0.115}] [expr {$y_pp + 0.5}]
}
rect metal1 [expr {$x_mpd - 1.02}] $y_pp [expr {$x_mpd + 1.3}] [expr {$y_pp + 0.23}]
rect metal1 [expr {$x_mpd - 0.645}] $trk(vbp) [expr {$x_mpd - 0.355}] [expr {$y_pp + 0.1}]
v12 [expr {$x_mpd - 0.5}] $trk(vbp)
nfet mnb $x_mpd $y_np 4 0.5 1
rect metal1 [expr {$x_mpd - 0.51}] $y_vss [expr {$x_mpd - 0.28}] 1.8
v1 [expr {$x_mpd + 0.395}] $y_nd
rect metal2 [expr {$x_mpd + 0.255}] $y_nd [expr {$x_mpd + 0.535}] $trk(vbp)
v2 [expr {$x_mpd + 0.395}] $trk(vbp)
rect metal1 [expr {$x_mpd - 0.145}] [expr {$y_np - 0.1}] [expr {$x_mpd + 0.145}] $trk(vring)
rect metal1 [expr {$x_mpd - 0.63}] [expr {$trk(vring) - 0.13}] [expr {$x_mpd + 0.145}] [expr {$trk(vring) + 0.13}]
v12 [expr {$x_mpd - 0.5}] $trk(vring)

# ---- bias block: MD 64 x 4 / 0.5 diode with its source resistor RD ----
# MD halves at y -3.5 and -9.43: strips at x -12.64 + 0.79 i, even strips sources, odd drains
foreach {h y0} {a -3.5 b -9.43} {
    dev md$h sky130_fd_pr__nfet_01v8 0 $y0 w 4 l 0.5 nf 32 topc 1 botc 0 viagb 100
    set yg [expr {$y0 + 2.12}]
    rect metal1 -14.05 [expr {$yg - 0.115}] 12.475 [expr {$yg + 0.115}]
    v1 -$x_vring $yg
    set ys [expr {$y0 - 1.5}]
    for {set i 0} {$i <= 32} {incr i} {
        set xx [expr {-12.64 + 0.79 * $i}]
        if {$i % 2} {
            rect metal1 [expr {$xx - 0.115}] [expr {$y0 + 1.8}] [expr {$xx + 0.115}] $yg
        } else {
            v1 $xx $ys
        }
    }
    rect metal2 -12.78 [expr {$ys - 0.13}] 12.78 [expr {$ys + 0.13}]
    rect metal1 12.0 [expr {$y0 - 2.745}] [expr {$x_vssr + 0.15}] [expr {$y0 - 2.515}]
}
rect metal2 [expr {-$x_vring - 0.14}] [expr {-9.43 + 2.12}] [expr {-$x_vring + 0.14}] $trk(vring)
v2 -$x_vring $trk(vring)
# RD 6.6 / 1.65 poly (0.25 squares), top head to vsd, bottom head to vss
dev rd sky130_fd_pr__res_generic_po 0 -16.27 w 6.6 l 1.65 viagb 100
v1 0 -14.4
rect metal2 -0.14 -14.4 0.14 -4.87
rect metal1 -3.28 -19.8 3.28 -19.1
rect metal1 3.0 -19.925 [expr {$x_vssr + 0.15}] -19.695
rect metal1 [expr {$x_vssr - 0.15}] -19.925 [expr {$x_vssr + 0.15}] 0.2

# ---- taps, rails, well ----
# p-tap under the nfet row: the substrate tie and vss rail
rect psubdiff -10.5 -0.25 12.9 0.25
rect locali -10.5 -0.17 12.9 0.17
rect psubdiffcont -10.4 -0.085 12.8 0.085
rect viali -10.4 -0.085 12.8 0.085
rect metal1 -10.5 -0.2 14.1 0.2
# n-tap over the pfet row: the well tie and vdd rail
rect nwell -10.8 11.9 13.9 17.6
rect nsubdiff -10.6 16.9 13.7 17.4
rect locali -10.6 16.98 13.7 17.32
rect nsubdiffcont -10.5 17.065 13.6 17.235
rect viali -10.5 17.065 13.6 17.235
rect metal1 -10.6 16.95 13.7 17.35

# ---- buses and tracks ----
rect metal3 -9.7 [expr {$y_vp - 0.17}] -0.65 [expr {$y_vp + 0.17}]
rect metal3 0.65 [expr {$y_vp - 0.17}] 9.7 [expr {$y_vp + 0.17}]
rect metal3 -8.1 [expr {$y_vn - 0.17}] -0.65 [expr {$y_vn + 0.17}]
rect metal3 0.65 [expr {$y_vn - 0.17}] 8.1 [expr {$y_vn + 0.17}]
foreach t {ph0 ph90 ph180 ph270} {
    rect metal3 -$x_ph [expr {$trk($t) - 0.17}] $x_ph [expr {$trk($t) + 0.17}]
}
rect metal3 -8.2 [expr {$trk(vbp) - 0.17}] 12.8 [expr {$trk(vbp) + 0.17}]
rect metal3 -14.1 [expr {$trk(vring) - 0.17}] 12.5 [expr {$trk(vring) + 0.17}]

# ---- ports, in the schematic's order, and inner net names ----
label_on vring metal3 -14.0 $trk(vring) 1
label_on ph0 metal3 4.95 $trk(ph0) 2
label_on ph90 metal3 4.95 $trk(ph90) 3
label_on ph180 metal3 4.95 $trk(ph180) 4
label_on ph270 metal3 4.95 $trk(ph270) 5
label_on vdd metal1 0 $y_vdd 6
label_on vss metal1 0 $y_vss 7
label_on vbp metal3 -8.1 $trk(vbp) 0
label_on vsd metal2 0 -10.0 0
label_on vp1 metal3 -3.0 $y_vp 0
label_on vp2 metal3 3.0 $y_vp 0
label_on vn1 metal3 -3.0 $y_vn 0
label_on vn2 metal3 3.0 $y_vn 0

select top cell
gds write $outdir/wk_ring_core.gds
if {[info exists env(WK_LAYOUT_DRC)]} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    puts "DRC_COUNT [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts "DRC_ERR $why [lmap v $b {expr {$v / 200.0}}]" }
    }
}
quit -noprompt
