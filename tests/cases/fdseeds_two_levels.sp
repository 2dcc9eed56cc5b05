* A two-level cell for skacq.fdseeds.flatten: top holds buf (two inv) and a device of its own;
* inv is defined inside top, buf outside it. Written here as a test input.
.subckt top a y vdd vss
.subckt inv i o vdd vss
NP o i vdd vdd pmos_lvt nfin=2 l=20n    $ pull-up
NN o i vss vss nmos_lvt nfin=3 l=20n
.ends inv
XB a y vdd vss buf
NK y a 0 vss nmos_lvt nfin=1
+ l=20n
Cw_y y vss {cwire*cap_scale}
.ends top
.subckt buf i o vdd vss
X1 i m vdd vss inv
X2 m o vdd vss inv
Cw_m m vss {cwire*cap_scale}
.ends buf
