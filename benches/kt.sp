kt: circuit stability factor K_T at the output devices' own ports, and at the input device and its cascode
* A 1 A AC current is injected at one port of a device (to vss), then at the other, with every source, load,
* supply line and the other half in place; the post step (python3 -m rebanto.post kt) forms the 2x2 Z, inverts
* it to Y and computes K_T (Power amplifier design fundamentals, lecture 3, section 3.2), counting any
* frequency with Re Y11 <= 0 or Re Y22 <= 0 as failing (R2). All three inductor forms (R7, D3).
* Ports (a, b): outp (gp, drp), outn (gn, drn), in1 (g1p, c1p), cas (c1p, dp).
.include ../cells/rebanto.spice
.include fixture.sp
Vsup vsup 0 {vdd}
* 100 ohm differential source and load, as two 50 ohm halves to ground
Rsp inp 0 50
Rsn inn 0 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref gp gn drp drn vg vg g1p c1p dp rebanto_nodes
* injection sources, all off until the control block turns one on (current flows into the named node)
Igp vss gp dc 0 ac 0
Idrp vss drp dc 0 ac 0
Ign vss gn dc 0 ac 0
Idrn vss drn dc 0 ac 0
Ig1 vss g1p dc 0 ac 0
Ic1 vss c1p dc 0 ac 0
Idp vss dp dc 0 ac 0
.control
set num_threads=1
set forms = ( series shunt winding )
set devs = ( outp outn in1 cas )
set pa = ( gp gn g1p c1p )
set pb = ( drp drn c1p dp )
set ia = ( igp ign ig1 ic1 )
set ib = ( idrp idrn ic1 idp )
foreach f 0 1 2
  alterparam lform=$f
  reset
  let fi = $f + 1
  foreach k 1 2 3 4
    alter @$ia[$k][acmag]=1
    ac dec 100 10meg 20g
    set first = $curplot
    alter @$ia[$k][acmag]=0
    alter @$ib[$k][acmag]=1
    ac dec 100 10meg 20g
    alter @$ib[$k][acmag]=0
    let va_ia = {$first}.v($pa[$k]) - {$first}.v(vss)
    let vb_ia = {$first}.v($pb[$k]) - {$first}.v(vss)
    let va_ib = v($pa[$k]) - v(vss)
    let vb_ib = v($pb[$k]) - v(vss)
    wrdata kt_$forms[$&fi]_$devs[$k].txt va_ia vb_ia va_ib vb_ib
  end
end
.endc
.end
