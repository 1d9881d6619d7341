clk_div reset state
===================

Cause
-----

The ``clk_div`` deck read the reset state at 350 ps and found ck4 low and ckdiv high at ff, the opposite of tt and ss. The flops hold their state by charge, so the operating point leaves them in any state (at ff ``half``, ``quada`` and ``quadb`` all start high). The synchronizer asserts ``rst`` on the first ck0 rising edge, and the counter takes its reset state (``quadb`` high, so ck4 high and ckdiv low) only on the second. At ff that edge comes at about 360 ps, after the reading, and ck4 rose at 380 ps. At tt and ss the operating point happened to put ``quadb`` high already.

Fix
---

rstb must stay low for at least two ck0 rising edges after the clock starts, and the benches hold it for four or more. The ``clk_div`` deck releases rstb at 800 ps and reads the reset state at 750 ps, and the lane bench releases it at 0.8 ns as well. ck4 then rests high and ckdiv low in reset at tt, ss, ff and the six crossed corners. With the static flops the operating point still leaves the counter in any of its states, so the rule stands. After the release, ck4 first falls 406 ps (tt), 444 ps (ss) and 384 ps (ff) after rstb in the deck, on the third ck0 rising edge (393, 423 and 375 ps with the TSPC flops). The static flops let ck4 fall later after its ck0 edge, so in a 100-bit lane run at ss ckdiv first rises 1.1 ps after the fourth ck0 rising edge that follows the release (22.7 ps before it with the TSPC flops). The lane bench then counts four edges before ckdiv, although the divider leaves reset on the same edge as before.
