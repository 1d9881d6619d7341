Reset test
==========

Checks
------

The ``reset`` bench compiles tests/logic/reset_tb.sv with the RTL in Icarus Verilog and runs two resets of ``kalvex_logic``. The first holds ``rstb`` low for eight rising ``ckdiv`` edges and releases it between clock edges with ``ckdiv`` running. The second asserts ``rstb`` again 33 rising edges after the first release, stops ``ckdiv`` before its next rising edge, releases ``rstb`` two periods later and lets ``ckdiv`` resume two periods after the release. The count of 33 is odd, so ``ckword`` is high when the second reset clears it. The testbench prints four counts, and each has its own row with a limit of zero.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Figure
     - Row
     - Counts
   * - ``unknown_outputs``
     - ``reset_unknowns``
     - output bits that are x or z at the end of the first reset, 33 periods after the first release, with ``ckdiv`` stopped after the second release, or 32 periods after ``ckdiv`` resumes
   * - ``wrong_reset_values``
     - ``reset_values``
     - outputs that are off their reset value at any check
   * - ``ckword_start_errors``
     - ``reset_ckword_start``
     - ``ckword`` conditions that fail, over both releases
   * - ``release_order_errors``
     - ``reset_release_order``
     - release conditions that fail, over both releases

Reset values
------------

Every output is compared with the value of its reset branch while ``rstb`` is low (1 ps after power-up, before the first ``ckdiv`` edge, just before each release, and in the second reset also as ``rstb`` falls), just after ``rstb`` rises, and in the middle of each of the first four ``ckdiv`` periods after the release. The word resets are released on the fifth rising edge, so the codes can first change on the seventh. ``ckword`` is left out of the four periods after the release, where its own check applies.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Output
     - Reset value
     - Reset branch
   * - ``ctle``, ``tap1``, ``tap2``, ``trim_de``, ``trim_ee``, ``trim_do``, ``trim_eo``, ``thr``
     - 0
     - kalvex_logic.sv, asynchronous on ``word_rst_n``
   * - ``thr_neg``, ``cal``
     - 0
     - kalvex_logic.sv, asynchronous on ``word_rst_n``
   * - ``status``
     - 0 (``STATUS_IDLE``)
     - kalvex_logic.sv, asynchronous on ``word_rst_n``
   * - ``ckword``
     - 0
     - deser.sv, asynchronous on ``div_rst_n``
   * - ``bus_rdata``
     - 0
     - regs.sv, asynchronous on ``word_rst_n``
   * - ``pattern``
     - 0
     - prbs.sv, asynchronous on ``word_rst_n``

Start of ckword
---------------

``ckword`` must not rise while ``rstb`` is low. After the release it must first rise on or before the third rising ``ckdiv`` edge, counted from the rise of ``rstb``. The RTL raises it on exactly the third. Every later rise and fall must fall on a rising ``ckdiv`` edge, with two ``ckdiv`` periods (1280 ps) from rise to rise, so ``ckword`` runs at half the ``ckdiv`` rate. At least eight rises must follow each release. With ``ckdiv`` stopped at the release, the edges are counted from the first rising edge after it resumes.

Release order
-------------

The testbench reads ``div_rst_n``, ``word_rst_n`` and ``word_clear_n`` inside ``dut``. An enabled edge is a rising ``ckdiv`` edge with ``word_en`` high, which is the edge that raises ``ckword``. Each of the following counts as one error:

- one of the three resets is high at a check while ``rstb`` is low, or rises while ``rstb`` is low,
- one of them falls while ``rstb`` is high, or rises twice after one release of ``rstb``,
- ``div_rst_n`` rises other than on the second rising ``ckdiv`` edge after ``rstb`` rises,
- ``word_rst_n`` or ``word_clear_n`` rises other than on the second enabled edge after ``div_rst_n`` rises,
- ``word_rst_n`` and ``word_clear_n`` rise on different edges, or not after ``div_rst_n``.

With the RTL as it stands, ``div_rst_n`` rises on the second rising edge after the release and both word resets on the fifth.

Cause and fix
-------------

The first version of this test found that ``bus_rdata`` and ``pattern`` had only a synchronous reset on their gated copy of ``ckdiv``. In the lane ``ckdiv`` starts only after ``rstb`` rises, so both outputs were unknown through the reset, and with ``ckdiv`` stopped in the second reset ``pattern`` kept the last word of the first run. Both registers now take ``word_rst_n`` asynchronously, like the codes. The test judges every output at every check. On a copy of rtl/ from before that change, the testbench printed ``bus_rdata off its reset value at 1 ps`` and ``wrong_reset_values = 2`` (``bus_rdata`` and ``pattern``), with the other three counts at 0.

Runs
----

The unchanged run is ``.venv/bin/python benches/reset.py`` on the RTL with the PRBS, count and loop-setting repairs and the asynchronous output resets, which printed 0 for all four counts.

To show that the value check fails, rtl/ with the repairs above was copied outside the repository and the reset of the ``ctle`` output in kalvex_logic.sv was changed from ``ctle    <= '0;`` to ``ctle    <= 3'd1;``, with every other line unchanged. The testbench was run on the copy, from the repository's root, with::

    cp -r rtl /tmp/kalvex_reset_fault
    sed -i "s/      ctle    <= '0;/      ctle    <= 3'd1;/" /tmp/kalvex_reset_fault/kalvex_logic.sv
    iverilog -g2012 -s reset_tb -o /tmp/kalvex_reset_fault/reset.vvp \
        $(for name in kalvex_pkg clock_gate deser regs sequencer offset_cal lms margin_scan prbs kalvex_logic; \
          do echo /tmp/kalvex_reset_fault/$name.sv; done) tests/logic/reset_tb.sv
    vvp -n /tmp/kalvex_reset_fault/reset.vvp

The sources are in the order of ``rtl_sources()`` in tests/logic/logic_runner.py, which the bench compiles. The copy printed::

    reset_tb: ctle off its reset value at 1 ps
    unknown_outputs = 0
    wrong_reset_values = 1
    ckword_start_errors = 0
    release_order_errors = 0
    reset test finished

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - RTL
     - ``unknown_outputs``
     - ``wrong_reset_values``
     - ``ckword_start_errors``
     - ``release_order_errors``
   * - rtl/ unchanged
     - 0
     - 0
     - 0
     - 0
   * - copy with ``ctle`` reset at 3'd1
     - 0
     - 1
     - 0
     - 0

The changed copy fails row ``reset_values``. The wrong code is found at 1 ps, the first check, while ``rstb`` is low and before the first ``ckdiv`` edge.
