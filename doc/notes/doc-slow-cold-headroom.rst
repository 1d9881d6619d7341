Offset loop tail headroom at slow and cold
==========================================

The first fin-ratio amplifier used 20-fin input pairs at 1 uA per fin, 4-fin and 24-fin PMOS loads and a 24-fin subtracting pair. At ss, 0.665 V and 0 C with rscale and cscale at 1.2 the PMOS loads and NMOS inputs both need their largest gate voltages, and the third stage's tail ended 12.4 mV below its saturation voltage at the compression point, with both subtracting tails 4 to 5 mV below. This was found by running benches/gainstage.sp with a crossed-corner header.

Every input pair was doubled to 40 fins, both PMOS loads to 8 and 48 fins and the subtracting pair to 40 fins, which lowers each gate voltage by about 20 mV at the same currents and leaves the fin ratios unchanged. The worst tail of the stage now keeps 28.2 mV at that corner and 37.9 mV at ss.
