Gain cell first-stage gain below one
====================================

The first cut biased the input and output pairs near 25 uA per fin, where gm/Id of nmos_lvt is about 8. The first stage then had a gain of 0.8, the active feedback pulled the cell below unity and the cascade measured -6 dB at tt in benches/blocks/gain_cell.sp.

The pairs were widened to about 3 uA per fin (gm/Id near 15) and the first-stage drop was cut to 0.14 V, so the first-stage nodes sit near 0.56 V and the output tail keeps its headroom. The feedback pair was reduced to 0.2 mA. The cascade now gives 9.0 dB at tt and 7.2 dB at ss.
