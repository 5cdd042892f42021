# sizes: generator, finger w and l, fingers left to right, body, dummy net, devices by letter
# d is a dummy finger, all of whose terminals are on the dummy net
set arrays {
  bias         nfet_01v8       4    1     {A}                           VSS    -      {A bias}
  bias_p       nfet_01v8       4    1     {A}                           VSS    -      {A bias_p}
  casc_p_sink  nfet_01v8       4    1     {A}                           VSS    -      {A casc_p_sink}
  ab_p_sink    nfet_01v8       4    1     {A}                           VSS    -      {A ab_p_sink}
  top_sink     nfet_01v8       8    1     {A}                           VSS    -      {A top_sink}
  casc_n       nfet_01v8       3.2  0.3   {A}                           VSS    -      {A casc_n}
  top_track    nfet_01v8       3.4  0.5   {A}                           VSS    -      {A top_track}
  switch_tail  nfet_01v8       8    0.5   {d A A B B B B A A d}         VSS    VSS    {A switch_mirror B tail_n}  # abba, sets the nmos tail
  switch_diode nfet_01v8_lvt   7.5  0.5   {A A A A}                     VSS    -      {A switch_diode}  # four fingers of 7.5, so the row stays low
  casc_bl      nfet_01v8       8    0.3   {A A A A A A}                 VSS    -      {A casc_bl}
  mirror       nfet_01v8_lvt   8.5  1     {d A A B B B B A A d}         VSS    VSS    {A mirror_l B mirror_r}  # abba
  casc_br      nfet_01v8       8    0.3   {A A A A A A}                 VSS    -      {A casc_br}
  in_n         nfet_01v8_lvt   2.5  0.5   {d A A B B B B A A d}         VSS    tail_n {A in_n_pos B in_n_neg}  # abba
  out_n        nfet_01v8_lvt   7    0.25  {A}                           VSS    -      {A out_n}  # eight copies: below l = 0.26 the kit staggers the gate contacts of a multi-finger device
  float_n      nfet_01v8_lvt   4    0.15  {A}                           VSS    -      {A float_n}
  ab_n         nfet_01v8_lvt   4    0.15  {A}                           VSS    -      {A ab_n}
  ab_n_src1    nfet_01v8_lvt   1.5  0.25  {A}                           VSS    -      {A ab_n_src1}
  ab_n_src2    nfet_01v8_lvt   1    0.15  {A}                           VSS    -      {A ab_n_src2}
  out_p        pfet_01v8_lvt   7    0.35  {A A A A A A A A}             VDD    -      {A out_p}
  in_p         pfet_01v8_lvt   8    0.35  {d C C A A B B C C A A B B C C A A B B B B A A B B C C A A C C d} tail_p tail_p {A in_p_pos B in_p_neg C switch}  # common centroid, switch included
  tail_p       pfet_01v8       8    1     {A A A A A A A A A A}         VDD    -      {A tail_p}
  ref_p        pfet_01v8       8    1     {A}                           VDD    -      {A ref_p}
  casc_n_src   pfet_01v8       8    1     {A}                           VDD    -      {A casc_n_src}
  ab_n_feed    pfet_01v8       8    1     {A}                           VDD    -      {A ab_n_feed}
  switch_feed  pfet_01v8       8    1     {A A}                         VDD    -      {A switch_feed}
  casc_l       pfet_01v8       8    0.3   {A A A A A A A A A A A A}     VDD    -      {A casc_l}
  top          pfet_01v8       8    0.5   {d A A B B B B A A A A B B B B A A A A B B B B A A d} VDD VDD {A top_l B top_r}  # abba
  casc_r       pfet_01v8       8    0.3   {A A A A A A A A A A A A}     VDD    -      {A casc_r}
  top_ref      pfet_01v8       8    0.5   {A A}                         VDD    -      {A top_ref}
  casc_p       pfet_01v8       8    0.3   {A}                           VDD    -      {A casc_p}
  float_p      pfet_01v8_lvt   9    0.35  {A}                           VDD    -      {A float_p}
  ab_p         pfet_01v8_lvt   9    0.35  {A}                           VDD    -      {A ab_p}
  ab_p_src1    pfet_01v8_lvt   1.75 0.35  {A}                           VDD    -      {A ab_p_src1}
  ab_p_src2    pfet_01v8_lvt   2    0.35  {A}                           VDD    -      {A ab_p_src2}
}

# resistors: generator, l, ends and body; caps: generator, w, l, top and bottom plate
set resistors {
  casc_n_res   res_high_po_0p35  31   {casc_n_low VSS VSS}
  switch_res   res_high_po_0p35  3    {switch_ref switch_low VSS}
  casc_p_res   res_high_po_0p35  26   {VDD casc_p_low VSS}
}
set caps {
  comp_p       cap_mim_m3_1  21  21  {OUT fold_r}
  comp_n       cap_mim_m3_1  21  21  {OUT mirror_r}
}

# devices: drain gate source
set devices {
  bias          {IBIAS IBIAS VSS}
  bias_p        {bias_p IBIAS VSS}
  ref_p         {bias_p bias_p VDD}
  casc_p_sink   {casc_p IBIAS VSS}
  casc_p        {casc_p casc_p casc_p_low}
  casc_n_src    {casc_n bias_p VDD}
  casc_n        {casc_n casc_n casc_n_low}
  ab_p_src1     {ab_p_mid ab_p_mid VDD}
  ab_p_src2     {ab_p ab_p ab_p_mid}
  ab_p_sink     {ab_p IBIAS VSS}
  ab_n_src1     {ab_n_mid ab_n_mid VSS}
  ab_n_src2     {ab_n ab_n ab_n_mid}
  ab_n_feed     {ab_n bias_p VDD}
  switch_feed   {switch_ref bias_p VDD}
  switch_diode  {switch_low switch_low VSS}
  tail_p        {tail_p bias_p VDD}
  in_p_pos      {mirror_r IN tail_p}
  in_p_neg      {mirror_l FB tail_p}
  switch        {switch switch_ref tail_p}
  switch_mirror {switch switch VSS}
  tail_n        {tail_n switch VSS}
  in_n_pos      {fold_r IN tail_n}
  in_n_neg      {fold_l FB tail_n}
  top_sink      {top IBIAS VSS}
  top_track     {top switch VSS}
  top_ref       {top top VDD}
  top_l         {fold_l top VDD}
  top_r         {fold_r top VDD}
  casc_l        {sum_l casc_p fold_l}
  casc_r        {gate_p casc_p fold_r}
  float_p       {mirror_gate ab_p sum_l}
  float_n       {sum_l ab_n mirror_gate}
  ab_p          {gate_n ab_p gate_p}
  ab_n          {gate_p ab_n gate_n}
  casc_bl       {mirror_gate casc_n mirror_l}
  casc_br       {gate_n casc_n mirror_r}
  mirror_l      {mirror_l mirror_gate VSS}
  mirror_r      {mirror_r mirror_gate VSS}
  out_p         {OUT gate_p VDD}
  out_n         {OUT gate_n VSS}
}

# rows from the bottom, name*n for n copies; the caps sit above the last
set rows {
  {casc_n_res}
  {casc_p_res switch_res}
  {bias bias_p casc_p_sink ab_p_sink top_sink casc_n top_track switch_tail switch_diode}
  {casc_bl mirror casc_br}
  {in_n out_n*8 float_n ab_n ab_n_src1 ab_n_src2}
  {out_p in_p}
  {casc_n_src switch_feed ref_p tail_p ab_n_feed}
  {casc_l top casc_r}
  {top_ref casc_p float_p ab_p ab_p_src1 ab_p_src2}
}
set ports {IN FB OUT IBIAS VDD VSS}
set supplies {VDD VSS}

# pitches of m2 tracks and m3 drops, gaps between arrays, supply widths
set track 0.46
set slot 0.65
set gap_n 0.8
set gap_p 1.9  ;# nwells of different nets 1.27 um apart
set rail 0.6
set wide 1.2

proc ongrid {v} {
  return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
  box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
  paint $layer
}

proc cut1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cut2 {x y} {
  rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
  rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc cut3 {x y} {
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via2s across a spine
proc tap2 {n y} {
  global spinex spinew
  set k [expr {max(1, int(($spinew($n) - 0.04) / 0.5))}]
  for {set i 0} {$i < $k} {incr i} {
    cut2 [expr {$spinex($n) + ($i - ($k - 1) / 2.0) * 0.5}] $y
  }
}

proc hwire {layer x1 x2 y {w 0.32}} {
  if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
  rect $layer [expr {$x1 - $w / 2}] [expr {$y - $w / 2}] [expr {$x2 + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.34}} {
  if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
  rect $layer [expr {$x - $w / 2}] [expr {$y1 - $w / 2}] [expr {$x + $w / 2}] [expr {$y2 + $w / 2}]
}

# bounding box of one layer in a generated cell, in its own coordinates
proc probe {cell layer} {
  load $cell
  select top cell
  select clear
  select area $layer
  set b [select bbox]
  select clear
  return $b
}

proc paint_box {cell} {
  load $cell
  select top cell
  set b [box values]
  select clear
  return $b
}

# translation of a placed instance from its cell's coordinates
proc offset {name cell} {
  set child [paint_box $cell]
  load ramp_buf
  select cell $name
  set b [box values]
  select clear
  return [list [expr {[lindex $b 0] - [lindex $child 0]}] [expr {[lindex $b 1] - [lindex $child 1]}]]
}

proc use {net row x y kind} {
  global uses
  lappend uses($row) [list $net $x $y $kind]
}

# strips from the fingers: each finger joins the strip on its left to the other terminal of its device
proc strips {name fingers legend dummy} {
  global devices
  set out {}
  set gates {}
  foreach f $fingers {
    if {$f eq "d"} {
      set t [list $dummy $dummy $dummy]
    } else {
      set t [dict get $devices [dict get $legend $f]]
    }
    lassign $t d g s
    if {$out eq ""} {lappend out $s}
    set left [lindex $out end]
    if {$left eq $s} {
      lappend out $d
    } elseif {$left eq $d} {
      lappend out $s
    } else {
      error "$name: finger $f does not share the strip on its left ($left)"
    }
    lappend gates $g
  }
  return [list $out $gates]
}

proc table {text} {
  set out [dict create]
  foreach line [split $text \n] {
    set line [lindex [split $line #] 0]
    if {[llength $line]} {dict set out [lindex $line 0] [lrange $line 1 end]}
  }
  return $out
}
set arrays [table $arrays]
set resistors [table $resistors]
set caps [table $caps]

# the cell and its generated devices go to build/layout, wherever magic starts
set out [file join [file dirname [file normalize [info script]]] .. build layout]
file mkdir $out
cd $out

units microns
load ramp_buf
box 0um 0um 0um 0um

# placement, and where each net is met: risers (m1), drops (m3), rails (m2)
set y 0.0
set row 0
set rails {}
foreach names $rows {
  set x 0.0
  set top $y
  set uses($row) {}
  set copies {}
  foreach entry $names {
    lassign [split $entry *] name n
    if {$n eq ""} {
      lappend copies $name $name
    } else {
      for {set c 1} {$c <= $n} {incr c} {lappend copies $name $name$c}
    }
  }
  foreach {kind name} $copies {
    # resistors lie along the row, their rings tied on the lower side
    if {[dict exists $resistors $kind]} {
      lassign [dict get $resistors $kind] gen l terms
      lassign $terms a b body
      box ${x}um ${y}um ${x}um ${y}um
      magic::gencell sky130::sky130_fd_pr__$gen $name l $l guard 1 viagl 100 viagr 100
      select cell $name
      rotate 90
      move to [ongrid $x]um [ongrid [expr {$y - 0.265}]]um
      set cell [instance list celldef $name]
      set poly [probe $cell ppolyres]
      set contact [probe $cell xpolycontact]
      set ring [probe $cell psubdiffcont]
      load ramp_buf
      select cell $name
      lassign [box values] x0 y0 x1 y1
      select clear
      set cx [expr {($x0 + $x1) / 2}]
      set cy [expr {($y0 + $y1) / 2}]
      set end [expr {([lindex $poly 3] + [lindex $contact 3]) / 2}]
      foreach net [list $a $b] side {-1 1} {
        set px [expr {$cx + $side * $end}]
        cut1 $px $cy
        cut2 $px $cy
        use $net $row $px $cy drop
      }
      set half [expr {[lindex $ring 3] - 0.085}]
      set left [expr {$cx - $half}]
      set right [expr {$cx + $half}]
      lappend rails [list $body $left $right $row $cx]
      hwire metal1 $left $right $y
      foreach vx [list [expr {$left + 0.3}] $cx [expr {$right - 0.3}]] {cut1 $vx $y}
      set top [expr {max($top, $y + 2 * ([lindex $ring 2] - 0.085))}]
      set x [expr {$x1 + $gap_n}]
      continue
    }
    lassign [dict get $arrays $kind] gen w l fingers body dummy legend
    lassign [strips $name $fingers $legend $dummy] nets gates
    set nf [llength $fingers]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100
    set cell [instance list celldef $name]
    set p [string match p* $gen]
    set diff [probe $cell [expr {$p ? "pdiffc" : "ndiffc"}]]
    set pc [probe $cell polycont]
    set ring [probe $cell [expr {$p ? "nsubdiffcont" : "psubdiffcont"}]]
    lassign [offset $name $cell] tx ty
    lassign $diff dx0 dy0 dx1 dy1
    set pitch [expr {($dx1 - $dx0 - 0.17) / $nf}]
    set sx0 [expr {$tx + $dx0 + 0.085}]
    set sy0 [expr {$ty + $dy0}]
    set sy1 [expr {$ty + $dy1}]
    set gy [expr {$ty + ([lindex $pc 1] + [lindex $pc 3]) / 2}]
    set left [expr {$tx + [lindex $ring 0] + 0.085}]
    set right [expr {$tx + [lindex $ring 2] - 0.085}]
    set ringtop [expr {$ty + [lindex $ring 3]}]

    # gates rise on m1 to their track
    set k 0
    foreach g $gates {
      set fx [expr {$sx0 + ($k + 0.5) * $pitch}]
      use $g $row $fx $gy riser
      incr k
    }

    # strips on the body go to the ring, the rest to one m2 bus per net
    set busnets {}
    foreach n $nets {
      if {$n ne $body && $n ni $busnets} {lappend busnets $n}
    }
    set slots [llength $busnets]

    # the bottom ring is widened on m1 so that its vias leave no notches
    hwire metal1 $left $right $y
    set k 0
    foreach n $nets {
      set sx [expr {$sx0 + $k * $pitch}]
      if {$n eq $body} {
        rect metal1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] [expr {$sy0 + 0.1}]
      }
      cut1 $sx $y
      incr k
    }
    foreach vx [list [expr {$left + 0.2}] [expr {$right - 0.2}]] {cut1 $vx $y}
    set i 0
    foreach n $busnets {
      set by [expr {$sy0 + 0.16 + $i * $track}]
      if {$by + 0.16 > $sy1 + 0.1} {error "$name: no room for bus $n"}
      set bx [expr {$left + 0.5 + ($i + 1) * $slot}]
      set xs [list $bx]
      set k 0
      foreach m $nets {
        set sx [expr {$sx0 + $k * $pitch}]
        if {$m eq $n} {
          cut1 $sx $by
          lappend xs $sx
        }
        incr k
      }
      hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $by
      cut2 $bx $by
      use $n $row $bx $by drop
      incr i
    }
    lappend rails [list $body $left $right $row [expr {$left + 0.5}]]
    set top [expr {max($top, $ringtop)}]
    set edge [expr {max($right, $left + 0.5 + $slots * $slot + 0.4)}]
    set x [expr {$edge + ($p ? $gap_p : $gap_n)}]
  }

  # rails: the first piece runs to its spine, later ones drop to their track
  set pieces {}
  foreach r $rails {
    lassign $r net left right rrow first
    if {$rrow != $row} continue
    if {[llength $pieces] && [lindex $pieces end 0] eq $net} {
      lset pieces end 2 $right
    } else {
      lappend pieces [list $net $left $right $first]
    }
  }
  set railpieces($row) $pieces
  foreach piece [lrange $pieces 1 end] {
    lassign $piece net left right first
    cut2 $first $y
    use $net $row $first $y drop
  }

  # channel above the row: one m2 track per net met in it
  set nets {}
  foreach u $uses($row) {
    set n [lindex $u 0]
    if {$n ni $nets} {lappend nets $n}
  }
  # an empty track keeps the caps' plate drops clear of the last row's drops
  if {$row == [llength $rows] - 1} {
    lappend nets {}
    foreach c [dict keys $caps] {
      foreach n [lindex [dict get $caps $c] 3] {
        if {$n ni $nets} {lappend nets $n}
      }
    }
  }
  set base [expr {$top + 0.6}]
  set i 0
  foreach n $nets {
    if {$n ne ""} {set tracky($row,$n) [expr {$base + $i * $track}]}
    incr i
  }
  set channets($row) $nets
  set rowy($row) $y
  set y [expr {$base + [llength $nets] * $track + 1.0}]
  incr row
}
set nrows $row

# spines: one m3 line per net met in two places, and per port
set spines $ports
set places [dict create]
for {set r 0} {$r < $nrows} {incr r} {
  foreach n $channets($r) {
    if {$n ne ""} {dict lappend places $n $r}
  }
  dict lappend places [lindex $railpieces($r) 0 0] rail$r
}
foreach n [lsort [dict keys $places]] {
  if {[llength [dict get $places $n]] > 1 && $n ni $spines} {lappend spines $n}
}
set x -0.83
foreach n $spines {
  set w [expr {$n in $supplies ? $wide : 0.34}]
  set spinex($n) [expr {$x - $w / 2}]
  set spinew($n) $w
  set spiney($n) {}
  set x [expr {$x - $w - 0.36}]
}

# tracks, risers and drops
for {set r 0} {$r < $nrows} {incr r} {
  foreach n $channets($r) {
    if {$n eq ""} continue
    set ty $tracky($r,$n)
    set xs {}
    foreach u $uses($r) {
      lassign $u net ux uy kind
      if {$net ne $n} continue
      lappend xs $ux
      if {$kind eq "riser"} {
        vwire metal1 $ux $uy $ty 0.2
        cut1 $ux $ty
      } else {
        vwire metal3 $ux $uy $ty
        cut2 $ux $ty
      }
    }
    if {[info exists spinex($n)]} {
      lappend xs $spinex($n)
      tap2 $n $ty
      lappend spiney($n) $ty
    }
    if {[llength $xs]} {
      hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
    }
  }
  set first 1
  foreach piece $railpieces($r) {
    lassign $piece net left right
    if {$first} {
      set left [expr {$spinex($net) - $spinew($net) / 2 + 0.3}]
      tap2 $net $rowy($r)
      lappend spiney($net) $rowy($r)
      set first 0
    }
    hwire metal2 $left $right $rowy($r) $rail
  }
}

# compensation caps above the last channel, plates dropped to its top tracks
set last [expr {$nrows - 1}]
set x 0.0
set capy $y
foreach {name c} $caps {
  lassign $c gen w l plates
  lassign $plates toplate bottom
  box ${x}um ${capy}um ${x}um ${capy}um
  magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l
  set cell [instance list celldef $name]
  set m3 [probe $cell metal3]
  set cm [probe $cell mimcapcontact]
  lassign [offset $name $cell] tx ty
  set px0 [expr {$tx + [lindex $m3 0]}]
  set py0 [expr {$ty + [lindex $m3 1]}]
  set bx [expr {$tx + [lindex $cm 2] - 2.0}]
  vwire metal3 $bx [expr {$py0 + 0.5}] $tracky($last,$bottom)
  cut2 $bx $tracky($last,$bottom)
  set ox [expr {$tx + [lindex $cm 0] + 2.0}]
  set oy [expr {$py0 - 1.9}]
  vwire metal4 $ox [expr {$ty + [lindex $cm 1] + 0.5}] $oy 0.5
  cut3 $ox $oy
  vwire metal3 $ox $oy $tracky($last,$toplate)
  cut2 $ox $tracky($last,$toplate)
  lappend capx($bottom) $bx
  lappend capx($toplate) $ox
  set x [expr {$tx + [lindex $m3 2] + 1.5}]
}
foreach n [array names capx] {
  set xs $capx($n)
  if {[info exists spinex($n)]} {lappend xs $spinex($n)}
  hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $tracky($last,$n)
  if {[info exists spinex($n)] && $tracky($last,$n) ni $spiney($n)} {
    tap2 $n $tracky($last,$n)
    lappend spiney($n) $tracky($last,$n)
  }
}

# spines and port labels
set i 1
foreach n $spines {
  set ys $spiney($n)
  set y0 [tcl::mathfunc::min {*}$ys]
  set y1 [tcl::mathfunc::max {*}$ys]
  vwire metal3 $spinex($n) $y0 $y1 $spinew($n)
  if {$n in $ports} {
    set my [expr {($y0 + $y1) / 2}]
    set hw [expr {$spinew($n) / 2}]
    rect metal3 [expr {$spinex($n) - $hw}] [expr {$my - 0.5}] [expr {$spinex($n) + $hw}] [expr {$my + 0.5}]
    label $n c metal3
    port make $i
    incr i
  }
}

select clear
writeall force
gds write ramp_buf.gds
quit -noprompt
