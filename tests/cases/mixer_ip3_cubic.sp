cubic multiplier in place of mixer_core, for the two-tone post script of the mixer grid
* RF is matched by 50 ohm to VSS and X follows it, so X carries half of the source's EMF. The node
* y = x - x^3 is multiplied by the LO, normalised to 1 V from the bench's LOP - LON of 1.2 V.
* IFP and IFN are 2 and -1 times that product, a differential IF of 3 y lo. VB is half of VDD.
* The test appends the lines of the mixer's ip3 bench below its title.

.param vdd=1.2

.subckt mixer_core RF LOP LON IFP IFN VDD VSS
rterm RF VSS 50
vx RF X dc 0
rtop VDD VB 10k
rbot VB VSS 10k
by Y VSS v = v(X) - v(X) * v(X) * v(X)
bifp IFP VSS v = 2 * v(Y) * (v(LOP) - v(LON)) / 1.2
bifn IFN VSS v = -1 * v(Y) * (v(LOP) - v(LON)) / 1.2
.ends
