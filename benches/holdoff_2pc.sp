Apugate hits of 2 pC at the end of the monostable's hold-off after a 20 pC event
.param vdd=3.3 vddd=1.2 threshold=7m hit_charge=2p
.include holdoff.spice
.end
