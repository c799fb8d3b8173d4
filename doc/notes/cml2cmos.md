# CML to CMOS converter

mlc_cml2cmos turns the divider's I clock into the rail-to-rail ck_cmos that clocks mlc_tspc16. A 2u NMOS pair with a PMOS mirror load converts the differential input to one node (db), and two inverters square it up. The pair's tail is a 1 kOhm rppd, so the divider's own common mode sets the current (about 67 uA a side at typical) and the cell needs no bias line. mlc_qdiv holds a copy of the pair, tail, mirror and first inverter on Q, so any change here must be made there too.

| port | direction | notes |
|---|---|---|
| i_p, i_n | in | I clock from mlc_qdiv, about 0.84 V mean |
| ck_cmos | out | rail-to-rail clock, in phase with i_p, into mlc_tspc16 |

## Results

benches/blocks/cml2cmos.sp drives the inputs with a differential sine at the loaded divider's typical level (0.84 V mean, 0.53 V differential amplitude) and then at its slow_hot level with a 6.4 GHz clock (0.82 V mean, 0.35 V). The load is the real mlc_tspc16 on its own supply. Delays run from the input's differential crossing to ck_cmos at vdd/2, and the power is the converter's own.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| delay rise / fall at 3.2 GHz (ps) | 128 / 128 | 160 / 153 | 104 / 108 |
| duty at 3.2 GHz (%) | 50.2 | 47.9 | 51.1 |
| duty at 2.5 GHz (%) | 50.6 | 49.4 | 51.2 |
| duty at 3.2 GHz, slow_hot input level (%) | 49.5 | 44.0 | 51.2 |
| delay at 3.2 GHz, slow_hot input level (ps) | 141 / 140 | 179 / 160 | 116 / 120 |
| power at 3.2 / 2.5 GHz (mW) | 0.27 / 0.24 | 0.22 / 0.20 | 0.32 / 0.29 |

The first TSPC stage toggles at 1.6 GHz (1.25 GHz) in every case. The converter loads i_n more than i_p, because only db swings, and that leaves about 0.4 degree of spread in the spacing of the four divider edges (see qdiv.md).

## Slow and lopsided at first

The first cut had a 7.5u tail resistor and 2u mirror devices. Driven with 0.45 V of differential amplitude at 0.86 V, it drew 0.18 mW, but db slewed between 0.28 and 0.94 V on about 70 uA, so ck_cmos came 165 ps after the input and its duty was 48.2 % at 3.2 GHz and 52.0 % at 2.5 GHz. A 2u tail resistor roughly doubles the current, and 3u mirror devices bring db's mean near the first inverter's threshold. The delay fell to 128 ps and the duty to within 0.6 % of 50 % at typical, for 0.27 mW.
