model_ac: AC transducer gain of the whole driver about 2.45 GHz, all three inductor forms, for the model bench
* Run by the model bench (python3 -m rebanto.modelbench), which writes the corner's header and netlist includes
* above this text. Ports 1..4 = inp, inn, outp, outn, each an ngspice RF port with its own 50 ohm, as in the sp
* bench: the 100 ohm differential source and load. 2.30 to 2.60 GHz in 5 MHz steps: the gain at 2.45 GHz, the
* band-pass fit and the group delay.
.include ../../cells/rebanto.spice
.include ../fixture.sp
Vsup vsup 0 {vdd}
Vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
Vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
Xdut inp inn outp outn vdd vss iref rebanto
.control
set num_threads=1
alterparam lform=0
reset
sp lin 61 2.3g 2.6g
wrdata ac_series.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam lform=1
reset
sp lin 61 2.3g 2.6g
wrdata ac_shunt.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alterparam lform=2
reset
sp lin 61 2.3g 2.6g
wrdata ac_winding.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
