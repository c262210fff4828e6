MUDSIT design review
====================

The plan was reviewed before design work by reviewers who took no part in it, working from the
requirements and the plan alone. Each finding below has its failing case, its severity, the fix
that the design carries, and the test or run that covers it. A finding whose part is not built yet
named that part while it stood on ``signoff/pending``. The findings of the review of the built
specification that are not built yet say so.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A fixed 32 ns frame never measures the 4 to 1 interval, and a plain rotation biases that
       pair by 115 ps.
     - serious
     - Blocks of eight frames with a fixed start channel and a ``late`` mask, the first frame of
       each block uncounted.
     - ``tests/test_logic.py`` feeds the RTL from an ideal asynchronous tone and compares the four
       pair counts at zero skew and with 5 ps on one channel. The ``logic`` bench counts 688,128
       frames on every pair in 2^20 frames of the model at zero skew, with event totals within
       one picosecond's worth.
   * - P2
     - A 4 ns, 64 ns or 128 ns lag puts 230 MHz on or near a dead band of the ZCD2 slope.
     - serious
     - A 32 ns lag, usable from 226 to 242 MHz, and the tone set at 230 MHz +- 2 MHz.
     - ``make model-tone`` sweeps the tone from 226 to 242 MHz on the model (0.24 to 0.94 ps rms
       at 11 frequencies) and runs the absent, synchronous and 250 MHz tones, with the results in
       the design notes. See T1 for tones near a simple fraction of the frame rate.
   * - O1
     - Pinning channel 1 at code 64 needs 50 ps from channel 2 for skews of +25 and -25 ps.
     - serious
     - The mean code is held at 64, each channel is centred between its neighbours, codes clamp.
     - ``cal`` bench (``phase_spacing``) with the model's codes for skews (+25, -25, +10, -10) and
       (+25, -25, -25, -25) ps on the extracted array, and the ``logic`` bench's settling checks
       from both sets.
   * - O2
     - With 50% phases channel j+2 starts tracking on channel j's sampling edge and kicks the shared
       source by a code-dependent step.
     - serious
     - Tracking starts from an untrimmed delayed edge, at least 300 ps after the latest sampling
       edge of channel j-2.
     - ``th`` bench ``image_spur_dbc`` with codes 0, 64, 0, 127.
   * - O3
     - With equal phases and codes 64 the whole-circuit rows cannot fail, whatever the code bus or
       the comparator slot does.
     - serious
     - Skewed phases, codes from a trim search on the whole circuit, a run across the 4 to 1 and
       1 to 2 block boundaries, and decision errors that count missed, wrong-slot and double
       firings.
     - ``top`` bench (``spacing_error_ps``, ``decision_errors``).
   * - O4
     - With a fixed reference current the step follows the supply and the capacitor corner, and a
       halved mirror current escapes the trim rows.
     - moderate
     - Step target 1.0 ps within 25% at every corner, and a planted fault that throws one channel
       beyond the trim range.
     - ``trim`` bench at four corners, and the planted fault ``mirror_leg_quarter`` (channel 2's
       filter leg of the mirror drawn small, moving that channel about 150 ps), caught by
       ``phase_spacing`` through the model's codes at every corner.
   * - L1
     - A ``late`` mask changed at the frame boundary reaches the four gates in different frames and
       biases the counts by 2 to 20 ps.
     - serious
     - clk_cal's active edge in mid-frame, and ``late`` latched once per frame in ``seq`` on the
       ck1 capture pulse, used from the next frame on.
     - ``top`` bench checks every firing slot against the mask the logic drove, across the 4 to 1
       boundary, and compares the logic's counted pairs with the held replica values.
   * - L2
     - A shared code bus changing at any moment can pass through 0 or 127 during a sampling edge.
     - moderate
     - A 7-bit code latch per channel in ``seq``, opened by that channel's own phase 2 ns from its
       trimmed edge, and override pins synchronised to clk_cal and taken only when stable.
     - ``top`` bench ``glitch_ps``, read on channel 4's pins moved from 63 to 64 in the confirm
       run, and the decision run's override toggle through the logic.
   * - L3
     - Code 127 plus one wraps to 0, a 95 ps jump.
     - serious
     - Saturating codes.
     - The ``logic`` bench drives a channel 200 ps beyond the range both ways and checks that the
       codes reach 0 and 127 with no step over one LSB, and that the other codes shift off an end.
   * - B1
     - The benches needed several times their CPU budget at a 1 ps step.
     - serious
     - A 10 to 20 ps maximum step with breakpoints at the clock edges, one switch per bit, blocks
       of eight frames, and the power bench split into an analog and a logic run.
     - ``tests/test_crossing.py`` compares the interpolated crossing at the long step with a 1 ps
       run, and every bench prints ``cpu_s``. The README keeps the CPU sum of a CI run.
   * - B2
     - 200 draws of 2^24 frames do not fit the model bench's time.
     - serious
     - Windows sized from the model's own count error, 2^21 frames a draw.
     - ``tests/test_model.py`` prints the model's frames per second (about 900,000, 2^21 frames of
       a draw in 2 to 3 CPU-s), and the ``model`` bench runs 200 draws of 2^21 frames at each
       corner, its CPU time in the README's table.
   * - B3
     - Starved trunks in the array see different neighbours, tens of femtofarads apart.
     - serious
     - Grounded shields, dummy trunks and a rotating trunk order, matched within 4 fF.
     - The trunk row of ``signoff/dlyarray.toml`` on the drawn array (0.22 fF).
   * - B4
     - A 2.5 ps slow-corner step fails the mismatch rows through the 63 to 64 step.
     - serious
     - Nominal step at most 1.25 ps at every corner.
     - ``trim`` mismatch rows, ten samples at each corner.
   * - B5
     - The 198th of 200 draws is about 2.1 times the expected rms, not 1.5 times.
     - moderate
     - Residual skew about the four-channel mean and the budget redone with 2.1.
     - The ``model`` bench prints ``skew_rms_198_ps``, the 198th of 200 rms values about the
       four-channel mean.
   * - F1
     - Instants read from a slow ramp are no better than the simulator's voltage tolerance.
     - serious
     - Instants from held values of a steep input, at least 0.3 mV per ps.
     - ``tests/test_instants.py`` on a known answer, and the ``top`` bench reads instants from a
       500 MHz sine at its zero crossings (1.26 mV per ps).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model draws only comparator offset, so a replica-to-signal instant mismatch of 2 ps
       per channel would pass the model at about 2 ps while the circuit's 198th draw is near
       4 ps.
     - serious
     - The model takes per-channel mismatch sigmas of rho_j, d0_j and the bit weights from seeded
       transistor runs of the buffer, mirror and both samplers at 1.6 V, and draws them.
     - The ``model`` bench characterises four seeded samples at the bench's supply (delay,
       sampler and comparator decks on the extracted array) and draws every channel's d0, rho,
       bit weights and offset from their pool of 16 channels.
   * - R2
     - If ``seq`` took ``late`` on the ck1 edge that makes clk_cal, the mask would apply one frame
       later than the logic expects, and the logic would count the changeover frame, a 12 ps
       error that a firing and sign check cannot see.
     - serious
     - ``seq`` latches ``late`` while ck1 is high in the capture period, 12 ns after the clk_cal
       edge at which the logic changed it, and the mask is first used in the next frame. The
       logic counts a frame only when its mask equals the previous frame's.
     - ``top`` bench checks each frame's firing slots against the mask that the logic drove, and
       compares the logic's counted pairs and ZCD2 events with those that the held replica
       values give, as decision errors.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The four code-64 delays lay 6 to 60 ps apart in the mismatch samples, about 12 ps sigma
       per channel, because each starving sink copied a single 1.2 by 1 um diode 1:44.
     - serious
     - A starving bias matched within about 1% sigma, from a larger diode at a smaller ratio.
     - ``trim`` bench ``mid_spread_ps`` in every mismatch sample, and the ``model`` bench's d0
       draws from seeded samples.
   * - C2
     - The bias settled for 140 ns after any disturbance and about 0.5 us after power-up.
     - serious
     - A stiffer diode with less decoupling, so the bias recovers from the sink switch's kick
       within 20 ns.
     - ``trim`` bench steps at every corner. The ``top`` bench still reads its pin runs from
       80 ns, because its first runs on the array's first draft drifted for 70 ns at ff. Power-up
       takes 1.9 to 2.2 us to 1 ps at the four corners (``make powerup``), set by the mirror's PMOS
       gate node, not by the filters.
   * - C3
     - Tracking started from a current-charged node, after the phase had fallen at ss, -40 C, and
       gave a -29.3 dBc image spur at ss, 85 C.
     - serious
     - Tracking of channel j starts a gate delay after channel j-2's own sampling edge, taken from
       its ``cks`` inside the array.
     - ``trim`` bench ``track_margin_ps`` at every corner and sample, ``th`` bench
       ``image_spur_dbc``.
   * - C4
     - Channel 2's comparator enable flop sampled the counter's decode 1 ns after ck1 rose, and
       the slow corners gave 9 and 16 decision errors.
     - serious
     - The enable path in ``seq`` is retimed so that every enable is stable at least 200 ps
       around its fire pulse at every corner and code.
     - ``top`` bench ``decision_errors`` at every corner, with codes that span the range.
   * - C5
     - A straight line through two codes mispredicted the final codes, 7.01 ps at ss, -40 C.
     - serious
     - The search confirms the predicted codes with a third point and corrects once.
     - ``top`` bench ``spacing_error_ps`` at every corner.
   * - C6
     - At the top bench's tolerances the delays erred by up to 3 ps against a fine run.
     - serious
     - The bench's settings are checked once against a fine run at tt.
     - ``make top-accuracy``, its result in the design notes.
   * - C7
     - The vpp bank unit comes out of signoff's flattened extraction as wiring and fails LVS.
     - serious
     - MOS gate capacitors, one area-scaled device a bit, each plate driven by its own inverter.
     - ``signoff/dlyarray.toml`` LVS, and the planted fault ``bank_bit6_short``.
   * - C8
     - CI took 70 to 106 minutes before the array, model, cal and flow existed.
     - serious
     - A CPU budget a bench, the longest benches listed first, shorter settling prefixes.
     - The README's CPU table of the final whole CI run.
   * - C9
     - The buffer's jitter estimate was 0.6 to 0.9 ps rms against 0.3 ps.
     - moderate
     - Estimated again from ``.noise`` on the new buffer.
     - ``make jitter`` on the final buffer at code 64, an estimate from ``.noise``: 0.277 to
       0.321 ps rms at the four corners, 0.02 ps over the target at ss, 85 C.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - 508 MOS bank units would spend the whole trim budget.
     - serious
     - One area-scaled capacitor device a bit, seven a channel.
     - The ``trim`` bench's ``cpu_s`` and the README's CPU table.
   * - V2
     - A decision run at code 64 cannot catch a comparator gate that slips at code 34, and
       ``glitch_ps`` gated nothing.
     - serious
     - The decision run takes fixed codes that span the range, and ``glitch_ps`` has a row of
       the project's own, at most 3 ps.
     - ``top`` bench ``decision_errors`` and the ``glitch`` row of ``signoff/mudsit.toml``.
   * - V3
     - With the vpp unit's conversion the worst channel needed 65 to 68 of its 64 steps.
     - moderate
     - The layout row at 1 fF, the step near 1.15 ps at tt, the range at least 50 ps at ff.
     - ``signoff/dlyarray.toml`` trunk row and the ``trim`` range rows.
   * - V4
     - Clocked 2 ns from the trimmed edge, the comparator could still be regenerating when its
       replica tracks again.
     - serious
     - The comparator fires a fixed delay after its own trimmed ``cks`` and must decide before
       its replica tracks again.
     - ``top`` bench ``decision_errors`` at every corner.

Findings while building the model and its benches
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Inside 230 MHz +- 2 MHz, a tone whose advance per 32 ns frame lies near a simple fraction
       (229.17 MHz, 1/3 of a cycle, and 231.25 MHz, 2/5) shows the comparators only a few phases
       for many windows. One draw read 20.8 and 69 ps rms there, and 0.75 ps at 230.0325 MHz.
     - serious
     - None in the logic yet. The datasheet gives keep-out bands around those tones, and every
       bench uses 230.0325 MHz.
     - The model runs recorded in the design notes ("Search fails on tones near a simple fraction
       of the frame rate").
   * - T2
     - The replica sampler's offset from the signal sampler spreads 1.1 ps sigma at tt, 1.6 V and
       1.8 ps at ss, -40 C, against 0.8 ps in the budget, and calibration cannot see it.
     - moderate
     - Both samplers of a channel on one local clock with equal hold loads (A3). The spread fell
       to 0.31 to 0.35 ps at tt, ss 85 C and ff, and 0.71 ps at ss, -40 C, which stands in
       ``signoff/pending``.
     - ``replica_offset_sigma`` row from the ``model`` bench at every corner at 1.6 V.

Findings of the review of the built specification
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - On a fixed 32 ns frame grid, tones near a simple fraction of the frame rate (230.03472,
       230.46875, 229.1667 and 230.0 MHz) settle the search on wrong codes, 18 to 72 ps rms.
     - critical
     - Not built yet. Every bench still uses 230.0325 MHz, and the datasheet's keep-out bands
       stand as before.
     - Not covered yet. The tone map and the drawn tones of the model bench are the next piece
       of work.
   * - A2
     - The 200 model draws refilled four channels from a pool of 16, so the 198th draw read the
       pool's tail.
     - serious
     - Every channel of every draw takes d0, weights, rho and the comparator offset from normals
       fitted to the bench's own 16 seeded channels, each sigma at its 90% chi-square bound, and a
       hold load within 2 fF.
     - ``model`` bench (prints the sigmas and the sample count), ``tests/test_statistics.py``,
       ``tests/test_calibration_benches.py``, and ``make population`` (48 samples at ss, -40 C).
   * - A3
     - Each ``th`` made its own sampling edge and only the replica drove a comparator, so the
       replica sampled 2.1 to 2.2 ps early with 1.1 to 1.8 ps sigma.
     - serious
     - ``th`` is the channel's pair on one local clock, with a dummy comparator input on the
       signal hold nodes, and every top-level net carries a route load from the floorplan in the
       design notes.
     - ``replica_offset_sigma`` row of ``signoff/mudsit.toml`` from the ``model`` bench's seeded
       sampler decks.
   * - A4
     - Alternating 3-sigma comparator offsets keep the search from settling.
     - serious
     - Not built yet.
     - Not covered yet.
   * - A5
     - With the tone absent, synchronous or out of band the codes run away, and ``cal_done``
       rises with a 250 MHz tone.
     - serious
     - Not built yet.
     - Not covered yet.
   * - A6
     - Channels 3 and 4 can be judged on a long window against the start threshold.
     - moderate
     - Not built yet.
     - Not covered yet.
   * - A7
     - The mirror bank was not cascoded, its sink read 405 to 461 uA against the 500 uA written
       beside it, and the channels coupled through the shared diode.
     - moderate
     - A cascoded reference and one cascoded 40 uA leg a buffer into its own diode, the sink's
       current written from a DC run.
     - ``trim`` bench (steps, ranges and ``code64_supply_ps_per_v`` at every corner), and the
       bank's DC figures and headroom in the design notes.
   * - A8
     - Each starved trunk is 0.86 mm of 0.3 um metal 2, about 360 Ohm that no bench sees.
     - moderate
     - Not built yet.
     - Not covered yet.
   * - A9
     - ``spacing_error`` printed a folded spacing of -2.995 ns as 3,995 ps, and the mirror
       fault's header quoted another channel's move.
     - moderate
     - Spacings outside 0 to 2 slots fail as garbled input, and the fault's header states the
       planted channel's own move from a run. The four residuals are first moved by whole periods
       onto the period about their circular mean, so a channel that moves across the fold reads
       its true spacing.
     - ``tests/test_spacing.py``, and the ``mirror_leg_quarter`` fault caught by its figure.
   * - A10
     - A whole CI run took 427 CPU minutes.
     - serious
     - The top bench's search starts from codes predicted by an array-only deck and places the
       signal's crossing at the sampler's instant, so the confirm run mostly stands alone, and its
       late window comes from the same run. The model bench's decks are shorter and its model is
       compiled at -O2. The trim deck and the decision run are unchanged (design notes, "Trim
       bench CPU time" and "Decision run at a larger step stopped on time reversal"), and the CI
       budget is not met.
     - The README's CPU table of the final CI run.
   * - A11
     - Start-up of the whole circuit is not shown in CI.
     - moderate
     - Not built yet.
     - Not covered yet.
   * - A12
     - The datasheet cannot be used to integrate ``mudsit_cal``.
     - moderate
     - Not built yet.
     - Not covered yet.

Findings of the review of the revision
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - No frame lag fills the phases of a tone locked to the clock.
     - critical
     - Not built yet.
     - Not covered yet.
   * - W2
     - A 28 ns lag lowers the band's upper edge, and one-sided offsets bias the loop near both
       edges.
     - serious
     - Not built yet.
     - Not covered yet.
   * - W3
     - A valid range taken at equal spacing freezes a valid start.
     - moderate
     - Not built yet.
     - Not covered yet.
   * - W4
     - The CI table broke its cap, and 48 seeded samples at four corners would cost 310 CPU
       minutes more.
     - serious
     - The model bench fits its sigmas to its own four seeded samples at their 90% bound, and the
       48-sample population is a make target outside CI.
     - ``model`` bench, ``make population``, and the README's CPU table.
   * - W5
     - The hold loads are equal only on the IP's side; 10 fF of route moves a channel by 1 ps.
     - serious
     - The datasheet asks for each channel's hold load, route included, within 2 fF of the others,
       and the model draws carry that term with the sensitivity that each run measures.
     - ``model`` bench (prints the hold-load sensitivity and the loads of its worst draw).
   * - W6
     - At ss, -40 C tracking started too late on the drawn array, and instants followed the
       input's frequency.
     - serious
     - Start path sized for the drawn ``cks`` net.
     - ``cal`` bench at 240 and 90 MHz.
