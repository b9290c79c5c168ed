* run at tt, 1.8 V, 27 C
* An excerpt of the deck that signoff writes for the sp bench at tt (its first line and the four RF ports), for
* tests/test_touchstone.py; the tests change the conditions line and the ports.
Vsup vsup 0 1.8
Vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
Vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
Vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
Vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
Xdut inp inn outp outn vdd vss iref rebanto
.end
