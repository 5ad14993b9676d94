Design review
=============

Findings R1 to R7 come from the review of the plan that was held before design work, by working
concrete cases through it. S1 comes from a second reading of the plan, with nothing simulated. Q1 to Q5
come from the review of the revised plan after the first cut (linearity by operating point, the drawn
first string, the model), also worked by arithmetic. Each case held for the plan, which was changed to
fix it. P1 to P4 come from a reading of the first cut's results, and L1 and B1 were found while they
were repaired. M1 to M5 were found while the model, its benches and the yield sweeps were built.
N1 to N9 were found while the linearity bench's cost, the buffer's offset and the settling over
large steps were worked on, in a reading of the CI runs and of a million-seed yield sweep. E1 to E3
come from the review of that work, which repeated its CI run on a clean clone, ran the channel at
corners outside the CI and crossing sets, and tried the dc route on the CI run's own decks. D1 to D4
come from the third review of the plan, on power-down and power-on, worked by hand from the model
cards with nothing simulated. W1 to W6 were found while the power-down was built. The last column
names the bench or run that now covers the case. D5 comes from the same third review and was met
when the other leaves were drawn, and X1 and X2 were found while they were drawn.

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
     - Circuit faults are a tap wiring slip in ``ladder_tree_b`` against ``function_typical`` and two
       adjacent units of ``ladder_string2`` on one tap against the model's own DNL row. The long
       first-string unit of the plan was dropped once the string was drawn, because only its LVS
       would still see it.
     - faults ``tree_b_tap_swap`` (``function_typical``) and ``string2_repeat``
       (``model_dnl_typical``)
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
   * - N1
     - A clean-clone CI run summed 219 CPU minutes on another host, where a 2-core machine can finish
       about 200 in two hours. The linearity bench was 70 % of it. Its core step restarted every
       code at 0.1 ns after the breakpoints of the select drive's 2 ns edges and took 21,000 time
       points.
     - serious
     - Behavioural select drives without breakpoints, one marker source with a breakpoint at each
       sample and 300 ns before it, and 2 us windows where 3 us were. Side by side a whole run
       takes 0.89 of the committed bench's CPU time, with every code within 0.001 LSB. Half was
       asked for and is not reached, because fewer time points cost more Newton iterations each.
       It is listed in ``signoff/pending``.
     - ``tests/test_sweep.py``, ``doc/notes/linearity-select-drive.md``, run time in the README
   * - N2
     - The buffer's offset spread was 0.64 to 0.75 mV rms against the 0.5 mV of the error budget
       (M2), because the folding sinks carried 1.7 times the pair's transconductance.
     - serious
     - The input pair is 1000/4 in weak inversion, so its transconductance outweighs the sinks and
       the mirror load, and the sinks carry a fifth more than the tail to stop a slewing overshoot.
       The Miller capacitor grows to 12 pF for the pair's transconductance. Longer sinks at
       constant overdrive left buffer A 48 to 53 degrees at ff_hot and would have put four times
       the gate on bias_n, so they were not taken.
     - ``buffer_offset`` on ``model_short.offset_sigma_mv`` at every corner and sample
   * - N3
     - Over 1,000,000 model seeds the worst DNL reached -0.47 LSB (tt) and -0.51 LSB (ss_cold) at
       code 1, where 10,000 seeds showed -0.14. When the offsets of A and the output buffer sum to
       about -4.7 mV, the output buffer's code-0 level reaches its floor and the first step shrinks.
       The zero-code error reached 7.56 and 7.77 of its 8 LSB from the same sum.
     - serious
     - The lower offset (N2) narrows the sum. Over 1,000,000 seeds of commit 59502df the worst DNL is
       -0.117 LSB (tt) and -0.122 LSB (ss_cold), away from code 1, and the zero-code error stays
       within 1.12 to 6.31 LSB.
     - ``make yield`` with ``YIELD_SEEDS=1000000`` at tt and ss_cold, outside CI
   * - N4
     - Below a code-0 output of about -0.7 mV the model's floor keeps falling towards 0 V, where the
       transistors hold a hard floor of 60 to 80 uV. The model then reaches a DNL of -0.9 LSB at an
       offset sum of about -6.35 mV against -6.05 mV for the transistors.
     - minor
     - Not mended. No seed of the million-seed sweeps comes near either sum. It is listed in
       ``signoff/pending``.
     - ``doc/notes/yield-million-seeds.md``
   * - N5
     - After the jump from code 192 to 800 at ss_cold the function bench showed OUT still 0.96 LSB
       low 3.7 us after the edge. The trapezoidal rule left an undamped point-to-point ringing on
       stiff nodes at the bench's loose tolerances, and the buffers rectified part of it.
     - serious
     - The function bench integrates with Gear, where the jump settles in 1.5 us. The settling bench
       gains five jumps across the scale in both directions and parities, and its figure is the worst
       step. A real tail of about 0.1 LSB with a time constant near 0.7 us remains on the buffer's
       bias_n node.
     - ``settling``, ``settling_mismatch``, ``tests/test_settling.py``
   * - N6
     - In the same run the select lines sat 3.6 to 4.5 mV beyond their rails until the clock fell.
     - minor
     - The same ringing as N5, gone with Gear. Bypass, the bridges and the kit buffers were ruled
       out by runs.
     - ``function``, ``doc/notes/select-levels.md``
   * - N7
     - The function bench's end-of-window drift reached 0.94 LSB at ss_cold, so its step row read
       samples that had not settled.
     - serious
     - The bench prints the drift of the windows that its step row reads (``step_drift_max_lsb``),
       0.0069 LSB at ss_cold with Gear.
     - ``function``, ``tests/test_function.py``
   * - N8
     - The locked first-string row now holds every corner, which a project row duplicated.
     - minor
     - The project row is gone and the locked copy is current.
     - ``string1_tap_error``
   * - N9
     - The sweep, agreement, characterisation and model modules imported each other in a circle.
     - minor
     - The ngspice runner and the deck rendering sit in one module below them, and the model on
       probed parameters in another.
     - ``tests/test_ngspice.py``
   * - E1
     - With the wide input pair and its 12 pF Miller capacitor, buffer A kept 57.0 degrees of phase
       margin at sf, 3.6 V, 85 C with low passives (62.9 before the offset change), B 57.1 and the
       output buffer 59.6. No CI or crossing corner had a process skew.
     - serious
     - The crossings gain sf and fs at both temperature and supply ends. The two worst for phase
       margin, sf at 85 C at 3.0 V and at 3.6 V with low passives, are corners of the channel's
       configuration, where every row without its own corner list runs. The output stage carries
       5 mirror units and the Miller capacitor is 14 pF, which hold every buffer above 62 degrees
       at every CI corner on the schematic, with the offset unchanged.
     - corners ``sf_hot_low`` and ``sf_hot_high``, rows ``pm_buffer_a_room``, ``pm_buffer_b_room``
       and ``pm_output_room`` (60 degrees), ``doc/notes/buffer-phase-margin.md``
   * - E2
     - The budget of 100 CPU minutes could not be judged, because the same commits summed 110 and
       219, then 196 and 143 CPU minutes on different hosts and days.
     - serious
     - The measure is a wall time under a fixed share of the machine: the clean-clone CI run pinned
       to four cores ends within 50 minutes, so that a 2-core host finishes within its two hours.
       The linearity bench reads the decoder without the kit buffers and drives the core's selects
       from sources, at about 0.63 of its earlier cost.
     - the pinned CI run in the README, ``doc/notes/linearity-select-drive.md``
   * - E3
     - A dc sweep looked like the way to a much cheaper linearity bench. With the sign-off's
       start-up file, a sweep of an unconnected source on a CI core deck fell back to true gmin
       stepping at every point (about 2,400 iterations a point against about 67 a code in the
       transient), and so did ``ladder_buffer`` alone on a string tap.
     - minor
     - The dc route is closed. The cost comes from evaluating fewer devices at each Newton
       iteration.
     - ``doc/notes/linearity-select-drive.md``
   * - D1
     - VDDL absent while VREF is present. With a switch at the foot, every tap of the first string
       floats up to 1.2 V in power-down, and each tap is a p+ drain of a tree PMOS whose n-well is
       VDDL. The junction at T32 alone would draw about 2 mA from VREF and back-drive VDDL.
     - serious
     - The reference switch is an NMOS from the VREF pin to the string's top, its gate on PDB, and
       the foot holds every tap at 0 V in power-down. ``ladder_string1`` keeps its ports. The switch
       is 18 to 32 ohm at the four specification corners, about 0.2 LSB at full scale.
     - ``poweron`` rows ``poweron_unpowered_logic`` and ``poweron_unpowered_reference``,
       ``powerdown`` row ``pd_reference``
   * - D2
     - The controller browns out and VDDL returns with EN high and RST_N not asserted. The decoder's
       flip-flops power up at an arbitrary code and the channel would wake at full drive. The
       co-simulated decoder hides it, because with VDDL at 0 the bridge reads a reset.
     - serious
     - RUN is EN and RST_N, formed by a kit and2 gate, so the channel is down while RST_N is low.
       The datasheet asks for RST_N low until VDDL reaches 1.62 V and says that the power-up state
       of the flip-flops is argued, not simulated. Since OUT stays low in the co-simulation either
       way, the bench also reads VDDA's current at the end of the reset, which a running channel
       cannot pass.
     - ``poweron`` rows ``poweron_return`` and ``poweron_return_supply``
   * - D3
     - The wake row could not fail on a dead bias. With the beta multiplier left at zero current, OUT
       stays at the 0 V that the pull-down left, which is also its value at the end of the window.
     - serious
     - The wake's target is OUT's level at code 1023 in the same run before EN fell, and the three
       sink currents must be within 10 % of their earlier values 20 us after EN rises.
     - ``powerdown`` rows ``wake`` and ``wake_sinks``, ``tests/test_power.py`` (a dead bias and a
       wake that settles after the window both fail)
   * - D4
     - Each buffer's bias_n node carries about 18 pF of sink gate, charged by about 2 uA at ss_cold.
       Lowering the sinks' offset by area alone would push the wake past 20 us.
     - serious
     - The earlier offset work kept the sink area and enlarged the pair. When the offset row needed
       more (W5), the sinks became two L=20 devices in series and the bias_n branch grew to 1.8
       mirror units, so that bias_n still charges within the budget. In the CI run of commit
       56fd7cf the wake at ss_cold is the sinks back in 0.39 us, bias_n within 1 mV in 15.4 us and
       OUT within 0.5 LSB in 15.4 us, against 20 us, with the folding nodes discharged from VDDA
       (W6).
     - ``powerdown`` row ``wake`` (``wake_sinks_us``, ``wake_bias_n_us`` printed beside it),
       ``model_short`` row ``buffer_offset``
   * - D5
     - Drawing ``ladder_tree_b`` and ``ladder_string2`` disables their planted faults. The tree fault
       patches a schematic that no bench simulates any more, and the string fault patches a
       tap-wire resistor that the drawn cell no longer has. A fault that is not caught fails CI.
     - serious
     - The tree swap moved to the ``xtree_b`` instance line of ``ladder_core``. The repeated fine tap
       moved to ``layout/string2.tcl`` with ``build = "make layout"``. Joining F6's track to F5's
       would short two ports, which Magic can't extract, so the patch hangs unit 6 from F5 and
       leaves F6 on unit 5's open end.
     - faults ``tree_b_tap_swap`` (``function_typical``) and ``string2_repeat``
       (``model_dnl_typical``)
   * - W1
     - With the output stage's gate pulled to VSSA in power-down, the output load came back within
       0.3 us of a wake while the folding sinks were still off, and OUT overshot to 2.3 V at code 0
       (ss_cold) and by 527 mV at code 1023 (tt). The wake row passed, because OUT came back in time.
     - serious
     - The stage's gate goes to VDDA in power-down, so the output device holds OUT at VSSA until the
       first stage is biased. A project row holds the overshoot.
     - ``powerdown`` row ``wake_overshoot``, ``doc/notes/buffer-power-down.md``
   * - W2
     - During a 10 us VDDA ramp with EN low, OUT followed VDDA by about 1 % until a power-down switch
       could conduct, and the discharge of buffers A and B, which float to about 0.48 V while only
       VDDL is up, dragged it below ground through the output buffer's input pair. The peaks were
       30.5 mV at tt and 37.7 mV at ss_cold.
     - serious
     - ``ladder_enable`` clamps OUT to VSSA from the logic rail while RUN is low, before VDDA rises.
     - ``poweron`` row ``poweron_ramp``, ``poweron_slow`` row ``poweron_slow``,
       ``doc/notes/buffer-power-down.md``
   * - W3
     - The plan asks for power-down once VDDL falls below about 1 V. Referred to VDDA, 1.98 V between
       VDDA and RUN in the run state (3.6 V against 1.62 V) cannot be told from 2.0 V with VDDL at
       1.0 V and VDDA at 3.0 V, so the shifter asserts power-down at 0.52 to 0.84 V of VDDL.
     - minor
     - Accepted and stated in the datasheet. Between about 0.5 and 1 V of VDDL on a slow brown-out
       the tree junctions can conduct, though not once VDDL has gone.
     - ``benches/enable_slow.sp`` (outside CI), ``doc/notes/enable-vddl-trip.md``
   * - W4
     - Since the reset powers the channel down, every channel bench starts from power-down. The
       settling bench took the fall's final value from the operating point, now 0 V, and its first
       rise started while the channel was still waking at ss_cold.
     - minor
     - The fall's final value is the output at the end of its window under the drift check, and
       the first window is 20 us, the wake's limit.
     - ``tests/test_settling.py``, ``doc/notes/settling-final-value.md``
   * - W5
     - The power-down switches moved the short model bench's buffer copies onto other mismatch
       draws, and the offset row failed at ss_cold, sample 2 (0.525 mV). The design's sigma there
       was about 0.46 mV, so the row had passed on a lucky draw, and with 64 copies an estimate
       scatters by about 9 %.
     - serious
     - Each folding sink is two L=20 devices in series, the kit's longest, which halves its share.
       A stronger bias_n branch (1.8 mirror units) keeps the wake within budget. In the CI run of
       commit 56fd7cf the eight estimates lie at 0.36 to 0.44 mV.
     - ``model_short`` row ``buffer_offset``, ``doc/notes/buffer-offset.md``
   * - W6
     - On a wake the cascode bias came up within nanoseconds, and the output stage's gate, held at
       VDDA, shared its charge with the folding nodes at 0 V and the Miller capacitor. The output
       device turned off while the load was back, and OUT jumped by 258 mV on the wake from reset
       at code 0 (ss_hot). The wake's overshoot row, at code 1023, could not see it.
     - serious
     - The folding nodes go to VDDA in power-down, so the cascodes stay off until the sinks pull
       them down. The sinks must then discharge the Miller capacitor from VDDA, so the wake at code
       1023 takes about 15 us at ss_cold, and a wake at code 0 at ss_cold has not reached the code's
       level 25 us after the reset (OUT stays below it). A project row holds OUT's peak during the
       wake from reset.
     - ``settling`` row ``reset_wake_peak``, ``powerdown`` row ``wake``,
       ``doc/notes/buffer-power-down.md``
   * - X1
     - Drawn, the enable's x node carried about 38 fF of wiring beside its 35 fF hold capacitor. At
       ss_cold the fail-safe stack then needed more than 2 us to pull x up after VDDL was lost, a
       VDDA dip in that time left x low, and PDB rose to 1.4 V on the ramp that followed.
     - serious
     - The hold capacitor is 3 x 3 um, which lets x rise in 1.7 us. A larger one was slower still.
       PDB peaks at 4.2 mV at worst, and at 18 mV on a 10 ms ramp at ff_hot.
     - the enable block bench of ``make blocks``, outside CI
   * - X2
     - Magic writes each MOS finger as a device, so the extracted cells held 615 MOS against 381
       with the fingers joined, and the channel benches ran two to five times as long. The pinned CI run would
       have taken well over its 50 minutes.
     - serious
     - The channel simulates the leaves with MOS from their extraction with parallel fingers joined
       into one device each (``ladder/netlist.py``), every capacitor kept. The leaves' own rows
       simulate the extraction as it is.
     - the pinned CI run in the README
   * - Y1
     - A VDDA ramp with EN high released power-down long before the bias started, and the output
       loads drove FA, FB and OUT towards VDDA (2.47 V, ss_cold).
     - serious
     - The bias holds the buffers down until its sinks run.
     - ``startup``, ``startup_fast``
   * - Y2
     - A 1 ms VDDA ramp with EN high at code 1023 released the buffers too early, and FA and FB
       reached 2.16 V.
     - minor
     - The release also waits until VDDA exceeds VREF by a PMOS Vgs.
     - ``startup_slow``
