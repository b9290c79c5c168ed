loop: loop gain of the replica bias loop (vgo -> vg), Tian's method
* Fixture: benches/fixture.sp (supply line, ground return, 100 uA into iref); the driver idles between a 100 ohm
* differential source and load, as 50 ohm halves to ground. rebanto_nodes brings out the bias driver's output vgo
* and the bias net vg as two pins (one net in rebanto); the deck breaks the loop between them with a series
* voltage probe Vi (vgo to vg) and a shunt current probe Ii (into vg), each driven alone in one AC run from
* 1 kHz to 10 GHz, in each of the three inductor forms.
* Vi's + side is vg, the loop's input side, and Ii drives into vg; from the probe voltage v(vg) and the current
* i(Vi) (+ to - through Vi) of the two runs, with
*   D = 2 (i1 v2 - v1 i2) + v1 + i2,  T = -1 / (1 - 1/D)
* (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001: the loop-based two-port algorithm), T is the loop gain, real and positive at low
* frequency for negative feedback; the phase margin is 180 degrees plus its phase at the first unity crossing.
* Printed, each the worst of the three inductor forms (0 series loss, 1 shunt loss, R7; 2 shunt loss with the
* winding capacitance, D3): t0_db (loop gain at 1 kHz), ugf_mhz (first unity crossing), pm_deg, and gm_db where
* the phase crosses -180 degrees above the unity crossing and below 10 GHz.
.include ../cells/rebanto.spice
.include fixture.sp
Vsup vsup 0 {vdd}
* 100 ohm differential source and load, as two 50 ohm halves to ground
Rsp inp 0 50
Rsn inn 0 50
Rlp outp 0 50
Rln outn 0 50
Xdut inp inn outp outn vdd vss iref gp gn drp drn vgo vg g1p c1p dp rebanto_nodes
Vi vg vgo dc 0 ac 1
Ii 0 vg dc 0 ac 0
.save v(vg) i(Vi)
.control
set num_threads=1
let pm_all = vector(3)
let ugf_all = vector(3)
let t0_all = vector(3)
let gm_all = vector(3)
let form = 0
foreach lf 0 1 2
  alterparam lform=$lf
  reset
  ac dec 50 1k 10g
  set p1 = $curplot
  alter @Vi[acmag] = 0
  alter @Ii[acmag] = 1
  ac dec 50 1k 10g
  set p2 = $curplot
  let v1 = {$p1}.v(vg)
  let i1 = {$p1}.i(Vi)
  let v2 = {$p2}.v(vg)
  let i2 = {$p2}.i(Vi)
  let d = 2*(i1*v2 - v1*i2) + v1 + i2
  let t = -1/(1 - 1/d)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let f = real(frequency)
  let n = length(f)
  * negative feedback: the loop gain starts real and positive; a phase near 180 degrees would fake the margin
  let ph0 = tph[0]
  if abs(ph0) > 90
    echo "loop: loop gain at 1 kHz has phase $&ph0 degrees (lform $lf): not a negative-feedback loop"
    quit 1
  end
  * first unity crossing from above, interpolated on a log frequency axis
  let ugf = -1
  let pm = -999
  let k = 0
  while k < n - 1
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let a = tdb[k]/(tdb[k] - tdb[k+1])
        let ugf = f[k]*(f[k+1]/f[k])^a
        let pm = 180 + tph[k] + a*(tph[k+1] - tph[k])
        let kug = k
        let k = n
      end
    end
    let k = k + 1
  end
  if ugf < 0
    echo "loop: no unity crossing of the loop gain from 1 kHz to 10 GHz (lform $lf): no phase margin"
    quit 1
  end
  * gain margin at the first -180 degree crossing above the unity crossing, if there is one
  let gmr = 999
  let k = kug
  while k < n - 1
    if tph[k] > -180
      if tph[k+1] <= -180
        let a = (tph[k] + 180)/(tph[k] - tph[k+1])
        let gmr = -(tdb[k] + a*(tdb[k+1] - tdb[k]))
        let k = n
      end
    end
    let k = k + 1
  end
  let pm_all[form] = pm
  let ugf_all[form] = ugf
  let t0_all[form] = tdb[0]
  let gm_all[form] = gmr
  let form = form + 1
end
let pm_deg = vecmin(pm_all)
let ugf_mhz = vecmax(ugf_all)/1e6
let t0_db = vecmin(t0_all)
let gm_db = vecmin(gm_all)
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
if gm_db < 999
  echo "gm_db = $&gm_db"
end
.endc
.end
