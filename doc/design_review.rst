Design review of the architecture
=================================

The plan was reviewed before any circuit was drawn. Each finding below gives the case that
failed, its severity, what was changed, and the run that now covers it. Runs are named as
``signoff sim signoff/lagless.toml BENCH`` or as the rows of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - CR and Sallen-Key sized alone at 85 ns put the 1 ns peak at 73 ns at tt, outside
       ``function_typical`` and ``function``.
     - serious
     - The shaper is sized on the whole chain. The 1 ns response peaks at 50 ns at tt.
     - ``channel`` bench, rows ``function_typical`` and ``function`` (``peak_ns`` from the
       1 ns pulse).
   * - 2
     - Shaper noise referred through Rf, and the CR loaded by the Sallen-Key input.
     - serious
     - CR and Sallen-Key are one network. The shaper's noise is integrated at ``out`` from
       its own generators.
     - ``noise`` bench prints ``shaper_enc_e`` and ``shaper_share_pct`` beside ``enc_e``.
   * - 3
     - Seven clocks a bit at 2 MHz gave a 17.5 us search that began before ``pre`` settled.
     - serious
     - Five clocks a bit at 10 MHz (2.5 us). The channel bench starts the search 14 us after
       the supply is up, when the bias filters and DAC reference have settled.
     - ``trim`` bench (search from the operating point, 2.5 us), ``channel`` bench (start at
       15 us).
   * - 4
     - Trimming at the corner's temperature ran the DAC out of range at ss_cold and ff_hot.
     - serious
     - Every search runs at 27 C. The held code is applied at the corner's temperature in a
       second ngspice run, because d_cosim cannot restart Icarus.
     - ``trim`` and ``channel`` benches (``benches/held_code.py``).
   * - 5
     - No budget for the output floor at ff_hot with full scale.
     - minor
     - Every preamplifier device's Vds - Vdsat is printed at idle and at full scale.
     - ``headroom`` bench at ss_cold and ff_hot.
   * - 6
     - A per-pole rule did not bound the phase left at crossover.
     - minor
     - The loop gain is measured whole, with the loop opened between follower A and the
       feedback pair (port ``fb``).
     - ``loop`` bench, row ``phase_margin`` at Cd 10, 20 and 30 pF.
   * - 7
     - A DAC noise of 0.2 pA/rtHz at code 16 needs more headroom than ``in`` leaves.
     - minor
     - Budgeted at 0.5 pA/rtHz with weak-inversion units. The units give 0.6 pA/rtHz.
     - ``noise`` bench (DAC at code 16).
   * - 8
     - One full-scale charge does not fit both pulse shapes.
     - minor
     - Full scale is stated per shape at tt and Cd 20 pF: 57 fC for the 1 ns pulse and
       83 fC for the triangle.
     - ``pulse``, ``linearity`` and ``channel`` benches.
   * - 9
     - The 1/f line for the input device was a guess.
     - minor
     - W L = 300 um2, and the kit's 1/f model is in every ``.noise`` run.
     - ``noise`` bench.
   * - 10
     - Follower B was kept for a wrong reason.
     - minor
     - Follower B keeps the shaper network and its full-scale current off the loop node.
       No circuit change.
     - ``pulse`` bench (``pre`` with the shaper on ``preb``).

Review of the first cut
=======================

The landed first cut was read as netlists and waveforms and measured on its own benches. Its
findings changed the plan's noise, shaper, trim and supply sections. Figures below are from
``signoff sim signoff/lagless.toml BENCH --corner CORNER`` on the netlists of this revision
(the preamplifier core and the DAC extracted, the rest schematic) unless a note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The shaper's full scale at ``out`` was about 14 mV, and its own sources gave 78 % of
       the output noise power.
     - serious
     - Two-stage amplifier (58 nV per electron at tt instead of 41), network 2.5 times lower
       in impedance, long mirror, large baseline and bias devices. The shaper now gives 36.5 to 48.9 % of the output noise
       power, and the ENC at tt is 2012 e.
     - ``noise`` bench, rows ``enc``, ``enc_typical`` and ``shaper_noise_share``.
   * - 12
     - 48 trim searches reached 11.3 mV of the 12 mV limit, with the comparator's offset
       sigma near 3 mV. The low-threshold input pair, not the latch, set the offset.
     - serious
     - Standard-threshold input pair of 64 x 1 um with kickback-cancelling copies. 100
       samples give 1.06 mV sigma and 3.25 mV worst (``doc/notes/comparator-offset.md``).
       The pair no longer decides above about 0.66 V at ss, -40 C, and the comparator is
       only clocked at 27 C.
     - ``make comparator-offset``, rows ``comparator_offset``, ``comparator_kickback``,
       ``trim_error`` (worst of 32 searches 4.1 mV, ss_cold sample 14).
   * - 13
     - Supply rejection was taken at ``pre``, while ``out`` was 8 dB worse.
     - minor
     - The row reads ``out``. The baseline is referred to ``vss`` and the two-stage
       amplifier rejects the supply at 1 MHz by 35.4 to 44.8 dB.
     - ``supply`` bench (``psrr_db`` at ``out``, ``psrr_pre_db`` beside it).
   * - 14
     - A vref 50 mV from nominal ran the search off either end of the DAC.
     - serious
     - vref is held to 25 mV either side of ``pre`` at code 16 (0.629 V at tt, 27 C). The
       searches at the two ends end at codes 7 to 26 over the corners and 16 samples.
     - ``trim`` bench (``error_low_mv``, ``error_high_mv``), ``linearity`` bench
       (``inl_pct`` at both ends), ``headroom`` bench (full scale at both ends' codes).
   * - 15
     - ``out`` was 3.4 % (tt) and 5.7 % (ss_cold) of full scale off its baseline 2 us after a
       tenfold overload.
     - minor
     - Baseline filter at about 53 kHz: a 30 uA diode (about 5 kohm) and 1 kohm on about
       500 pF of MOS capacitor, with an RC behind the amplifier. Two microseconds after a tenfold charge ``out`` is 0.33 to 0.74 % of full scale off.
     - ``shaper_overload`` bench, row ``overload_recovery``.
   * - 16
     - The load is a low-voltage PMOS cascode, not the GaAs design's bootstrapped source,
       which needs a follower output above the gain node.
     - minor
     - No circuit change. The substitution is stated in the README and in
       ``doc/notes/preamp-load-current.md``.
     - ``loop`` bench (DC loop gain 74 dB), ``headroom`` bench (load margin).
   * - 17, 18, 20
     - Gain inside the Sallen-Key does not lower its noise against the signal, a resistive
       divider for it costs about 600 e, and a tenfold overload at a gain of 4 would clip.
     - serious
     - The shaper keeps unity gain, so none of these arise.
     - ``noise`` and ``shaper_overload`` benches.
   * - 19
     - The plan's phase-margin arithmetic left no room for the extracted core's wiring at
       the gain node.
     - serious
     - Cc was cut from 0.34 to 0.28 pF, which takes out about 60 fF of extracted ``hg``
       wiring. Every bench simulates the extracted core.
     - ``loop`` bench on the extracted core (75.8 to 82.4 degrees at Cd 10 to 30 pF), row
       ``core_phase_margin`` of ``signoff/preamp.toml``.
   * - 21
     - A 10 kHz baseline filter holds the baseline for tens of microseconds.
     - minor
     - The filter sits at about 53 kHz, below the plan's 100 kHz, because the overload
       residue at ss_cold needed the larger capacitor. ``out`` still moves by 2.5 mV (tt), 4.1 mV (ss_cold) and 2.6 mV
       (ff_hot) over the last 2 us, 12 to 22 % of its full scale, so the baseline has not
       settled 17 us after the supply. Its readiness time is listed as open.
     - ``shaper_overload`` bench, ``channel`` bench from power-up.
   * - 22
     - The Sallen-Key's Q rule ignored the amplifier's finite gain and the merged
       network's source impedance.
     - minor
     - With two stages the amplifier's loop gain at the signal frequencies is large, and the
       network is sized on the whole chain's measured peaking time.
     - ``shaper_loop`` bench, ``channel`` bench (peaking time at every corner).

Second review of the plan
=========================

A second reading of the plan and the specification, without simulation, gave two cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A
     - No sign-off run put the extracted preamplifier and DAC under the rows, so an extra
       0.3 pF at the gain node could take the phase margin at ff_hot and 30 pF below 50
       degrees while the schematic row still passed.
     - serious
     - Both cells are drawn and have configurations of kind analog
       (``signoff/preamp.toml``, ``signoff/trimdac.toml``). Their ``layout`` keys in
       ``signoff/lagless.toml`` put the extracted netlists under every bench, and their
       estimated wire loads left ``channel``.
     - ``signoff run`` on all three configurations; ``loop`` bench at 30 pF on the
       extracted core.
   * - B
     - A vref range of 50 mV either side exceeded the DAC's reach over the corners and
       moved the output floor at ff_hot.
     - serious
     - Same fix as finding 14.
     - ``trim``, ``linearity`` and ``headroom`` benches at both ends of the vref range.

Review of the changed architecture
==================================

Three changes departed from the plan: the shaper's amplifier went from one stage to two, the
comparator's input pair from low-threshold to standard-threshold devices, and the preamplifier
was split into a drawn core and a schematic bias cell, with both drawn cells' extracted netlists
under the rows. They were reviewed by reading and hand arithmetic, without simulation (C1 to C6).
Findings C3 and C4 were closed later with the benches they name. The model's form departed from
the plan once it was fitted (C7).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The specification asks for a single-stage OTA around the Sallen-Key. At half scale
       about 8.7 uA of edge current flows through ``xr1`` into ``xc1``, so a 5 % lead at
       ``out`` needs under 60 ohm of closed-loop output impedance, about 17 mS of
       transconductance. A current-mirror OTA within the amplifier's 320 uA reaches at most
       about 7 to 9.5 mS (a lead near 12 %), and 17 mS needs about 0.74 mA, which would take
       the channel to about 1.8 mA.
     - serious
     - The two-stage Miller amplifier is kept as a departure from the specification, stated
       in the README. At its own output the edge lead is still about 5 % of the peak; an RC
       behind the loop (1 kohm, 4 pF) takes it to 0.35 to 0.66 % at ``out``.
     - ``shaper_pulse`` bench, row ``shaper_feedthrough``; ``supply`` bench.
   * - C2
     - ``shaper_loop`` injected only at the amplifier's inverting gate. The Sallen-Key's
       positive path through ``xc1``, ``xr2`` and the non-inverting gate stayed closed inside
       what the bench took as passive, so its 52 to 55 degrees were no phase margin.
     - serious
     - The shaper has a port ``amp`` for the amplifier's output, which the channel ties to
       ``out``. The bench opens the loop there, inside the channel, with double injection.
       The margin is 107.7 to 114.1 degrees, with crossover near 100 to 130 MHz.
     - ``shaper_loop`` bench, row ``shaper_phase_margin``; ``doc/notes/shaper-loop-margin.md``.
   * - C3
     - The shaper's start-up after power-up was never looked at: the baseline capacitor takes
       3 to 9 us of slewing and about seven time constants of 1.5 us, so ``out`` could still
       be moving at the end of the power-up run.
     - minor
     - The channel bench's 18 us power-up run left ``out`` moving by 2.5 to 4.1 mV over its
       last 2 us. A power-up bench now runs the channel for 120 us from a 2 us supply ramp
       and gives the time after which ``out`` stays within 1 % of full scale of its final
       value: about 24 to 26 us over the three corners, held to 50 us.
     - ``powerup`` bench, row ``baseline_ready``.
   * - C4
     - No row holds the shaper's own devices in saturation; the input pair's margin at
       ff_hot is about 89 mV and the tail's at ss_cold about 31 mV.
     - minor
     - The headroom bench probes the shaper's amplifier and baseline devices at idle, held to
       50 mV so that 20 mV are left at full scale. The tail had 14 mV at ss_cold and, at the
       crossing of slow devices and low resistors, 12.5 mV with a mirror twice as wide. The
       PMOS mirror now runs at 0.625 uA/um, four times its first width
       (``doc/notes/shaper-tail-headroom.md``).
     - ``headroom`` bench, row ``shaper_saturation_margin``; ``make crossings``.
   * - C5
     - The core's own loop bench fed its bias cell an ideal 10 uA at every corner, while the
       beta multiplier gives 0.7 and 1.4 times that at ss_cold and ff_hot.
     - minor
     - The bench now takes its currents from the bias cell.
     - row ``core_phase_margin`` of ``signoff/preamp.toml``.
   * - C6
     - The README allowed vref 50 mV either side and gave ``cmp`` no temperature limit, while
       the standard-threshold pair stops deciding near 0.66 V at ss, -40 C, 4 mV above the
       top of the vref range with its half step.
     - minor
     - The README states the 0.604 to 0.654 V range and that the comparator is clocked for
       the trim at 27 C only, where the trim bench covers both ends at every corner.
     - ``trim`` bench, ``comparator_kickback`` bench.

   * - C7
     - The plan's model, a two-pole transimpedance (feedback pole, then the closed-loop
       pair) feeding three shaper poles, missed the transistors' shaper peak by 19.5 % at
       tt. The loop's feedback factor has a zero at Rf Cf, which the plan's form leaves out,
       and the shaper's network fits to a CR near 77 ns and a pair near 6.7 MHz, not three
       equal 46 ns poles.
     - serious
     - The model carries the closed loop's zero and the output RC, and the fit names the
       slowest real pole the CR. A second- and third-order term at ``out``, fitted from four
       triangular charges on the transistors, carries the large-signal curvature into the
       model's INL. The model bench's peak error is 1.13 to 1.26 % over the three corners
       (``doc/notes/model-fit.md``).
     - ``model`` bench, rows ``model_agreement`` and ``cr_time_constant``.

What was checked and found sound: the second stage's swing and slew under a tenfold charge, the
zero resistor's placement at every corner, the supply current, the comparator at 27 C over the
whole vref range, and the split's bias paths and start-up (every core bias port has a DC path in
``preamp_bias``, which has no self-biased loop).

Review of the signed-off channel and the second-phase plan
==========================================================

The signed-off channel was read as netlists and waveforms and simulated again with decks of the
review's own at tt and ss_cold (noise from 1 Hz, overloads, supply steps, a 25 pF sensor behind
50 ohm). The plan for its second phase (a low-gain range, power-down, a baseline that fits in a
macro) was checked by calculation from the landed cells' sizes and operating points: the
followers' currents against the charge through Cf and Cf2, the Rf2 switch's on-resistance, the
baseline follower's currents during a tenfold overload, the leakage paths in power-down and the
macro's area from the devices' and capacitors' areas. Findings 23 to 28 changed the circuits. Findings 29
and 30 concern the drawn macro, and stay open until every block is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - The noise bench integrated from 1 kHz, while the baseline reference's noise reaches
       ``out`` unshaped and the output density still rose as 1/f there (2025 e from 1 kHz,
       2098 e from 1 Hz at tt).
     - minor
     - The noise bench sweeps from 1 Hz, so every ENC figure and the shaper's share include
       the baseline's low-frequency noise.
     - ``noise`` bench, rows ``enc``, ``enc_typical``, ``shaper_noise_share`` and ``low_enc``.
   * - 24
     - The baseline capacitor (2800/20 um of MOS, about 500 pF and 56,000 um2) was three
       times the drawn core and DAC together.
     - serious
     - ``base`` is driven by a level-shifted flipped follower from a 5 uA diode reference on
       a 100 kohm, 20 pF filter. The shaper holds 4,000 um2 of MOS capacitors and 13,863 um2
       of MIM (``doc/notes/shaper-baseline-buffer.md``).
     - Rows ``overload_recovery``, ``baseline_ready``, ``shaper_noise_share``,
       ``supply_current``, ``supply_rejection`` and ``baseline_phase_margin``.
   * - 25
     - The supply-rejection row's text named the preamplifier output, while its bench reads
       ``out``.
     - minor
     - The lock's text names ``out`` and the project's copy follows it. The datasheet's
       label is written from the row.
     - Row ``supply_rejection``.
   * - 26
     - In the low range four times the charge passes through Cf and Cf2 in the same 3 ns,
       about 135 uA from ``pre`` at Cd 10 pF, beyond follower A's sink at ss_cold.
     - serious
     - A second sink beside follower A's (80/1, on the same gate) is switched in with
       ``range`` at its source. It draws nothing in the high range.
     - ``pulse`` bench, row ``low_full_scale_rise`` (full scale at Cd 10 pF); ``headroom``
       bench, row ``low_saturation_margin``.
   * - 27
     - A 30 uA flipped follower on ``base`` left regulation while a tenfold overload drew
       21 uA and returned 15 uA, and left about 1.7 mV at ``out`` 2 us later.
     - serious
     - The follower carries 45 uA at tt (about 30 uA at ss_cold), with a level shift that
       keeps it saturated while the shunt device swings from 10 to 43 uA at ss_cold. The
       reference leg fell from 30 to 5 uA to pay for it.
     - Row ``overload_recovery`` with the buffer in place.
   * - 28
     - In the high range Cc2's switched plate has no DC path, so a power-down leaves charge
       on it that the next change of range dumps into ``hg``.
     - minor
     - A 0.55/8 um NMOS on the sinks' gate drains the plate (about 0.1 uA from 0.8 V). A
       wider 2/20 um drain loaded ``hg`` through Cc2 in the high range
       (``doc/notes/preamp-cc2-plate-drain.md``).
     - ``range_settle`` bench (changes of range after a power-down cycle and after a
       tenfold overload), row ``range_settle``.
   * - 29
     - The devices and MIM capacitors come to about 57,400 um2 before rings, straps and
       rails, so a 60,000 um2 macro does not close with the MIM tiled beside the devices.
     - minor
     - The shaper's and comparator's MIM capacitors are to sit over their MOS capacitors and
       resistors when those cells are drawn. Open: only the preamplifier core and the DAC
       are drawn.
     - Not covered yet. The drawn macro's area will be measured from its layout.
   * - 30
     - Once every leaf is extracted and the wire loads leave ``channel``, the straps between
       cells drop out of every row but the macro's own.
     - minor
     - ``channel`` is to keep wire loads for the straps, taken from the macro's extraction.
       Open: ``channel`` still holds the estimated loads of the floorplan.
     - Not covered yet.

Two sizes departed from the plan. Cc2 is about 2.3 times the gain node's extracted capacitance
rather than three times, because 28 um a side matched the two ranges' crossover on the extracted
core (``doc/notes/preamp-cc2-size.md``). The baseline buffer runs at about 30 uA at ss_cold,
under the plan's 40 uA, because it takes its current from the beta multiplier, and it still held
regulation through the tenfold overload there.

Review of the modes and the compact baseline, and of the third-phase plan
=========================================================================

The channel with the low-gain range, power-down and the active baseline (signed off at 97fe96a)
was run again from a clean clone and driven by decks of the review's own at tt, ss_cold and
ff_hot: changes of range inside a pulse train, the ranges' gains, overloads in both ranges, and
the noise parts. The third-phase plan was then checked by calculation from the landed cells: the
relative noise of the beta multiplier over its I R, the shaper's headroom for a stiffer reference,
the DAC gate's pole against the settling of a change of range, and the CPU time of the longest
runs from their step counts. Findings 31 to 40 changed the benches, the bias core, the shaper, the
low range's feedback branch and the DAC reference copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - A clean clone's ``.ci/run`` took 46 min and about 230 CPU-minutes on 8 cores, about
       2 hours on 2 cores, before any further cell is drawn.
     - serious
     - Each long transient has the largest step its waveform needs, and three end where their
       last measure reads. The CR time constant has a short AC bench of its own
       (``shaper_cr``), so the fault ``cr_cap_half`` no longer reruns the model bench. The
       budget is kept bench by bench in ``doc/ci-budget.md``.
     - CPU and wall time of ``.ci/run`` on a clean clone with an empty HOME on 8 cores:
       16 min 48 s and 108.6 CPU-minutes at 77d7b51 (``doc/ci-budget.md``).
   * - 32
     - 21.7 % of the output noise power at tt lay below 100 kHz, most of it the beta
       multiplier's 1/f noise carried by ``ishp`` to ``base``.
     - serious
     - The beta multiplier is sixteen times its former gate area at the same W/L, and the
       mirrors on the baseline's path and the reference stack grew. The bias cell's 1/f noise
       is 0.9 % of the output power at tt (``doc/notes/noise-sources.md``).
     - ``noise`` bench, rows ``noise_low_band`` (at most 8 %), ``enc_budget_typical`` and
       ``enc_budget``; fault ``bias_diode_left_small``.
   * - 33
     - A change of range moved ``pre`` by up to about 0.2 V for a microsecond, and ``out``
       needed 7.5 us to return within 1 % of full scale; no row judged ``out``.
     - minor
     - The cost is stated as a row on ``out`` at code 16 and at the highest code the trim
       reaches, with ``pre``'s excursion printed. Its first runs missed 10 us at every corner,
       because the three long DAC reference copies dumped their triode charge into the bias
       core's gate when the low range came in. One short copy replaced them
       (``doc/notes/range-change-bias-kick.md``).
     - ``range_change`` bench, row ``range_change_settle``; the datasheet's table of the
       dead time and the excursion.
   * - 34
     - The ranges' gain ratio was 3.84 to 3.89 at Cd 20 pF and moved with Cd and corner.
     - minor
     - Rf2 is 4.3 % lower and Cf2 4.4 % larger, so the ratio is centred near 4
       (``doc/notes/preamp-gain-ratio.md``). The model carries the low range's own gain at
       ``out`` (``doc/notes/model-fit.md``).
     - ``gain_ratio`` bench, row ``gain_ratio`` at Cd 10, 20 and 30 pF; ``model`` bench, row
       ``model_gain_ratio``.
   * - 35
     - The datasheet's curves and the core's picture showed the design before the baseline
       buffer and the low range.
     - minor
     - ``make datasheet-plots`` was rerun with the low range's response and ENC against Cd,
       and the layout pictures were drawn again from the built GDS.
     - ``doc/plots/datasheet_runs.md``.
   * - 36
     - A reference for ``base`` that moves less with its current needs 0.25 to 0.35 V of
       overdrive, which the shaper's headroom does not allow.
     - serious
     - The reference diode keeps its current density (now a stack of two 17.5/20 um devices at
       the W/L of the former 7/16 um), and the cut comes from gate area at the sources.
     - ``noise`` bench parts; row ``shaper_saturation_margin`` at every corner.
   * - 37
     - A filter on the DAC's gate would save about 0.5 % of the output power and stretch the
       settling after a change of range past 5 us.
     - serious
     - No filter on the DAC's gate.
     - Rows ``range_settle`` and ``range_change_settle``.
   * - 38
     - A gain-ratio row of 3.8 to 4.2 would fail at Cd 30 pF and ff_hot (about 3.76) unless the
       ratio is centred by design.
     - serious
     - As finding 34. The low range's DAC copy follows the lower Rf2, so ``range_shift`` did
       not grow.
     - Row ``gain_ratio``; row ``range_shift``.
   * - 39
     - The noise aim of 1950 e at tt does not close on the bias path and the baseline alone,
       since the reference filter's kT/C does not fall with gate area.
     - serious
     - Besides the sources of finding 32, ``xcbf`` grew from 2,400 to 3,400 um2 and the in-band
       cut is the output RC (0.4 kohm and 9.8 pF, half the kT/C at ``out``). Halving the
       Sallen-Key's 2.8 kohm against twice its capacitor lowered the shaper's Q and lost a fifth
       of the signal (``doc/notes/shaper-sallen-key-impedance.md``).
     - ``noise`` bench, rows ``enc_budget_typical``, ``enc_budget`` and ``noise_low_band``.
   * - 40
     - The trim rows' 48 searches at a 1 ns largest step alone took about 96 CPU-minutes.
     - serious
     - The searches take a 10 ns largest step, with the clock's edges as breakpoints, and
       their operating points start near the bias core's running state; the codes and errors
       of the fine-step run at tt are unchanged (``doc/notes/transient-steps.md``). A search
       run held a core for 65 s in the clean-clone run at 77d7b51.
     - ``trim`` bench, rows ``trim_error`` and ``trim_drift``; ``doc/ci-budget.md``.
   * - 41
     - The low range drew 1.585 mA at tt: its second sink added 100 uA and nothing gave way.
     - minor
     - Five injector fingers switch off there (1.467 mA); ``range_shift`` rises to 9 mV.
     - Row ``low_supply_current``.
