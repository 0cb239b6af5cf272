Design failures
===============

Each entry is a fault that a simulation showed while the lane was built, with its cause and the fix. Figures are
schematic simulations at the typical corner unless the entry says otherwise.

Channel
-------

Dielectric branches lumped every tenth section
   Putting the dielectric-loss branches in one section of ten, to save simulation time, left a periodic capacitance
   mismatch that moved the insertion loss by 1.1 dB below 12 GHz. The branches stay in every section.

Channel deck too slow
   The first ladder (100 sections, four dielectric branches, a separate step source and 10 ns of transient) took
   98 to 165 CPU seconds. Eighty sections with three dielectric branches, the delay taken from the running area of the
   pulse response, and a 7.5 ns transient bring it to about 31 s with the loss still inside its limits.

CTLE
----

Switch junctions on the Miller sub-amplifier outputs
   The first code array used switches sized for a fifth of each branch resistance, 600 fins in all. Their junction
   capacitance hung about 50 fF on the sub-amplifier outputs against a 24 fF Cs, and code 31 gave only 7.8 dB of
   boost. Binary switch sizing (8 to 128 fins), with the switch resistance making up most of each branch, gave about
   1 dB more.

Series load array
   A code array in series with the sub-amplifier loads needed least-significant switches of a few ohms. It was
   replaced by a differential array between the two sub-amplifier outputs, which carries no DC current.

Thermometer decoder with no operating point
   A static CMOS decoder driving 31 thermometer segments gave even steps (0.11 to 0.27 dB at ss and 105 C) but only
   9.74 dB at code 31 there, and at ss and -40 C neither gmin nor source stepping found its operating point. The binary
   array stays, and the miss of ``boost_code31`` is recorded below.

Swing range re-centred on the new CTLE's low band
   With the load-coded CTLE, the CTLE output's low-band amplitude at the best-eye code was 175 mVppd at tt, 180 at ss
   and 155 at ff, in the units of the limiter swing. Commit 0f89671 cut ``la_last``'s fixed tail from 14 to 9 units, so
   that the swing codes spanned 128 to 226 mVppd at tt and that amplitude fell near code 3 at tt. Bench ``blocks`` at
   tt and ss with wire 1 and 2 then trained the logic to CTLE codes 28 and 30 at tt, but to 15 (wire 1) and 7 (wire 2)
   from code 0 at ss, against a best-eye code of 31, and the opening at 1e-12 fell to 0 at ss. The training trace at ss
   shows the cause. The swing loop settled at code 1 while the CTLE was still low, and the high-pass balance then sat
   at code 15. From code 31 the swing settled at 3 and the balance sat at 27. One swing code moves the high-pass
   balance by about six CTLE codes at ss, where this CTLE's steps are near 0.13 dB, and the low-pass dead band at ss
   is 16 to 22 mVppd, more than one swing step. Holding the swing loop open until the CTLE loop had turned (commit
   cac4284, reverted in 3f19080) gave the same trainings, because the CTLE loop had already turned. Commit 329b0bf restores the 14-unit tail, so the swing stays
   pinned at code 0 and the larger reference drives the CTLE to the end of its range, where the best eye lies with
   this cell. The swing rows stay open until the CTLE's steps at ss and the swing steps fit each other.

Swing range centred again, with the swing waiting for the CTLE loop
   Commit 9e3e806 took the 9-unit fixed tail of commit 0f89671 again (swing codes 128 to 226 mVppd at tt) and held
   the swing loop at its preset code until the CTLE loop had turned or pinned, with both presets at swing code 3. On
   the model at ss with swing code 0, the limiter output's low-band power is 0.77 at CTLE code 0 against 0.44 at code
   31 (``detector.band_powers``, in the detector's units), so a swing that follows a low CTLE settles low. Bench ``lane`` at tt, ss and ff on that commit (schematic) trained CTLE 30 and swing 3 at tt, 30 and 5 at ss,
   31 and 1 at ff, 31 with swing 4, 5 and 1 at wire 2, and 23 and 17 with swing 4 and 6 at -40 C, and carried PRBS7
   with 0 errors in 264 bits everywhere, so the swing rows were met there. But ``model_eye_height`` failed: the
   transistor CTLE's eye at code 30 was 91.1 mV at tt and 101.2 mV at ss against the model's 132.6 and 129.2 mV
   (45.5 and 27.6 %). The lane deck alone at tt gave 91.1 mV at code 30 and 122.1 mV at code 31, and the CTLE alone
   through the cable 99.2 and 123.7 mV, while the small-signal boost at 6 GHz differs by 0.3 dB between the two codes.
   At code 30 the shunt's gate sits at 0.37 V, about 0.09 V over the outputs' common mode, so the shunt runs in weak
   inversion and the sub-amplifiers' swing on its drain and source modulates its conductance; at code 31 it is off.
   A 1 pF capacitor holding the gate gave 94.4 mV, so the gate's ripple is not the cause. The model takes the
   large-signal factor at codes 0 and 31 and draws a line between them; a factor fitted at code 30 (0.78) gives a model
   eye of 119 mV, and the best linear fit over code and factor (code 27.25, factor 0.86, residual 14 %) 113 mV, so no
   linear response follows this cell within 20 % at code 30. These are hand runs of the decks that bench ``blocks``
   and bench ``lane`` write. With the 14-unit tail and the swing's wait kept, bench ``blocks`` at ss still trained
   to code 30 from codes 0 and 31 (a hand run on the working tree), because the wait moves when the CTLE loop may
   settle. Commit 3d4675f reverts the
   attempt whole: the 14-unit tail, the presets of 0x001f and the swing loop that starts with the CTLE loop, under
   which the lane trained to code 31 at tt, ss and ff with wire 1 and 2 in the two-core CI run of commit ba5f115,
   where the shunt is off and the model holds. The swing rows stay open until the shunt is linear near the top of its range, and the
   adapted code's large-signal drop stays listed (``ls_boost_drop_adapted``): 0.70 dB at code 30 and 0.85 dB at
   code 28 at tt, against 0.37 dB at code 31 (hand run of bench ``ctle``'s deck at those codes).

Load segments with inverters inside each Miller capacitor
   Commit eb4131e replaced the triode shunt and its gate ladder with 31 NMOS switches between the sub-amplifier
   outputs, 597 fins in all (2 to 210 a segment), each gate driven by a 2+2-fin inverter on its code line inside each
   ``miller_cap``. The sizes came from the boost against closed fins at tt, ss and ff (hand runs of bench ``ctle``'s
   AC sweep with a trial array), chosen for 0.2 to 0.6 dB steps at tt and ss. ``signoff sim`` of bench ``ctle`` on
   that commit met every boost row at ss (12.204 dB at code 31 at 105 C, 3.764 dB at code 0 at -40 C, 12.16 and 3.851
   dB with wire 2), with steps of 0.206 to 0.518 dB at tt, 0.214 to 0.427 dB at ss and 0.112 to 0.520 dB at ff. But
   the deck at ss and -40 C took 103.6 CPU s against 44.9 s for the shunt cell, run side by side, because the 62
   inverters (124 devices) more than doubled the CTLE's devices and slowed its AC sweep's operating points. Rvt
   inverters had left the deck's operating point unsolved at ss and -40 C in the hand runs, so the inverters are
   slvt. Commit 1e6a03b moves the inverters into one ``ctle_code_driver`` for both stages, which gave 78.2 against
   43.8 CPU s at ss and -40 C, and commit 27c9086 turns off gmin stepping in bench ``ctle``, whose dynamic gmin steps
   failed at most codes before source stepping found the point: bench ``ctle`` at ss then took 315 CPU s against 289
   s for the shunt cell, with the same boost figures.

Cell's operating point by direct iteration
   A deck of ``miller_cap`` alone on an ideal 20 uA bias, solved by direct Newton iteration with gmin stepping,
   source stepping and the transient operating point turned off, found no point at tt and ss beyond code 2. The
   shunt cell of commit 4d64389 found none either, because the sub-amplifier's PMOS gates follow the output common
   mode through 20 kohm and the iteration runs away from an all-zero start. A lone 2+2-fin slvt inverter with the
   kit's junction areas and its input high does not converge from zero either, while it does without the junction
   areas or with its output seeded at 0 V (hand runs). Bench ``miller_cap_op`` (commit 47b7321) therefore writes one
   deck a code, seeding each segment gate at that code's rail and the sub-amplifier near 0.3 V, and every code at
   tt, ss, ff and the crossings then converges directly.

Boost at code 31 in the lane's load
   Bench ``ctle`` loaded the CTLE with one limiter stage, and the model's AC sweep with the limiter alone, while in
   the lane the CTLE output also drives the detector's pass gates and filters. In that load (commit c4dc909, which
   loads bench ``ctle``, the model's CTLE runs and bench ``lane``'s boost decks as the lane does) code 31 gave 11.858 dB
   at ss and 105 C and 11.784 dB with wire 2 (``signoff sim`` of bench ``ctle`` at ss). The detector took about
   0.25 dB at 6 GHz and the whole limiter 0.1 dB more than one stage.

   Commit 35ff0d4 raised the sub-amplifiers' gate couplings from 25 to 30 fF, which lifts their gain at code 31
   without loading their outputs. It meets the boost rows (12.202 dB, 12.126 dB with wire 2, 3.48 dB at code 0 at
   -40 C) and the steps at tt and ss, but the higher gain compresses at large signal: the drop at code 31 through the
   cable rose from 0.754 to 1.134 dB at ss and -40 C, over the 1 dB of ``ls_boost_drop`` (``signoff sim`` of bench
   ``ctle`` at ss on commits c4dc909 and 35ff0d4, and again on bc138a8), and the headroom at ss fell from -216.6 to
   -231.7 mV (bench ``lane`` at ss on commits 47b7321 and 35ff0d4). Hand runs of the lane-loaded AC sweep had ruled
   out a 24 fF Miller capacitor, which reached 12.19 dB but cut the last step at ss to 0.19 dB.

   Commit ade7289 took the load off at its cause instead and added a little reach. The detector's pass gates dropped
   to 1 fin, both band filters ran at twice the impedance with half the capacitance, and the Miller capacitors grew
   from 22 to 23 fF, with the couplings at 25 fF. Bench ``ctle`` met every boost row at ss (12.126 dB at code 31,
   12.05 dB with wire 2, 3.652 dB at code 0 at -40 C, drop 0.782 dB), but the detector's high band moved by about a
   fifth at 4.7 GHz (hand run of the lane-loaded AC at code 15 at ss). Bench ``blocks`` put the short assembly's
   balance at code 26 at ff, outside codes 6 to 25, and adaptation from code 31 on it 8 codes from the balance at tt.
   Commit 64d2491 went back to the circuit of commit c4dc909, where bench ``blocks`` put that balance at code 27 at
   ff and that landing 3 codes off at tt (``signoff sim`` of bench ``blocks`` at tt and ff on both commits): the
   model's CTLE in the lane's load has less boost at every code, and the short assembly's balance climbs with it.

   Commit d3e5360 keeps the 30 fF couplings, under which every row of bench ``blocks`` at tt, ss and ff holds and the
   lane at ss carries PRBS7 with no error at 105 and -40 C. ``ls_boost_drop`` at ss and -40 C stays open at
   1.134 dB, with the headroom rows it shares a cause with. A fix must keep the sub-amplifiers linear on data at
   -40 C while adding about 0.2 dB at code 31 at 105 C.

Large-signal bench read the code from a comparison
   In an ngspice ``.control`` block, ``>`` is output redirection, so a loop that set the code bits by comparison wrote
   a stray file and left the code alone, and codes 0 and 31 gave the same figures. The bits are set by arithmetic.

Limiter and bias
----------------

Limiter offset loop charged by the stimulus
   A stimulus that began at a bit level put 15 mV on the offset loop's 1 us filter at the operating point, and the first
   eye was lopsided (-64 mV against +120 mV). Every deck that drives the limiter starts at 0 V differential.

Bias outputs low
   The replica amplifier's load, built from slvt devices at another gate voltage from the mirror, left the replica
   10 to 15 mV under its reference, so every output was 3 to 10% low. The load is now the same stacked lvt devices at the
   same current per fin as the mirror, and the output is 20.03 uA at tt.

Bias output resistance
   Two-high output stacks moved the current by 4% at tt and 7% at ss over pin voltages of 0.25 to 0.45 V. Three-high
   stacks of 8 fins cut this to 2.5% and 4.5%.

Bias start-up
   Start-up took about 100 ns, slew-limited by 10 uA into a 2 pF compensation capacitor. A 0.5 pF capacitor gives 26 ns
   with no ringing.

Limiter gain at ss
   At ss and 105 C the limiter had 19.6 dB of gain and a 30 mVppd eye did not limit fully. Pairs of 400 fins in place of
   320 give 21.4 dB, at the cost of bandwidth at tt (10.3 to 8.45 GHz) and 26 fF of input load.

Clock path
----------

Interpolator phase not linear in code
   The first slice switched its pairs hard and filtered only its output, so the summed clock was a staircase.
   Mid-quadrant codes came out 16 degrees late and the steps ran from 1.6 to 4 degrees. The pair gates are now low-pass
   filtered (3.5 kohm and 6 fF) so the core stays nearly linear, and a limiting output buffer restores the swing.

Slice swing at ss
   The output buffer did not limit because the core swing was too small, and the slice gave 0.23 V a side at ss.
   The core load went from 530 to 650 ohm, the buffer load to 820 ohm and the gate filter resistor from 4k to 3.5k.

False INL from cml2cmos start-up
   With 100 kohm feedback around the input inverters the AC coupling settled with a 0.55 ns time constant, so codes
   with an inverted pair read about 3 ps late, an INL of 9.3 degrees at tt. The feedback is now 30 kohm.

Edge jump at the quadrant crossings
   Bench ``interpolator`` at ss and 105 C gave a largest edge jump of 2.22 codes at a quadrant crossing against the
   2-code row (1.75 at -40 C). The static step at each crossing was 4.7 to 5.0 degrees, and the sign flip added an
   overshoot of 1.1 to 1.4 degrees for one cycle. A pair that carries no weight still couples its gate swing into the
   core, and the sign flip turns that coupling over, the more so when hot, where the pairs' gain falls. Capacitors
   from each pair gate to the opposite core node cancel it: 2 fF gave 2.01 codes, a 20-fin dummy pair 2.09, 3 fF
   1.94 and 4 fF 1.82 (hand runs of bench ``interpolator`` at ss). The slice keeps 4 fF.

Edge jump at the quadrant crossings at the crossed corners
   The 4 fF capacitors, sized at ss, left crossing jumps of 2.91 codes at ff, 105 C and 0.665 V, 2.38 and 2.81 codes
   at ss with passives at 0.8, and 2.02 and 2.43 codes at ff with passives at 1.2 (``make crossed``), where the static
   step at a crossing was 5.3 to 7.6 degrees. A pair with no units keeps a floating source, and its channel then
   couples the gate into the core by 3.3 fF at ss and -40 C and 6.5 fF at ff and 105 C, partly in phase with the
   gate, which a capacitor scaled by cscale cannot follow. At ff, 105 C and 0.665 V the static crossing step was 4.5
   degrees without the capacitors, 7.3 with 4 fF and 9.7 with 8 fF. A 40-fin replica of each pair, with its gates
   crossed to the opposite core node and its source loaded by 64 off fins like the idle unit sources, takes their
   place and gives 1.07 to 1.82 codes at every crossing and at ss, at wire 1 and 2 (``signoff sim`` of bench
   ``interpolator``), for at most 5 uA more a slice. A 10 uA bleed on every pair and replica source gave 0.98 to 1.55
   codes for 37 uA more a slice, but the bench found no edge in one cycle at ss, 105 C, fast passives and wire 2,
   where an edge fell 0.1 ps after a code switch, so it was not kept.

Interpolator bench over its CPU budget
   A sweep of all 128 codes through one slice, holding each code four cycles, took 1,145 CPU s at tt. The data slice
   now walks codes 0 to 64 and the edge slice 64 to 127 and back to 0, each code held two cycles and three at a
   crossing, which takes 290 to 310 CPU s a run.

Samplers and demultiplexers
---------------------------

NAND output latch too slow
   The StrongARM's NAND SR latch switched its second output 16 to 22 ps after the first, and the full decision took
   57 ps at ss before mismatch, against 60 ps. A latch that drives q and qb together decides in 31 ps at ss.

Dividers released by an unrelated reset
   With reset fed straight to both dividers, the edge divider counted first in 2 of 8 releases over one 6 GHz cycle at
   every corner, a word displaced by one 6 GHz cycle. ``rst_sync`` releases both on the data clock's falling edge, and
   bench ``dividers`` finds no misaligned release.

First divider edge late after reset at ss with doubled wire load
   The reset retimer releases both dividers on the data clock's falling edge, and the data divider's ``xb`` and
   ``c3`` must then rise within the same 83 ps low phase. At ss and 105 C with every wire capacitor doubled, the
   release (43 ps), ``xb`` (30 ps) and ``c3`` (46 ps) took 119 ps, so the data divider's first ``c3b`` edge came
   35 ps late and its first 1.5 GHz edge led the edge divider's by 10.3 ps after every release. Bench ``dividers``
   counted 8 misaligned releases, although no 6 GHz cycle was lost. The retimer's output buffer went from 1 and 3
   fins to 3 and 8, the ``c3`` buffer of ``clk_div`` from 2 and 3 fins to 3 and 6, and the reset pull-up of ``xb``
   moved next to ``xb``, so that the stack above it is already charged at release. The three steps now take 75 ps
   there, and the edge lag is 19.8 to 37.0 ps at tt, ss and ff at wire 1 and 2 (``signoff sim`` of bench
   ``dividers``).

Demultiplexers too heavy for the lane's budget
   The first demux4 (196 devices of static latches with keepers), clk_div (56) and rst_sync (48) made up more than
   half of the lane's devices, and the typical lane took 16 CPU minutes at a 3 ps step. Dynamic latches without
   keepers bring them to 86, 31 and 16 devices, with every handover still at least 18 ps at tt, ss and ff.

Dynamic latches with no operating point at -40 C
   Latches that are shut while the clocks rest low during reset left floating storage nodes, and gmin and source
   stepping both failed at ff and at ss and -40 C. Six latches a demux got a clocked low-side keeper of two 1-fin
   devices, and the divider node behind c3b a reset pull-down.

Word-latch hold race
   In the data demuxes c1p5 and c1p5_data are one net, so the second-stage output changed 13 ps after the word latch
   shut. The second stage now runs on ``pd``, two inverters behind c1p5, which gives 23 ps at tt and 18 ps at ff. The
   lane prints this hold as the ``word`` handover.

Sampler offset over the mismatch draws
   Bench ``sampler`` at ss and 105 C, with 16 input fins a side and 6-fin latch NMOS, gave an offset near 7.2 mV
   sigma, and draw 18 tripped at +21.3 mV, so it made 2 wrong decisions at 20 mV. The latch NMOS reached the input at
   0.64 of their own shift, about as much as the input pair. The input pair is now 32 fins a side and the latch NMOS
   12 fins, near 4.6 mV sigma, and all 30 draws decide right at both temperatures of ss.

Sampler draws with no operating point at ss and -40 C
   The self-biased cml2cmos holds the sampler clock at mid-rail at DC, and draw 15 alone, and groups of five draws,
   found no operating point on either solver. Bench ``sampler`` ramps the supply up from 0 V over 100 ps and runs one
   draw a deck.

Lane bench
----------

Supply node renamed by ngspice
   In the first transistor lane nothing drew current. ngspice 45 rewrote the node ``vdd`` into the parameter
   ``{vdd}`` inside ``rx_lane``, an instance of 103 nodes, because the header defines a parameter of that name. A
   cut-down deck showed the same at 101 nodes and not at 100. The lane deck now calls its supply net ``supply``.

Dividers with no operating point
   The clock-path pick deck loads the clocks with real dividers. With reset low and the clock sitting mid-rail at the
   operating point, the divider loop has no DC solution and every node went to NaN. The pick deck holds the dividers in
   reset, as the lane does at its start.

Lane deck over its CPU budget
   With pulse sources the clocks and the transmitter set a time-step break at every corner, about 950 time points a
   nanosecond. Smooth clock sources and a B-source table for the transmitter set none. The first whole lane at 2 ps
   maximum step still took 20.6 CPU minutes (15,102 time points, 59,681 iterations at 21 ms). A 3 ps maximum step
   moves the clock edges by 0.3 ps against 0.5 ps.

Lane deck at a larger time step
   To bring CI under its time aim, the lane deck was tried at a 4 ps and a 5 ps largest step (hand runs of the deck
   of bench ``lane``). At tt, 4 ps took 20% less CPU time and moved the sampler margins by 0.4 ps, but at ff it
   stopped at 0.26 ns with ``Timestep too small`` on the reference input ``iref``, and 5 ps stopped the same way at tt
   at 7.9 ns. A 1 fF wire capacitor on ``iref`` only moved the stop to 0.47 ns. The lane deck stays at 3 ps, and CI
   time was found in the schedule and in bench ``blocks`` instead.

   Later, with the plain deck, the step was set against a 1.5 ps reference run of the tt deck (hand runs of copies of
   the decks of the CI run of commit 29b7cf6, scored by the bench's own analysis). At 3 ps and the default trtol of 7,
   the largest step set nearly every time point, and one demux setup margin (e270, first stage) was 3.2 ps off the
   reference, the sampler margins 0.5 ps. With trtol 3, the truncation error sets the step on the edges: 4 ps took 15 %
   fewer iterations at tt and moved the margins about as far as 3 ps did, but stalled at ff at 0.56 ns (``Timestep too
   small`` on ``code4``) at trtol 2, 3 and 4, and on the Sparse solver at trtol 3. 3.5 ps with trtol 3 came within 1.3
   ps of the reference on every margin (0.6 ps at the samplers) in 8 % fewer iterations at tt and 5 % at ff, and ran
   through at ff with wire 2 and at ss and -40 C, so the deck now uses it. A 20 or 40 ps largest step, at trtol 7 or 3,
   was also tried on the 30 detector offset draws of bench ``blocks`` at tt and ss: at tt, 29 of 30 runs at 20 ps and
   all 30 at 40 ps exited non-zero, the two draws that gave a reading moved by one and two reading steps, and at ss the
   first draw at 20 ps did not trip within 6 mV, so the draws keep their steps.

Pulse pick summed noise
   The first pulse-response pick summed the magnitude of every cursor over the whole 100 ns record, so the numerical
   floor of the inverse FFT outweighed the real inter-symbol interference and every code predicted a closed eye. The
   pick now sums 3 cursors before and 40 after the main one.

Repeated time points
   The stand-in samplers and flops are event-driven, and ngspice wrote the same time twice at their events, which the
   waveform reader rejects. The lane deck now interpolates its saved vectors onto the 1 ps step before writing them.

Floating bias outputs in the pick decks
   The pick decks hold only some blocks, so the bias outputs of the others floated and the operating point passed
   through a singular matrix. Each unused output now feeds a two-fin diode like a block's own.

Measurement window past the record
   In the first whole sign-off run the lanes at ss and ff stopped with a measurement error: the deck's stop time is
   printed to five digits, and the linearized record ended on the last whole picosecond before it, up to a picosecond
   short of the window the script asked for. The window now ends at the record's last point. The lanes at ss and ff
   then read 0 errors over 264 bits from the same waveforms.


Detector
--------

Rectifier signal too small
   The rectifier pair first ran at 2.5 uA a fin into 25 kohm, and behind the high-pass filter its output change was
   about 3 mV. The pair now runs at 1.25 uA a fin into 42 kohm, and the filter was resized to lose less signal.

Rectifier time constant short
   The pair's output resistance sits in parallel with the integrator's load, and the time constant came out at 40 ns
   against 50 ns. The integrator capacitor went to 1.49 pF.

Comparator latch stalled the time step
   With a 20 ps largest step and sharp clock corners, the latch's regeneration gave "Timestep too small". The offset
   runs use a smooth clock, Gear integration and a largest step of 10 ps, with retries at 5 and 3 ps.

Lost operating point at -40 C
   KLU lost the operating point of one mismatch draw at -40 C. The offset decks use the Sparse solver.

Decisions alternating near the trip point
   Clocked every 160 ps, the latch's kickback on the preamplifier outputs carried from one decision to the next. The
   offset runs clock every 300 ps and place the trip point by counting decisions on each side.

Residual offset of 1.3 mV sigma
   The preamplifier and latch pairs had 4 and 8 fins. With 16 fins each, the worst of 30 draws is 1.7 mV (hp) and
   2.1 mV (lp) at tt, and 2.9 mV and 2.7 mV at ss (bench ``blocks``, hand runs).

Link model
----------

Best code pinned at 31 on the nominal model
   A nominal CTLE whose pole tracked its zero at a fixed DC gain kept gaining eye height with more boost, so the best
   code sat at 31 for every cable of 8 dB or more. Each nominal stage now holds its pole at 3 GHz, so its boost is a
   shelf, and its DC gain falls 0.2 dB for each dB of boost.

Cursor tails summing to the peak
   The inverse-FFT pulse carries a baseline of about -0.1% of its peak, because its area is spread over the 100 ns
   period and the 16 kHz AC coupling cannot show in that window. Summed over every cursor it reached the peak. The
   baseline, read half a period away from the peak, is taken out for the bit loop, the statistics and the waveforms.

Bits skipped at the code wrap
   The absolute clock delay modulo one period jumps by a whole period between codes 127 and 0, and two bits were
   skipped each time the phase wrapped. Each slice's phase is now accumulated as the shortest move of every code step.

Large-signal response drawn across a far landing
   The first form of the stepped CTLE run stepped each cable once, around the landing of a training on the AC model.
   At ss and -40 C that training landed the 14 dB cable at code 20 and the short assembly at code 0, while the
   training on the fitted model landed them at 26 and 5. There the ratio was drawn straight between codes 22 and 31,
   across the codes where the partly-on shunt compresses most, and the model's CTLE eye at code 26 came out 44 % over
   the transistor lane's (158.4 against 110.0 mV, bench ``lane`` at ss and -40 C on a snapshot of the working tree
   before commit fed45ba). Commit fed45ba steps the CTLE once more around a
   judged landing more than two codes from the first one and not yet stepped (the landing alone on the short
   assembly, the landing and two codes either side on the 14 dB cable, whose direction check reads them), and trains
   again. The same corner then landed at codes 28 and 5, and the model's high band came within 0.1 code of the
   transistor CTLE's at code 28 and at code 7, the stepped code nearest the short assembly's landing (the same bench on
   a snapshot of the working tree that became commit fed45ba). The first form was run from the working tree and never
   committed, so it lives only in this note.

High-band agreement read away from the landing
   Commit fed45ba stepped the CTLE once more around a judged landing that lay more than two codes from the first one,
   and trained again. On the short assembly that training moved once more, at ss from code 28 to 23 and at ff from 24
   to 26, so the agreement row was read at the stepped code nearest the landing, five codes from it at ss (``signoff
   run --only spec`` on a clone of commit 191e202, the same sources). The ratio at the landing was drawn between
   codes 3 and 28 there. Commit b375e7a steps every judged landing that no run has measured, with two codes either
   side, at most twice more, and runs only the first trainings between steppings and every training once at the end
   (``signoff sim`` of bench ``blocks`` at ss and ff on its sources). At ss the short assembly then stepped codes 26
   to 30 and 13 to 17 and landed at code 15, where the agreement is read, and at ff it stepped 22 to 26 and 28 to 30
   and landed at 31. The landing at ss moved from 23 to 15 and the balance from 24 to 14, because the high band there
   is nearly flat in code (4.6 uV2 a code at code 15 on the transistors), so where the codes were measured moves the
   balance by many codes.

Logic and its benches
---------------------

Slow Icarus simulation
   The phase detector and the PRBS checker were loops inside combinational blocks, and Icarus spent 225 us on each
   1.5 GHz cycle. Vector expressions with ``$countones`` and per-bit assigns take 40 us.

Slow harness
   A Python clock and four port writes a cycle cost about 600 us a word before the model ran. cocotb's C clock and a
   wrapper that takes a whole word in one write cost 120 us.

Swing code dithered under the detector
   The model's detector takes one swing code, but the sigma-delta moves the code every word, so decisions near the
   balance were random and the four reversals in a row came up to 20,000 words late. The harness passes the mean
   swing code since the last decision, which is what the rectifiers average.

Lock windows never passed at ss and 300 ppm
   At a frequency offset the loop's integrator holds the code rate, which follows the interpolator's step size as the
   code turns, so the integrator ripples. The ideal interpolator law alone swings it by 40 to 65 LSB in a 1,024-word
   window against a 64 LSB limit, and with the fitted ss clock table (steps of 0.7 to 1.9 ps) it reached 115 LSB, so
   no lock window passed although the check windows passed with no error. The swing and vote limits now grow by half
   the integrator's mid value, and settling is judged by the change of the integrator's window mean (at most 64 LSB).

Read-only register check raced the code slew
   With both cable presets at code 31, the codes were still slewing one step a word from reset when the registers
   case read ``CODES`` before and after its write, so it reported that a read-only register took a write (bench
   ``logic``, hand run through ``signoff sim``). The case now lets the codes settle for 64 words first.

Bench blocks
------------

Cable sweep over its CPU budget
   One AC run of both cables and the CTLE at every code on the model's 10 MHz grid to 80 GHz took 87 CPU s. The
   cables now take a dense sweep to 2 GHz, which gives their delay, and a logarithmic sweep above it with the delay
   taken out before interpolation, while the code sweep runs without the cables. The two runs take 22 CPU s.

Rectifier gain of the wrong sign
   The rectifier's output falls as its input power rises, and the first fit refused the negative gain. The model counts
   a difference of power, so the bench takes the gain as a magnitude and turns the measured offsets with its sign.

Phase histogram at 300 ppm
   The first training runs recorded the data code itself, which covers all 128 codes over 4,096 words at 300 ppm, and
   the statistical opening came out 0 UI. The drift is now fitted and taken out before the histogram is made.

Clock path read before it settled
   The clock-path run held each code for three periods after a 32-code jump, and at ss the readings at codes 64 and 96
   came out 8.4 ps and 5.1 ps late, which made the model's interpolator steps run from 0.7 to 1.9 ps. Each code is now
   held for eight periods, and the readings follow the ideal interpolator law within 0.3 ps.

Operating point lost on KLU at ss and -40 C
   In the first lane run at ss and -40 C through the model, the CTLE's AC code sweep lost its operating point on KLU
   at one code, and every node went to NaN. The same deck on the Sparse solver converges. A deck that fails on KLU is
   now run once more on the Sparse solver, and the retry is logged.

Detector draw with no operating point at ss and -40 C
   In the first lane run at ss and -40 C through the model, mismatch draw 30 of the detector found no operating point
   on either solver, and the bench stopped. A 1 Tohm shunt on every node of the offset decks (``rshunt``) lets it
   converge. The shunt carries under a picoampere at these node voltages, against bias currents of microamperes.

Block runs one after another
   Bench ``blocks`` ran its decks one at a time, about 6 CPU minutes a corner, and in the fault group the detector
   fault's three runs of it set the group's wall time at about 7 minutes. The block runs do not depend on each other,
   except the CTLE transient on the AC run, so they now run side by side in the bench's threads, with the detector's 30
   offset draws split into four groups in seed order. Through ``signoff sim`` at tt, with other runs on the machine,
   bench ``blocks`` took 171 s of wall time and 366 CPU s, and printed the same figures as before. One deck at a time,
   its wall time was about its CPU time, 314 to 394 s in the last CI runs. With this and twice as many signoff runs as
   cores, CI on a clean clone of commit 242a2a3 took 33 minutes 6 s with the wire-2 runs added, against 37 minutes 29 s
   at commit 795bad1 without them, but 226.9 CPU minutes against 205.0, because many runs at once made the same decks
   cost more CPU time. Benches ``blocks`` and ``lane`` at the same corner made the same block runs, so under ``make
   check`` they now make them once between them. Commit 44b5d7c capped a bench at one ngspice for every four cores, and
   the cap was taken out again after the two-core CI run of that commit: the clock-path deck took 72 CPU s each with two
   on one core against 78.6 alone, so sharing a core cost little, while the cap ran a bench's block runs one after
   another on two cores.

Block runs shared between benches
   From commit 1bc4211, benches ``blocks`` and ``lane`` at the same corner made one set of block runs under ``make
   check``: the first to start wrote its results into a folder keyed by a hash of the sources, and the other took
   them. That carried figures from one bench to another, against the project's rule that every run starts from the
   sources. Each bench now makes its own runs. The lane makes only what its rows read: the block runs and the fit
   at its corner, one training from code 0, and the transistor deck. The model rows at wire 2 moved to bench
   ``blocks`` at wire 2.

Layout of the logic
-------------------

Slow corner open by 456 ps
   With RVT cells only and the kit's full-adder mapping, the clock loop's integrator update was a ripple chain of
   full-adder cells that ABC could not restructure. It stayed 456 ps short of the 1,332 ps word clock at the slow corner
   after repair, and 1,655 ps short as synthesised (hand runs of the flow). The flow now leaves the adder mapping out
   and allows SLVT cells beside RVT, which gives 119.7 ps of setup slack at the slow corner.

Timing-driven placement aborted
   Global placement with timing driven aborted in OpenSTA on an assertion in ``RequiredCmp::requiredsSave``. Placement
   is wirelength-driven, and the repairs after placement and after the tree do the timing work.

Hold misses seen only with both corners loaded
   With the slow and fast corners in one session, the paths from ``clk_half`` into the word-clock domain showed
   -518 ps of hold, against -242 ps in a session with the fast corner alone, because the divided clock takes the slow
   corner's latency up to its divider. All of them start at ``data_word`` and ``edge_word``, which load only on the
   ``clk_half`` edge that takes the word clock low, so the SDC moves their hold check one ``clk_half`` cycle later.
   The bench times each corner in its own session.

Lane past its time-out beside the flow
   In the first release run (commit d10b14a) the layout flow ran on four threads beside the seven lanes, the lanes took
   1,549 to 1,727 s of wall time, and the lane at ff passed its 30-minute time-out, so its rows had no figure. The
   command benches' time-outs now allow for the flow (the lane 50 minutes), and the next release run's lanes took 1,400
   to 1,649 s.

Layout fault found only after a second whole flow
   The planted fault that generates the word clock divided by 4 in the SDC was caught only by the routed design's
   timing, so the fault group ran the whole flow a second time, about 2,275 CPU s. Bench ``flow`` now counts the
   RTL's division in Icarus and times the synthesised netlist with the SDC before placement, and on a copy with the
   fault it stopped after 67 CPU s with a word clock of 2,664 ps (hand run through ``signoff sim``). Its first form
   exited 1 on that stop, and ``signoff sim`` then dropped the printed period, so every flow row read as not measured
   and none failed on its figure. The bench now ends with exit 0 after such a stop, ``flow_word_clock`` misses on
   2,664 ps, and the rows of the routed design fail as not measured.

Flow run time
   The flow took 2,266 CPU s on two threads, most of it in the detailed router (1,485 CPU s, of which 261 s in its
   own pin access) and in the pin access before global routing (241 s). A free site beside every cell cut that pin
   access to 44 s, the detailed router reuses the access points found before global routing, global routing keeps
   off nine tenths of the M2 tracks so that the router starts from 931 violations in place of 1,659, ABC's area script
   maps about 3 % fewer cells, and the final report leaves out the IR drop that the bench does not read. The flow then
   took 1,498 CPU s and 17 minutes 20 s of wall time, with 94.0 ps of setup slack at the slow corner (119.7 before,
   because of the area script) and 15.2 ps of hold slack (hand runs through ``signoff sim`` beside other runs).

CI on two cores past its cut
   ``.ci/run`` on a clean clone of commit 44b5d7c, limited to two cores, ended ``SIGNOFF OPEN`` after 2 hours 2 minutes
   30 s and 228.1 CPU minutes, past CI's 120 minutes on such a machine. Bench ``lane`` took 48 % of it: each of its
   seven runs spent 620 to 712 CPU s in the transistor deck and 241 to 334 s in its block runs. Sharing a core cost
   little CPU time (hand runs during that run): the same clock-path deck took 78.6 CPU s alone, 72 s each with two on
   one core, and 80 s each on two cores, while it took 44.8 s on the same machine in an earlier session, so the earlier
   sums of CPU time per bench undercounted what a run costs now. The fix lies in the lane: about 5 ns of each deck is
   the cable's flight, during which the whole lane is simulated at the full step before any bit arrives, and the lane's
   block runs repeat at seven corners. Commit c345017 took 4 ns (48 UI, three word periods) out of the lane deck's
   lossless line, which cut its time points by 13 % at tt, and held each clock-path code 6 periods instead of 8, within
   0.2 ps of the 8-period reading at tt (hand runs). Its two-core CI run ended after 1 hour 44 minutes 17 s and 203.4
   CPU minutes, with the lane at 5,257 CPU s. The shorter line moved the lane's CTLE eye by -3.5 to +6.4 mV, because
   the echo between the receiver and the cable's loss ladder falls 2.4 UI after the cursor instead of 98 UI.

ngspice crash in the CTLE deck at ff
   In the CI run of commit f7e43ef, ngspice exited with signal 11 in bench ``ctle``'s deck at ff, during the code-31
   transients that follow the AC sweep, so the stretch rows of the boost steps had no figure at ff. Twenty runs of
   bench ``ctle`` at ff through ``signoff sim`` (100 decks) on commit 2195a4e ran to the end with identical logs. Under
   valgrind the ff deck read 8 bytes past a 120-byte table six times, in ngspice's lossless line (the ``T`` lines of
   ``channel/coax.sp``): every analysis of a control block sets the line up again with a fresh delay table but keeps
   the history count of the last transient, and the first time point of the next transient reads and may write with
   that count. What lies at the stray address depends on the heap, which moved with the run folder's name, and from
   one folder name the deck died every time in ngspice's vector clean-up. A two-line deck with one ``T`` line and two
   transients shows the same fault. It lies in ngspice 45. The deck now runs ``reset`` before each of its transients,
   which sets the count back, and sets the code and the launch again after it. Valgrind then reported no error, the
   crashing folder ran to the end, and the five ff decks gave the same figures as before. ``tests/test_decks.py``
   holds every bench deck that includes the cable to a reset before each transient that can follow another.

Misses under work
-----------------

A row out of reach names the record of each of its attempts, and the records are listed in
`Records of attempts out of reach <attempts/index.rst>`__.

``best_code_range`` and the boost at code 31, five recorded attempts
   1. The first lane's binary array of five switched resistors (Cs 24 fF, 128-fin sub-amplifier) gives 9.31 dB at ss
      and 105 C and 11.54 dB at ss and -40 C (bench ``ctle``). Its binary array also leaves the boost within 2 dB of
      code 0 up to code 24.
   2. A static decoder into 31 thermometer load segments, Cs 20 fF and a 180-fin sub-amplifier at 0.92 mA gave steps
      of 0.11 to 0.27 dB but 9.74 dB at ss and 105 C (hand runs of bench ``ctle``). The segment switches and wiring put
      about 56 fF on the sub-amplifier outputs, its output pole sat near 6 GHz (45 degrees of lag there), and doubling
      its current gave only 10.03 dB. Its decoder found no operating point at ss and -40 C.
   3. The code switches the sub-amplifier's transconductance instead of its load: 31 thermometer gm segments (7 to 46
      fins a side) behind a static decoder, each with a source switch at the differential virtual ground, 640 ohm loads
      with a 12-fin cross-coupled PMOS pair, Cs 24 fF. Bench ``ctle`` (hand runs) gave 3.55 and 12.67 dB at codes 0
      and 31 at ss and 105 C, 3.38 and 15.69 dB at ss and -40 C, and steps of 0.25 to 0.59 dB, so it meets both boost
      rows and the step rows. A lane at tt and 25 C through the model was error-free over 264 bits with the best-eye
      code at 25. It is not in the lane yet, for two reasons. Its decoder needs gmin stepping for every operating
      point, which made the block runs of bench ``blocks`` about three times slower (the CTLE's AC code sweep 140 to
      157 CPU s and its transient through the cable 159 to 163 CPU s, against 18 and 40), beyond the CI budget with
      seven lanes. In the lane's AC code sweep at tt and -40 C it lost its operating point between codes 29 and 30 on
      KLU. The next step is a decoder and segment bias that converge without gmin stepping.
   4. A load-coded cell with no decoder: a complementary pseudo-differential sub-amplifier (320 NMOS and 228 PMOS
      fins a side, each half AC-coupled from the source nodes, 1.8 kohm fixed loads, Cmil 13.5 fF) whose load is one
      640-fin triode NMOS shunt between the outputs. A resistor ladder of 30 segments from a 200 kohm pull-up sets the
      shunt's gate, each of the 31 thermometer lines switching one tap to a 0.2 V reference through a 2-fin switch,
      and the last line turning the shunt off. Hand runs of a copy of bench ``ctle``'s deck with ideal bias sources,
      driving 31 lines, gave 3.62 and 12.20 dB at codes 0 and 31 at ss and 105 C (12.16 dB with wire 2) and 3.81 and
      14.82 dB at ss and -40 C (3.87 dB at code 0 with wire 2), with steps of 0.07 to 0.73 dB at ss, so it meets both
      boost rows at ss with wire 1 and 2. It misses elsewhere. Its output pole at code 31 sits near 4.3 GHz (about
      0.54 kohm and 69 fF a side at ss, 105 C and wire 2, of which 28 fF is the shunt), since Cmil and the input
      coupling set a floor on the node's capacitance, so the row is met by gain and not by the 15 GHz pole. Its
      large-signal boost at code 31 falls 1.27 dB (105 C) and 1.66 dB (-40 C) below the linear one, against 1 dB,
      with 576 to 635 mV of sub-amplifier swing. The CTLE draws 8.5 mA at tt but 10.7 to 11.0 mA at ff. Its operating
      points, like the lane cell's, still take dynamic gmin steps at 25 and -40 C. Variants with a cross-coupled PMOS
      pair reached 12.27 dB with even steps but took four times the Newton iterations. It is not in the lane: it needs
      the 31 lines from the logic, the bench through the bias cell, and a fix for the swing at code 31.
   5. The cell that stands (commit d5a8280) keeps the fourth attempt's plan with new sizes. The sub-amplifier has 320
      NMOS and 144 PMOS fins a side, mirrored 80 times from a 4-fin diode, and each gate is coupled through 25 fF on
      20 kohm. Each PMOS gate is biased from the output common mode through 1.8 kohm sense resistors, so the common mode
      sits one PMOS gate-source voltage below vdd (0.28 V at ss) and the shunt has more overdrive at code 0. The
      Miller capacitors are 22 fF, the shunt has 640 fins, and the ladder has a 50 kohm pull-up with taps switched to
      vss. Its segments were set for even dB steps on the mean of tt, ss and ff from a sweep of the shunt gate. The
      higher gate bias resistance took most of the code-independent boost out of the coupling network, which had put
      code 0 at 4.85 dB. Bench ``ctle`` (``signoff sim`` at ss at commit d5a8280, at tt and ff at commit a313ff7) gives:

      - code 31 at ss: 12.17 dB at 105 C and 14.85 dB at -40 C, and 12.13 dB at 105 C with wire 2;
      - code 0 at ss and -40 C: 3.72 dB, and 3.81 dB with wire 2;
      - large-signal drop at code 31: 0.81 dB at -40 C and 0.71 dB at 105 C, with sub-amplifier swings of 612 and 552
        mV (first and second stage) at -40 C;
      - stage pole 12.9 GHz, and sub-amplifier pole 4.23 GHz;
      - CTLE current 8.75 mA at tt, 6.93 mA at ss and 11.6 mA at ff;
      - steps of 0.20 to 0.47 dB at tt, 0.12 to 1.09 dB at ss and 0.03 to 0.34 dB at ff;
      - rise from 3 to 6 GHz at code 31 of 4.5 dB at tt and 3.0 dB at ss and 105 C, against 4.7 to 4.8 dB of cable loss
        over that octave.

      It meets every boost row at ss with wire 1 and 2, ``ls_boost_drop`` and ``stage_pole``, and its operating
      points converged on each bench's solver at every corner and crossing, with dynamic gmin steps as before. At a
      few codes of bench ``blocks``' AC sweep at ss and -40 C, at ff at 105 C and 0.665 V and at ff with slow
      passives, gmin stepping failed and source stepping found the point (logs of the CI run of commit ba5f115 and
      of ``make crossed``). Its AC responses went
      through the model in bench ``blocks`` at tt, ss and ff (commit d5a8280). The best-eye code stayed at 31 at all
      three corners, because code 31 gives only 11.67 dB at tt and 8.53 dB at ff against the about 12 dB that the
      cable's best eye asks. Adaptation from codes 0 and 31 landed on 31 and 31 at tt, 31 and 30 at ss, and 31 and 31
      at ff. The opening at 1e-12 was 0.61 UI at tt, 0.63 UI at ss and 0.49 UI at ff. In hand runs of the cell, coupling
      capacitors of 40 to 80 fF raised code 31 at ff by 2.3 to 4 dB for 0.3 dB more at code 0 at ss and -40 C, but the
      large-signal drop at ss rose to 1.7 to 3.3 dB, since the sub-amplifier then swings far out of its linear range.
      Further hand runs of the cell's sizes (fewer NMOS fins at the same current, larger couplings and fixed loads,
      less current with more Miller capacitance, a neutralizing capacitor across each sub-amplifier gate and drain,
      other PMOS flavours with a larger shunt) all fell near one line: each dB more at code 31 at ff cost 0.35 to 0.4
      dB more large-signal drop at ss and -40 C, where the sub-amplifier output already swings from 0.02 to 0.60 V.
      The best of them that kept every row at ss gave 9.08 dB at ff and 11.95 dB at tt, too little to move the best eye,
      so the cell stays as committed. ``best_code_range`` stays open with this cell.

Adaptation away from the best eye at crossed corners
   ``make crossed`` on the sources of commit ba5f115 found adaptation from codes 0 and 31 ending 13 and 10 codes from
   the best-eye code 30 at ss and -40 C, and 17 and 18 codes from the best-eye code 26 at ff with passives at 1.2
   (model and RTL, bench ``blocks``). The shunt's ladder divides vdd, while the shunt turns off at its threshold above
   the output common mode, and that threshold rises at -40 C, so at ss and -40 C the boost reaches 12.1 dB by code 17 and rises
   only 2.7 dB more up to code 31 (hand runs of the cell through bench ``ctle``'s decks). The high-pass balance then
   lands near code 17, where the eye is close to the best one in height but far from it in codes. At ff with slow
   passives the best eye moves inside the range for the first time, and the balance does not follow it with the swing
   pinned. Not fixed yet: a ladder referred to a replica of the shunt's threshold would spread the boost over the codes
   alike at every corner, and the swing steps must then fit the CTLE's steps (swing range re-centred, above).
   ``make crossed`` on commit edff466 ran the transistor detector's direction check of bench ``blocks`` at both
   crossings. At ss and -40 C the transistor CTLE and limiter give a settled high-pass difference of -3.30 mV at code
   26 and +8.43 mV at code 31, both pointing towards the best eye at 30, where the model gives +7.40 mV at code 26 and
   so points away. At ff with slow passives it is -2.59 mV against the model's +35.24 mV at code 22. Split into its
   two paths (the direction run's waveforms of those ``make crossed`` runs read again through the bench's own
   ``period_power``, against ``LaneModel.band_powers``), the limiter's high-pass power agrees with the model's within
   1 %, while the CTLE's is 667 against the model's 1,111 uV2 at code 26 at ss and -40 C (1,151 against 1,266 at code
   31), and 1,023 against 2,157 uV2 at code 22 at ff with slow passives. The model's CTLE, whose large-signal factor is
   one number a code drawn straight between codes 0 and 31, overstates the high band where the shunt is partly on,
   and that holds adaptation low at these crossings. Not fixed yet: the model needs the CTLE's large-signal response
   at mid codes, which costs transient time in every block run, or a shunt that stays linear there.

Large-signal drop at the adapted code at ss and -40 C
   In the two-core CI run of commit edff466 the lane at ss and -40 C trained to CTLE code 21 with swing 2, where the
   large-signal boost through the cable is 0.00 dB against 1.40 dB linear, so ``ls_boost_drop_adapted_cold`` misses
   its 1 dB. Before the offset draws were read on the finer grid, the same lane trained to code 17 and gave 0.98 dB
   (``signoff sim`` on commit 69dfdec), and bench ``ctle`` gives 0.81 dB at code 31. At mid codes the partly-on shunt
   carries the sub-amplifiers' swing and compresses the isolated bit's peak (design review, row 45). Not fixed yet:
   the shunt must stay linear at mid codes, which is a CTLE attempt.

Opening at ss with fast passives
   At ss and 105 C with rscale and cscale of 0.8 (``make crossed``), the model's opening at 1e-12 was 0.209 UI against
   0.25. The CTLE's boost at code 31 falls there to 5.1 dB loaded by the limiter, against 9.3 dB with the locked
   corner's 1.2 passives, because its zeros follow the product of the resistor and capacitor spread (hand runs of
   copies of the AC deck of bench ``blocks``). Each part of the ss fit was put in turn into the crossing's model and
   the logic trained again in Icarus: the CTLE response gave 0.621 UI, while the limiter's gain, pole, swing or delay
   gave 0.211, 0, 0.209 and 0.214 UI. The limiter's gain halves there (5.4 against 11.2), but its wider bandwidth
   (14.5 against 9.5 GHz) keeps the opening above zero, so the limiter stays as it is. The fix belongs to the CTLE
   redesign under ``boost_code31``, which must be checked at this crossing, because about 5.3 dB at code 31 is the
   edge of the row there.

Bench CPU time over its aim at ff
   In the CI run of commit 6e03f76, bench ``blocks`` took 460 CPU s at ff against 360, and bench ``lane`` 1,084 CPU s
   at ff against 1,080. At ff, 26 of the 30 detector offset draws stalled at a 10 ps largest step on the comparator's
   bias node at a clock edge and ran again at 5 ps, which took 130 CPU s against 93 at tt. Starting every draw at
   8 ps stalled only one draw in 30 but took 120 CPU s, so the step alone gives little. The clock-path run (88 CPU s)
   and the training on the logic (70 CPU s) are the other large parts.

Detector offset draws read at a 10 ps step
   Each offset draw starts at a 10 ps largest step and falls back to 5 and 3 ps only when a run stalls. Against
   runs of all 30 draws at 5 ps, which agree with 3 ps within 0.004 mV, 8 of the 30 draws at tt and wire 1 land one
   reading step (0.44 mV) away, and 1 to 4 at the other corners, and the worst high-pass offset at tt moves from
   -1.66 to -2.10 mV (hand runs of the draws from bench ``blocks``). The worst offsets feed the model's detector. Every
   draw at 5 ps costs about 72 % more iterations at tt and ss, and the draws stay at 10 ps until the CPU time for it
   is found. The ramp that reads the draws on a 0.35 mV grid at every corner (commit deaacf7) keeps the 10 ps step:
   in hand runs of seeds 1 to 4 at tt, one reading in eight at 10 ps sits one step from the 5 and 3 ps value, which
   agree, and putting time-step breakpoints at the clock edges moved the readings further off. Every draw at 5 ps
   would cost about 2.0 CPU s against 1.3, some 300 CPU s more in a CI run that is already over its CPU budget.

Short assembly's landing above its balance at ss
   With the model taking the swing as a real number (commit 8f98b4e) and the short assembly's rows in place (commit
   42c1b4c), bench ``blocks`` in the two-core CI run of commit 2fdf562 put the balance at CTLE code 15, 16 and 15 at
   tt, ss and ff, and adaptation landed on it at tt and ff (0 to 1 codes off). At ss both landings came out high, at
   codes 24 and 22 with swing code 3, 8 and 6 codes above the balance, and the eye there is 94.7 % of the best. The
   swing loop settles above the joint balance's swing of 1.75, and each swing code raises the high-pass balance by
   several CTLE codes, so the CTLE loop follows it up (design review, findings 51 and 56). No fix is made yet. The
   two loops' budget, printed at the landing, and the detector's dead band come next, and the rows stay in
   ``signoff/pending`` meanwhile.
