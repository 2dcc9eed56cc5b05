* bias_gen: mirrors of the 20 uA reference current for the CTLE, the limiter and the ring's DAC.
* Topology: the bench pushes iref into the diode-connected NMOS NR; NM1 copies it (1:1) out of
* the diode-connected PMOS NPD at node pg; PMOS mirrors NPC, NPL and NPA source the output
* currents out of ib_ctle, ib_lim and ib_dac into the diode-connected NMOS of each receiving block.
* Operating point (bench bias_gen_op): v(iref) = 0.337 V, v(pg) = 0.338 V at tt; outputs into the
* receivers' diodes (0.337 V): ib_ctle 39.96 uA, ib_lim 19.98 uA, ib_dac 19.98 uA at tt; 38.1 /
* 19.06 / 19.06 uA at ss, 42.4 / 21.2 / 21.2 uA at ff. Compliance of ib_dac (tt): 20.9 uA with
* the pin at 0.25 V, 18.5 uA at 0.45 V.
* Sizes: every device runs at 5 uA a fin (Vgs ~ 0.34 V), the same density as the
* receiving diodes, so that the mirrors' ratios are fin ratios. 4 fins for 20 uA keeps the
* diode's Vgs well above the threshold (a stiff reference against the bench source's resistance).
* ib_ctle = 40 uA (2x) feeds the CTLE's 8-fin diode that sets 2 x 0.3 mA of tail (ideal);
* ib_lim = 20 uA feeds din_buf's 4-fin diode; ib_dac = 20 uA nominal, as the DAC is designed for.
* The PMOS outputs sit at 0.34 V: Vsd = 0.36 V, the same as the PMOS diode's, so the ratios
* hold at tt (at ss Vsd 0.32 V against the diode's 0.37 V: 5 % low).
* Total from vdd: 20 (pg branch) + 40 + 20 + 20 = 99.9 uA at tt (bench bias_gen_op), and iref's
* 20 uA.
.subckt bias_gen iref ib_ctle ib_lim ib_dac vdd vss
NR  iref iref vss vss nmos_lvt nfin=4 l=20n    $ reference diode, 20 uA
NM1 pg iref vss vss nmos_lvt nfin=4 l=20n      $ 1:1 copy into the PMOS diode
NPD pg pg vdd vdd pmos_lvt nfin=4 l=20n        $ PMOS diode, 20 uA
NPC ib_ctle pg vdd vdd pmos_lvt nfin=8 l=20n   $ 2x: 40 uA to the CTLE
NPL ib_lim pg vdd vdd pmos_lvt nfin=4 l=20n    $ 1x: 20 uA to din_buf
NPA ib_dac pg vdd vdd pmos_lvt nfin=4 l=20n    $ 1x: 20 uA to the ring's DAC
Cw_pg pg vss {cwire*cap_scale}                 $ wire load, every local net
Cw_ib_ctle ib_ctle vss {cwire*cap_scale}
Cw_ib_lim ib_lim vss {cwire*cap_scale}
Cw_ib_dac ib_dac vss {cwire*cap_scale}
.ends bias_gen
