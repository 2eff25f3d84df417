Design failures
===============

Each entry is a failure met while designing, with its cause and the fix as built. Open ones are
also on ``signoff/pending``.

VCO
---

``mult=`` ignored on kit devices
   ``mult`` on an nfet or a MIM instance gave one device's current or capacitance, because the kit
   uses it only in the mismatch terms. Sizes are set with ``w``/``nf`` and MIM area, and where a
   device must be repeated we repeat the instance or use ``m=`` on the kit device.

First tank at 3.49 GHz
   The bank and varactors alone were far too small for 2 nH. A fixed 0.74 pF MIM across the tank
   brings band 8 to 2.42 GHz at vmid.

Varactor model overflow at start-up
   The ``cap_var_lvt`` model's cosh term overflows on a bad Newton step and the transient stops with
   "timestep too small". The VCO bench starts the tank with a 0.1 pC kick and retries once with a
   larger one; the post script rejects short waveforms.

Bank too wide
   The first bank spanned 2.22 to 2.67 GHz with 22 to 38 MHz steps. The unit MIM went from 108 fF to
   89 fF a side.

Off switches over-stressed
   With the off-switch drains biased at vdd, the tank swing put 2.2 V across gate and drain. An NMOS
   pull-up now biases them near vdd - Vt.

Start-up margin short of 3x
   With a 300 um pair the margin was 2.46x at ss 125 C. A 640 um pair gives 2.9x (gm 30 mS against
   Rp 192 ohm). The pair is near its gm/Id limit, so the last 0.1x is open.

Frequency off the small-signal resonance
   Pair and varactor capacitance depend on swing, so the transient frequency is 3 to 4% below the
   ``.ac`` resonance. The fixed MIM was sized from transient runs.

Pushing
   With vtune held fixed, vgate moved against vtune and pushing read -173 MHz/V. It is now measured
   with vtune and vgate both following vdd, as they do above the loop bandwidth: 24 to 38 MHz/V,
   still above the 15 MHz/V the supply budget assumed (open).

Drift of a fixed band over temperature
   Band 8 at vmid moves 42 MHz from -40 to 125 C at tt, against 17 to 33 MHz of reach each side of
   vmid. The swing falls from 0.42 V to 0.29 V a side as the coil's Q falls when hot, and pair and
   varactor capacitance follow the swing. Open.

Bias
----

Bandgap stuck in its zero state
   A single current-mode core (R2 across each PNP) settled at tt 27 C with the PNPs off (0.33 V,
   26 uA), held there by the amplifier offset. The core is now a separate PTAT loop plus a loop
   that forces VEB across R2.

Amplifier offset when hot
   The PMOS-input pair ran out of drain headroom and its offset rose to 22 mV at 125 C. An equal
   resistor lift in both branches fixed it, and a later NMOS-input amplifier whose load is the
   mirror unit replaced it, which also cut ivco's supply dependence from 16.6 %/V to 0.05 %/V.

Mirror ratio drift
   Mirror ratios moved 10% over temperature between w = 40 and w = 4 devices, because the kit's
   threshold correction follows total width. Every mirror device is now one repeated unit.

Current leak when off
   The input pair conducted backwards from the raised gate line when ``en`` was low (141 uA). The
   amplifier redesign removed the path; off current is now 5 to 14 nA (259 nA of leakage at 125 C).

vref following vdd
   vref rose 440 mV/V with vdd from an L = 1 source at 0.3 V of headroom. L = 3 and vref lowered to
   1.36 V give 28 to 47 mV/V.

Model bins
   A pfet of w = 0.42, l = 20 fails the model's parameter check at ss (Pclm < 0), so it is now
   w = 0.5, l = 8. A native nfet of w = 200 with 20 fingers has no bin, because bins go by total
   width, so it is two devices of w = 100. At l = 0.15, ``nfet_01v8`` with ``nf = 2`` gives far less
   current than its width (304 uA against 858 uA), so short devices use single fingers.

Output buffer
-------------

Buffer gain at 2.4 GHz
   The first input stage had a gain near 1 at 2.4 GHz, and standard-Vt stages on the 1.36 V rail
   did not swing. Larger stages with lvt NMOS fixed tt, but clk_out did not switch at tt -40 C.

Slow input bias
   A 500 kohm input feedback resistor settled in 50 ns and let the tank's common-mode ripple through.
   It is 10 kohm (140 MHz high-pass).

Buffer current when off
   Pulling the rail to vss made the native follower conduct at Vgs = 0 (224 uA). Only its gate is
   pulled down now.

Buffer stuck when cold
   clk_out did not switch at tt -40 C. A standard-Vt PMOS passes 43 nA/um at 0.675 V of gate drive
   (threshold 0.81 V), so the self-biased inverters idled in weak inversion. The chain is lvt now,
   and ``pfet_01v8_lvt`` has no model bin below L = 0.35 um, so every PMOS there is 0.35 um.

Follower rail
   ``nfet_03v3_nvt`` at L = 0.5 has a gm/gds near 9, so the plain follower rejected only 16 to
   18.5 dB at 10 MHz, and ``nfet_05v0_nvt`` drops about 0.45 V. The natives' gate is now driven by
   an error amplifier that holds the rail at 1.087 vref through a 1:13 sense divider.

Rail too low for the chain
   At ss -40 C the lvt chain stopped toggling on a 0.3 V input below about 1.39 V of rail, so the
   rail is about 1.47 V.

Chain gain at 2.65 GHz
   At ss each inverter stage gains only about 1.5 at 2.65 GHz and stage offsets add up, so the
   chain did not switch on a 0.3 V input. A resistor-loaded lvt differential pair now takes inp and
   inn first; every corner and temperature switches with 44 to 58% duty.

Buffer experiments dropped
   Weak cross-coupled inverters between the two sides latched and froze clk_out on a 0.25 V input.
   A 200 kohm loop from the chain back to its first gate removed the offset but left a gain near 1.
   P/N of 2:1 in the gain stages made switching worse at ss. A first differential pair with a
   0.88 V gate bias starved its tail. All were removed.

Open on the buffer
   The rail regulator runs out of headroom at 1.71 V (0.35 V/V of supply reaches the rail at
   ss -40 C). With 10 mV of 10 MHz ripple on vdd, clk_out's delay moves -10 to -33 ps/V at tt
   and ff but -69 ps/V at ss 125 C and -149 ps/V at ss -40 C (VCO bench, commit 4e9ef08),
   against the 40 ps/V the supply budget assumed. Buffer power is 5.2 mW at tt against 4 mW.

Divider
-------

First cell divided by 3
   With the clock nfet at the top of the TSPC second stage, the precharged node shared charge with
   the discharged stack and the third stage sat mid-rail. The clock nfet is at the bottom in all
   three flip-flops.

Bench p timing
   The bench's p changed 1.5 ns after ``out`` instead of 0.5 ns, because XSPICE bridges default to a
   1 ns delay. The bridge delays are set to 1 ps.

Modulus latency
   A check expected p set after edge k to act on the cycle that starts at edge k. The cells read p
   during the 14 input periods before an edge, so p set after edge k acts on the cycle from edge
   k + 1. The contract is written in ``divider.sp`` and the loop's lock check applies p one cycle
   later.

Phase detector and pump
-----------------------

Dump buffer off its target
   A native pair with a PMOS mirror load put the load nodes below the pair's sources (PMOS |Vth|
   near 1 V). The dump node sat 160 mV under the output and went to 1.70 V with dn on, and charge
   sharing moved the lock point to 1.9 ns. The pair now folds into PMOS cascodes with their gates
   at vss, and the dump node follows within 0.5 mV; the lock point is 1.50 ns at tt.
   With their gates at vss the cascodes left the folding nodes one PMOS threshold over vss, so
   at the window's top the pair had 0.2 V across it. The cascode gates now come from a replica
   bias (a PMOS diode at 5 uA under 60 kohm from vdd), and the folding nodes sit 0.33 to 0.37 V
   under vdd at every corner (``fold_below_vdd_v``, pump bench).

``late`` early
   ``late`` flipped at a 1.25 ns lag because the div flip-flop's clock-to-output (0.26 ns) was not
   matched. Eight inverters delay the late clock, and it now flips at 1.50 to 1.55 ns.

Reset pulse
   A loaded four-inverter reset chain with 1x gates gave a 0.60 ns minimum pulse. With no chain and
   3x flip-flop gates it is 0.28 ns, still above the 200 ps planned (open).

``wide`` never cleared
   The clear pulse of the held flag reached only 0.37 V. A loaded five-inverter chain makes it.

Pump bench step
   A 20 ps maximum step aborted the bench at a reference edge ("timestep too small"). It uses 5 ps.

Timers over corners
   The offset and ``wide`` timers are poly R with MIM C, and the corners pair high resistance with
   high capacitance, so both spread about +35% at ss and -30% at ff. The lock point is 2.2 ns at
   ss and 1.07 ns at ff. ``late`` and the ``wide`` margin track the lock point, because both
   timers spread together.

VCO gain from a vtune staircase
   The pump bench first stepped vtune through the window in one transient, and the frequency took
   about 8 ns to settle after each step because the varactor gates are AC-coupled, which gave
   negative Kvco between points. Each point is now a short transient from its own operating point.

Pump code under 10
   With 10 uA a code step the trim target gave code 5 at the VCO's 202 MHz/V. The reference diode
   is two units, so a step is 5 uA, and the code is 9 at 233 MHz/V (tt) and at 289 MHz/V (ss),
   still under 10, because the VCO's highest Kvco lies above the plan's 150 MHz/V (open).

Pump bench run time
   With a 5 ps longest step the PFD sweeps took 8 minutes at tt. With 40 ps, and the edges setting
   their own steps, the balance lag moves by 10 ps and the ``wide`` thresholds by 0.08 ns, and the
   whole bench takes under 3 minutes.

``wide`` unmeasured at ss and ff
   The ``wide`` window is 3.8 ns at tt, 5.6 ns at ss and 2.6 ns at ff. The bench swept 2.7 to
   5.1 ns, so at ss the flag never set and at ff it was set from the first point, and no margin was
   printed. The balance lag comes from the same kind of timer (1.50, 2.18 and 1.07 ns), so the
   margin scales with the corner instead of closing. The sweeps now run from 1.9 to 6.3 ns in
   0.2 ns steps, and wide_margin is 1.40 ns at tt, 2.52 ns at ss and 0.63 ns at ff (pump bench,
   schematic, commit e47e5a5; tt 27 C, ss 125 C, ff -40 C). The 0.9 ns of modulator excursion does
   not scale, so ff keeps the least margin. The PFD is unchanged.

Phase flip-flops left to their DC state
   The pump bench started its PFD and lock runs from an operating point, which leaves the two phase
   flip-flops in whatever state mismatch tips them to. In tt mismatch samples 3 and 7 the div
   flip-flop came up set, so every later div edge read as a whole cycle ahead of ref. dn ran for
   about 98.5 ns of each cycle, ``late`` never set and ``wide`` stayed set, and a tri-state
   detector with ref and div at one frequency never leaves that state, so the net charge never
   crossed zero over the lag sweep (sign-off run of commit 5f70a68). The bench now starts both
   flip-flops clear, as in lock. The ten tt samples then read -89.5 to -84.1 dBc, sample 3
   -87.4 dBc (pump bench, schematic, commit e47e5a5). The same start state had kicked the ff lock
   run's preset filter, and the ff spur now reads -89.0 dBc with 1.3 mV of ripple, where it read
   -85.0 dBc with 63 mV. The loop and model benches still start their PFD decks from the operating
   point (open).

Pump power
   Steering up, dn and the offset sink draws at least 2 Icp from vdd, 0.91 mW at tt against
   0.7 mW. Gating the offset sink instead would inject about 390 fC from the source devices, so
   steering stays.

Hold settling
   Hold pulls the filter through R2 C2 (0.85 us at tt), and reaching 10 mV takes 2.8 us at tt and
   more than 3 us at ss. Open against the band search's time budget.

Window flags at slow_cold (open)
   At the slow_cold crossing (ss, 1.71 V, -40 C, passives high) the pump bench stops after its
   VCO sweep, because the vt_low and vt_high flags change only once over the static vtune sweep,
   so no spur, lag or margin is measured there (make crossings, commit fb81e77). Which comparator
   fails to switch was not looked into yet.

Modulator
---------

Output flops with no reset
   ``dfxtp_1`` keeps its last p when div_clk stops, so p could not be forced to 0 with the VCO
   stopped. The output flops are ``dfrtp_1`` with RESET_B on the modulator reset.

Loop bench
----------

Loop started one reference period off
   The PFD came out of the operating point with dn set, and the divider's first cycle after
   start-up is short, so the first reference edge paired with the wrong divider edge. For 100 ns
   the pump drove vtune down to 0.17 V while the divider was in fact behind. The first reference
   edge now comes before the first divider edge, and its phase is chosen from a pre-run of the same
   deck so that the first regular divider edge is as near 1 ns from the lock point as that allows
   (1.5 ns at tt).

Threads and memory
   ngspice ran several threads when ``num_threads`` was set only in the deck's control block, and
   it kept every node of the 2 us run in memory (6.8 GB after 300 ns). Each run folder now gets a
   ``.spiceinit`` with one thread, and the deck saves only the vectors the lock check reads.

Operating-point warnings taken for failures
   The loop bench stopped at ss and ff on "singular matrix" warnings printed during gmin and
   source stepping, which then converged. Only aborted runs, errors other than the varactor's
   recovered cosh overflow, and runs that end short fail now.

Varactor model and the VCO bench kick
   With a kick of 10 ps edges a Newton step took the ``cap_var_lvt`` model's cosh out of range at
   tt -40 C and ff -40 C. ngspice recovers, but logs an error, and the sign-off tool voids such a
   run. The kick now has 100 ps edges, and no run of the VCO bench logs the error.

Ten-cycle runs off their pre-roll
   The ten-cycle runs place their reference from the div edges of a pre-roll run, which was the
   same deck with the filter held 1.5 mV away. The divider cells have no reset, so the operating
   point decides where the first div edge falls, and that small change moved it from 8.7 to
   1.9 ns. The reference then met the div edge 5.4 ns late and the pump railed vtune. Every
   ten-cycle deck now starts from the same held values and moves its holds to the settling run's
   values at 20 to 25 ns, once the divider runs regularly. The runs now start within 20 ps of
   their target lag.

Start-up flag counted as wide
   The pulse that clears the PFD at 1 ns left ``wide`` set until the PFD's first sample after the
   first reference edge, and the ten-cycle check counted a flag high at its start as a rise. The
   flags are now read once a cycle, 8 ns after the reference edge, as the logic reads them.

Ten-cycle run stopped at ff
   In the sign-off run of commit 5f70a68 the loop bench's minus run at ff (1.89 V, -40 C)
   stopped at 83.4 ns with "timestep too small", after a Newton step took the cosh of one of
   the core's varactors (xvarn3) out of range. The ten-cycle and pre-roll decks still ran
   ngspice's default trap with gmin at 1 pS and an 8 ps step, which the VCO bench had already
   found too loose for the varactor model at ff -40 C. They now use the VCO bench's settings:
   nodesets on vgate and the two bias mirror gates, operating points by source stepping with
   gmin at 0.1 nS, trap with xmu 0.48 and a 4 ps step. With these the bench at ff (signoff sim
   of commit bb7e32f) runs to the end, with no overflow logged by the loop's own runs, and
   locks (band 6, code 45, settled lag 1.060 ns against a zero-charge lag of 1.079 ns, 21.1 mW) in 29.5 minutes with two
   ngspice runs side by side. At tt (commit e47e5a5) it still locks (16.47 mW).

Ten-cycle runs stopped at a reference edge at ss
   With the settings above, both ten-cycle runs at ss (1.71 V, 125 C, signoff sim of commit
   2cac674) stopped with "timestep too small" at the first falling edge of the reference after
   the release, 36.26 ns in minus and 35.66 ns in plus. No varactor error was logged. In both
   runs the last accepted time point lies 2.6e-21 s before the reference source's breakpoint,
   after a run of exact 4 ps steps, so the step left to reach the breakpoint was a few
   zeptoseconds and Newton did not converge on it. Attempt 1: 100 iterations a time point
   (itl4) stopped at the same time. Attempt 2: Gear ran minus to its end, but plus stopped at
   the next falling edge (50.66 ns). Attempt 3: the reference's falling edges 1.3 ps later, with
   trap: minus and plus both ran through three falling edges to 60 ns (decks run by hand), and
   the whole bench at ss with that edit (signoff sim from commit 3791463 with the edit) locks:
   band 12, code 16, settled lag 2.150 ns against 2.213 ns, 12.04 mW, 21.5 minutes. The bench
   at commit b8103a3, which carries the shift, locks at tt (16.36 mW) and ff (20.98 mW) too.

Step mode one modulus early
   The model's step mode drove its divider straight from its own ``mash111``. On the chip
   ``lonsac_ctrl`` registers p once more after the modulator, and the divider reads p after one
   div edge for the cycle from the next, so a modulus acts two div edges after the modulator
   makes it. The step mode applied it one edge early, and from the third cycle on the model's
   lags parted from the runs'. In the sign-off run of commit 5f70a68 step_error_pct read 134.9%
   at tt and 126.7% at ss. The step mode now passes p through the same flop, preset with the
   modulator (commit 41724c2). A testbench feeds the step mode and ``lonsac_ctrl`` the same word
   and compares the modulus of 250 division cycles edge by edge. The model before the fix fails
   209 of them. Recomputed offline from the files of the 5f70a68 run with the loop bench's own
   functions and the fixed model, the figure is 13.6% at tt (settling run 10.3, ten-cycle plus
   13.6, minus 3.0) and 14.1% at ss (settling 14.1, plus 1.1, minus 1.5). The loop bench at
   commit 77a28ab reads 10.3% at tt (settling 10.3, plus 1.8, minus 3.2), and at commit
   b8103a3 it reads 9.2% at tt and 5.2% at ff, with 14.1% at ss (commit 3791463 with the same
   falling-edge shift). All figures are for the schematic.

Model started before the clearing pulse
   The pulse that clears the PFD at 1 ns in the settling run also fires the offset pulse, which
   pulls the pump node down 90 mV at tt before the first reference edge (vtune is 27 mV below
   its start there). The model started all three filter nodes at the calibration's vtune. The
   step mode can now start from the run's pump node, zero and vtune (commit 77a28ab), but the
   loop bench does not pass them yet. Taken one reference period before the first compared edge,
   they bring the settling comparison from 10.3 to 6.5% at tt (loop bench files of commit
   77a28ab, offline) and from 14.1 to 12.8% at ss (files of 5f70a68, offline).

Ten-cycle VCO below the band's curve
   In the 5f70a68 run at tt the transistor VCO of the ten-cycle decks ran 2.5 MHz (0.1%) below
   the band's measured curve at the same vtune (2.36748 GHz in the pre-roll at 0.9055 V), so the
   model's lag fell 10 ps a cycle faster and the plus comparison read 13.6%. Those decks then
   used neither the damping nor the 4 ps step of the curve's point runs. With both (commit
   bb7e32f) the pre-roll at commit 77a28ab runs 0.17 MHz below the curve, and the plus comparison
   reads 1.8%.

Pump balance in the loop (open)
   Regressing the charge each cycle puts on the filter (from the settling run's three nodes) on
   the cycle's lag gives a balance of 1.489 ns at tt and 2.165 ns at ss, where the pump deck gives
   1.511 and 2.213 ns (codes 8 and 63 agree within 8 ps). The settling run's slope is 138 uA
   against the model's 161 uA at code 32 (tt) and 62 against 69 uA at code 16 (ss). Set from the
   run itself, as a diagnosis only and with the model started from the run's nodes, the balance
   alone brings the settling comparison to 4.5% at tt and 6.2% at ss, and balance and slope
   together to 5.8 and 7.1% (files of 5f70a68). So the balance sets most of what is left at ss.
   Whether it comes from the drivers' edge rates or from the pump node at 0.78 V (vmid 0.855 V)
   at ss was not separated, and the model is unchanged for it.

CI wall time over the hour
   The whole ``.ci/run`` at commit 582dcca took 71.4 minutes on 8 cores, against 59.6 at
   5f70a68: the spec part 41.6 minutes and the faults 29.0.

   Cause, from each bench run alone at tt at commit 8dc8ac2 (CPU time, ``/usr/bin/time``): the
   loop bench used 2048 s, the model bench 888 s, a VCO run 551 s and the divider bench 190 s.
   Of the model bench's, about 650 s went on its 46 tank-frequency runs (12 ns each), and the
   loop bench repeats them in its block measurement. Each run carried the whole divider on
   div_in, whose four cells took 38% of the run's time. The sign-off starts the benches in the
   order of the specification's rows, so the six VCO runs start first and the ff loop only when
   one of them ends, and it runs a fault's corners one after another, so each of the two model
   faults is three model benches end to end.

   Fix, first round: the tank-frequency runs carry the divider's first cell alone, which with p0
   low loads the buffer as the whole divider does (the same tank frequency to 0.3 kHz at ss and
   ff), and the model bench runs three ngspice decks side by side, as does the loop bench's block
   measurement. The model bench at tt then used 641 s of CPU and 6.6 minutes against 8.3, its
   figures the same to the fourth digit, and ``.ci/run`` at commit 911bcb7 took 55.7 minutes
   (spec 37.3, faults 17.5). The supply run keeps the whole divider: with only the first two
   cells it ran in 81% of the time, but pushing at ss read 7.70 against 3.64 MHz/V.

   The same benches at commit 10ef8ff took 61.4 minutes (spec 41.4, faults 19.5), so two runs
   of one set of benches differ by about 6 minutes here. Six decks side by side at commit
   e621c7f gave a spec part of 42.6 minutes, inside that spread, so whether they cost time is not
   settled. In the 10ef8ff run the ff loop bench started at 12.1 minutes, when the first VCO run
   ended, and ran 29.2 minutes (block runs 7.2, settling run 11.6, ten-cycle runs 8.6). In the
   faults each fault ran its corners one after another, ss, tt, ff, and a model bench took 4.5
   to 7.4 minutes of it, its tank points and then its pump run outlasting the supply run. A
   settling run with a 100 ps step in place of 50 ps ran in 84% of the time at ff but moved the
   lags by up to 49 ps (15 ps rms), so it was not taken.

   Fix, second round: the VCO bench runs ``benches/vco.sp`` as three runs side by side
   (``benches/vco.py``), each taking some bands and the first also the wells, supply and drift
   runs, with the deck's own figures (f_low 2.19196 GHz and f_high 2.51438 GHz at tt -40 C both
   ways) in 3.6 minutes against 9 alone. The model bench's block runs start longest first:
   supply, pump, then the tank points in three decks; alone at ff it took 5.8 minutes with the
   same figures. ``.ci/run`` at commit 48f2f86 then took 58.0 minutes: spec 41.5, faults 15.6.
   The faults part gained, its model benches taking 4.3 to 7.0 minutes a corner. The spec part
   did not: with 18 VCO runs and the loop corners' block runs side by side the eight cores were
   full, the VCO jobs still ended at 12.8 to 13.8 minutes, and the ff loop bench started at 12.8
   minutes and ran about 29. The same benches at commit 9fc63a0 took 52.3 minutes (spec 36.0,
   faults 15.5). The 30-minute aim is not met; what is left is CPU time (the loop
   bench repeats the model bench's block runs at its corner, and each pump mismatch sample its
   VCO sweep), not the order the runs start in.

Command benches without the kit's simulator settings (open)
   The sign-off gives its deck runs a start-up file with ``ngbehavior=hsa`` among its settings,
   through ``SPICE_USERINIT_DIR``. Every command bench wrote a ``.spiceinit`` with one thread
   into its run folder, and ngspice reads that one instead, so the model, loop, pump and divider
   benches simulate the kit without those settings while the VCO bench has them. Found when the
   VCO bench became a command bench: its first run read f_low 2.19663 GHz at tt -40 C, against
   2.19196 as a deck, with the tank's operating point 5 mV apart. The VCO bench now copies the
   sign-off's file (``spice_init``) and reads as the deck did. With the same copy, the model bench
   at ss reads its supply run's VCO at 2.279 against 2.232 GHz and pushing 8.0 against 3.6 MHz/V,
   its rows still met (trim codes 13 to 16, bandwidth 1.58 to 1.84 MHz); at ff it stops, because
   the pump run's first 14 cycles carry -0.42 pC at code 8 and -3.7 pC at code 63 whatever the
   lag, after which the charges are those of the run without the settings: the phase flip-flops
   start set, as in the pump bench before its fix. With them started clear (``.ic`` on qu and
   qd), the pump deck's DC sweep of the held output needed gmin and then source stepping at each
   point at ff and had not ended after 10 CPU-minutes, where it takes seconds without the
   settings. The other command benches keep their one-thread file until the pump deck converges
   under the kit's settings; ``signoff/pending`` lists it.

Model bench
-----------

Pump deck stopped at a reference edge
   The model bench's PFD and pump deck aborted at 127 ns at tt ("timestep too small" on the
   held output's source) for both pump codes. The kit's devices have 50 ohm body resistors
   (rbodymod 1), whose poles lie far above a 20 ps step, so under trap they ring undamped after
   each clock edge (about 1 mV on the div input's body nodes, 30 ns after its last edge), and
   Newton failed on the next breakpoint. The failure moved with the step and with a 10 fF load
   on div, and never came with a circuit event. The deck has no oscillator, so it now runs
   Gear: it takes 1.3 minutes, and the charge per cycle agrees with trap at a 10 ps step within
   0.7 fC at code 63 (2 ps of balance lag).

Tuning points from clk_out at ss
   At ss, 125 C, the buffer's output was still growing 7 ns into a point run and stayed under a
   threshold taken from its first cycles, so bands 10 to 15 showed too few edges. The frequency
   now comes from the tank's zero crossings.

VCO runs at ff, -40 C
   An initial condition on the tank let Newton steps take the varactor model's cosh out of range,
   and point runs stopped ("timestep too small"). With the VCO bench's start-up kick and trap
   damping (xmu 0.48), 9 of the 46 point runs and the supply run still stop at an 8 ps step. At
   4 ps one run stops. With gmin at 0.1 nS, operating points by source stepping and a 4 ps step,
   as in the VCO bench, every run completes at ff and the bench takes about 14 minutes.

Fractional spur one cycle off
   The spur measurement paired the modulus read on a cycle with the next div edge, but that
   modulus sets the divide cycle ending two edges later, and the spur read 0 dBc at tt. Paired
   correctly it reads -57 dBc.

A word that does not lock
   The bench stopped without figures when one word ended in an error. It now prints the lock time
   as the harness's 1 ms wait and the error count, and leaves out the loop figures and trim codes,
   because they stand for the whole range.

VCO rework
----------

Ladder tap fed by a current source
   A PMOS source feeding the top tap of the varactor gate ladder let the first Newton steps of
   the operating point drive the tap, and with it a varactor gate, to about 100 V, where the
   ``cap_var_lvt`` model's cosh overflows and ngspice logs an error. The ladder now hangs from
   vgate as a plain divider to vss.

Varactor overflow in the operating point
   The error still appears because vgate itself is fed from PMOS mirror outputs. While the bias
   loops are far from their solution, the linearised mirror devices push vgate, and every
   varactor gate on the ladder, to 90 to 300 V. With vgate driven from an ideal source no
   operating point logs the error, which confirms the path. The VCO bench now finds every
   operating point by source stepping alone. That kept all of them in range at ss 125 C and
   ff 125 C, and at tt 125 C all but the -40 C drift run. At tt -40 C each operating point still
   logs one overflow on the lowest segment's varactor (about -90 V across it) before it
   converges, and the sign-off tool voids the run. Tried without success: the direct iteration
   with nodesets on vgate and the mirror gates and 500 steps (clean at tt -40 C only), gmin
   stepping with a gentler factor, the transient operating point (``optran``), KLU, a 100 kohm
   load on vgate, nodesets on every node of a converged solution, holding vgate through a
   switch for the operating point only, and raising vdd over five operating points. Fixed with
   gmin at 0.1 nS (``option gmin=1e-10``) beside source stepping: the first source step puts
   nodes that only off transistors hold at I/gmin, and a 100 times larger gmin keeps them, and
   vgate, within a few volts. 0.1 nS on a node is 10 Gohm, which moves no figure we read.
   No overflow is logged at any corner and temperature end since.

Bank bias floating when cold
   With a bit set, the off switch's drain bias node hangs on an NMOS follower that carries only
   junction leakage. At tt -40 C the operating point of every band above 0 had no solution
   (gmin and source stepping failed) and the bench lost those points. A 1.1 Mohm bleed to vss
   on each bit gives the follower about 1 uA.

Divider latches in the VCO bench
   The TSPC latches of the divider's first cell hold floating nodes with a static clock, which
   at tt -40 C left gmin stepping without a solution once the later cells were dropped. The
   bench now loads div_in with a copy of the cell's input stage and clock buffer and puts the
   24 um of clocked gates behind them as a capacitor. The divider has its own bench.

Frequency read from clk_out
   The divider's kickback moves clk_out's edges from cycle to cycle, so the two halves of the
   settling window disagreed by 0.1% and every ss point read as unsettled. The frequency now
   comes from the tank's own zero crossings, and clk_out must run at the same rate within 1%.

Transient stopped at ff -40 C
   With plain trap and an 8 ps step, about one tuning point in ten at ff -40 C stopped with
   "timestep too small" after a Newton step left the cosh's range in the middle of the run. The
   bench uses a 6 ps step and trap with ``xmu = 0.48``, which damps the ringing of the varactor
   gates between their two capacitors. It raises the frequency by about 0.1% and lowers the swing
   by 3% at ff -40 C. At -40 C one to six of the bench's 95 runs still stopped (tt and ff).
   ``xmu = 0.4`` removed the stop in the cases tried but moved the frequency by 0.8%, and Gear
   stopped as often. A 4 ps step with the gmin above ends every run at all six corner and
   temperature points.

Bench run time
   A tuning point took about 9 s on one core with the whole divider as div_in's load and 11 ns
   runs, and the bench about 18 minutes. With the divider's input stage as the load and 9 ns
   runs at a 6 ps step, and operating points by source stepping, a run takes 6.5 to 8.8 minutes
   (ss 125 C to tt -40 C, two runs side by side), against the 5 minutes planned.

Settling in 9 ns
   At tt -40 C band 15 at vmid and one point above it still drifted by 0.11% between the two
   halves of the settling window at 9 ns, and at ss -40 C band 13 at vmid by 0.10% (2.4229,
   2.4200, 2.4188 GHz at 5.4, 6.7 and 7.9 ns, still falling). Runs of 11 ns settle, but at
   ff -40 C band 15 then meets a Newton step out of the cosh's range at 9.7 and 10.7 ns. The runs
   stay at 9 ns and the frequency is read over the last 35% (5.85 to 9 ns) instead of 40%, where
   every point settles within 0.1%. At ss -40 C band 13 may read about 1 MHz high for it. The
   last 30% was tried first, but at ss 125 C each half of that window held only two rising
   edges of clk_out, too few for its rate check.

PTAT tail current
   A tail current of mostly PTAT units made band 8 at vmid drift -40 MHz from -40 to 125 C at tt
   (-26 MHz with the first equal mix), because a larger swing at the hot end lowers the
   frequency. An all-CTAT tail gives +2.9 MHz at tt 27 C with the same varactor.

Varactor steps below the window
   With the gate taps centred on vmid plus the small-signal step voltage, the steps fell about
   0.2 V low in vtune, since the tank's swing moves the large-signal step. The taps now hang
   from vgate, which sits about 0.5 V over vmid at tt.

Drift of a fixed band at ss and ff
   With the all-CTAT tail, band 8 at vmid holds within 1 MHz from -40 to 125 C at tt, but moves
   -31 MHz at ss and +40 MHz at ff (VCO bench, commit 5f70a68). band_reach therefore misses by
   26 to 33 MHz at ss and ff. Even with no drift, ss -40 C would miss by 2 MHz, because band 15
   reaches only 15.5 MHz above vmid there against a 23 MHz step. The spread comes from the
   hot tank's dependence on swing, and the sign of that dependence changes with process. With
   the tail reference forced by an ideal source, raising the hot swing raises the frequency at
   ss (0.23 to 0.43 V per side: 2280 to 2297 MHz, falling again above that) and lowers it at ff
   (0.36 to 0.65 V: 2438 to 2375 MHz). The cold frequency falls with swing at both corners
   (about -300 MHz/V). The drift also grows with the number of bank bits that are off (ff: +12,
   +40 and +92 MHz for bands 0, 8 and 15, and ss: -42, -31 and +7 MHz). It does not come from
   the off drains' bias, because holding those nodes at a fixed 1.2 V left band 15 at ff
   unchanged within 0.5 MHz. vgate's own temperature slope is small: shifting vgate by 50 mV
   moves band 8 by only 2 MHz. Screening runs of the VCO bench were cut to bands 0, 14 and 15
   and the drift runs, with `signoff sim` at ss and ff, in clones of main with the VCO circuit
   of 5f70a68.

band_reach attempt 1: twice the varactor
   Every segment went to twice its vm, with coupling MIM of twice the area, and the fixed MIM
   went from 19.2 to 17.9 um to re-centre the bands. This gave more than twice the reach each
   side and a smaller drift at ff (+15.5 MHz), but a larger one at ss (-43.4 MHz). Screen
   estimates of band_reach were +15.2 MHz (ff -40 C), +26.8 MHz (ff 125 C) and -10.8 MHz
   (ss 125 C). Band 0 between 0.35 and 0.45 V gave 22.7 MHz/V at ff 125 C. The change was
   dropped because Kvco at vmid doubles, which halves the trim codes (ss 14 to 17 with the
   trim of commit 1cfca89) and leaves them under trim_code_low's 10.

band_reach attempt 2: tail current that rises with temperature
   In the ideal-source runs, a hot tail current 1.3 times the cold one left band 8 at vmid
   within +2 MHz at ff and -14 MHz at ss. The mix of 8 CTAT and 16 PTAT units rose only 12%
   at ss and gave +20.5 MHz (ff) and -48.6 MHz (ss) in the screen. The mix of 6 CTAT and 36 PTAT
   units gives 115 uA at ss -40 C and 142 uA at 125 C (unit currents from the bias block's
   operating point). It gave +6.6 MHz (ff) and -7.1 MHz (ss), with swings per side of 0.76 and
   0.57 V at ff and 0.60 and 0.43 V at ss. In the full VCO bench (clone of fb81e77 with this
   change, schematic) every VCO row was met at ff -40 C and ff 125 C (band_reach +0.43 and
   +6.04 MHz, kvco_window 18.2 and 24.6 MHz/V), with Kvco at vmid unchanged at ff -40 C (42 to
   44 MHz/V) and lower at ff 125 C (50 to 55 against 69 to 91). At ss 125 C band_reach gave
   -8.34 MHz, because the hotter, flatter curve leaves band 15 only 18.1 MHz above vmid against
   a 26.3 MHz step. kvco_window there was 18.4 MHz/V. At ss -40 C every operating point logged
   the varactor model's cosh overflow, so that run is void. This was the only change, so the
   new tail mix brings the overflow back. The files of that run give band_reach -8.66 MHz and a
   vmid_span_high of 2.454 GHz, against 2.46.

band_reach attempt 3: the tail of attempt 2 with larger end segments
   The segment on vgate went from vm 7 to 22 (coupling MIM 35.1 um) and the lowest from vm 2
   to 4 (15.0 um), and the fixed MIM went to 17.8 um. The aim was to raise the reach at the
   window's ends, where these segments sit on their steps, without raising Kvco at vmid. In
   the full VCO bench (clone of 9a417ce with this change, schematic) every VCO row was met at
   ss 125 C, ff -40 C and ff 125 C (band_reach +5.3, +16.1 and +23.3 MHz, kvco_window 34.1, 28.8
   and 35.3 MHz/V, drift -12.0 and +8.3 MHz). At ss -40 C the run is void, because the tail
   mix of attempt 2 brings back the cosh overflow in every operating point. Its files give
   band_reach -5.3 MHz (band 15 reaches 25.1 MHz above vmid against a 24.4 MHz step). The
   tank's large swing spreads every segment's step across the window, so the end segments
   also add to Kvco at vmid: 74 to 76 MHz/V against 43 to 45 at ff -40 C. The wells
   capacitance went from 0.97 to 1.55 pF there. Not committed, because the trim code scales as 1/Kvco. The ss codes of 14 to 17 (model
   bench, trim of commit 1cfca89) would fall to about 7 to 9 if Kvco at vmid doubles at ss as
   it does at ff -40 C, under trim_code_low's 10. The loop and model benches were not run with
   this VCO.

Overflow at ff_passives_high (open)
   At the ff_passives_high crossing (ff, 1.89 V, -40 C, passives high) the VCO bench logs the
   varactor model's cosh overflow, so the run is void even though its post script prints
   figures (make crossings, commit e4ca415). The nodesets and source stepping of the sign-off
   corners do not cover this point.

Start-up logic and its loop model
---------------------------------

The figures here come from the logic bench, which runs ``lonsac_ctrl`` around the real-number loop
model with the plan-figure parameter sets in ``tests/cases`` (not from a sign-off run of the blocks).
Its run at commit 6154375 passes all 42 cases with the three sets.

PFD model stuck with dn high
   The model's PFD first cleared up and dn in one always block on ``posedge up or posedge dn``.
   Under Verilator an edge that arrived while that block waited out the reset delay was lost, so dn
   stayed high. The reset is now one process that waits for an event, raised by whichever edge finds
   the other flip-flop already set.

``$realtime`` in a product
   Verilator gives ``$realtime`` in whole nanoseconds inside a product (``$realtime * 1e-9``), but
   not when it is divided or printed. The pump model therefore delivered charge only when an event
   crossed a whole nanosecond, so most cycles put no charge on C1 and a few put a nanosecond of
   current. Every logic bench figure before commit c8bc484 came from that pump. The model now divides
   by 1e9 throughout.

Trim response that did not fall with code
   With the pump trim timed from a -4 cycle step, the ss set gave 28 to 35 cycles for codes 32 to
   63, and three lock cases ended with error 2. The step asks the VCO for more than the plan-figure
   curve has below the lock point: in the integer case at ss the VCO sat at its floor, 11.6 MHz
   below the lock frequency, for 30 cycles while the lag came back at 49 ps a cycle, whatever the
   code. The trim now uses the plan's +4/-4 pattern, for which the model computes its target, and
   which needs 4 to 6 MHz on the recovery side at the target code.

First-order dither in the trim count
   The pattern leaves the lag only 0.3 to 0.5 ns below its lock point at the target code, against up
   to 0.42 ns of first-order dither. At 24.01 the one carry in 100 cycles lifted the lag over the
   ``late`` threshold, and since each trim step then took exactly 100 cycles, it did so at the same
   point of every count. Codes 16 down to 1 all read 17 cycles and the trim ended at code 0. The trim
   now runs on the word rounded to eighths (at most 6.25 MHz away), where the dither repeats within
   eight cycles. ``late`` is counted over the last eight cycles, the count arms only on eight cycles
   on the far side of the lock point within 16 cycles of the pattern, and the answer is taken half a
   window before the window is back. A loop too slow to pull the lag clear of the dither never
   arms, so it reads slow. The trimmed codes now agree across words: 20 to 25 at tt, 31 to 36 at ss
   and 11 to 14 at ff, where the -4 step gave 27 to 47 at ss.

Lock point below the ``late`` threshold
   The +4/-4 pattern leaves the lag below its lock point, and the count waited for ``late`` to rise.
   When the pump's balance lag sits below the threshold (a negative up/down mismatch), that rise
   needs an overshoot, so the count read slow and the codes came out about 40% high (tt 30 to 34
   against 21 to 25, with the mismatch turned to -3%). The trim now reads ``late`` over the last
   eight settle cycles before each pattern, and the count ends when the window reads as the settled
   loop did (five of eight at most), so it marks the return to the lock point and not the crossing of
   the threshold. With the balance 50 ps below the threshold the codes at 24.01 are 22, 35 and 11,
   as with the balance above it.

Band step from a rail
   After a band step the loop started from the rail it had reached in the old band, swung across
   the window to the other rail and stayed there while its cycle slips unwound, so the 128-cycle rail
   count ended the second acquisition with error 5. The step now holds vtune at vmid for 1.5 us, and
   after a step the rail count starts only once the 3 us settle has passed. The first acquisition
   keeps the early count, because without it the rail case read locked during a slow slip.

Trim at the edge of a band
   With the ss set the band step case locks band 9 at 24.11, 13 MHz below its vmid frequency. The
   plan-figure curve is flat below 0.35 V, 6 MHz under the trim word there, while the +4/-4 return
   needs 6 to 11 MHz below the lock point at codes 32 to 48 (linear cycle model). The return slewed,
   every code read slow and the trim ended at code 63 with error 2. The pattern now runs so that the
   return moves the VCO toward vmid. The band search reports whether its band runs fast at vmid
   (the loop then locks below vmid), and a step up gives a band that does, and such a band gets the
   pattern -1 first. The settled window must read the counted way on two cycles at least, or the
   other direction is taken. The ss band step case now trims to code 47, where Kvco is about 0.6 of
   its vmid value, and locks in 26.8 us.

Trim codes that followed the word, not the loop gain
   In the sign-off run of commit 5f70a68 (model bench) the trim left 1.74 to 2.46 MHz at tt, 1.64 to
   2.51 MHz at ss and 1.53 to 2.59 MHz at ff, with 2.88 dB of peaking at ss, 23.4. At ff every word
   locked at 50 to 53 MHz/V and still trimmed to codes 31 to 55. With the trial codes printed, the
   counted answer sat between 21 and 27 cycles for every code from 32 to 56 or read as the 32-cycle
   cut-off. The single +4/-4 pattern leaves the lag only 0.3 to 0.4 ns past its lock point at the
   target code, which is as much as the first-order dither (one VCO period, 0.42 ns) and the 0.08
   to 0.15 ns between the pump's balance lag and the ``late`` threshold. How far the window reading
   had to come back then depended on the dither of the trim word (none at 24.01, two levels at 23.5,
   eight at 23.375), so the codes followed the word. The lag itself, averaged over the dither, comes
   back within two cycles of the same time at every word, 40 cycles at code 26 and 34 at code 30
   (tt), so the information was there. We found this by running the Verilator model on the sign-off
   run's parameter files with every code from 10 to 58 measured in both directions and the model's
   lag printed each cycle.

   The trim now runs two patterns back to back, which doubles the excursion after them to 0.6 to
   0.7 ns. ``late`` is read over one dither period (eight cycles), the direction is taken from the
   settled reading so that the lag leaves the side the loop sits on, and the count stops when half
   the window is back, or a quarter window short of the settled reading when that is lower. The
   first settle is 128 cycles, because the switch to the trim word and the first-order MASH moves
   the lock point, and the first reading at 64 cycles was half way at ff 23.4 and 24.4, which read
   the top bit fast. The target is 24 cycles. The lock time grows by about 2.3 us to 24.2 us.

   Attempt 1: two patterns, a 16-cycle window, the count stopping at half the window (target 24 to
   26). At target 24 the codes were 25 to 30 at tt, 14 to 19 at ss and 42 to 45 at ff, but ff 23.55
   ended in error 2: the trim word 23.5 has two dither levels that straddle the threshold, the
   settled reading is exactly half, and half the window back needs the lag at its lock point, so
   every code read slow. At target 26 ff spread 1.48 to 2.70 MHz.

   Attempt 2: the same with the count stopping at half the settled reading. Target 24 gave 1.56 to
   2.00 MHz at tt, 1.57 to 1.92 at ss and 1.46 to 2.13 at ff (24.4 at code 31), so bandwidth_min
   was lost at ff.

   Attempt 3: the count stopping at half the window or a quarter window short of the settled
   reading, and a 128-cycle first settle. Target 25 gave 1.81 to 2.17 MHz at tt, 1.57 to 1.92 at
   ss (1.74 dB) and 1.85 to 2.08 at ff. The logic bench's plan-figure ff set (100 MHz/V) failed
   new_word: at codes 32 and above the loop comes back within 9 cycles, the 16-cycle window never
   read far enough to arm, every code read slow and the trim ended at 63. An eight-cycle window
   with an arming margin of two, as built, arms on such a loop.

   Figures of the attempts come from the Verilator model (model/ at commit 3d72ff0 with each
   variant of rtl/pump_trim.sv) on the model_params.txt files of the sign-off run of commit 5f70a68
   at tt, ss and ff, over the bench's eight words, with the bench's loop_figures. The design as
   built gives, in the same way, 1.63 to 2.11 MHz at tt, 1.57 to 1.88 at ss (1.69 dB) and 1.65 to
   2.13 at ff (1.84 dB), codes 22 to 28, 14 to 17 and 35 to 44. The model bench runs of commit
   1cfca89 are below.

Logic bench end-stop case at ff
   With the finer trim, the end_stop case (pump unit a sixth of the set's) trimmed the plan-figure
   ff set to code 62 and locked, because that set wants about code 10, so 60 lies in range. Its
   pump is now an eighth of the unit, which wants about 80 to 160 at the three sets, and the case
   ends in error 2 again. The logic bench passes its 42 cases (commit 1cfca89).

Planted faults
--------------

Faults that stop a bench
   The offset sink's swapped steering gates stop the pump bench at every corner, because its net
   charge never crosses zero over the lag sweep, and the pump reference diode at six units stops
   the model bench at ff (pump slopes not positive). The sign-off faults check counts only an
   item that goes from pass to fail, and a bench that stops gives no value, so neither fault
   counts as caught (sign-off run of commit 5f70a68). With the phase flip-flops started clear the
   swapped steering still stops the pump bench at tt (commit fb81e77 with the patch). Both stay
   listed as misses. The two circuit faults below leave their benches running with a failing
   figure and are caught.

Divider swallow stack drawn long
   The first divider cell's swallow nand with its three nfets at l=1.5 instead of 0.15 makes the
   cell miss its swallow at ss, so every odd modulus (21, 23, 25, 27) counts one short. The divider
   bench reads 23 miscounts at ss (12 of 33 cycles at 2.7 GHz, 11 of 32 at 3.2 GHz) and 0 at tt and
   ff (divider bench, schematic, commit bb7e32f with the patch). divider_miscounts catches it at ss.

Loop filter C1 with one side a tenth
   C1 drawn at w=2.724 instead of 27.24 is about 0.17 pF instead of 1.5 pF. Every word still locks,
   but the trim settles some words on very low codes (4 at word 23.55 at tt, 7 at word 24.2 at ss),
   and the least bandwidth is 0.367 MHz at tt, 0.723 MHz at ss and 1.425 MHz at ff (model bench,
   schematic, commit 3f65f97 with the patch). bandwidth_min catches it at every corner, and
   trim_code_low also misses at tt and ss.

Kit settings, start-up and supply
---------------------------------

The entries below come from the runs that moved every bench onto the sign-off's own ngspice
start-up file (``ngbehavior=hsa`` among its settings). Before, the model, loop, pump, divider and
loop-long benches wrote a one-thread ``.spiceinit`` of their own, which ngspice read in place of
the sign-off's, so only the VCO bench simulated the kit as the sign-off does. Every bench now
calls ``lonsac.spice.spice_init``, and ``tests/test_spice.py`` fails when a bench writes a start-up
file of its own. Figures that moved are given with both values. All are schematic figures.

Pump sweep at ff under the kit's settings
   Band 15 in the pump bench's VCO sweep at ff moved from 2.4979 to 2.5527 GHz without the settings
   to 2.4851 to 2.5367 GHz with them, band 0 from 2.2516 to 2.3036 to 2.2465 to 2.2966 GHz, the
   highest Kvco from 52.3 to 50.3 MHz/V and the code from 35 to 36. The window comparators moved
   by about 1 mV. Under the settings a Newton step took the varactor model's cosh out of range
   about 6 ns into a point and the run stopped, with trap at 4 ps and with Gear at 4 ps, while
   each point passed alone. The sweep runs in Gear at 3 ps, each band in its own deck side by
   side. Gear reads the tank 0.3% lower than trap.

Pump deck DC sweeps under the kit's settings
   Each DC point of the held pump output needed gmin and then source stepping at ff, in the model
   bench's pump deck and in the pump bench's static run, and one sweep had not ended after 10
   CPU-minutes. With the pump and PFD removed the bias block alone did the same, so the cause is
   the bias block's operating point, which does not converge from its neighbour's. Both benches
   now take the window thresholds from a 2 us ramp of the held output up and back, and average
   the two crossings so the comparators' delay drops out. ff reads 0.4738 and 1.4667 V.

Model pump deck started with a flip-flop set
   The model bench's pump deck started the PFD from its operating point, so at ff its first 14
   cycles carried -3.7 pC at code 63. The phase flip-flops now start clear, and the bench fails
   when a warm-up cycle lies more than 0.1 ns of lag off the settled charge line at code 63 (ff
   +0.005 ns).

``wide`` window read one cycle late, or defaulted
   An up pulse past the window shows in the next cycle's flag, but the model bench read the same
   cycle, so its window came out one lag step late, and where the flag never set the model took
   the longest lag swept. The deck now sweeps to 7.2 ns, reads the next cycle and fails when
   ``wide`` never sets. ff reads 2.75 ns of lag.

Hold switch
   The hold switch's PMOS is off at every corner, so only its NMOS conducts. It is now w = 8
   instead of 2. From 0 V to within 10 mV of vmid takes 1.75 us at ff instead of 2.26 us, and
   3.91 us instead of 7.87 us at ss, 1.71 V, -40 C.

High window comparator cold at 1.71 V
   At ss, 1.71 V, -40 C the high comparator's standard PMOS mirror load left its NMOS pair no
   drain-source voltage, and ``vt_high`` never rose over a ramp to 1.51 V. The load is now lvt and
   the comparator switches at 1.282 V there. The low comparator switched at 0.428 V and is
   unchanged.

VCO start from enable beyond the sequencer's wait
   The model bench now starts the bias, the pump on hold, the filter and the VCO from enable, with
   vgate's real load, and counts band 8 at window times after enable. ``vco_start_us``, the time
   from which the tank stays within 6.25 MHz of its settled frequency, is 9.92 us at ss and
   5.04 us at ff against the sequencer's 1.6 us wait (model bench, commit 7bcbbeb). At ss the
   tank has not started at 1.5 us. The bias core brings the tail diode up about 1 us after enable,
   and the tail filter (50 kohm, 10 pF) then holds the tail current under the start-up gm until
   about 2 us. vgate charges from about 11 uA into about 36 pF (its 20 pF, the ladder's tap
   capacitors and the varactor gates) and reaches 0.41 V at 1.5 us and 1.07 V at 4 us against
   1.415 V, and vrref falls from vdd with a time constant of about 7 us. Band 8 reads +30 MHz at
   3 to 4 us. With the measured start every word at ss ends in error 4. A smaller vgate
   capacitor alone leaves about 2 us of charge in the ladder and gates. The fix to build is a
   start pulse of about 1 us from enable that bypasses the vrref and tail filter resistors and
   precharges vgate. No attempt has been simulated yet.

   Built: a start pulse ``pre`` in the bias block (one PTAT unit into 5.8 pF and a NOR with
   enable, about 1.8 us at tt and 2.4 us at ss), which shorts vrref's 230 kohm and the tail
   filter's 46 kohm, switches a 4x copy of the vgate follower onto vgate and a 4x ladder beside
   the gate ladder, so vgate, the taps and the gates charge at 5x current to their own levels;
   the CTAT gate gets the PTAT gate's start kick. The sequencer's start wait is now 4 us. Start
   runs of the model bench's decks (schematic, one run at each corner): vco_start_us 7.11 to
   1.90 us at tt, 1.50 us at ff and 3.65 us at ss, where the bias core's PTAT loop itself settles
   only about 1.5 us after enable. Tried and dropped: the copy at 6x with a resistor for the
   ladder's load and no fast ladder left the taps 0.18 V low at 2 us (2.95 us at tt); at 8x with
   a ladder an eighth long the operating point overflowed the varactor model's cosh at tt.

Pushing read from an unsettled tank
   The VCO bench fitted one 10 MHz period from 9 ns after the kick, while vtune, floating on the
   filter's capacitors, still settled by about 4 mV. At ss 125 C that moved the tank by about
   0.6 MHz over 400 ns against a tone of 37 kHz, so pushing read -12.2 MHz/V (-27.7 at ss -40 C),
   and the model bench's own deck read 3.6. Both benches now use one method in ``lonsac.supply``
   on the VCO bench's deck: four whole ripple periods after 100 ns, fitted with a cubic drift.
   At ss 125 C it reads -7.32 MHz/V against -7.29 MHz/V from a fit after 1.5 us of settling (one
   1.9 us run, commit be9aa61). At 100 ns the drift over the fit window is still 189 to 300 kHz
   against tones of 16 to 37 kHz, and the method was reconciled at that one corner only. Fits of
   the same 502 ns runs from 50 to 100 ns and over two to four periods moved pushing by up to 30%
   at ff -40 C, where the tone is smallest. The supply run is now two runs, the second with the
   sine inverted, and the fit takes their half difference, in which the settling common to both
   drops out. At tt 27 C a 232 ns pair reads -3.822 MHz/V and -46.32 ps/V over two periods after
   30 ns against -3.834 MHz/V and -46.36 ps/V from the 502 ns run, with a common drift of 738 kHz
   over the window. One period after 30 ns reads -3.831 MHz/V and -46.30 ps/V there, and within
   0.3% of two periods at ss -40 and 125 C too (schematic, one pair each), so the runs stop at
   134 ns.

Buffer rail regulator without headroom
   At 1.71 V the natives' gate had to sit about 0.25 V above a 1.45 V rail, so the error
   amplifier's output PMOS ran in triode and tied the gate to vdd, giving -8.7 dB of rejection and
   -146 ps/V at ss -40 C. Attempt 1 sensed the rail directly with a wider output pair: -25.6 dB,
   but at a 1.345 V rail clk_out stops switching. Attempt 2, built: no loop, with the natives'
   gate on vdd through 54 kohm into 10 pF to vss, which gives -18.4 dB and -42.4 ps/V in the VCO
   bench at ss -40 C (commit a5dde93), still above the 40 ps/V budget. Attempt 3 (five natives at
   L = 0.9 um) dropped the rail to 1.32 V and the chain stops. The chain needs about 1.44 V of
   rail at ss -40 C, so 0.35 V across the natives at 1.71 V cannot be had with it.

Loop bench cost under the kit's settings
   With the settings, the settling run of 4 us took about 30 CPU-minutes at tt and each ten-cycle
   run 13 to 19, about twice the loop bench before. The loop bench now calibrates from block runs
   without the supply and start runs (the loop starts near lock on a quiet supply, where pushing
   and the start time play no part), and settles for 1.5 us before its 2 us error window.

Ten-cycle runs started off the loop's rest point
   Started from its preset, the modulator repeats a sequence (23 23 23 25 23 24 24 23 23) whose
   mean lag puts the loop's rest point 1.40 VCO periods (0.59 ns) after the settled lag at tt, so
   both ten-cycle runs started early of rest and corrected the same way. The runs now aim at the
   rest lag plus and minus 0.3 ns, taken from the same modulator's sequence in the model's step
   run, and the bench checks that the runs' divisions equal that sequence.

Early ten-cycle run correcting too little
   At tt (schematic, loop bench at commit ad61df6) the early run corrects 0.0499 ns against the
   0.05 ns margin and the late run 0.111 ns, so ``locked`` reads 0 although the settling run
   locks. With R3 at 7.5 k (loop bench, schematic, commit 75b5f71 benches) the early run corrects
   0.063 ns at tt and ff locks too, but at ss it corrects 0.041 ns (0.317 to 0.276 ns) against
   0.05 ns while the late run corrects 0.085 ns, so ``locked`` reads 0 at ss. Both runs start
   0.3 ns from a rest lag that was the settled lag moved by the preset sequence's mean lag. The
   loop already answers the sequence's first cycles, so that estimate sits about 0.1 ns high: the
   runs' own drifts close on 2.629 ns at ss against the 2.751 ns used, and the model's step runs
   from the same filter nodes on 2.636 ns (tt 1.955 against 2.075, ff 1.521 against 1.652, read
   from the sign-off run of commit adcd55e). The bench now places the rest between two model step
   runs from the held filter nodes, one each side of the mean estimate (``lonsac.lock.rest_between``),
   and aims the runs 0.3 ns either side of it. At ss the early run then corrects 0.064 ns and the
   late run 0.061 ns, and ``locked`` reads 1 (loop bench on the schematic, one run at ss).

Sign-off run over an hour (open)
   The clean-clone ``.ci/run`` of commit adcd55e took 87.7 minutes, 61.2 of them in the spec part
   and 25.7 in the planted faults. The model bench's 502 ns supply run was its longest job, and
   under the faults it reran three corners in a row for each of two faults. The supply run is now
   a pair of 134 ns runs side by side, and the model, pump and divider benches run at a lower
   priority than the loop bench. With the VCO bench lowered too, its six runs, which start beside
   the first two loop corners, still held their slots after 18 minutes, and the third loop corner
   had not started, so that run was stopped and the VCO bench keeps the loop bench's priority.
   The run of commit 36f6f97 took 75.7 minutes (spec 53.8, faults 20.8). The third loop corner
   still starts about 17 minutes in and takes about 32. Summed from single runs' times, the
   transistor benches come to roughly 300 CPU-minutes in the spec part and 150 in the faults (an
   estimate, not measured in the sign-off run), which 8 cores finish in under an hour only at full
   use. Alone, the loop bench at ff then took 35.9 minutes (settling run 885 s, ten-cycle runs
   906 and 974 s after it). Changes since: equal block decks run once a sign-off run
   (``lonsac.spice.run_shared``), so the loop bench and the planted faults take the model bench's
   unchanged decks; the model's pump deck as three runs side by side (longest 91 s at ff against
   165 s); the ten-cycle runs from a copy of the settling run to 1.5 us, beside the rest of it
   (loop bench at ss alone: 9.7 minutes); the loop bench a little below the VCO bench's priority.
   The clean-clone ``.ci/run`` of commit fcde87e, with them, took 71.3 minutes (spec 47.4, faults
   23.7), with other simulations on the machine over its first 20 minutes. Its two model-bench
   faults took 23 minutes each, three corners in a row, most of it in block decks the spec part had
   already run ("Varactor fingers as repeated instances
   LVS takes no ``vm`` as a multiplier, so the core's varactors were first written as one instance
   a drawn finger (44 in all). That doubled the VCO bench's run time: one tuning point took 47.9 s
   against 22.1 s with ``vm`` (tt -40 C, same deck, same load on the machine), and the sign-off's
   VCO runs passed 31 minutes against about 12. ``m`` on the kit device gives the same frequency
   as the repeated instances (2.21342 GHz, band 0 at vmid, against 2.21385 with ``vm``) in 11.7 s,
   and LVS matches, so the schematic uses it. One device of the whole width instead read 24 MHz
   higher, because the model's edge terms do not scale.

Planted faults reran unchanged block decks"). The configurations now run side by
   side under ``make signoff``.

Settling run with a longer step
   With its longest step at 200 ps instead of 50 ps, the settling run at ss took 8 instead of
   about 12 minutes and moved the cycles' lags by 2.8 ps rms, but at ff ngspice rejected a step
   after the co-simulated divider had already advanced, and Icarus's shim stopped the run with a
   time reversal at 265 ns (loop bench, schematic, one run each). The step stays at 50 ps.

Modulator error, transistor settling run against the model (open)
   The time-interval error from the integrated VCO phase over a 2 us window reads 2.68 ps at tt in
   the settling run and 0.80 ps in the model at the same word and code (commit f860f56). The run's
   error sits in the 1 to 1.5 MHz bins, the model's bins all stay under 0.4 ps. Both are noiseless
   and unjudged.

Start-up logic after the review
-------------------------------

Search and trim took no restart
   Both engines accepted ``start`` only when idle, so a new word during the search ended in the
   old search's band (error 5 at tt). They now restart on ``start`` in any phase and go idle when
   the sequencer's ``run`` is low. Cases search_word, trim_word and search_toggle.

Control outputs were decodes
   en, hold, band, icp, locked, mash_run, first_order and mash_rst_n were gates on the state bits
   or on rst_n, and the synthesised netlist showed 8 of 14 control nets driven by gates. Every
   control is now a flop loaded from the next state, and mash_rst_n is the mash_run flop. The reset
   bench checks 17 control nets on the Yosys netlist and finds no gate driver.

Trim with a low bias
   The trim kept the largest code that read slow and timed the return against a fixed half
   window, and the lock cases read 1.36 to 2.16 MHz. It now keeps the nearer bracketing code,
   times against the settled reading and stops under code 10, and the lock cases read 1.71 to
   2.47 MHz. A 16-phase window (the trim word on odd sixteenths) was tried and dropped, because on
   words with a slow dither ramp the loop follows the dither and the trim ran to code 63.

Rail read during the release transient
   After release the pump node can sit at one rail for over a microsecond while the first cycle
   slips unwind. At ff the loop sat at the low rail for more than 128 cycles, so the sequencer
   stepped into band 6 and locked there, and at ss the loop slipped a cycle, read lock and trimmed
   to code 63. Only the rail on the band's own side, known from the search's count at vmid, now
   counts toward a band step, counted from release over 64 cycles, and a lock is taken only 256
   cycles after vtune last sat at that rail. Both rail cases park with error 5 again.

Flat model curve past the measured grid
   At the end words the trim's pattern takes vtune below the lowest measured point, where the
   model's curve was flat, so the loop lost its gain and every code read slow. A varactor keeps
   tuning there, so the model now continues with the slope of the end segment.

Trim at the window edge at ss (listed misses)
   Band 15's gain at ss falls from 70 MHz/V at its lock point (1.24 V) to 38 MHz/V 0.1 V higher,
   and band 0's from 44 to 31 MHz/V below 0.475 V. The trim's pattern swings vtune into the low-gain
   side, so end_top trims to code 49 (2.62 MHz) and end_bottom to code 63. A smaller pattern or a
   return judged nearer the lock point are the candidate fixes. Both are listed misses in
   ``tests/cases/logic_misses.txt``.

Whole trim word at tt (listed miss)
   At 24.01 the word rounds to a whole trim word, so the first-order modulator has no dither and
   the settled lag sits 50 ps from the ``late`` threshold. The return then reads about 4 cycles
   late and the trim keeps code 28 (2.62 MHz) where code 20 gives 1.96 MHz. A +1/-1 dither on
   whole trim words overcorrected elsewhere (1.38 MHz at tt band_step) and was dropped.

Band-step lock time
   The near-miss band-step word took 30.06 us at tt. The search skips the extra count when the
   counts at hand already decide the nearer band, and its settle is 8 cycles. The case now takes
   27.02, 23.89 and 23.62 us at tt, ss and ff (logic bench, commit 57764ea). Dropping the band
   step's 1.5 us hold saved more, but ff band_step then trimmed to 2.58 MHz, so the hold stays.

Planted pump faults
   The swapped offset steering stopped the pump bench, which gives no value, so it is replaced by
   the ``wide`` timer's resistor drawn at l = 24 instead of 46 (row wide_margin). At ff that
   window lies so close to the offset sample that a set during the held flag's clear pulse is lost,
   and the bench gives no value there; at tt and ss the bench runs on with the halved window and
   wide_margin reads -0.370 and 0.169 ns against 0.3 (sign-off run of commit adcd55e). The
   pump mirror slip is now eight diode units instead of six, so the trim would need four times its
   code (24 to 56 at the three corners without it). With the start pulse the model locks every
   word at every corner, so bringup and bandwidth_min pass without the patches at tt and ss and
   the two model faults can turn them from passing to failing. The faults' own runs on the present
   benches are the sign-off's; no other run of them is recorded here.

Model bench at tt and ff on the present benches
   ``signoff sim`` of the model bench at tt gave vco_start_us 7.11 us, and with it every word
   ended in error 4 (lock_time 1000 us, 8 bring-up errors). At ff the bench stopped in a
   tank-point run (model_points_2, timestep too small) under the damped trap at 4 ps, the VCO
   bench's own settings. With the start pulse every word at tt locks (lock_time 25.4 us, 0
   bring-up errors, 1.74 to 2.19 MHz, 1.63 dB; model bench on the schematic). Tried: the tank
   points under Gear at 3 ps, as the pump bench's VCO sweep. At ff all three point decks passed
   once, but with the same decks in the loop bench's block runs one point went out of the
   varactor model's cosh range again (timestep too small in model_points_2 at 7.56 ns of
   curve_15_06, while the next point in the run passed), and at tt Gear's tank, about 0.3% lower,
   moved the lock points up the curves, where the trim left word 23.55 at 1.36 MHz. The points
   stay under the VCO bench's trap at 4 ps, and a point cut short is run again alone from its
   own operating point (``run_points``, ``tests/test_model_points.py``); one that fails alone
   still fails the bench.

Peaking at ss
   With the start pulse the ss model locks every word, but word 23.55 trims to code 21, 2.26 MHz,
   and peaks 2.31 dB against 2 dB (model bench on the schematic). The wells' 0.8 pF adds to C3,
   so R3 at 15 k put the third pole near 6 MHz and the margin at 45 degrees. The model's own
   response at that point gives 1.84 dB with R3 at 10 k and 1.63 dB at 7.5 k; R3 is now 7.5 k,
   which puts the pole near 15 MHz.

Bandwidth under 1.5 MHz at ff
   With the start pulse, R3 at 7.5 k and the points under trap, the model locks every word at
   every corner, but at ff word 23.4 (band 4, vtune 1.154 V) trims to code 32 and 1.480 MHz, and
   the corners' bandwidths sit at 1.48 to 2.30 (ff), 1.55 to 2.06 (tt) and 1.66 to 2.20 MHz (ss),
   under the 2.0 MHz middle of the 1.5 to 2.5 MHz range (model bench on the schematic). Attempt 1:
   the trim target's reset value at 23 reference cycles instead of 24, about 4% more bandwidth.
   The logic bench then missed six cases over 2.5 MHz on its own parameter sets (tt band_step 2.51
   and lock_low_balance 2.54, ff band_step and band_step_near 2.58, ff end_bottom 2.69 MHz, and tt
   end_bottom with no lock), so the target stays at 24 and bandwidth_min at ff stays open.

   The cause is the trim's reading, not the loop. With the code held, the mean lag after the
   patterns comes back on the same path at every ff word that runs the pattern the same way, to
   about 10 ps, but the answer is the first cycle at which the eight-cycle count of ``late`` is
   back within two of its settled value. That point lies on the slow tail of the return, about
   0.1 ns short of the lock point, where the lag moves 10 to 20 ps a cycle, and the count sees the
   crossing only when the dither next visits the level that crossed, once in eight cycles. The
   trim word rounded to eighths also has one dither level at 24.01, two at 23.55, four at 23.7 and
   24.2 and eight at the other words, so the level the count reads back to moves by up to half a
   VCO period. At ff 23.4 code 32 answers 24 cycles, the target, so it counts as fast, while codes
   16 to 31 all read the 31-cycle cut-off, and the trim ends at 32. In the model ``late`` sets
   when the div edge comes after the offset pulse (1.000 ns at ff), 71 ps under the pump's balance
   lag. The figures here and below come from the Verilator model with the C bring-up on the block
   figures of the sign-off run of commit adcd55e (tt 1.71 to 2.13, ss 1.78 to 2.20 and ff 1.48 to
   2.30 MHz as built), with the trial codes and answers printed from a copy of the trim. The SPICE
   block figures were not rerun.

   Attempt 2: the trim word on the nearest odd eighth, so every word has eight evenly spaced
   levels, and the return read three counts from the settled value. At targets 18 to 22 the least
   ff word still gave 1.02 to 1.45 MHz, because the answers stayed in two groups, about 17 cycles
   or the cut-off.

   Attempt 3: odd eighths, and the answer the area between the settled count and the count over
   40 cycles after the patterns, each cycle cut at four counts, with a 192-cycle first settle and
   the target at 26. Every word met the range: tt 1.60 to 2.20, ss 1.89 to 2.35 and ff 1.92 to
   2.28 MHz, peaking 1.72 dB at most and lock 28.9 us at most, and the same with the ``late``
   threshold moved 20 ps either way. The logic bench then counted 8 failures: tt band_step 3.03
   MHz, band_step_near 2.73 MHz and 30.6 us, integer 2.67, new_word and trim_word 2.64 MHz, tt
   end_bottom with no lock, and the listed tt/lock_24.01 passing. The area adds up any error of the
   settled reading over the whole horizon, about ten cycles of answer a count, and on the
   plan-figure tt set the first trial, after a switch to a trim word up to 12.5 MHz away, read 5
   to 30 cycles where the later trials read about 20. A 160-cycle first settle at code 63 with
   32-cycle settles between trials kept the model figures and still failed 8. Not kept.

   Attempt 4: the eighths and the return test as built, with the count summed over its last eight
   cycles, which weighs the samples of two dither periods in a triangle. At target 22 the model gave
   tt 1.70 to 2.37, ss 2.01 to 2.29 and ff 2.04 to 2.45 MHz, but the same bring-up on the logic
   bench's plan-figure tt set reached 2.71 MHz and one ff word ended in an error, and at target 24
   tt fell to 1.49 MHz. Not kept.

   Model ``late`` at the transistors' threshold (analysis, not an attempt at the design): the
   model bench's pump deck reads the PFD's ``late`` threshold at 1.625, 2.25 and 1.125 ns (tt, ss,
   ff; the lag grid's midpoints), against the offset pulse's 1.422, 2.069 and 1.000 ns at which the
   model samples it. With the model sampling at a given threshold on the ff block figures of the
   run that follows (model bench at ff, schematic, build/runs/mff2 of the shared-runs change),
   1.0 ns gave codes 32 to 56 and 1.48 to 2.30 MHz, 1.1 ns 1.58 to 2.32, 1.125 ns 1.41 to 2.20
   and 1.2 ns 1.58 to 2.56 MHz, with single words moving up to 21 codes (23.55: 56, 40, 35, 58).
   The answer hangs on where a dither level meets the threshold, so a finer threshold in the model
   would not settle the row, and the model keeps the offset pulse's end.

VCO bench point at ff -40 C with the start pulse's copy floating
   With the start pulse built, band 15 point 11 (vtune 1.157 V) of the VCO bench at ff -40 C took
   a Newton step out of the varactor model's cosh range and stopped (timestep too small), in its
   part's run and again alone. With the pulse low, the vgate copy's source rail and output
   were floating nodes. Two minimum NMOS now hold them at vss while the copy is off, and the point
   runs to its end alone (schematic, one run).

Crossings with a start-up file of their own
   ``make crossings`` wrote corner headers and a stand-in for the sign-off's start-up file itself,
   because the crossings are not corners of the locked limits, so its runs carried a copy of the
   kit's settings that could drift from the sign-off's. It now runs ``signoff sim`` on
   ``benches/crossings.toml``, which includes ``signoff/lonsac.toml`` and adds the four crossings
   as corners, each at -40 and 125 C (design review 43). It has not been run on the present
   benches.

Divider delay run too short
   The model bench's divider delay run stopped at 50 ns and held only two div edges after the
   buffer is up at 30 ns, against the four the delay fit needs, and the repeated last time point
   of ngspice's output stopped it first. The run now goes to 70 ns and equal time points are
   dropped.

Layout and noise
----------------

Magic's tap rule on the varactor gates (tool)
   Magic's full sky130 rules mark every ``cap_var_lvt`` gate of the drawn core with licon.16 ("All
   taps must be contacted"), 52 marks on the 44 gates, where the gate poly covers the varactor's n
   tap as the device must. A varactor drawn by Magic's own sky130 generator gets the same marks,
   and the kit's KLayout deck finds nothing on the core. The drc item stays on ``signoff/pending``
   as a ``tool:`` row.

Start-up margin at ss 125 C
   The core bench gives 2.33 on the extracted core and 2.43 on the schematic at ss 125 C against
   2.5 (sign-off run of the vco_core configuration, 2.7 to 9.9 elsewhere). The CTAT tail gives
   about 80 uA of reference there, so the pair's negative conductance is 12.3 mS against 4.8 mS of
   coil and fixed capacitance and 0.4 mS of core loss. The size comment's 2.9x assumed a 30 mS pair.
   The coil's loss rises from 2.5 mS at -40 C to 4.5 mS at 125 C while the CTAT reference falls.
   Attempts, each on the schematic in a copy of the project (core bench at tt, ss and ff, -40 and
   125 C), none built yet:

   ========================================  ===================  ==============  =============
   Change                                    Margin ss -40/125 C  VCO mW, tt 27   fosc, ss -40 C
   ========================================  ===================  ==============  =============
   as built                                  7.46 / 2.43          8.22            0
   tail mirror ratio 46                      8.25 / 2.70          9.44            -1.8 MHz
   tail mirror ratio 48                      8.50 / 2.79          9.84            -2.4 MHz
   pair W 960, L 0.2                         7.88 / 2.44          8.23            -78 MHz
   pair W 800, L 0.2, ratio 44               8.85 / 2.79          9.04            +8.0 MHz
   reference 10 CTAT and 10 PTAT units       6.64 / 2.55          7.61            +2.2 MHz
   reference 12 CTAT and 9 PTAT units        7.28 / 2.71          8.47            +0.5 MHz
   reference 11 CTAT and 12 PTAT units       7.21 / 2.80          8.56            +0.7 MHz
   ========================================  ===================  ==============  =============

   A wider pair adds capacitance, and at the lower frequency the coil loses more, which eats most
   of the gain. The lever is the tail current at 125 C, and a PTAT share of the reference buys it
   for the least power. The last attempt is the candidate, but a PTAT tail once drifted a fixed
   band by -40 MHz at tt over temperature, and band_reach already misses, so it waits for the VCO
   bench's drift and band 15 at ss -40 C before it is built. The extracted core reads about 4%
   under the schematic, so the candidate should give about 2.7 there.

   The candidate is built: 11 CTAT and 12 PTAT units give 2.654 at ss 125 C on the extracted core
   (``signoff sim`` of the core bench, vco_core configuration, on the commit that built it), 2.805
   on the schematic, and 2.565 with the drawn wiring and poly gate added to the schematic as
   resistors (an estimate, printed beside the judged figure). The VCO bench's drift of band 8 at
   vmid fell at both corners (ss -31.8 to -30.6 MHz, ff +34.5 to +26.4 MHz), and kvco_window is
   now met at ff 125 C (17.8 MHz/V).

Pump noise over the jitter budget
   The noise budget, run by hand on the schematic at ss 125 C, gives 3.97 ps, 3.85 ps of it from
   the pump against the plan's 0.5 ps. The pump's in-band output noise is about 3.5e-11 A/rtHz at
   1 MHz. Its 2-unit reference, mirrored up to the code, multiplies the reference devices' noise
   power by (code/2)^2. With up and offs on, the NMOS that makes vbp gives 31%, bit 4's gate pass
   switches 31%, the bias block 21% and the PMOS reference 8%.
   Attempts in a copy of the project (schematic, ss 125 C, code 17, noise budget estimate), none
   built yet. A 5.9 Mohm and 40 pF filter on the common gate lines, with the bits' gate switches
   kept, gave 2.12 ps, but off gates leak into the filtered line (up current 11.6% low) and a code
   step took 450 us. Wider bit pass gates alone gave 3.37 ps. A 4-unit reference with longer NMOS
   units gave 2.74 ps. Bits that switch their sources' drains, with both gate lines filtered at
   about 1 kHz through 8.5 Mohm and shorted until lock, a 4-unit reference and 2 um shorting
   switches, gave 0.95 ps for the pump and 1.375 ps in all, trim steps settled to 1% in 0.7 us,
   and -78.1 dBc of reference spur (pump bench, ss, no mismatch samples). It needs the
   sequencer's ``locked`` at the pump, has not been run at tt, ff, -40 C or through the model and
   loop benches, and moves the offset balance from -0.31 to +0.25 uA, so it is the candidate for
   the next pump change. What remains is the output devices' own noise during the offset pulse.
   It is built (Drain-switched pump, below).

Extracted VCO slow and low (open)
   With the extracted core and bank in ``signoff/lonsac.toml`` (a copy of the project, ``signoff
   sim`` of the VCO bench at ss, one run), the bench took 41 minutes against about 12 on the
   schematic, and its -40 C part stopped on a point that had not settled (2.2464 then 2.2439 GHz).
   The flat core holds 719 capacitors. At 125 C the bands sat 4 to 6% lower than on the schematic
   (band 15 at vmid 2.320 against 2.472 GHz), far past the 5 MHz that vmid_span_high had spare.
   The extracted core couples about 125 fF from each tank line to the tail and 53 fF across the
   tank. The loop and model benches run the same tank, so the extracted cells stay out of the loop
   until the tank is retuned and its netlist simulates faster.

Range given as met on the schematic cells (open)
   The results table gave range_high, and lock_time, bandwidth and peaking from the model, as
   met. Its figures come from the main configuration, whose benches simulate the schematic core
   and bank with 55 fF of wire estimate a side, while with the drawn cells the bands sat 4 to 6%
   lower at ss 125 C (above). The text under the table and ``signoff/pending``
   (range_high_drawn_cells) now say that these rows hold on the schematic cells only, and that
   the range is not met with the drawn cells. The tank's retune stays open (extracted_in_loop).

Varactor fingers as repeated instances
   LVS takes no ``vm`` as a multiplier, so the core's varactors were first written as one instance
   a drawn finger (44 in all). That doubled the VCO bench's run time: one tuning point took 47.9 s
   against 22.1 s with ``vm`` (tt -40 C, same deck, same load on the machine), and the sign-off's
   VCO runs passed 31 minutes against about 12. ``m`` on the kit device gives the same frequency
   as the repeated instances (2.21342 GHz, band 0 at vmid, against 2.21385 with ``vm``) in 11.7 s,
   and LVS matches, so the schematic uses it. One device of the whole width instead read 24 MHz
   higher, because the model's edge terms do not scale.

Planted faults reran unchanged block decks
   A planted fault's model bench reran the tuning-curve points that the sign-off's own model bench
   had just run, 6 minutes a corner, three corners in a row for each of two faults. The sign-off's
   start-up file names the project copy it runs in (``setcs sourcepath``), and a fault's copy
   lives elsewhere, so the shared runs' keys differed. Every include of a shared deck is expanded
   and every library must be the kit's, so the key now reads that line as the same in every copy,
   and a library outside the kit is refused.

Sign-off run time
-----------------

Shared runs between benches
   Equal block decks ran once a sign-off run from a store outside the project, and the loop bench
   and the planted faults' reruns took their files. The recorded CI time was then no figure of the
   sign-off's own cost, and one bench's result stood in for another's. The store is gone, and
   every bench simulates each deck it reads. The model bench's block runs cost about 20 to 25
   CPU-minutes a corner (tt: 25.1 with supply runs at three temperatures, ``signoff sim`` of
   commit e1e860c), against the plan's 10, and the loop bench repeats all of them but the start
   and supply runs. The planted faults that move a model row rerun the whole model bench at
   every corner, six runs for the two circuit faults. A finer time step was not tried on the
   tank points, because their 4 ps step keeps the varactor model's cosh in range at ff -40 C.

Pipelined modulator left unknown in the co-simulation
   The co-simulated modulators of the loop bench, and the model's step mode, start from a preset
   state set by hierarchical name. After the MASH was pipelined, its new carry flops were not
   preset, so Icarus held p unknown and the settling run's divider stopped: vtune ran to the rail
   and the loop bench failed at every corner of the clean-clone run of commit 91b14d6 ("fewer than
   three lags in the lock window"). Verilator's two-state model hid it from the model's step runs.
   The MASH is back to its unpipelined form, whose every flop the co-simulations preset, and
   ``tests/test_mash_cosim.py`` runs the settling divider from its preset in Icarus.

Rest lag outside the model's first step pair
   From the pipelined modulator's preset, the rest lag of the ten-cycle runs lies about 0.65 ns
   under the estimate from the preset sequence's mean lag, so both model step runs of the first
   pair, 0.3 ns either side of it, drifted down (tt -0.118 and -0.315 ns, ss -0.090 and -0.249,
   ff -0.124 and -0.352, clean-clone run of commit fd2bc82), and the loop bench failed at every
   corner. The pair now moves by its own width toward the drift, up to four times, until the two
   close on the rest. With that, the tt run found the rest at 2.338 ns against 2.969 from the mean,
   but the plus run's vtune still ended below the held value (the lag ramp above), so the
   pipelined MASH was taken out again.

Configurations side by side
   Every configuration started at once and each bench ran its decks side by side, so the load
   stood at 32 to 34 on 8 cores and every time-out and run time depended on what else ran. One
   pool of eight slots now serves the whole sign-off (``lonsac.spice.slot``), and the drawn cells'
   configurations hold two of them while they run under ``-j 2``.

Planted faults' reruns on one job each
   signoff gives each planted fault's rerun its ``-j`` divided by the number of faults, so with
   no ``-j`` (the machine's eight cores) over five faults each rerun had one job and did not run
   its three corners at once, and the faults part of the clean-clone run of commit fd2bc82 took 36 minutes. The main
   configuration now runs under ``-j 15``, three jobs a fault, and the pool still holds the
   simulators to eight: the faults part of the clean-clone run of commit dacacac took 24 minutes.
   The whole run still took 92 minutes, because the spec part took 66: the loop bench's runs
   follow one another (block runs, band runs, pre-roll, held and settling runs, then the two
   ten-cycle runs), and at tt its block runs ended 21 minutes after it started, mostly waiting in
   the pool behind the VCO and pump benches, with 36 minutes of its own runs after them.
   At ff the pre-roll and both ten-cycle runs failed their operating point and ran again with a
   Newton start (about 7 CPU-minutes lost), and the flow bench waited 16 minutes for a slot before
   routing for 14.

Loop bench ahead of the queue
   The loop bench's runs now take rank 0 in the pool, ahead of every other run. In the clean-clone
   run of commit 26cbc5d its three corners were done 30, 26 and 39 minutes after they started (57,
   60 and 66 in the run of commit dacacac), and the spec part took 56 minutes against 66. The
   model bench, whose runs had waited behind the loop's, then ended the spec part. A Newton start
   first for every deck was not tried, because the start that fails differs by corner; the
   retries after a failed operating point stand instead ("Operating points that no start found",
   below).
   In the clean-clone run of commit 4858cfd the loop's corners were done 53, 45 and 57 minutes
   after they started (tt, ss, ff), the spec part took 85 minutes and the whole run 119, on 828
   CPU-minutes against 601 in the run of commit dacacac. The divider, flow and loop benches
   asked 7 to 19% more CPU there than in the run of commit dacacac.

Run past CI's two hours
   CI's own run of commit 39d9b04 was stopped at 120 minutes; the clean-clone run of commit
   4858cfd had taken 119 here. Four cuts in what the sign-off simulates: switch_stress and
   varactor_stress are judged at -40 and 125 C like the other VCO rows, so the VCO bench no longer
   runs a third time at each corner's own temperature (at ss and ff that run repeated one of the
   others); the planted fault ``pump_mirror_ratio`` is aimed at the pump bench's new
   trim_code_top_gain row (72 to 138 with the fault against 18 to 35), so its rerun is the pump
   bench's, 29 CPU-minutes against 93 for the model bench's; the loop bench's blocks measure the
   bands at vmid only and the band the model's search picks on the whole grid, and its settling
   run writes its copy at 1.5 us and goes on in place of a second run there; the model bench runs
   the jitter budget at ss alone, the jitter row's corner. In the clean-clone run of commit 68ac016
   the whole run still took 118 minutes (spec 84, faults 33) on 796 CPU-minutes, because the same
   decks asked more CPU than in the run of commit 4858cfd, and more as the run went on: the
   divider bench 13.4 CPU-minutes in the spec part and its planted fault's rerun 19.2 (12.8 and
   13.7 before), and the shunt_cap_width fault's three model reruns 154 CPU-minutes against 117
   with the jitter budget at every corner. The model bench at three corners is now the largest
   rerun; the jitter row is held at ss alone, so a circuit fault that moves it would rerun one.

Start-up logic after the second logic review
--------------------------------------------

The logic bench figures below come from ``tb/logic_tb.sv`` on the three parameter sets written from
the model bench runs of commit 7eeb78f (``signoff sim``, schematic). The dense-sweep figures come
from the Verilator model with the C bring-up on the same three sets, over the words of
``lonsac.model_figures.sweep_words`` and 23.7, 24.01, 23.999 and 23.9999 (38 to 42 words a corner),
judged with the model bench's ``loop_figures``. They are scratch runs, not the sign-off's model
bench, whose block runs were not repeated.

Same word rewritten while locked
   The register block recalibrated on every NF write while enabled, so firmware that wrote its
   configuration again lost the clock for about 23 us, and a new fraction in integer mode did the
   same. A write now recalibrates only when it changes the effective word or a manual mode, or
   sets start, and the bring-up code sets start when it finds the PLL enabled. Cases same_word,
   integer_frac and start_bit.

Lock on a dead pump
   With no pump current the trim still ended on a code and LOCKED rose. Each trial of the trim is
   now a pair of one-sided steps (below), and both steps of the kept code must come back, and not
   through the PFD's wide window, or the trim ends in error 3. A slow kept code gets its pair once
   more with 127 cycles for each return. At -6 MHz the dead loop's lag came back after one step by
   its drift and after the other by slipping most of a period, which the wide window now rejects.
   A dead pump at VCO offsets of 0, +-3 and +-6 MHz ends in error 3 at 23.1 to 31.6 us at every set
   (cases dead_pump_*).

Manual band released at a rail
   In manual mode a rail counted from the release, so the release transient parked the loop in
   error 3. The count now starts after the acquire settle, as after a band step, and a manual code
   goes through the trim's check. Cases manual_23.4 and manual_23.7 lock at every set with the
   band and code the calibration chose.

vtune_near_rail on a phase hit
   The bit followed the window comparators in lock, so a phase hit that swung the pump node to a
   rail set it. It now needs a comparator set for 64 cycles in a row. Case phase_hit (the div edge
   3.3 ns early once) takes the pump node to a rail for 13 cycles at tt, 45 at ff and none at ss,
   and leaves the bit clear. In the drift case the bit still comes 38 to 55 us before lock is lost.

PFD a period out after the search
   Through the search the divider runs at 16, so the PFD comes out of it taking each div edge for
   one a whole reference period early. At the release its dn source ran for most of each cycle,
   vtune fell to 0 V within five cycles and the pump node sat at the low rail for about 60 cycles,
   which the 64-cycle rail count took for a band falling short. At tt 24.3 the
   sequencer stepped from band 10 to band 9, locked at 1.256 V where the band tunes 41 MHz/V and
   trimmed to 1.16 MHz. At ff 23.999 it stepped from band 8 to band 7 and locked at 1.39 V, where the
   third-order dither took the pump node over vt_high on most cycles, so lock was never seen
   (error 3). Tried first: the pump held off for eight cycles while the divider starts, which
   leaves the PFD's state as it was, and a rail counted only in cycles without wide, which held
   back the step of tt band_step until 6.8 us after the release, since a slipping loop reads wide
   every few cycles. Built: a release
   state in which vtune stays held and the divider's phase is swept one VCO cycle later each divide
   cycle until ``late`` first reads set, which the PFD in that state never gives. The loop is then
   released with the lag within about 1.5 ns of its lock point. Both words now lock in the band
   nearer at vmid (band 10 at 0.89 V, band 8 at 1.02 V).

Band side within the count's tolerance
   With the release aligned, ff band_step_near, whose band runs 2.6 MHz slow at vmid, parked in
   error 5 at the acquire timeout. The search had read the band one count fast, so only the low
   rail counted toward a band step while the loop sat at the high one. Its earlier pass rested on
   the release transient, which had stepped the band. The search now reports a band counted within
   its count's tolerance of the target, and for such a band both rails count.

Failed trim or confirmation at a rail
   A band that falls short but climbs slowly can pass the acquisition and fail in the trim or the
   confirmation (ss rail case: vtune still at 1.18 V and climbing 3 us after the release, the trim's
   steps never coming back). Such a failure now takes the band step, or error 5 once the band has
   stepped, as a rail in the acquisition does.

Pump trim, attempts 5 and 6
   These follow the four attempts under "Bandwidth under 1.5 MHz at ff". With the first tries of
   the entry above (pump held off at the release, rails counted without wide), the two-pattern
   trim gave 1.33 to 2.34 MHz at tt, 1.61 to 2.20 at ss and 1.34 to 2.54 at ff over the dense
   sweep. Code 32 kept reading faster than codes 16 to 31, which read the cut-off: the excursion
   after the patterns grows with the loop's gain, and at the lower codes it stayed inside the
   arming margin. The trim so acted as a gain comparator whose threshold moved with the trim
   word's dither levels. The loop's answer to a phase step is a fast decay at about the crossover
   (8 cycles at 2 MHz) and an undershoot of about 13% that decays with the filter zero (about 76
   cycles; a second-order estimate from the filter values), so a return timed near the lock point
   falls on the slow part.

   Attempt 5: one one-sided step of four VCO cycles a trial, its return read as the eight-cycle
   count back within two of the settled value. At target 23 tt gave 1.54 to 2.39 MHz and ss 1.70 to
   2.38, but ff ended four words at the end stop: at the ff codes of 44 to 60 the step swings vtune
   by up to 0.6 V into the window's bottom, where the curve tunes at 22 to 31 MHz/V, and the return
   there floors at about 25 cycles at any code. Targets 22 and 24, a step of two VCO cycles, four
   spread over eight cycles, the word not rounded, and odd eighths, left 4 to 19 words out of range
   over the three corners. Not kept.

   Attempt 6, built: each trial is a pair of one-sided steps of four VCO cycles, down and then up
   after a shorter settle, each counted from the pattern's end to the first cycle in which ``late``
   reads the far side again. The sum is held against twice the target of 24. That first cycle falls
   on the dither's nearest level, so no settled reading enters, and the pair swings vtune both
   ways, so a curve that flattens on one side moves the answer less. A whole trim word has no
   dither, and its upward step read its return only after an overshoot (ff 24.03 to 24.06 trimmed to
   code 57 and 2.51 MHz), so such a word gets one VCO cycle more and one fewer on alternate divide
   cycles. On every word that alternation gave 1.46 to 2.03 MHz at tt and 1.37 to 2.42 at ff, so it
   stays on whole words. Over the dense sweep the trim as built gives 1.668 to 2.106 MHz at tt (24.0
   to 23.8), 1.705 to 2.044 at ss (24.55 to 24.1) and 1.666 to 2.247 at ff (23.95 to 23.5327),
   peaking at most 1.67 dB (ff 23.95), lock at most 26.79 us (tt 23.95). The MASH also ran
   first-order on the trim word through the acquisition for a while, with a 48-cycle first settle,
   which met the range over the sweep too, but then the end words could not reach the trim word
   (error 5), so it turns first-order only for the trim. The logic bench now lists tt end_top, tt
   end_bottom and ff end_bottom. tt end_top and ff end_bottom lock where about code 74 and 80
   would give 2 MHz, beyond the 6-bit code, and at tt end_bottom the trim reads every code slow
   although codes 50 to 63 give 1.69 to 2.09 MHz (``tests/cases/logic_misses.txt``). The trim of
   commit 7eeb78f misses the same three on these sets and passes the three cases listed before.

Logic flow
----------

Setup slack at the slow corner (open)
   At ss_100C_1v60 the routed ``lonsac_ctrl`` missed setup by 6.50 ns. The MASH added three 20-bit
   sums and the noise-shaping sum in one div_clk cycle (12.6 ns against 5.93 ns), and the band
   search decodes the Gray count, subtracts and compares in one ref_clk cycle (-4.08 ns). From the
   flow's side, the kit's full adders gave -14.0 ns after placement, adders built by ABC gave
   -6.50 ns routed (kept), and the flow's adder-architecture swap gave -6.17 ns after the tree but
   left detailed routing at 7 violations. In the RTL, a MASH that adds each stage's registered
   residue, with the earlier carries delayed to line up, kept its bench's 60 dB/decade slope and
   mean and brought the slow corner's worst setup to -3.06 ns (an OpenSTA run of our own on the
   routed result, with a flop after the Gray decode as well), still within the MASH: one 20-bit
   adder with its enable takes about 9 ns there against the 5.93 ns div_clk. From its preset state
   the pipeline adds cycles of integer division, which ramped the ten-cycle runs' lag by 0.3 ns a
   cycle, and at tt both runs then moved vtune the same way, so the loop bench missed lock. The
   MASH is back to its unpipelined form. A flop after the Gray decode for the band search was
   tried too and not kept: the count then lags one more reference cycle, which turned one count
   decision at ff and took the logic bench's ff band_step_near case to 30.16 us against the
   30 us lock time. The row stays open with the figure of commit 1257c9e. Closing it needs the
   accumulators split with a registered carry, or div_clk timed at the lock rate once the search's
   count is the only logic at the search's rate.

Quiet pump, pair wiring and device stress
-----------------------------------------

Pump noise weighted by the duty cycle
   The budget counted each pump state's excess noise by its on-time D (about 0.24 in all), but
   most of that excess lies well below f_ref/2, where a switched source counts by D squared.
   Each state's spectrum now goes through the pulse train's Fourier coefficients: D squared below
   f_ref/2, D for a white floor. On the gate-switched pump at ss (model bench, ``signoff sim``
   of the budget's own commit) the pump share was 3.94 ps by D, 2.12 ps by the coefficients with
   the three states as one source (kept, since one gate line's noise runs through all three),
   and 1.76 ps with them taken as independent.

Drain-switched pump
   The fourth attempt above is built: bits switched at their drains, one gate line a polarity
   filtered at about 750 Hz (8.5 Mohm of xhigh poly, about 25 pF of MIM) and shorted while
   ``locked`` is low, and four-unit references. With its 8/2 and 20/2 units the pump share was
   0.924 ps at ss by D (hand run of the budget, placeholder VCO profile), over the 0.9 ps aimed
   at. With every mirror unit 4/4 (NMOS) and 10/4 (PMOS) it is 0.839 ps by D and 0.358 ps by D
   squared, and the in-band output noise fell from 3.6e-11 to 3.7e-12 A/rtHz at 1 MHz. What is
   left is the output devices' own white noise. A code step with ``locked`` low settles to 1% in
   14 to 23 ns, and the spur, balance and wide margin hold at tt, ss and ff.

VCO-gain deck with no operating point at a cold sample
   At ss 1.71 V, -40 C, passives high, mismatch sample 6, the pump bench's band-0 deck, which
   goes to source stepping at once, failed at vtune 1.36 V. Each band now solves its first
   point (0.35 V) and starts every later point from those nodes. The same sample's deck then ran
   all six points, and the five that the old deck reached agree within 0.04 MHz
   (``tests/cases/vco_b0_start_ss_cold_seed6.ic``).

Drift runs in the wrong band
   The VCO bench's drift runs, meant for band 8 at vmid, set no band or vtune, so in the
   sign-off's split they ran in the last band and point of their part (band 1 at vdd - 0.35 V).
   They now set both. At ss the fixed deck gives a drift of -31.6 MHz and a band_reach of
   -33.86 MHz (all-CTAT tail, ``signoff sim`` of the fix's commit), about what the pending row
   gave, so that row had not been far off at ss.

Pair wiring
   The drawn pair's drain bands carried met3 and met4 with no via2, and each gate was fed by one
   1.2 um line. The drain bands now hold via2 and via3 along their whole length, the gate lines
   are 3.6 um on met3 and met4 both, and the straps land through 2x2 via4 arrays. The layout
   script counts each side's squares and cuts and prints 0.87 to 0.93 ohm of gate wiring and
   0.62 ohm of drain wiring a device (estimates from the drawn layout). Two slips came on the
   way: the new high gate line ended 1.0 um from the first varactor row's MIM (KLayout
   capm.2b_a, Magic capm.11), so the rows start 4.5 um higher, and one licon row on each gate
   bar was about 0.6 ohm of the gate path, so the top bar has three.

Gate resistance not simulated (open)
   The pair's poly gate (2.09 ohm a device, 64 fingers of 10 um contacted at both ends) and the
   drawn wiring lower the core bench's oscillation frequency by 1.2% at ss 125 C and 2.1% at tt
   -40 C (schematic with the resistors against the bare schematic) and cost 0.24 of start-up
   margin at ss 125 C. The kit's model has ``rgatemod = 0`` and the extraction is capacitance
   only, so the VCO bench and the loop see none of it. Shorter fingers would cut the poly term;
   not tried.

Off bank switches over 1.8 V
   The bank's off switches had their drains pulled to vdd, so at ff 1.89 V, -40 C, band 15,
   vtune 0.2 V the bit-0 switch saw 1.911 V from drain to gate. The drains now come from a
   mid-rail node (a 2.2 Mohm divider with 0.8 pF to vss, which cuts 10 MHz ripple on it about 28
   times), and the worst is 1.741 V there (VCO bench, schematic). The bands moved by 1.3 MHz or
   less. The voff line first missed bit 0's pass device, which LVS showed at once. The varactors
   peak at 1.887 V gate to well, inside the kit's 2.0 V.

Crossing rows never read
   The bias and buffer decks printed their figures as ``bias.ivco_ua = ...``, and signoff reads a
   bare name, so both crossing rows of the bias deck read "not measured" in every run. The decks
   now print bare names. At the passives-low crossings the VCO reference reaches 123.6 to 137.1
   uA and the pump's 12.09 to 12.28 uA against the crossing rows' 120 and 12 uA (``make
   crossings`` on commit 9512a40, bias deck, schematic), because the V-to-I resistor sets both
   and the PTAT share lifts the VCO's by about 13% at tt (open).

Wide timer over mismatch (open)
   Over ten mismatch samples at ff -40 C the PFD's wide threshold falls to 2.05 ns, and
   wide_margin to 0.059 ns (sample 5) and 0.269 ns (sample 7) against 0.3 ns (pump bench,
   schematic). At the crossings with the passives low it reaches -0.16 ns (ss 1.71 V, -40 C,
   sample 5) and 0.16 ns (ff 1.71 V, -40 C, sample 5), where the pump's lag is longest (``make
   crossings`` on commit 9512a40). The row is judged at the corners without samples, where it is
   met.

Operating points that no start found
   In the clean-clone run of commit 34692dc the loop bench stopped at ss and ff. At ss the
   pre-roll's operating point failed with source stepping (singular matrix at a varactor's inner
   node) and again with the Newton start that the loop bench then tried. At ff the divider's
   block deck, which had no retry, failed in source stepping with the varactor model's cosh out of
   range. The same decks run by hand converge with gmin stepping at ss and with a Newton start at
   ff. Every simulator run (``lonsac.spice.run``) now tries a failed operating point again with a
   Newton start, then with gmin stepping as well, and keeps each failed log beside the deck; the
   loop bench's own retry is gone.

Planted pump fault not caught after the jitter budget
   In the clean-clone run of commit 26cbc5d (80 minutes of sign-off, spec part 56, faults 24)
   the planted fault ``pump_mirror_ratio`` was not caught: with it, word 23.4 ends in error 2, the
   loop word 23.7 does not lock, and the model bench then exits 1 because the jitter budget has
   no lock point, so signoff reads no value for bringup instead of a pass turning into a fail.
   A word that does not lock is a figure, not a failed simulation, so the bench must print its
   rows and leave jitter_ps unprinted (not measured) rather than exit non-zero, which it now does.

