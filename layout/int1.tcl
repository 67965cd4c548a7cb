# int1.tcl: draws the first integrator int1 (xschem/int1.sch) from the kit's devices, for Magic.
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/int1.tcl
# writes build/layout/int1.gds (and the .mag cells it is built from). Coordinates in um; the kit's
# generators draw every device; this script places them and wires int1 by hand, net by net.
#   centre:  the capacitor array (cap_mim_m3_1, 4.85 x 4.85 um units): Ci of both sides in the middle row,
#            the sampling/DAC units of paths A and B interleaved ABBA above (P side) and below (N side),
#            a ring of dummies around;
#   above and below: a channel that sorts the units' bottom plates, then a bank of DAC switches (sw_p,
#            sw_n) and input switches per path, each path's input switches in one isolated p-well with
#            the rest of its bootstrapped switch (sw_boot) and its DAC rail switches at the bank's end;
#   right:   the transfer switches beside the top-plate straps; then the OTA in two mirrored halves
#            about its input pair (with the reset switches), the CMFB's two halves mirrored under it;
#   left:    the enables and the DAC drivers (kit standard cells).
# Checked with `signoff run signoff/int1.toml --only drc,lvs,pex`.

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set BUILD $ROOT/build/layout
file mkdir $BUILD
cd $BUILD
units internal
drc off
# ---------------------------------------------------------------------------------------------
# helpers: paint in um, via stacks, the kit's generators, pins of the device cells
proc um {v} { return [expr {round($v * 200.0)}] }
proc r {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} { r $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.3}} { r $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# via stacks centred at x y: mcon li-m1, v1 m1-m2, v2 m2-m3, v3 m3-m4
array set VIA {mcon {mcon 0.17 locali 0.17 metal1 0.33} v1 {via1 0.26 metal1 {0.37 0.43} metal2 {0.37 0.43}}
               v2 {via2 0.28 metal2 0.46 metal3 0.46} v3 {via3 0.32 metal3 0.5 metal4 0.5} v4 {via4 1.18 metal4 1.18 metal5 1.6}}
proc via {kind x y} {
  global VIA
  foreach {c s l1 s1 l2 s2} $VIA($kind) break
  foreach {l d} [list $l1 $s1 $l2 $s2] {
    set dx [lindex $d 0]; set dy [lindex $d end]
    r $l [expr {$x-$dx/2}] [expr {$y-$dy/2}] [expr {$x+$dx/2}] [expr {$y+$dy/2}] }
  r $c [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}]
}
proc vias {kinds x y} { foreach k $kinds { via $k $x $y } }
# a device from the kit's generator, in a cell of its own (the generator wants internal units and a box)
proc dev {name type args} {
  set u [units]; units internal
  cellname create $name
  pushstack $name
  box values 0 0 0 0
  set p [dict merge [sky130::${type}_defaults] $args]
  set p [sky130::${type}_check $p]
  sky130::${type}_draw $p
  property library sky130
  property gencell $type
  property parameters $p
  popstack
  units {*}$u
}
# one layer's shapes in a saved cell, as bounding boxes of touching rectangles (um)
proc shapes {file lay} {
  set fh [open $file]; set layer ""; set rs {}
  while {[gets $fh l] >= 0} {
    if {[regexp {^<< (\S+) >>} $l -> layer]} continue
    if {$layer eq $lay && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $l -> a b c d]} { lappend rs [list $a $b $c $d] }
  }
  close $fh
  set n [llength $rs]; for {set i 0} {$i < $n} {incr i} { set p($i) $i }
  proc ::fnd {i} { upvar p p; while {$p($i) != $i} { set i $p($i) }; return $i }
  for {set i 0} {$i < $n} {incr i} {
    foreach {a b c d} [lindex $rs $i] break
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
      foreach {e f g h} [lindex $rs $j] break
      if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} { set p([fnd $j]) [fnd $i] }
    }
  }
  set out {}
  for {set i 0} {$i < $n} {incr i} {
    set k [fnd $i]; foreach {a b c d} [lindex $rs $i] break
    if {[info exists bb($k)]} { foreach {e f g h} $bb($k) break
      set bb($k) [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
    } else { set bb($k) [list $a $b $c $d] }
  }
  foreach k [array names bb] { lappend out [lmap v $bb($k) {expr {$v/200.0}}] }
  return $out
}
proc bbox_of {file layer} {
  set fh [open $file]; set cur ""; set bb {}
  while {[gets $fh l] >= 0} {
    if {[regexp {^<< (\S+) >>} $l -> cur]} continue
    if {$cur eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $l -> a b c d]} {
      if {$bb eq {}} { set bb [list $a $b $c $d] } else {
        lassign $bb e f g h; set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]] }
    }
  }
  close $fh
  return [lmap v $bb {expr {$v/200.0}}]
}
# A MOS with its terminals brought out: returns dict with pins a b g (the two diffusion nets, gate)
# and k (the tap ring's contact, m1), all in the cell's um; a/b on metal2, g and k on metal1.
proc mos {name type W L nf {tap 0}} {
  global BUILD PIN
  set w [expr {$W / double($nf)}]
  if {$w < 1.2 && $nf > 1} { error "mos $name: narrow fingers come one at a time" }
  if {$w < 1.2} { dev ${name}_d $type w $w l $L nf $nf botc 0 } else { dev ${name}_d $type w $w l $L nf $nf }
  pushstack ${name}_d; save ${name}_d; popstack
  set sh [shapes ${name}_d.mag metal1]
  set li [bbox_of ${name}_d.mag locali]
  lassign $li lx0 ly0 lx1 ly1
  cellname create $name
  load $name
  box values 0 0 0 0
  getcell ${name}_d child 0 0 parent 0 0
  set strips {}; set top {}; set bot {}
  foreach s $sh { lassign $s x0 y0 x1 y1
    if {$y0 < 0 && $y1 > 0} { lappend strips $s } elseif {$y0 > 0} { lappend top $s } else { lappend bot $s } }
  set strips [lsort -real -index 0 $strips]
  # gate: a metal1 bar over each row of poly contacts, joined by a spine over the tap ring's left side
  set xl [expr {$lx0 + 0.13}]
  set ys {}
  foreach row [list $top $bot] {
    if {$row eq {}} continue
    set y [expr {([lindex $row 0 1] + [lindex $row 0 3]) / 2}]
    set x1 [tcl::mathfunc::max {*}[lmap s $row {lindex $s 2}]]
    hw metal1 $y [expr {$xl - 0.13}] $x1 [expr {[lindex $row 0 3] - [lindex $row 0 1]}]
    lappend ys $y
  }
  if {[llength $ys] > 1} { vw metal1 $xl [lindex $ys 1] [lindex $ys 0] 0.26 }
  set g [list $xl [lindex $ys 0]]
  set xr [expr {$lx1 - 0.15}]
  if {$w >= 1.2} {
    # diffusion: two metal2 bars across the fingers, vias on alternate strips
    set ya [expr {$w / 4}]; set yb [expr {-$w / 4}]
    set i 0
    foreach s $strips { lassign $s x0 y0 x1 y1; set xc [expr {($x0+$x1)/2}]
      if {$i % 2 == 0} { via v1 $xc $ya } else { via v1 $xc $yb }; incr i }
    set xs0 [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2}]
    hw metal2 $ya $xs0 [expr {$xr + 0.3}] 0.44
    hw metal2 $yb [expr {([lindex $strips 1 0] + [lindex $strips 1 2]) / 2}] [expr {$xr + 0.3}] 0.44
    set a [list [expr {$xr + 0.3}] $ya]; set b [list [expr {$xr + 0.3}] $yb]
  } else {
    # one narrow finger: both strips run down past the tap ring, vias staggered
    lassign [lindex $strips 0] ax0 ay0 ax1 ay1; lassign [lindex $strips 1] bx0 by0 bx1 by1
    set xa [expr {($ax0+$ax1)/2}]; set xb [expr {($bx0+$bx1)/2}]
    set y1 [expr {$ly0 - 0.5}]; set y2 [expr {$y1 - 0.6}]
    r metal1 $ax0 [expr {$y1 - 0.2}] $ax1 $ay0
    r metal1 $bx0 [expr {$y2 - 0.2}] $bx1 $by0
    via v1 $xa $y1; via v1 $xb $y2
    set a [list $xa $y1]; set b [list $xb $y2]
  }
  # tap ring contact on its right side
  set k [list $xr 0]
  if {$tap} { via mcon $xr 0 }
  set PIN($name) [dict create a $a b $b g $g k $k]
  return $PIN($name)
}
proc inst {cell x y {o 0}} { box values [um $x] [um $y] [um $x] [um $y]; getcell $cell $o child 0 0 parent [um $x] [um $y] }
proc pin {cell p x y {o 0}} {
  global PIN; lassign [dict get $PIN($cell) $p] px py
  switch $o { 0 {list [expr {$x+$px}] [expr {$y+$py}]} h {list [expr {$x-$px}] [expr {$y+$py}]}
              v {list [expr {$x+$px}] [expr {$y-$py}]} 180 {list [expr {$x-$px}] [expr {$y-$py}]} }
}
# a MIM capacitor; pins t (top plate) and b (bottom plate's strip), both on metal4
proc cap {name w} {
  global PIN
  dev $name sky130_fd_pr__cap_mim_m3_1 w $w l $w
  pushstack $name; save $name; popstack
  set sh [lsort -real -index 0 [shapes $name.mag metal4]]
  set t [lindex $sh 0]; set b [lindex $sh end]
  set PIN($name) [dict create t [list [expr {([lindex $t 0]+[lindex $t 2])/2}] [expr {([lindex $t 1]+[lindex $t 3])/2}]] \
                              b [list [expr {([lindex $b 0]+[lindex $b 2])/2}] 0.0] plate [bbox_of $name.mag metal3]]
  return $PIN($name)
}
# L-shaped hops between two points on one layer (horizontal first)
proc hv {layer x1 y1 x2 y2 {w 0.3}} { hw $layer $y1 $x1 $x2 $w; vw $layer $x2 $y1 $y2 $w }
proc vh {layer x1 y1 x2 y2 {w 0.3}} { vw $layer $x1 $y1 $y2 $w; hw $layer $y2 $x1 $x2 $w }
# a port label on metal, in the top cell
proc pinlabel {name layer x y} {
  box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}

# ---------------------------------------------------------------------------------------------
# device cells (sizes as in the schematic; the wrapper brings each device's terminals out)
mos msn sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 0     ;# sw_n
mos msp sky130_fd_pr__pfet_01v8 4 0.15 1 1         ;# sw_p
mos mxi sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 1     ;# input switch (XMI*, sw_boot XMS)
mos m4b sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 1     ;# sw_boot XM4
mos m5b sky130_fd_pr__nfet_01v8 3 0.15 1 1         ;#         XM5
mos m1b sky130_fd_pr__pfet_01v8 1 0.15 1 1         ;#         XM1
mos m3b sky130_fd_pr__pfet_01v8 2 0.15 1 1         ;#         XM3
mos m7b sky130_fd_pr__pfet_01v8 0.5 0.15 1 1       ;#         XM7
mos m2b sky130_fd_pr__nfet_01v8 4 0.15 1 1         ;#         XM2, XM2B
mos m6b sky130_fd_pr__nfet_01v8 1.5 0.15 1 0       ;#         XM6
mos m8b sky130_fd_pr__nfet_01v8 0.42 0.15 1 0      ;#         XM8
mos m11b sky130_fd_pr__nfet_01v8 1.5 0.15 1 1      ;#         XM11 (W well)
mos m10b sky130_fd_pr__nfet_01v8 0.42 0.15 1 0     ;#         XM10
mos m12b sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 0    ;#         XM12
mos mrh sky130_fd_pr__pfet_01v8 28 0.15 4 1        ;# DAC rail switch to VREFP
mos mrl sky130_fd_pr__nfet_01v8_lvt 7 0.15 2 0     ;# DAC rail switch to VREFN
mos mt sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 0      ;# transfer switches XMT*, reset XMROO
mos mr2 sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 0     ;# reset XMRSN, XMRSP
mos o0 sky130_fd_pr__pfet_01v8_lvt 80 2 10 1       ;# ota_fc XM0 (tail)
mos o1 sky130_fd_pr__pfet_01v8_lvt 60 0.5 6 1      ;#        XM1, XM2 (input pair)
mos o3 sky130_fd_pr__nfet_01v8 60 2 10 0           ;#        XM3..XM6 (sinks)
mos o3k sky130_fd_pr__nfet_01v8 60 2 10 1          ;#        the same, with its tap wired to VSS
mos o7 sky130_fd_pr__nfet_01v8 40 0.7 8 0          ;#        XM7, XM8 (n cascodes)
mos o9 sky130_fd_pr__pfet_01v8_lvt 40 0.5 8 1      ;#        XM9, XM10 (p cascodes)
mos o11 sky130_fd_pr__pfet_01v8_lvt 40 2 5 1       ;#        XM11, XM12 (p sources)
mos ms sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 1 0   ;# cmfb_sc switches
cap cu 4.85                                        ;# Cu, and Ci's units
cap cs5 5.0                                        ;# cmfb_sc XCS1, XCS2
cap cr36 3.6                                       ;#         XCR*
cap cbst 10                                        ;# sw_boot XCBST
cap cn 2.5                                         ;#         XCN
cap cd 4.5                                         ;#         XCD

# ---------------------------------------------------------------------------------------------
# half of a switch bank: the seven DAC slots of one path and side (unit k at x = k*PX, its bottom plate
# arriving on m3 at x+2.8 from below), that path's input switches in an isolated p-well, the rest of
# its sw_boot to the left (x < -4.4) and its two DAC rail switches below. Drawn once; int1 places it
# four times (mirrored for path B, upside down for the N side). Horizontal wires m2, vertical m3.
set PX 8.8
set yP 4.0          ;# DAC switch row
set yX 16.0         ;# input switch row (isolated p-well)
set TRK {rl 0 rh 1 g0 2 g1 3 g2 4 g3 5 g4 6 g5 7 g6 8 en 9 enb 10 ta 11 tan 12}
proc trk {n} { global TRK; expr {-0.8 - 0.8*[dict get $TRK $n]} }
set Y(vss) 0.8; set Y(vdd) 7.6; set Y(enbd) 9.0; set Y(np) 10.0; set Y(w) 13.0; set Y(ct) 13.0
set Y(g) [expr {$yX+2.7}]; set Y(in) [expr {$yX+3.5}]; set Y(vrefp) -22.5; set Y(vrefn) -23.3; set Y(bot) -24.5
set XE -44.0        ;# the half's outer edge, where its wires meet int1's
set XM [expr {6*$PX + 4.4}]   ;# the middle, where the two halves meet

proc slot {x0 k} {
  global yP yX Y
  set xn [expr {$x0 - 2.8}]; set xp [expr {$x0 + 0.2}]; set xb [expr {$x0 + 2.8}]
  inst msn $xn $yP; inst msp $xp $yP
  lassign [pin msn a $xn $yP] nax nay; lassign [pin msn b $xn $yP] nbx nby; lassign [pin msn g $xn $yP] ngx ngy
  lassign [pin msp a $xp $yP] pax pay; lassign [pin msp b $xp $yP] pbx pby; lassign [pin msp g $xp $yP] pgx pgy
  lassign [pin msp k $xp $yP] pkx pky
  # the bottom plate, m3 at xb from the half's lower edge to the input switch
  vw metal3 $xb $Y(bot) [expr {$yX - 0.5}] 0.4
  hw metal2 $nay $nax $xb 0.3; via v2 $xb $nay
  hw metal2 $pay $pax $xb 0.44; via v2 $xb $pay
  # RL from sw_n, RH from sw_p, the gate of both to its unit's track
  via v2 $nbx $nby; vw metal3 $nbx [trk rl] $nby 0.3; via v2 $nbx [trk rl]
  via v2 $pbx $pby; vw metal3 $pbx [trk rh] $pby 0.3; via v2 $pbx [trk rh]
  vw metal1 $ngx $ngy $pgy 0.26; hw metal1 $pgy $ngx $pgx 0.26
  set xg [expr {$x0 - 4.1}]
  hw metal1 $ngy $xg $ngx 0.26; vias {v1 v2} $xg $ngy; vw metal3 $xg [trk g$k] $ngy 0.3; via v2 $xg [trk g$k]
  # sw_p's n-well to VDD
  vw metal1 $pkx $pky $Y(vdd) 0.26; via v1 $pkx $Y(vdd)
}
# an input switch (nfet_01v8_lvt 2/0.15) in the well: drain IN, gate G, source the unit's bottom plate, body W
proc xmi {x0} {
  global yX Y
  set xi [expr {$x0 - 1.5}]; set xb [expr {$x0 + 2.8}]
  inst mxi $xi $yX
  lassign [pin mxi a $xi $yX] ax ay; lassign [pin mxi b $xi $yX] bx by; lassign [pin mxi g $xi $yX] gx gy; lassign [pin mxi k $xi $yX] kx ky
  hw metal2 $by $bx $xb 0.44; via v2 $xb $by
  set xa [expr {$x0 + 1.6}]
  hw metal2 $ay $ax $xa 0.44; via v2 $xa $ay; vw metal3 $xa $ay $Y(in) 0.3; via v2 $xa $Y(in)
  vw metal1 $gx $gy $Y(g) 0.26; via v1 $gx $Y(g)
  vw metal1 $kx $Y(w) $ky 0.26; via v1 $kx $Y(w)
}

cellname create half; load half
# the isolated p-well: deep n-well, n-well ring (VDD) with the W well and, apart, sw_boot's NX well
set DNX0 -24.0; set DNX1 53.7
r dnwell $DNX0 [expr {$yX-4.0}] $DNX1 [expr {$yX+4.0}]
r nwell [expr {$DNX0-0.5}] [expr {$yX-4.5}] [expr {$DNX1+0.5}] [expr {$yX+4.5}]
r pwell -13.0 [expr {$yX-2.9}] [expr {$DNX1-1.1}] [expr {$yX+2.9}]
r pwell -22.9 [expr {$yX-2.9}] -15.5 [expr {$yX+2.9}]
set yt [expr {$yX-3.7}]
r nsubdiff [expr {$DNX0+0.1}] [expr {$yt-0.185}] [expr {$DNX1-0.1}] [expr {$yt+0.185}]
r locali [expr {$DNX0+0.1}] [expr {$yt-0.085}] [expr {$DNX1-0.1}] [expr {$yt+0.085}]
r nsubdiffcont [expr {$DNX0+0.3}] [expr {$yt-0.085}] [expr {$DNX1-0.3}] [expr {$yt+0.085}]
for {set x [expr {$DNX0+1.0}]} {$x < $DNX1-0.8} {set x [expr {$x+2.0}]} { via mcon $x $yt }
hw metal1 $yt [expr {$DNX0+0.6}] [expr {$DNX1-0.6}] 0.33
foreach x {4.4 22.0 39.6} { via v1 $x $yt; vw metal2 $x $Y(vdd) $yt 0.3 }
# the seven DAC slots and six input switches; unit 0's input switch is sw_boot's XMS, drawn alike
for {set k 0} {$k < 7} {incr k} { slot [expr {$k*$PX}] $k; xmi [expr {$k*$PX}] }

# --- sw_boot, the rest (xschem/sw_boot.sch): XM4 and XM11 in the W well, XM5 in NX's well
set xi -9.0
inst m4b $xi $yX
lassign [pin m4b a $xi $yX] ax ay; lassign [pin m4b b $xi $yX] bx by; lassign [pin m4b g $xi $yX] gx gy; lassign [pin m4b k $xi $yX] kx ky
hw metal2 $ay $ax -10.6 0.3; via v2 -10.6 $ay; vw metal3 -10.6 $ay $Y(in) 0.3; via v2 -10.6 $Y(in)
vw metal2 $bx $Y(w) $by 0.3
vw metal1 $gx $gy $Y(g) 0.26; via v1 $gx $Y(g)
vw metal1 $kx $Y(w) $ky 0.26; via v1 $kx $Y(w)
# XM11 (drain G, gate NP, source and body W) between XM4 and the first input switch; NP comes along
# its m2 rail from XM8 and up on m3
set xi -4.6
inst m11b $xi $yX
lassign [pin m11b a $xi $yX] ax ay; lassign [pin m11b b $xi $yX] bx by; lassign [pin m11b g $xi $yX] gx gy; lassign [pin m11b k $xi $yX] kx ky
set xa [expr {$ax - 0.2}]; via v2 $xa $ay; vw metal3 $xa $ay $Y(g) 0.3; via v2 $xa $Y(g)
set xb [expr {$ax + 0.6}]; hw metal2 $by $bx [expr {$xb + 0.23}] 0.44; via v2 $xb $by; vw metal3 $xb $Y(w) $by 0.3; via v2 $xb $Y(w)
set xg -6.5
hw metal1 $gy $xg $gx 0.26; vias {v1 v2} $xg $gy; vw metal3 $xg $Y(np) $gy 0.3; via v2 $xg $Y(np)
hw metal2 $Y(np) -14.0 $xg 0.3
vw metal1 $kx $Y(w) $ky 0.26; via v1 $kx $Y(w)
set xi -19.2
inst m5b $xi $yX
lassign [pin m5b a $xi $yX] ax ay; lassign [pin m5b b $xi $yX] bx by; lassign [pin m5b g $xi $yX] gx gy; lassign [pin m5b k $xi $yX] kx ky
hw metal2 $ay $ax -17.27 0.44; via v2 -17.5 $ay; vw metal3 -17.5 $ay $Y(g) 0.3; via v2 -17.5 $Y(g)
hw metal2 $by $bx -16.67 0.44; via v2 -16.9 $by
vw metal1 $kx $by $ky 0.26; hw metal1 $by $kx -18.3 0.26; via v1 -18.3 $by
vias {v1 v2} $gx $yX; vw metal3 $gx $Y(vdd) $yX 0.3; via v2 $gx $Y(vdd)
# CT's n-well: XM1, XM3, XM7
r nwell -39.5 13.6 -29.6 18.4
set xi -31.0
inst m1b $xi $yX
lassign [pin m1b a $xi $yX] ax ay; lassign [pin m1b b $xi $yX] bx by; lassign [pin m1b g $xi $yX] gx gy; lassign [pin m1b k $xi $yX] kx ky
vw metal2 [expr {$ax-0.1}] $Y(ct) $ay 0.2
via v2 $bx $by; vw metal3 $bx $Y(vdd) $by 0.3; via v2 $bx $Y(vdd)
vw metal1 $kx $Y(ct) $ky 0.26; via v1 $kx $Y(ct)
vw metal1 $gx $gy $Y(g) 0.26; via v1 $gx $Y(g)
set xi -34.5
inst m3b $xi $yX
lassign [pin m3b a $xi $yX] ax ay; lassign [pin m3b b $xi $yX] bx by; lassign [pin m3b g $xi $yX] gx gy; lassign [pin m3b k $xi $yX] kx ky
hw metal2 $ay $ax -32.87 0.44; via v2 -33.1 $ay; vw metal3 -33.1 $ay $Y(g) 0.3; via v2 -33.1 $Y(g)
hw metal2 $by $bx -32.87 0.44; via v2 -33.1 $by; vw metal3 -33.1 $Y(ct) $by 0.3; via v2 -33.1 $Y(ct)
vw metal1 $kx $Y(ct) $ky 0.26; via v1 $kx $Y(ct)
hw metal1 $gy -36.3 $gx 0.26; vias {v1 v2} -36.3 $gy; vw metal3 -36.3 $Y(np) $gy 0.3; via v2 -36.3 $Y(np)
set xi -38.0
inst m7b $xi $yX
lassign [pin m7b a $xi $yX] ax ay; lassign [pin m7b b $xi $yX] bx by; lassign [pin m7b g $xi $yX] gx gy; lassign [pin m7b k $xi $yX] kx ky
via v2 $ax $ay; vw metal3 $ax $Y(np) $ay 0.3; via v2 $ax $Y(np)
vw metal2 $bx $Y(ct) $by 0.2
vw metal1 $kx $Y(ct) $ky 0.26; via v1 $kx $Y(ct)
vw metal1 $gx $gy $Y(g) 0.26; via v1 $gx $Y(g)
# the row beside the DAC slots: XM2, XM2B, XM8, XM6, XM10, XM12 (all in the substrate)
proc gate_down {cell xi y net} {   ;# gate to a track below, on m3 left of the device
  lassign [pin $cell g $xi $y] gx gy; set x [expr {$gx - 0.5}]
  hw metal1 $gy $x $gx 0.26; vias {v1 v2} $x $gy; vw metal3 $x [trk $net] $gy 0.3; via v2 $x [trk $net]
}
foreach {xi net} {-7.0 enb -10.5 enbd} {
  inst m2b $xi $yP
  lassign [pin m2b a $xi $yP] ax ay; lassign [pin m2b b $xi $yP] bx by; lassign [pin m2b g $xi $yP] gx gy; lassign [pin m2b k $xi $yP] kx ky
  set xv [expr {$xi + 1.2}]
  hw metal2 $ay $ax [expr {$xv+0.23}] 0.44; via v2 $xv $ay; vw metal3 $xv $ay $Y(w) 0.3; via v2 $xv $Y(w)
  hw metal2 $by $bx [expr {$xv+0.23}] 0.44; via v2 $xv $by; vw metal3 $xv $Y(vss) $by 0.3; via v2 $xv $Y(vss)
  if {$net eq "enb"} { gate_down m2b $xi $yP enb; vw metal1 $kx $Y(vss) $ky 0.26; via v1 $kx $Y(vss) } else {
    set x [expr {$gx - 0.5}]; hw metal1 $gy $x $gx 0.26; vias {v1 v2} $x $gy; vw metal3 $x $gy $Y(enbd) 0.3; via v2 $x $Y(enbd) }
}
set xi -14.0
inst m8b $xi $yP
lassign [pin m8b a $xi $yP] ax ay; lassign [pin m8b b $xi $yP] bx by
via v2 $ax $ay; vw metal3 $ax $ay $Y(np) 0.3; via v2 $ax $Y(np)
hw metal2 $by $bx -13.1 0.3; via v2 -13.1 $by; vw metal3 -13.1 $by $Y(w) 0.3; via v2 -13.1 $Y(w)
gate_down m8b $xi $yP en
set xi -19.2
inst m6b $xi $yP
lassign [pin m6b a $xi $yP] ax ay; lassign [pin m6b b $xi $yP] bx by
hw metal2 $ay $ax -16.67 0.44; via v2 -16.9 $ay; vw metal3 -16.9 $ay [expr {$yX-0.75}] 0.3
hw metal2 $by $bx -17.47 0.44; via v2 -17.7 $by; vw metal3 -17.7 $Y(vss) $by 0.3; via v2 -17.7 $Y(vss)
gate_down m6b $xi $yP enb
set xi -22.7
inst m10b $xi $yP
lassign [pin m10b a $xi $yP] ax ay; lassign [pin m10b b $xi $yP] bx by
via v2 $ax $ay; vw metal3 $ax $ay $Y(enbd) 0.3; via v2 $ax $Y(enbd)
vw metal2 $bx $Y(vss) $by 0.2
# XM10's gate on NX: up on m3 to an m2 hop at y=6.0 over XM6 to NX's m3 riser (x=-16.9)
lassign [pin m10b g $xi $yP] gx gy; set x [expr {$gx - 0.5}]
hw metal1 $gy $x $gx 0.26; vias {v1 v2} $x $gy; vw metal3 $x $gy 6.0 0.3; via v2 $x 6.0
hw metal2 6.0 $x -16.9 0.3; via v2 -16.9 6.0
set xi -26.5
inst m12b $xi $yP
lassign [pin m12b a $xi $yP] ax ay; lassign [pin m12b b $xi $yP] bx by
via v2 $ax $ay; vw metal3 $ax $ay $Y(enbd) 0.3; via v2 $ax $Y(enbd)
set xv [expr {$bx + 0.9}]
hw metal2 $by $bx [expr {$xv + 0.15}] 0.3; via v2 $xv $by; vw metal3 $xv $by $Y(vdd) 0.3; via v2 $xv $Y(vdd)
gate_down m12b $xi $yP enb
# sw_boot's capacitors above the well: XCBST (CT over W), XCN (NP over CT), XCD (ENBD over VSS)
proc capdrop {cell cx cy p x y {viaat 1}} {   ;# a plate down (or up) on m4 to a rail at y, at x
  lassign [pin $cell $p $cx $cy] px py
  hw metal4 $py $px $x 0.6; vw metal4 $x $y $py 0.6
  if {$viaat} { vias {v2 v3} $x $y }
}
inst cbst -12.0 30.0
lassign [pin cbst t -12.0 30.0] tx ty
vw metal4 $tx $ty 37.5 0.8; hw metal4 37.5 -41.6 $tx 0.8; vw metal4 -41.6 $Y(ct) 37.5 0.8; vias {v2 v3} -41.6 $Y(ct)
capdrop cbst -12.0 30.0 b -5.8 $Y(w)
inst cd -24.5 27.0
capdrop cd -24.5 27.0 t -25.2 $Y(enbd)
capdrop cd -24.5 27.0 b [lindex [pin cd b -24.5 27.0] 0] $Y(vss)
inst cn -34.0 26.0
capdrop cn -34.0 26.0 t -34.7 $Y(np)
capdrop cn -34.0 26.0 b [lindex [pin cn b -34.0 26.0] 0] $Y(ct)
# --- the DAC rail switches below the tracks
set xi -12.0; set yr -17.0
inst mrh $xi $yr
lassign [pin mrh a $xi $yr] ax ay; lassign [pin mrh b $xi $yr] bx by; lassign [pin mrh k $xi $yr] kx ky
set xv [expr {$ax + 0.4}]
hw metal2 $ay $ax [expr {$xv+0.23}] 0.44; via v2 $xv $ay; vw metal3 $xv $ay [trk rh] 0.3; via v2 $xv [trk rh]
hw metal2 $by $bx [expr {$xv+0.23}] 0.44; via v2 $xv $by; vw metal3 $xv $Y(vrefp) $by 0.3; via v2 $xv $Y(vrefp)
lassign [pin mrh g $xi $yr] gx gy; set x [expr {$gx - 0.5}]
hw metal1 $gy $x $gx 0.26; vias {v1 v2} $x $gy; vw metal3 $x $gy [trk tan] 0.3; via v2 $x [trk tan]
vias {v1 v2} $kx $ky; vw metal3 $kx $ky $Y(vdd) 0.3; via v2 $kx $Y(vdd)
set xi -24.0; set yr -16.0
inst mrl $xi $yr
lassign [pin mrl a $xi $yr] ax ay; lassign [pin mrl b $xi $yr] bx by
set xv [expr {$ax + 0.4}]
hw metal2 $ay $ax [expr {$xv+0.23}] 0.44; via v2 $xv $ay; vw metal3 $xv $ay [trk rl] 0.3; via v2 $xv [trk rl]
hw metal2 $by $bx [expr {$xv+0.23}] 0.44; via v2 $xv $by; vw metal3 $xv $Y(vrefn) $by 0.3; via v2 $xv $Y(vrefn)
lassign [pin mrl g $xi $yr] gx gy; set x [expr {$gx - 0.5}]
hw metal1 $gy $x $gx 0.26; vias {v1 v2} $x $gy; vw metal3 $x $gy [trk ta] 0.3; via v2 $x [trk ta]
# --- tracks and rails (m2)
hw metal2 [trk rl] -24.5 [expr {6*$PX + 3.0}]; hw metal2 [trk rh] -12.0 [expr {6*$PX + 3.0}]
for {set k 0} {$k < 7} {incr k} { hw metal2 [trk g$k] $XE $XM }
foreach t {en enb ta tan} { hw metal2 [trk $t] $XE -5.0 }
hw metal2 $Y(vdd) $XE $XM 0.44
hw metal2 $Y(vss) $XE -5.4 0.44
hw metal2 $Y(enbd) -27.2 -11.6 0.3
hw metal2 $Y(np) -38.6 -13.9 0.3
hw metal2 $Y(ct) -41.9 -29.6 0.3
hw metal2 $Y(w) -26.2 [expr {$DNX1 - 0.6}] 0.3
hw metal2 $Y(g) -39.1 [expr {$DNX1 - 0.6}] 0.3
hw metal2 $Y(in) $XE $XM 0.3
hw metal2 $Y(vrefp) $XE $XM 0.44; hw metal2 $Y(vrefn) $XE $XM 0.44
save half

# ---------------------------------------------------------------------------------------------
# int1
cellname create int1; load int1
# --- the capacitor array: 16 x 5 places at PX x PY, unit (c, r) centred at (c*PX, r*PY). Rows bottom-up:
# dummies; an/bn; Ci (CIP: top SUMN, bottom OUTP; CIN: top SUMP, bottom OUTN); ap/bp; dummies. ABBA
# along each row over the 14 inner columns, so each path's centroid falls on the array's centre line.
# A dummy is a unit with both plates joined on m4, and every dummy is tied to VSS (LVS drops them).
cellname create cdum; load cdum; inst cu 0 0; r metal4 1.4 -1.0 2.95 1.0
load int1
set PY 8.45; set NC 16; set NR 5; set H 2.625; set GAP [expr {$PY - 2*$H}]
proc cxy {c rr} { global PX PY; list [expr {$c*$PX}] [expr {$rr*$PY}] }
set abba {A B B A A B B A A B B A A B}
set rowsg {{} {an bn} {cip cin} {ap bp} {}}
foreach g {ap bp an bn cip cin} { set NU($g) 0 }
for {set rr 0} {$rr < $NR} {incr rr} {
  for {set c 0} {$c < $NC} {incr c} {
    lassign [cxy $c $rr] x y
    set pair [lindex $rowsg $rr]
    if {$pair eq {} || $c == 0 || $c == $NC-1} { inst cdum $x $y; continue }
    set ab [lindex $abba [expr {$c-1}]]
    if {$rr == 1} { set ab [expr {$ab eq "A" ? "B" : "A"}] }
    set g [lindex $pair [expr {$ab eq "A" ? 0 : 1}]]
    inst cu $x $y
    set UNIT($g,$NU($g)) [list $c $rr]; incr NU($g)
  }
}
# plates: each gap between rows holds two m4 straps (U under the row above, L over the row below) and
# between them one m3 strap for Ci's bottom plates (1.6 um from every MIM: capm.11 asks 1.34)
proc gy {rr which} {
  global PY H GAP
  set g0 [expr {$rr*$PY + $H}]
  switch $which { L {expr {$g0 + 0.75}} U {expr {$g0 + $GAP - 0.75}} M {expr {$g0 + $GAP/2}} }
}
set AXL [expr {-3.355 - 1.0}]; set AXR [expr {($NC-1)*$PX + 3.355 + 1.0}]
array set STRAP {ap {metal4 3 L} bp {metal4 2 U} cip {metal4 2 L} cin {metal4 1 U} an {metal4 1 L} bn {metal4 0 U}
                 outp {metal3 2 M} outn {metal3 1 M}}
foreach k [array names STRAP] { lassign $STRAP($k) l rr w; hw $l [gy $rr $w] $AXL $AXR [expr {$l eq "metal3" ? 0.4 : 0.6}] }
set TOPY [expr {($NR-1)*$PY + $H + 1.0}]; set BOTY [expr {-$H - 1.0}]
foreach g {ap bp an bn cip cin} {
  for {set k 0} {$k < 7} {incr k} {
    lassign $UNIT($g,$k) c rr; lassign [cxy $c $rr] x y
    lassign $STRAP($g) l sr sw; set ys [gy $sr $sw]
    if {$ys > $y} { vw metal4 [expr {$x-0.7}] [expr {$y+2.0}] [expr {$ys+0.3}] 1.0 } else { vw metal4 [expr {$x-0.7}] [expr {$ys-0.3}] [expr {$y-2.0}] 1.0 }
    set xg [expr {$x + 3.975}]
    switch $g {
      ap - bp { hw metal3 [expr {$y+1.8}] [expr {$x+3.0}] [expr {$xg+0.2}] 0.5; vw metal3 $xg [expr {$y+1.55}] $TOPY 0.4
                set BW($g,$k) $xg }
      an - bn { hw metal3 [expr {$y-1.8}] [expr {$x+3.0}] [expr {$xg+0.2}] 0.5; vw metal3 $xg $BOTY [expr {$y-1.55}] 0.4
                set BW($g,$k) $xg }
      cip { vw metal3 [expr {$x+1.0}] [expr {$y+2.5}] [expr {[gy 2 M]+0.2}] 0.6 }
      cin { vw metal3 [expr {$x+1.0}] [expr {[gy 1 M]-0.2}] [expr {$y-2.5}] 0.6 }
    }
  }
}
# the ring of dummies tied to VSS (a dummy left on a net of its own floats: no DC path, a singular
# operating point, and a series coupling between the active plates beside it): an m4 bar along the
# bottom and top rows, an m4 column left of the array (clear of the straps' ends) with stubs to the
# left column's dummies, an m5 column over the right column's dummies (the straps run on past it on
# m4), and the left column up to the VSS line on m5 over the upper channel (y 40.4)
set XDL -6.0
foreach rr [list 0 [expr {$NR-1}]] { hw metal4 [expr {$rr*$PY}] [expr {$XDL-0.5}] [expr {($NC-1)*$PX}] 1.0 }
for {set rr 1} {$rr < $NR-1} {incr rr} { hw metal4 [expr {$rr*$PY}] $XDL -2.0 1.0 }
vw metal4 $XDL 0.0 40.4 1.0
set XDR [expr {($NC-1)*$PX - 0.73}]
vw metal5 $XDR 0.0 [expr {($NR-1)*$PY}] 1.6
for {set rr 0} {$rr < $NR} {incr rr} { via v4 $XDR [expr {$rr*$PY}] }
# --- the four bank halves and the channels that sort the bottom plates onto them (m2 tracks, m3 drops)
set YBT [expr {$TOPY + 0.8*15 + 24.5}]      ;# top halves' origin (their lower edge 0.8 above the last track)
set YBB [expr {$BOTY - 0.8*15 - 24.5}]
set HALF(ap) [list $PX $YBT 0]; set HALF(bp) [list [expr {14*$PX}] $YBT h]
set HALF(an) [list $PX $YBB v]; set HALF(bn) [list [expr {14*$PX}] $YBB 180]
foreach g {ap bp an bn} { lassign $HALF($g) hx hy ho; inst half $hx $hy $ho }
proc hxy {g x y} {   ;# a point of half g's drawing, in int1
  global HALF; lassign $HALF($g) hx hy ho
  switch $ho { 0 {list [expr {$hx+$x}] [expr {$hy+$y}]} h {list [expr {$hx-$x}] [expr {$hy+$y}]}
               v {list [expr {$hx+$x}] [expr {$hy-$y}]} 180 {list [expr {$hx-$x}] [expr {$hy-$y}]} }
}
set i 0
foreach g {ap bp} { for {set k 0} {$k < 7} {incr k} {
  set yt [expr {$TOPY + 0.8*($i+1)}]; incr i
  set xs $BW($g,$k); lassign [hxy $g [expr {$k*$PX + 2.8}] $Y(bot)] xd yd
  vw metal3 $xs [expr {$TOPY - 0.2}] $yt 0.4; via v2 $xs $yt; hw metal2 $yt $xs $xd 0.3; via v2 $xd $yt; vw metal3 $xd $yt $yd 0.4
} }
set i 0
foreach g {an bn} { for {set k 0} {$k < 7} {incr k} {
  set yt [expr {$BOTY - 0.8*($i+1)}]; incr i
  set xs $BW($g,$k); lassign [hxy $g [expr {$k*$PX + 2.8}] $Y(bot)] xd yd
  vw metal3 $xs $yt [expr {$BOTY + 0.2}] 0.4; via v2 $xs $yt; hw metal2 $yt $xs $xd 0.3; via v2 $xd $yt; vw metal3 $xd $yd $yt 0.4
} }
# --- columns beside the banks' outer ends (m3), joining the top and bottom halves' tracks and rails and
# bringing them to the logic: left for path A (x = PX + local), right for path B (x = 14 PX - local)
set COL {g0 -43.6 g1 -42.8 g2 -42.0 g3 -41.2 g4 -40.4 g5 -39.6 g6 -38.8 en -38.0 enb -37.2 ta -36.4 tan -35.6
         vrefp -34.8 vrefn -34.0 vdd -33.2 vss -32.4}
proc colx {side n} { global COL PX; set xl [dict get $COL $n]; expr {$side eq "L" ? $PX + $xl : 14*$PX - $xl} }
proc tracky {n} { global Y; if {[info exists Y($n)]} { return $Y($n) } else { return [trk $n] } }
# rails and tracks that join top and bottom on each side (the gate tracks only on the left, from the drivers)
foreach side {L R} {
  set gt [expr {$side eq "L" ? "ap" : "bp"}]; set gb [expr {$side eq "L" ? "an" : "bn"}]
  foreach n {en enb ta tan vrefp vrefn vdd vss} {
    set x [colx $side $n]
    set yt [lindex [hxy $gt 0 [tracky $n]] 1]; set yb [lindex [hxy $gb 0 [tracky $n]] 1]
    vw metal3 $x $yb $yt 0.3; via v2 $x $yt; via v2 $x $yb
    set CY($side,$n) [list $x $yb $yt]
  }
}
# --- the logic (kit standard cells, rows of their own, taps at the left): the DAC drivers (dac_drv, two
# inv_1 per bit) and the DAC rails' enables. Pins reached by mcon + via1 on li; m2 inside the rows.
set LX0 -18.0; set LY0 2.0; set LP 3.92
proc lpin {x y} { via mcon $x $y; via v1 $x $y }
proc row {i cells} {   ;# cells left to right from LX0, with a tap before; returns the cells' x
  global LX0 LY0 LP
  set y [expr {$LY0 + $i*$LP}]
  inst sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$LX0 - 0.46}] $y
  set x $LX0; set xs {}
  foreach c $cells { inst sky130_fd_sc_hd__$c $x $y; lappend xs $x
    set x [expr {$x + [dict get {inv_1 1.38 inv_2 1.38 nor2_1 1.38 dlygate4sd3_1 3.68 fill_1 0.46} $c]}] }
  # rails to the block's supply columns
  set xe [expr {$LX0 + 4.9}]
  hw metal1 [expr {$y + 2.72}] $x [expr {$xe + 0.8}] 0.48; vias {v1 v2} [expr {$xe + 0.6}] [expr {$y + 2.72}]
  hw metal1 $y $x [expr {$xe + 1.8}] 0.48; vias {v1 v2} [expr {$xe + 1.6}] $y
  return [list $y $xs]
}
set LXL -36.5      ;# the ports' x, left of the columns
for {set k 0} {$k < 7} {incr k} {
  lassign [row $k {inv_1 inv_1}] y xs; lassign $xs x1 x2
  # D_k -> i1.A
  lpin [expr {$x1+0.445}] [expr {$y+1.19}]; hw metal2 [expr {$y+1.19}] $LXL [expr {$x1+0.445}] 0.2
  pinlabel D$k metal2 [expr {$LXL+0.2}] [expr {$y+1.19}]
  # gp_k: i1.Y -> i2.A, and up the left column to the top bank's track
  lpin [expr {$x1+0.905}] [expr {$y+1.87}]; lpin [expr {$x2+0.445}] [expr {$y+1.19}]
  hv metal2 [expr {$x1+0.905}] [expr {$y+1.87}] [expr {$x2+0.445}] [expr {$y+1.19}] 0.2
  set xc [colx L g$k]; set ytop [lindex [hxy ap 0 [trk g$k]] 1]; set ybot [lindex [hxy an 0 [trk g$k]] 1]
  vw metal2 [expr {$x1+0.905}] [expr {$y+1.87}] [expr {$y+2.7}] 0.2; hw metal2 [expr {$y+2.7}] $xc [expr {$x1+0.905}] 0.2
  via v2 $xc [expr {$y+2.7}]; vw metal3 $xc [expr {$y+2.7}] $ytop 0.3; via v2 $xc $ytop
  # gn_k: i2.Y down the column to the bottom bank's track
  lpin [expr {$x2+0.905}] [expr {$y+1.87}]
  vw metal2 [expr {$x2+0.905}] [expr {$y+0.3}] [expr {$y+1.87}] 0.2; hw metal2 [expr {$y+0.3}] $xc [expr {$x2+0.905}] 0.2
  via v2 $xc [expr {$y+0.3}]; vw metal3 $xc $ybot [expr {$y+0.3}] 0.3; via v2 $xc $ybot
}
# LATCH -> dlygate4sd3_1 -> latd
lassign [row 7 {dlygate4sd3_1}] y xs; set x1 [lindex $xs 0]
lpin [expr {$x1+0.23}] [expr {$y+1.19}]; hw metal2 [expr {$y+1.19}] $LXL [expr {$x1+0.23}] 0.2
pinlabel LATCH metal2 [expr {$LXL+0.2}] [expr {$y+1.19}]
set XLD [expr {$LX0 - 0.7}]
lpin [expr {$x1+3.47}] [expr {$y+1.87}]; vw metal2 [expr {$x1+3.47}] [expr {$y+1.87}] [expr {$y+2.7}] 0.2
hw metal2 [expr {$y+2.7}] $XLD [expr {$x1+3.47}] 0.2; via v2 $XLD [expr {$y+2.7}]
# enables: nor2_1 (A = PHxDB, B = latd) -> inv_2 -> inv_1; path A's to the left columns, path B's over
# the array on metal5 to the right columns
set M5Y {enb 37.2 tan 43.6 ta 46.8}   ;# over the upper channel, clear of the top-plate straps
foreach {i phb side} {8 PH2DB L 9 PH1DB R} {
  lassign [row $i {nor2_1 fill_1 inv_2 inv_1}] y xs; lassign $xs xn xf xv2 xv1
  # latd -> B
  lpin [expr {$xn+0.23}] [expr {$y+1.19}]; via v2 $XLD [expr {$y+1.19}]; hw metal2 [expr {$y+1.19}] $XLD [expr {$xn+0.23}] 0.2
  # PHxDB -> A, along the row's foot
  lpin [expr {$xn+1.15}] [expr {$y+1.19}]; vh metal2 [expr {$xn+1.15}] [expr {$y+1.19}] $LXL [expr {$y+0.3}] 0.2
  # Y -> inv_2.A
  lpin [expr {$xn+0.26}] [expr {$y+2.0}]; lpin [expr {$xv2+0.23}] [expr {$y+1.19}]
  hv metal2 [expr {$xn+0.26}] [expr {$y+2.0}] [expr {$xv2+0.23}] [expr {$y+1.19}] 0.2
  # inv_2.Y (t_n) -> inv_1.A, and out along y+2.7
  lpin [expr {$xv2+0.69}] [expr {$y+1.87}]; lpin [expr {$xv1+0.445}] [expr {$y+1.19}]
  hv metal2 [expr {$xv2+0.69}] [expr {$y+1.87}] [expr {$xv1+0.445}] [expr {$y+1.19}] 0.2
  vw metal2 [expr {$xv2+0.69}] [expr {$y+1.87}] [expr {$y+2.7}] 0.2
  # inv_1.Y (t) out along y+3.3
  lpin [expr {$xv1+0.905}] [expr {$y+1.87}]; vw metal2 [expr {$xv1+0.905}] [expr {$y+1.87}] [expr {$y+3.3}] 0.2
  if {$side eq "L"} {
    pinlabel PH2DB metal2 [expr {$LXL+0.2}] [expr {$y+0.3}]
    foreach {n yy x0} [list tan [expr {$y+2.7}] [expr {$xv2+0.69}] ta [expr {$y+3.3}] [expr {$xv1+0.905}]] {
      set xc [colx L $n]; hw metal2 $yy $xc $x0 0.2; via v2 $xc $yy
      lassign $CY(L,$n) cx cyb cyt; vw metal3 $xc $yy $cyt 0.3 }
    # PH2DB also to path B's sw_boot (right)
    set jobs [list enb [expr {$y+0.3}] -22.6]
  } else {
    pinlabel PH1DB metal2 [expr {$LXL+0.2}] [expr {$y+0.3}]
    set xc [colx L enb]; via v2 $xc [expr {$y+0.3}]
    set jobs [list tan [expr {$y+2.7}] -21.2 ta [expr {$y+3.3}] -19.8]
    hw metal2 [expr {$y+2.7}] -21.2 [expr {$xv2+0.69}] 0.2; hw metal2 [expr {$y+3.3}] -19.8 [expr {$xv1+0.905}] 0.2
  }
  foreach {n yy x0} $jobs {
    set ym [dict get $M5Y $n]
    vias {v2 v3} $x0 $yy; vw metal4 $x0 $ym $yy 0.6; via v4 $x0 $ym
    set xc [colx R $n]
    hw metal5 $ym $x0 $xc 1.6; via v4 $xc $ym; via v3 $xc $ym
  }
}
vw metal3 $XLD [expr {$LY0 + 8*$LP + 1.19}] [expr {$LY0 + 7*$LP + 2.7}] 0.3
vw metal3 $XLD [expr {$LY0 + 8*$LP + 1.19}] [expr {$LY0 + 9*$LP + 1.19}] 0.3
# the block's supply columns, to VDD and VSS
set xe [expr {$LX0 + 4.9}]
vw metal3 [expr {$xe+0.6}] [expr {$LY0 - 1.2}] [expr {$LY0 + 9*$LP + 2.72}] 0.3
vw metal3 [expr {$xe+1.6}] [expr {$LY0 - 2.0}] [expr {$LY0 + 9*$LP}] 0.3
via v2 [expr {$xe+0.6}] [expr {$LY0 - 1.2}]; hw metal2 [expr {$LY0 - 1.2}] [colx L vdd] [expr {$xe+0.6}] 0.3; via v2 [colx L vdd] [expr {$LY0 - 1.2}]
via v2 [expr {$xe+1.6}] [expr {$LY0 - 2.0}]; hw metal2 [expr {$LY0 - 2.0}] [colx L vss] [expr {$xe+1.6}] 0.3; via v2 [colx L vss] [expr {$LY0 - 2.0}]
# --- transfer switches (XMT*, nfet_01v8_lvt 4/0.15) right of the array, beside their top-plate straps:
# "s" to VCMI (x 142), "t" to the summing node (x 148); buses PH2, PH1, VCMI on m3 at x 137.4..139.0
set XB(ph2) 137.6; set XB(ph1) 138.4; set XB(vcmi) 139.2; set XB(top) 31.5; set XB(bot) -1.0
foreach n {ph2 ph1 vcmi} { vw metal3 $XB($n) $XB(bot) $XB(top) 0.3 }
# group: strap, s gate, t gate, t's summing node (m4 strap)
foreach {g sg tg sum} {ap ph1 ph2 cip  bp ph2 ph1 cip  an ph1 ph2 cin  bn ph2 ph1 cin} {
  lassign $STRAP($g) l sr sw; set y [gy $sr $sw]
  lassign $STRAP($sum) l2 sr2 sw2; set ysum [gy $sr2 $sw2]
  hw metal4 $y $AXR 150.5 0.6
  foreach {xi kind} {142.0 s 148.0 t} {
    inst mt $xi $y
    # the top plate on the pin away from the neighbouring strap (an: its summing strap lies just above)
    if {$g eq "an"} { set pt b; set po a } else { set pt a; set po b }
    lassign [pin mt $pt $xi $y] tx ty; lassign [pin mt $po $xi $y] ox oy; lassign [pin mt g $xi $y] gx gy
    hw metal2 $ty $tx [expr {$xi+1.83}] 0.44; vias {v2 v3} [expr {$xi+1.6}] $ty; vw metal4 [expr {$xi+1.6}] $y $ty 0.6
    if {$kind eq "s"} {
      hw metal2 $oy $XB(vcmi) $ox 0.44; via v2 $XB(vcmi) $oy
      set x [expr {$XB($sg)}]; hw metal1 $gy $x $gx 0.26; vias {v1 v2} $x $gy
    } else {
      set xs [expr {$xi+2.4}]
      hw metal2 $oy $ox [expr {$xs+0.23}] 0.44; via v2 $xs $oy; vw metal3 $xs $ysum $oy 0.5; via v3 $xs $ysum
      vw metal1 $gx $gy [expr {$gy+0.6}] 0.26; via v1 $gx [expr {$gy+0.6}]
      set x $XB($tg); hw metal2 [expr {$gy+0.6}] $x $gx 0.3; via v2 $x [expr {$gy+0.6}]
    }
  }
}
foreach s {cip cin} { lassign $STRAP($s) l sr sw; hw metal4 [gy $sr $sw] $AXR 151.0 0.6 }
# --- the OTA (xschem/ota_fc.sch) in two mirrored halves about the input pair; rows of devices with
# channels of m2 rails between them. Each device: (cell, x from the centre, orientation, a, b, g, k)
# with a the upper diffusion bar (links up), b the lower (links down), g and k (tap) up.
set XC 208.0
set OROWS {
  N3 {o3k -16.5 h FN VSS VB4 VSS   o3k 16.5 0 FP VSS VB4 VSS}
  N2 {o3 -14.5 h FN VSS CMFB -     o3 14.5 0 FP VSS CMFB -}
  N1 {o7 -7.0 h OUTN FN VB3 -      o7 7.0 0 OUTP FP VB3 -      mt 17.0 0 OUTN OUTP RST -}
  P2 {mr2 -24.0 h SUMP VCMI RST -  o9 -15.0 h PCN OUTN VB2 VDD  o1 -3.8 h TAIL FN SUMP TAIL  o1 3.8 0 TAIL FP SUMN TAIL
      o9 15.0 0 PCP OUTP VB2 VDD  mr2 24.0 0 SUMN VCMI RST -}
  P1 {o11 -21.0 h VDD PCN VB1 VDD  o0 0.0 0 VDD TAIL VB1 VDD  o11 21.0 0 VDD PCP VB1 VDD}
}
set OCH {C5 {VSS} C4 {VSS FN FP VB4} C3 {FN FP CMFB OUTP} C2 {FN FP OUTN OUTP VB3 VCMI RST}
         C1 {TAIL PCN PCP VDD SUMN SUMP VB2 RST} C0 {VDD VB1}}
set OHALF {o3 4.05 o3k 4.05 o7 3.55 o9 3.6 o1 6.1 o11 5.1 o0 5.1 mt 3.05 mr2 2.05}
# stack bottom-up: channel C5, row N3, C4, N2, C3, N1, C2, P2, C1, P1, C0
set y -14.0
foreach {ch row} {C5 N3 C4 N2 C3 N1 C2 P2 C1 P1 C0 {}} {
  set rails [dict get $OCH $ch]; set i 0
  foreach rl $rails { set ORAIL($ch,$rl) [expr {$y + 0.6 + 0.8*$i}]; incr i }
  set y [expr {$y + 0.6 + 0.8*[llength $rails] + 0.4}]
  if {$row eq {}} break
  set h 0; foreach {c x o a b g k} [dict get $OROWS $row] { set h [expr {max($h, [dict get $OHALF $c])}] }
  set ORY($row) [expr {$y + $h}]; set y [expr {$y + 2*$h + 0.2}]
}
foreach {ch rails} $OCH { foreach rl $rails { hw metal2 $ORAIL($ch,$rl) [expr {$XC-31.0}] [expr {$XC+31.0}] 0.3 } }
# the input pair's n-well (its body is TAIL), apart from the VDD wells
r nwell [expr {$XC-7.2}] [expr {$ORY(P2)-6.3}] [expr {$XC+7.2}] [expr {$ORY(P2)+6.3}]
set CHUP {N3 C4 N2 C3 N1 C2 P2 C1 P1 C0}; set CHDN {N3 C5 N2 C4 N1 C3 P2 C2 P1 C1}
foreach row {N3 N2 N1 P2 P1} {
  set yr $ORY($row); set cu [dict get $CHUP $row]; set cd [dict get $CHDN $row]
  foreach {c x o a b g k} [dict get $OROWS $row] {
    set xi [expr {$XC + $x}]; inst $c $xi $yr $o
    set s [expr {$o eq "h" ? -1 : 1}]
    lassign [pin $c a $xi $yr $o] ax ay; lassign [pin $c b $xi $yr $o] bx by
    lassign [pin $c g $xi $yr $o] gx gy; lassign [pin $c k $xi $yr $o] kx ky
    set xa [expr {$ax + $s*0.4}]; set xb [expr {$bx + $s*1.0}]
    hw metal2 $ay $ax [expr {$xa + $s*0.23}] 0.44; via v2 $xa $ay; vw metal3 $xa $ay $ORAIL($cu,$a) 0.3; via v2 $xa $ORAIL($cu,$a)
    hw metal2 $by $bx [expr {$xb + $s*0.23}] 0.44; via v2 $xb $by; vw metal3 $xb $ORAIL($cd,$b) $by 0.3; via v2 $xb $ORAIL($cd,$b)
    vw metal1 $gx $gy $ORAIL($cu,$g) 0.26; via v1 $gx $ORAIL($cu,$g)
    if {$k ne "-"} {
      set kc [expr {[info exists ORAIL($cu,$k)] ? $cu : $cd}]
      vw metal1 $kx $ky $ORAIL($kc,$k) 0.26; via v1 $kx $ORAIL($kc,$k)
    }
  }
}
# the OTA's rails joined at its ends (m3), and the wires that reach it
proc elink {x ch1 n1 ch2 n2} {
  global ORAIL XC
  set y1 $ORAIL($ch1,$n1); set y2 $ORAIL($ch2,$n2)
  foreach {y} [list $y1 $y2] { hw metal2 $y [expr {$x > $XC ? $XC+30.0 : $x}] [expr {$x > $XC ? $x : $XC-30.0}] 0.3; via v2 $x $y }
  vw metal3 $x $y1 $y2 0.3
}
elink [expr {$XC-32.0}] C4 FN C3 FN; elink [expr {$XC-32.0}] C3 FN C2 FN
elink [expr {$XC+31.6}] C4 FP C3 FP; elink [expr {$XC+31.6}] C3 FP C2 FP
elink [expr {$XC-32.8}] C5 VSS C4 VSS
elink [expr {$XC-33.6}] C1 VDD C0 VDD
elink [expr {$XC+32.4}] C3 OUTP C2 OUTP
elink [expr {$XC+32.4}] C2 RST C1 RST
# SUMN, SUMP: their m4 straps on to the OTA's rails
lassign $STRAP(cip) l sr sw; set ysn [gy $sr $sw]; lassign $STRAP(cin) l sr sw; set ysp [gy $sr $sw]
foreach {y x n} [list $ysn [expr {$XC-35.6}] SUMN $ysp [expr {$XC-34.4}] SUMP] {
  hw metal4 $y 151.0 $x 0.6; vw metal4 $x $y $ORAIL(C1,$n) 0.6
  hw metal2 $ORAIL(C1,$n) $x [expr {$XC-30.0}] 0.3; vias {v2 v3} $x $ORAIL(C1,$n)
}
# OUTP, OUTN: Ci's bottom-plate straps (m3) step out of the array's gaps at x 136.8 and ride m5 to the OTA
foreach {s ym xo n} [list outp 17.0 [expr {$XC-30.8}] OUTP outn 8.5 [expr {$XC-29.6}] OUTN] {
  lassign $STRAP($s) l sr sw; set y [gy $sr $sw]
  hw metal3 $y $AXR 137.0 0.4; vw metal3 136.8 $ym $y 0.4; vias {v3 v4} 136.8 $ym
  hw metal5 $ym 136.8 $xo 1.6; via v4 $xo $ym; vw metal4 $xo $ym $ORAIL(C2,$n) 0.6; vias {v2 v3} $xo $ORAIL(C2,$n)
}
# VCMI: the transfer switches' bus to the reset switches' rail, on m5
set y $ORAIL(C2,VCMI)
vias {v3 v4} $XB(vcmi) $y; hw metal5 $y $XB(vcmi) [expr {$XC-31.0}] 1.6; vias {v2 v3 v4} [expr {$XC-31.0}] $y
hw metal2 $y [expr {$XC-31.0}] [expr {$XC-30.0}] 0.3
# VDD and VSS: the right columns to the OTA; the left and right VSS columns joined on m5
hw metal2 $ORAIL(C1,VDD) [colx R vdd] [expr {$XC-33.6}] 0.3; via v2 [colx R vdd] $ORAIL(C1,VDD)
hw metal2 $ORAIL(C4,VSS) [colx R vss] [expr {$XC-32.8}] 0.3; via v2 [colx R vss] $ORAIL(C4,VSS)
vias {v3 v4} [colx L vss] 40.4; vias {v3 v4} [colx R vss] 40.4; hw metal5 40.4 [colx L vss] [colx R vss] 1.6
via v4 $XDL 40.4   ;# the dummies' ring to VSS
# --- the CMFB (xschem/cmfb_sc.sch) under the OTA, in two mirrored halves about the OTA's centre line:
# the OUTP half (branches AP, BP and sense cap XCS1) to the right, the OUTN half mirrored to the left.
# One half is drawn as cell cmh, origin on the centre line: per branch a cap and four switches (two on
# each plate) over the rails; the OUT rail stops short of the centre line, the others join there.
cellname create cmh; load cmh
set CY0 3.0
set CR {OUT -1.0 VCMO -1.8 VBREF -2.6 CMFB -3.4 PH1 -4.2 PH2 -5.0}
foreach {n y} $CR { hw metal2 $y [expr {$n eq "OUT" ? 1.0 : 0.0}] [expr {$n eq "OUT" ? 32.6 : ($n in {PH1 PH2} ? 37.3 : 34.2)}] 0.3 }
foreach {i pa pb} {0 PH1 PH2  1 PH2 PH1} {
  set bx [expr {3.0 + 10.0*$i}]; set cx [expr {$bx + 3.6}]; set cy [expr {$CY0 + 6.5}]
  inst cr36 $cx $cy
  foreach {j a b g} [list 0 O OUT $pa 1 O VCMO $pb 2 Q CMFB $pa 3 Q VBREF $pb] {
    set xi [expr {$bx + 2.4*$j}]; inst ms $xi $CY0
    lassign [pin ms a $xi $CY0] ax ay; lassign [pin ms b $xi $CY0] bx_ by; lassign [pin ms g $xi $CY0] gx gy
    via v2 $bx_ $by; vw metal3 $bx_ [dict get $CR $b] $by 0.3; via v2 $bx_ [dict get $CR $b]
    set yg [expr {$CY0 - 2.9}]
    vw metal1 $gx $yg $gy 0.26; vias {v1 v2} $gx $yg; vw metal3 $gx [dict get $CR $g] $yg 0.3; via v2 $gx [dict get $CR $g]
    set xa [expr {$xi - 0.9}]; hw metal2 $ay $xa $ax 0.3   ;# a's link steps left, clear of b's
    if {$a eq "O"} {   ;# to the cap's bottom plate, on m3 (it joins the plate)
      via v2 $xa $ay; vw metal3 $xa $ay [expr {$CY0 + 3.15}] 0.3
    } else {           ;# to the top plate, on m4
      vias {v2 v3} $xa $ay; vw metal4 $xa $ay [expr {$CY0 + 2.3}] 0.6
    }
  }
  hw metal3 [expr {$CY0 + 3.0}] [expr {$bx - 1.05}] [expr {$cx + 0.3}] 0.3; vw metal3 $cx [expr {$CY0 + 2.85}] [expr {$cy - 1.8}] 0.6
  lassign [pin cr36 t $cx $cy] tx ty
  hw metal4 [expr {$CY0 + 2.0}] [expr {$tx - 0.3}] [expr {$bx + 7.2 - 0.6}] 0.6; vw metal4 $tx [expr {$CY0 + 1.7}] $ty 0.6
}
set x 26.0; set y [expr {$CY0 + 6.5}]
inst cs5 $x $y
lassign [pin cs5 t $x $y] tx ty; lassign [pin cs5 b $x $y] bx_ by
vw metal4 $tx [dict get $CR CMFB] $ty 0.6; vias {v2 v3} $tx [dict get $CR CMFB]
vw metal4 $bx_ [dict get $CR OUT] $by 0.6; vias {v2 v3} $bx_ [dict get $CR OUT]
load int1
set CMY -29.0     ;# the halves' origin: caps' plates end below the PH lines at -14.4, -15.2
inst cmh $XC $CMY 0; inst cmh $XC $CMY h
proc cmy {n} { global CR CMY; expr {$CMY + [dict get $CR $n]} }
# to the OTA: OUTP on its right end link, OUTN on a left one, CMFB on the right
vw metal3 [expr {$XC+32.4}] [cmy OUT] $ORAIL(C3,OUTP) 0.3; via v2 [expr {$XC+32.4}] [cmy OUT]
set x [expr {$XC-36.0}]
hw metal2 $ORAIL(C2,OUTN) $x [expr {$XC-30.0}] 0.3; via v2 $x $ORAIL(C2,OUTN)
hw metal2 [cmy OUT] $x [expr {$XC-32.6}] 0.3; via v2 $x [cmy OUT]; vw metal3 $x [cmy OUT] $ORAIL(C2,OUTN) 0.3
set x [expr {$XC+34.0}]
hw metal2 $ORAIL(C3,CMFB) [expr {$XC+30.0}] $x 0.3; via v2 $x $ORAIL(C3,CMFB)
vw metal3 $x [cmy CMFB] $ORAIL(C3,CMFB) 0.3; via v2 $x [cmy CMFB]
# PH1, PH2: the transfer switches' buses down and along m4 under the OTA to the CMFB's rails
foreach {n ym xd} [list ph1 -14.4 [expr {$XC+37.0}] ph2 -15.2 [expr {$XC+36.0}]] {
  set N [string toupper $n]
  vw metal3 $XB($n) $ym $XB(bot) 0.3; via v3 $XB($n) $ym
  hw metal4 $ym $XB($n) $xd 0.3; vw metal4 $xd [cmy $N] $ym 0.6; vias {v2 v3} $xd [cmy $N]
}

# --- ports, labelled on metal in the top cell
foreach {n g p} {INP ap in INN an in} { lassign [hxy $g [expr {$XE + 0.3}] $Y($p)] x y; pinlabel $n metal2 $x $y }
foreach {n c} {VREFP vrefp VREFN vrefn VDD vdd VSS vss PH1D en} { pinlabel $n metal3 [colx L $c] 20.0 }
pinlabel PH2D metal3 [colx R en] 20.0
foreach {n b} {PH1 ph1 PH2 ph2 VCMI vcmi} { pinlabel $n metal3 $XB($b) 10.0 }
foreach {n ch} {RST C1 VB1 C0 VB2 C1 VB3 C2 VB4 C4} { pinlabel $n metal2 [expr {$XC - 30.8}] $ORAIL($ch,$n) }
foreach {n ch} {OUTP C2 OUTN C2} { pinlabel $n metal2 [expr {$XC + 29.0}] $ORAIL($ch,$n) }
foreach n {VCMO VBREF} { pinlabel $n metal2 [expr {$XC+33.8}] [cmy $n] }

select top cell
puts "int1 bbox (um): [lmap v [box values] {expr {$v/200.0}}]"
writeall force
gds write int1.gds
if {![info exists ::keep_open]} { quit -noprompt }
