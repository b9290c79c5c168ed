sp: four-port S-parameters of the whole driver, 10 MHz to 20 GHz and 2.30 to 2.60 GHz, all three inductor forms
* Ports 1..4 = inp, inn, outp, outn; each ngspice RF port carries its own 50 ohm, so no further source or load
* resistor is added. Mixed-mode conversion (100 ohm differential, 25 ohm common mode) and every figure are
* computed by the post step (python3 -m rebanto.post sp) from the files written here.
.include ../cells/rebanto.spice
.include fixture.sp
Vsup vsup 0 {vdd}
Vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
Vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
Xdut inp inn outp outn vdd vss iref rebanto
.control
set num_threads=1
* series-loss inductors
alterparam lform=0
reset
sp dec 100 10meg 20g
wrdata sp_series_log.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 61 2.3g 2.6g
wrdata sp_series_lin.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
* shunt-loss inductors (R7)
alterparam lform=1
reset
sp dec 100 10meg 20g
wrdata sp_shunt_log.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 61 2.3g 2.6g
wrdata sp_shunt_lin.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
* shunt-loss inductors with their winding capacitance (D3)
alterparam lform=2
reset
sp dec 100 10meg 20g
wrdata sp_winding_log.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 61 2.3g 2.6g
wrdata sp_winding_lin.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
