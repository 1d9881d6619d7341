Slicer reference trim range
===========================

Cause
-----

The trim DAC had 1-fin half cells for its lowest bit, 1.0 mV a step in ``refp - refn``. The StrongARM's reference pair passes about 0.9 of that to the input, and the ``slicer`` bench measured 0.98 mV between trim codes 26 and 27 for seed 1 at tt, so 31 steps reached about ±30 mV at the slicer input. The bench's 20 seeds put the offset before trim at 17.1 mV sigma with a worst of 38.7 mV at ss with the first output latch, and at 14.1 mV sigma with a worst of 32.9 mV with the present one. At least one seed in twenty therefore lay beyond the range. The sigma is above the 11 mV that the two 8-fin pairs give alone, because the latch devices and the reference's own cells add to it.

Fix
---

Every trim half cell was doubled (2, 4, 8, 16 and 32 fins for ``trim0`` to ``trim4``), with its switches at half the cell width as before. N7 and N8 were reduced to keep the common mode, and R1 and R2 were later raised to 1830 Ω for the threshold step (see Slicer reference threshold step at the slicer input). A trim step is now 2.25 mV in ``refp - refn`` at tt (2.24 mV at ss, 2.34 mV at ff, from the design deck), and with the pair ratios of the ``threshold`` bench it is 2.02 to 2.04 mV at the slicer input, so the 31 steps of each sign reach about ±63 mV.

Results of ``signoff sim build/slicer/kalvex.toml slicer --corner CORNER``, 20 seeds each:

======  ============  =================  ================  ============  ========
Corner  Offset sigma  Worst before trim  Worst after trim  Out of range  CPU time
======  ============  =================  ================  ============  ========
tt      14.10 mV      33.16 mV           1.79 mV           0             5.6 min
ss      14.09 mV      32.89 mV           0.98 mV           0             5.8 min
ff      14.23 mV      33.41 mV           1.64 mV           0             8.0 min
======  ============  =================  ================  ============  ========

The residual is the decision point farther from zero at the chosen code, over both states of the output latch.

The trim cells run at about 0.3 µA a fin, where the threshold spread of their devices moves each binary weight by several percent. Over the 20 seeds the step between the two codes around the flip ranged from 1.0 to 6.3 mV at the input. The calibration keeps the code nearest the flip, so the residual is at most half that step, and a step of 10 mV would be needed to reach the specification's 5 mV.
