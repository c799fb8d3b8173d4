# Sizing tables

We size the analog cells by gm/ID, so we keep tables of the kit devices (sg13_lv_nmos, sg13_lv_pmos) and of the kit inverters at each corner in build/sizing/<corner>/. `python3 sizing/tables.py --all` rebuilds all three corners in about 30 s (two ngspice runs per corner, one after the other). `--corner slow_hot` builds one corner and `--out` moves the tables.

## Device tables

Each device is a W = 2 um, ng = 2 transistor (1 um fingers) with source and bulk at ground. One dc run sweeps Vgs from 0 to 1.2 V in 5 mV steps at every length (0.13, 0.26, 0.5 and 1.0 um) and drain voltage (0.3, 0.6 and 1.2 V). The PMOS sweep is mirrored, so its Vgs, Vds and drain current are negative, as simulated. gm is dId/dVgs along the sweep, and gds is dId/dVds from two copies of the device biased 10 mV either side of the drain voltage. Because both are differences of nearby currents, the deck runs with reltol 1e-5. At the default 1e-3 gm carries about 1 % of Newton noise.

The gate capacitance comes from the PSP operating point. The kit wraps PSP as N<name> inside its subcircuit, so in ngspice 45 an instance `xm1` of sg13_lv_nmos is read as `@n.xm1.nsg13_lv_nmos[cgg]` (the vector must be saved before the analysis). PSP's cgg is the intrinsic part only, and its overlap and fringe capacitance sit in cgsol and cgdol. We add the three. At short length the overlap is the larger part (at L 0.13 um, Vgs 0.6 V, about 0.36 fF intrinsic against 1.24 fF overlap per um), and gm over 2 pi times the sum equals the fug that PSP reports.

| Column | Meaning |
|---|---|
| l_um, w_um | drawn length and total width |
| vds_v, vgs_v | bias, signed as simulated |
| id_ua | drain current into the drain (negative for PMOS) |
| id_w_ua_um | abs(ID)/W |
| gm_us | dId/dVgs |
| gm_id_per_v | gm/abs(ID) |
| gds_us | dId/dVds |
| gain | gm/gds |
| cgg_ff | cgg + cgsol + cgdol |
| ft_ghz | gm/(2 pi Cgg) |
| vth_v | PSP threshold, as a magnitude |

A design point is read off the sweep at its length and drain voltage. For example, an NMOS at L 0.13 um and Vds 0.6 V biased at gm/ID 12 needs 11.5 uA/um, so 20 uA needs W = 1.74 um, and its fT is 16 GHz. Above threshold gm/ID falls with Vgs, so interpolate on that side of the gm/ID peak (sizing.tables.at_gm_id does this).

Typical corner, Vds 0.6 V (PMOS -0.6 V):

| Device | L (um) | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gm/gds |
|---|---|---|---|---|---|
| nmos | 0.13 | 8 | 38.7 | 33.6 | 17 |
| nmos | 0.13 | 12 | 11.5 | 16.1 | 17 |
| nmos | 0.13 | 16 | 4.3 | 8.6 | 17 |
| nmos | 0.5 | 12 | 6.0 | 3.0 | 27 |
| pmos | 0.13 | 8 | 18.1 | 17.7 | 16 |
| pmos | 0.13 | 12 | 6.5 | 10.0 | 18 |
| pmos | 0.13 | 16 | 2.8 | 6.0 | 21 |
| pmos | 0.5 | 12 | 1.9 | 0.9 | 104 |

The peak fT at typical is 71 GHz (NMOS) and 38 GHz (PMOS) at L 0.13 um and Vds 0.6 V. Weak inversion tops out at a gm/ID of about 28 (0.13 um) to 32 (1 um). At the same gm/ID the slow_hot corner gives about 30 % less current between gm/ID 8 and 16 (L 0.13 um), but only a half to a third of it near gm/ID 20, where the hot device nears its lower peak of about 23. A bias chosen close to the peak therefore moves the most across corners.

Against PSP's own values, the differenced gm agrees to 0.3 % in weak inversion (the error of the 5 mV step) and to 0.03 % above threshold, and gds to 0.03 %. tests/test_sizing.py checks this on one device.

## Inverter table

Each of sg13g2_inv_1, _2 and _4 drives a plain capacitor of 2 to 100 fF. Its input is driven by a copy of the same cell, so the input edge is that of a chain. Delays are taken at vdd/2 and the output edges from 20 % to 80 %.

| Column | Meaning |
|---|---|
| cell, load_ff | inverter and load |
| tplh_ps, tphl_ps | delay to the rising and falling output |
| delay_ps | mean of the two |
| rise_ps, fall_ps | output 20 to 80 % times |

At typical and 10 fF the mean delay is 45 ps for inv_1, 29 ps for inv_2 and 21 ps for inv_4. At 50 fF it is 145, 79 and 47 ps. slow_hot is about 1.4 times slower and fast_cold about 0.7 times.
