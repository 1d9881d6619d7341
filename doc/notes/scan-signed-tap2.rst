Scan bench with a signed tap 2
==============================

Cause
-----

Once tap 2 took either sign, the ``scan`` bench missed its row at tt with 9.88 steps against at most 2 (hand run). The scan case in tests/logic/scan_cases.py still read tap 2 from bits 11:6 of ``TAPS`` alone, so the trained code of −12 reached the model as +12. The receiver in the harness decided with −12, because it decodes the ports, and its scanned eye of 98.5 mV was held against a model eye of 68.4 mV taken with tap 2 adding its cursor.

Fix
---

The scan case reads the taps through the same decoding as the other logic cases, with bit 18 of ``TAPS`` as the sign of tap 2. The bench then gives 0.04 and 0.24 steps at tt and ss (hand runs).
