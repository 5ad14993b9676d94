Design review
=============

Findings R1 to R7 come from the review of the plan that was held before design work, by working
concrete cases through it. S1 comes from a second reading of the plan, with nothing simulated. Q1 to Q5
come from the review of the revised plan after the first cut (linearity by operating point, the drawn
first string, the model), also worked by arithmetic. Each case held for the plan, which was changed to
fix it. P1 to P4 come from a reading of the first cut's results, and L1 and B1 were found while they
were repaired. M1 to M5 were found while the model, its benches and the yield sweeps were built. The last column names the bench or run that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every operating point shows code 0, because d_cosim does not step Icarus at time zero and a
       registered decoder sees no clock edge. A linearity sweep of operating points would read
       T0 at all 1024 codes, and supply rejection and stability would be linearised at code 0.
     - fatal
     - Every channel figure comes from a transient with the codes clocked through the decoder.
       The linearity bench samples the end of each window and prints its worst end-of-window
       drift. Its code-0 sample is compared with the transient's own operating point. Stability
       runs on the analog core with its selects held by kit buffers, without the decoder.
     - ``linearity`` (``drift_max_lsb``, ``zero_op_diff_lsb``), ``psrr``, ``stability``
   * - R2
     - The falling full-scale step ends at code 0 with the output NMOS of buffer A and of the
       output buffer in deep triode. With a weak device the loop crosses near 12 kHz and the tail
       takes 16 to 55 us against 10 us.
     - serious
     - Low-swing rule for the output NMOS of ``ladder_buffer`` (``I2 / beta`` at most 3e-4 V2 at
       ``ff_hot`` and ``ss_hot``). The falling step to code 0 is a named case of the settling bench
       and has a block bench of its own.
     - ``settling`` (``settle_fall_us``), ``buffer_step``
   * - R3
     - Slow and hot is missed by the other corners, yet there the code-0 floor and tail are worst.
     - serious
     - Corner ``ss_hot`` runs every row.
     - every row at ``ss_hot``
   * - R4
     - A sign slip in the model's offset extraction is not caught at typical, and the plan had one
       circuit fault where two are required.
     - serious
     - Circuit faults are a tap wiring slip in ``ladder_tree_b`` against ``function_typical`` and a
       long first-string unit against the model's own INL row.
     - not built yet, listed in ``signoff/pending`` with the model
   * - R5
     - A layout fault aimed at LVS fails nothing in a configuration of kind ``models``.
     - serious
     - The drawn string gets ``signoff/string1.toml`` of kind ``analog``, whose LVS the layout
       fault must fail.
     - ``signoff/string1.toml`` (DRC, LVS, ``string1_unit_short``)
   * - R6
     - One transient through 1024 codes with XSPICE devices, 24 times over, may not fit in CI.
     - serious
     - The first cut ran one transient a run and cost 13 minutes a run, about three hours of CI on
       two cores. The linearity bench now runs the logic and the analog core apart (see Q1 and L1),
       faults stay on short rows at typical, and the CI time is measured and budgeted.
     - the run times in the README
   * - R7
     - A mid tap sits behind up to 45 kohm of string and the input pair's 3 to 7 pF of gate, so it
       settles slower than the full-scale paths.
     - minor
     - The tree's RC budget includes the pair's gate, and the function bench allows 5 us a code.
     - ``function``, ``tree``
   * - S1
     - Buffer B's phase margin was to be measured at mid-scale, where the fine tap is F0 and the
       output buffer's gate hangs on A. At the first code of every odd segment the tap is F32, so
       that gate sits on B directly and B's margin may fall below 55 degrees unseen.
     - serious
     - The stability bench measures A at code 512 (tap F0) and B at code 544 (tap F32), each with
       the transistor-level output buffer in place. With the present buffer, B keeps at least
       70 degrees there at every corner, so the predicted miss does not occur, but the row now
       covers it.
     - ``stability`` (``pm_b_deg``)
   * - Q1
     - With linearity taken on the core alone, a slip between the decoder and the trees goes unseen.
       If the kit buffers of SF3 and SF4 were swapped, fine taps 8 to 15 would trade places with 16 to
       23 and every even segment would step down by 15 LSB at one code. The function sequence then
       visited fine codes 0, 10, 21 and 31 only, where the swap errs by 8 LSB, so it would have read
       about 12 LSB against its 14 LSB bound and passed.
     - fatal
     - The channel top is split into ``ladder_logic`` and ``ladder_core``. The linearity bench
       co-simulates ``ladder_logic`` through all 1024 codes and then drives the core's select pins
       through kit buffers at the levels it read. The function sequence holds an adjacent pair at
       every fine carry in both parities and directions, and its smallest step is held at the DNL
       limit by project rows. The swap is a planted fault.
     - ``function`` (``step_min_lsb``, rows ``function_step_typical`` and ``function_step``), fault
       ``select_sf_swap``
   * - Q2
     - The locked agreement row is judged at typical without mismatch, where most of the INL budget
       is zero, so a model that dropped the offset of A against B would still agree.
     - serious
     - The linearity bench runs the model on the taps and buffer levels probed in its own sweep. A
       project row holds the INL difference to 0.5 LSB at every typical sample, and it is printed at
       every other corner and sample. In the CI run of commit 0d7ec1f it was at most 0.058 LSB at
       typical and 0.158 LSB anywhere (ff_hot).
     - ``linearity`` (``model_inl_difference_lsb``), ``model_probed_agreement``, ``tests/test_agreement.py``
   * - Q3
     - The yield sweeps at the slow and fast corners need parameters and spreads that no CI run
       makes, and spreads taken from six samples are weak.
     - serious
     - The short model bench runs at all four corners in CI, under two mismatch samples, and measures
       the spreads from 64 buffers, 4 first strings and 8 second strings in one deck, each its own
       draw. ``make yield`` repeats that characterisation and pools both samples' spreads.
     - ``model_short``, ``model_dnl``, ``model_inl``, ``make yield``
   * - Q4
     - LVS of the drawn string would fail on a clean layout, because the schematic held 32 wire
       resistors and 32 wire capacitors that extraction does not write.
     - minor
     - The wire loads left the schematic when the string was drawn, and the drawn ports equal the
       schematic's.
     - ``signoff/string1.toml`` (LVS)
   * - Q5
     - A diagonal shuffle of 40 units cannot cancel a linear gradient at every tap, because an array
       with an even side puts no unit on the centre.
     - minor
     - The placement check reports the worst residual of the drawn order and of a plain row order,
       and their ratio, and refuses a zero.
     - ``make layout`` (``ladder/placement.py``), ``tests/test_placement.py``
   * - L1
     - ngspice's ``dc`` sweep starts every point cold here, so 1024 operating points of the core
       would take about an hour a run (3.8 s a point on gmin stepping).
     - serious
     - The core's step of the linearity bench is a transient with the selects stepping code by
       code, read at the settled end of each window. Its first point is a true operating point at
       code 0 and is compared with the code-0 sample, and ``make linearity-transient`` compares the
       whole sweep with the first cut's channel transient.
     - ``linearity`` (``drift_max_lsb``, ``zero_op_diff_lsb``), ``make linearity-transient``
   * - P1
     - The falling step to code 0 has a tail of about 3.2 us at ss_hot, and the settling bench took
       its final value 20 us after the edge, where the output still lay about 0.02 LSB above it. The
       first cut's 9.30 us read about 0.1 us short.
     - minor
     - The fall's final value is the run's own operating point at code 0, and a rise that still
       moves over the second half of its window fails the run.
     - ``settling`` (``fall_residual_lsb``, ``rise_drift_lsb``), ``tests/test_settling.py``
   * - P2
     - Settling had the thinnest margin of the channel and no mismatch sample.
     - serious
     - Run at ss_hot under six samples, where it failed (see B1), and held there by a project row.
     - ``settling_mismatch``
   * - P3
     - Phase margin was measured near mid-scale only. At code 0 the output stages are in deep
       triode, and at code 1023 the input pairs are nearest their headroom.
     - serious
     - The stability bench adds codes 0 and 1023 for A and the output buffer and codes 32 and 992
       for B, and prints the least margin of each buffer.
     - ``stability``
   * - P4
     - Supply current was measured at code 512 alone.
     - minor
     - The supply bench measures codes 0, 512 and 1023 and prints the largest.
     - ``supply``
   * - B1
     - Under mismatch at ss_hot the fall to code 0 took up to 11.5 us. With a negative offset the
       output buffer holds 2.8 mV, its output NMOS is in weak inversion, and the second stage's gain
       then depends on the drain voltage alone, so the plan's ``I2 / beta`` rule stops helping. The
       whole Miller capacitor loads the slow code-0 loop.
     - serious
     - The Miller capacitor returns through 1.5 kohm to the folding cascode's source, so at code 0
       the first stage's node carries only the output gate. The worst of six samples is 2.8 us.
     - ``settling``, ``settling_mismatch``, ``stability``
   * - M1
     - The model's ``dc`` sweep over the codes put codes 996 to 1023 one code late. The model's
       output is a step function of the code voltage that the Jacobian cannot see, so a Newton pass
       at a new code first returns the old level, and near full scale a one-LSB move passes the
       default ``reltol``.
     - serious
     - The model deck sets ``reltol`` to 1e-10 and ``vntol`` to 1e-15 V.
     - ``tests/test_model.py`` (ideal staircase within 1e-12 V at every code)
   * - M2
     - The buffer's offset spread, measured on 64 copies at each corner, is 0.64 to 0.75 mV rms,
       where the error budget assumed 0.5 mV and six samples of the first buffer gave 0.53 mV. At
       4 sigma the zero-code error then reaches about 7 LSB of its 8 LSB limit.
     - minor
     - None needed. Over 10,000 model seeds a corner the zero-code error stayed between 0.45 and
       7.03 LSB and the INL's 99.9th percentile at 3.0 LSB or below.
     - ``model_short`` (``offset_sigma_mv``), ``make yield``
   * - M3
     - The short model bench needs mismatch for its spreads, but a nominal run has mismatch off
       and a row takes no fewer than two samples.
     - minor
     - Its rows run under two fixed-seed samples at each corner, and the model's own DNL and INL
       are judged on each.
     - ``model_dnl_typical``, ``model_dnl``, ``model_inl``
   * - M4
     - The yield sweep first drew each unit around the characterised tables, which already hold
       that run's own mismatch draw, so the mismatch of one sample was counted twice.
     - minor
     - Units are drawn around equal units. The extraction holds no resistance, so the drawn string's
       nominal tap ratios are those of equal units.
     - ``tests/test_yield.py``
   * - M5
     - The CI run of commit 334123d used 153 CPU minutes in all, over the budget of 120 for its
       simulations. The stability deck's six core copies took 48 s for each of its five operating
       points, and the linearity bench spent much of its time evaluating devices that did not move.
     - serious
     - The stability bench runs one deck a code with one copy of the core, and the linearity bench's
       logic step bypasses the evaluation of idle devices. Bypass on the core step left its
       operating point at code 0 wrong by 16.6 LSB, so the core runs without it.
     - run time in the README, ``make linearity-transient``

