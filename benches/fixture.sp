* fixture shared by every bench: the supply line, the ground return and the reference current.
* Each bench adds its own supply source Vsup (node vsup), its RF source and load, and the driver.
* 1 nH (Q 10) from the bench supply to vdd; vss returned to the bench ground through lret, 0.15 nH (Q 10), shared
* by both stages and both halves (R7; each half's sources reach vss through their own drawn strap first, in
* rebanto_wires); iref: 100 uA into the driver from a mirror output modelled as 1 Mohm || 1 pF.
* lform picks the inductor form of every ind_q10 (0 series loss, 1 shunt loss, 2 shunt loss with the winding
* capacitance of a part's least self-resonance; the parts below state none, so they take none).
.param lform=0 lret=0.15n
* iref_t0, tramp: the reference's value at t = 0 and its ramp time in a transient (the tran bench ramps it
* with the supply; elsewhere it is 100 uA throughout)
.param iref_t0=100u tramp=1n
Xlsup vsup vdd ind_q10 l=1n form={lform}
Xlret vss 0 ind_q10 l={lret} form={lform}
Iref vsup iref dc 100u pwl(0 {iref_t0} {tramp} 100u)
Rref vsup iref 1meg
Cref vsup iref 1p
